"""Write the guard ring check's test layouts into the folder given."""

import os
import sys

import klayout.db as db

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)

# Collector ring extent of the kit cell, um
FOOTPRINT = (0.13, 6.57)
WIDTH = 0.5


def array_box(rows, columns, pitch, clearance):
    low = FOOTPRINT[0] - clearance
    return (low, low + rows[0] * pitch[1],
            FOOTPRINT[1] + (columns - 1) * pitch[0] + clearance,
            FOOTPRINT[1] + (rows[1] - 1) * pitch[1] + clearance)


def sides(inner):
    left, bottom, right, top = inner
    return [
        (left - WIDTH, bottom - WIDTH, right + WIDTH, bottom),
        (left - WIDTH, top, right + WIDTH, top + WIDTH),
        (left - WIDTH, bottom, left, top),
        (right, bottom, right + WIDTH, top),
    ]


def draw_box(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def draw_ring(layout, cell, inner, gap=None, li_gap=None, licon=True, implant=PSDM):
    for side in sides(inner):
        draw_box(layout, cell, implant, (side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125))
    for layer, cut in ((TAP, gap), (LI, gap or li_gap)):
        pieces = sides(inner)
        if cut:
            left, bottom, right, top = pieces.pop(0)
            pieces += [(left, bottom, cut, top), (cut + 1.0, bottom, right, top)]
        for piece in pieces:
            draw_box(layout, cell, layer, piece)
    if licon:
        cut = gap or li_gap
        for left, bottom, right, top in sides(inner)[:2]:
            middle = (bottom + top) / 2
            x = left + 0.5
            while x + 0.17 < right - 0.5:
                if not (cut and cut - 0.2 < x < cut + 1.0):
                    draw_box(layout, cell, LICON, (x, middle - 0.085, x + 0.17, middle + 0.085))
                x += 1.0


def write_case(folder, name, rings=(), pitch=(7.0, 7.0), devices=True, cell_name="pnp_array", ring_cell=False):
    kit = db.Layout()
    kit.read(KIT_GDS)
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(cell_name)

    # Kit cell copied at run time
    if devices:
        pnp = layout.create_cell(KIT_CELL)
        pnp.copy_tree(kit.cell(KIT_CELL))
        for row in range(3):
            for column in range(3):
                place = db.DCplxTrans(1.0, 0, False, column * pitch[0], row * pitch[1])
                top.insert(db.DCellInstArray(pnp.cell_index(), place))

    # Guard rings
    target = top
    if ring_cell:
        target = layout.create_cell("guard_ring")
        top.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    for ring in rings:
        rows = ring.pop("rows", (0, 3))
        clearance = ring.pop("clearance", 1.0)
        draw_ring(layout, target, array_box(rows, 3, pitch, clearance), **ring)

    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    write_case(folder, "ring", [{}], ring_cell=True)
    write_case(folder, "ring_at_clearance", [{"clearance": 0.27}])
    write_case(folder, "ring_too_close", [{"clearance": 0.26}])
    write_case(folder, "ring_touching", [{"clearance": 0.0}])
    write_case(folder, "no_ring", [])
    write_case(folder, "no_ring_abutted", [], pitch=(6.44, 6.44))
    write_case(folder, "ntap_ring", [{"implant": NSDM}])
    write_case(folder, "gap", [{"gap": 10.0}])
    write_case(folder, "li_gap", [{"li_gap": 10.0}])
    write_case(folder, "no_licon", [{"licon": False}])
    write_case(folder, "no_devices", [{}], devices=False)
    write_case(folder, "other_cell", [{}], cell_name="pnp_core")

    # Partial rings, drawn in both orders
    tall = (7.0, 9.0)
    bottom = {"rows": (0, 1)}
    upper = {"rows": (1, 3)}
    write_case(folder, "partial", [dict(bottom)], pitch=tall)
    write_case(folder, "two_partial_small_first", [dict(bottom), dict(upper)], pitch=tall)
    write_case(folder, "two_partial_large_first", [dict(upper), dict(bottom)], pitch=tall)
    write_case(folder, "nested_inner_first", [dict(bottom), {"clearance": 2.0}], pitch=tall)
    write_case(folder, "nested_outer_first", [{"clearance": 2.0}, dict(bottom)], pitch=tall)


if __name__ == "__main__":
    main(sys.argv[1])

"""Fail unless the PNP array in a GDS sits inside its own closed guard ring."""

import argparse
import os
import sys

import klayout.db as db

# sky130 GDS layers (the kit's KLayout LVS names pnpid, tap, psdm and nwell this way)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
PNP_MARKER = (82, 44)

# difftap.3 spacing, so the ring stays apart from the collector rings
CLEARANCE = 0.27


class Failure(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def holes(polygon):
    for number in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(number))))


def enclosed(hole, devices, emitters, clearance):
    count = 0
    for device in devices.each():
        if db.Region(device).sized(clearance).not_(hole).is_empty():
            count += emitters.interacting(db.Region(device)).count()
    return count


def best_ring(rings, devices, emitters, clearance):
    best = (0, None)
    for ring in rings.each():
        for hole in holes(ring):
            count = enclosed(hole, devices, emitters, clearance)
            if count > best[0]:
                best = (count, ring)
    return best


def gap(ring_tap, devices, emitters, clearance, total, dbu):
    for width in (0.5, 1.0, 2.0, 5.0, 10.0):
        closing = round(width / dbu)
        closed = ring_tap.sized(closing).sized(-closing)
        if best_ring(closed, devices, emitters, clearance)[0] == total:
            location = (closed - ring_tap).bbox().to_dtype(dbu).center()
            return f"gap in the tap ring at ({location.x:.2f}, {location.y:.2f})"
    return "gap in the tap ring around the PNP array"


def check(path, cell_name):
    if not os.path.isfile(path):
        raise Failure(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    if not layout.has_cell(cell_name):
        raise Failure(f"no cell {cell_name}")
    cell = layout.cell(cell_name)
    clearance = round(CLEARANCE / layout.dbu)

    # PNP devices
    marker = region(layout, cell, PNP_MARKER)
    nwell = region(layout, cell, NWELL)
    tap = region(layout, cell, TAP)
    emitters = region(layout, cell, DIFF).inside(nwell).inside(marker)
    total = emitters.count()
    if total == 0:
        raise Failure("no PNP devices found")

    # Device footprints, collector rings included and holes filled
    devices = (marker + tap.interacting(marker)).merged().hulls()

    # Substrate tap apart from the devices
    substrate_tap = tap & region(layout, cell, PSDM) - nwell
    ring_tap = substrate_tap.not_interacting(marker)

    count, _ = best_ring(ring_tap, devices, emitters, clearance)
    if count < total:
        if ring_tap.is_empty():
            raise Failure("no closed ring around the PNP array")
        if best_ring(ring_tap, devices, emitters, 0)[0] == total:
            raise Failure(f"ring closer than {CLEARANCE} um to the devices")
        if count > 0:
            raise Failure(f"ring encloses only {count} of {total} devices")
        if devices.sized(clearance).not_(db.Region(ring_tap.bbox())).is_empty():
            raise Failure(gap(ring_tap, devices, emitters, clearance, total, layout.dbu))
        raise Failure("no closed ring around the PNP array")

    count, ring = best_ring(ring_tap & region(layout, cell, LI), devices, emitters, clearance)
    if count < total:
        raise Failure("gap in the li over the tap ring")
    if region(layout, cell, LICON).interacting(db.Region(ring)).is_empty():
        raise Failure("no licon contacts along the ring")
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pnp_array")
    arguments = parser.parse_args()
    try:
        total = check(arguments.gds, arguments.cell)
    except Failure as failure:
        print(f"guard ring: {failure}")
        return 1
    except Exception as error:
        print(f"guard ring: check failed with {type(error).__name__}: {error}")
        return 1
    print(f"guard ring: closed around {total} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

Reference and ramp
==================

vref and ramp turn the core current into a ramp time. vref copies I into the node VREF,
which has R_A in series with Q3 to VSS and R_B from VREF to VSS, so

    VREF = alpha (I R_A + VBE3),   alpha = R_B / (R_A + R_B)

ramp copies M I into the timing capacitor C_T. The comparator (a later cell) trips when the
ramp reaches VREF, and the reset switch empties C_T again, so the ramp time is
C_T VREF / (M I) and

    f_OSC = 1 / (2 (C_T VREF / (M I) + t_d))

Since VREF carries I R_A, the ramp time is (C_T alpha / M)(R_A + VBE3 / I), and f rises
with temperature only through VBE3 / I. R_A and R_B are strips of the core's R1 unit, so
their ratio to R1 holds whatever the sheet resistance does. Until the comparator is sized,
t_d is the budget's 10 ns.

Circuits
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Role
   * - vref
     - MV1, MV2, dummies MVX1 and MVX2
     - two mirror units on PG, one I into VREF
   * - vref
     - RA1, RA2 (R_A), RB1, RB2 (R_B)
     - unit strips of the core's R1 unit, folded into strings of at most 24 with a dummy
       strip at each end of each string
   * - vref
     - Q3
     - one pnp_05v5_W3p40L3p40 in its own guard ring
   * - ramp
     - MR1 to MR8, MB, dummies MRX1 and MRX2
     - the charging mirror, eight units (M = 4), with the cascode bias unit MB in the middle
   * - ramp
     - MC1 to MC8, dummies MCX1 and MCX2
     - one cascode for each mirror unit, gates on VC
   * - ramp
     - MNB
     - diode on VC, fed by MB
   * - ramp
     - CF units, CB0 to CB6 banks, CX dummies
     - C_T, one array of MiM units. Top plates on RAMP, the fixed part's bottom plates on VSS
       and each bank's on its switch
   * - ramp
     - MT0 to MT6
     - bank switches to VSS, driven from TRIM0 to TRIM6, widths in proportion to the bank
       (8 um for the top bit) down to 0.42 um
   * - ramp
     - MRS
     - reset across C_T, driven from RST
   * - ramp
     - MPP, MNP, MNC, MND, MZ0 to MZ6
     - power-down

The reset edge on RAMP must not reach PG or VREF. Without a cascode, the ramp mirror's
gate-drain capacitance carries it to PG, and VREF moved by 60 mV in the plan's study
(design review R15). Each mirror unit therefore drives RAMP through a PMOS cascode, whose
gate VC sits on a diode-connected NMOS fed by one more mirror unit. VC is about 0.87 V at
tt, which keeps the mirror's drain RC near 2.2 V and leaves the cascode saturated up to
about 2 V on RAMP, well above VREF. The router runs PG, VC and RAMP between VDD and VSS
tracks.

With PWRUP low, the core holds PG at VDD, so every mirror unit in both cells is off. In
vref, R_B then takes VREF to VSS and R_A takes Q3's emitter. In ramp, a local inverter
(MPP, MNP) raises PDB, and MNC pulls VC, MND pulls RAMP and MZ0 to MZ6 pull the bank
plates to VSS. No node floats. MNP holds the whole supply while powered down, and MND and
the MZ clamps see the ramp while running, so they take the 2 um hold length against
leakage.

Layout
------

Both cells are drawn by ``thrsize layout`` from the same cell files as their schematics.
The mirror rows are ABCBA with a dummy at each end. C_T is one array of MiM units, 28
columns wide, with the fixed part in the middle rows, the banks in the rows that
alternate above and below it, and a ring of dummies with both plates on VSS. Bottom
plates of one net in a row share a metal3 strap, and top plates join metal4 lines beside
each column.

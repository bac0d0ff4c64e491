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
     - C_T, one array of MiM units. Top plates on VSS, the fixed part's bottom plates on RAMP
       and each bank's on its switch
   * - ramp
     - MT0 to MT6
     - bank switches between RAMP and each bank, driven from TRIM0 to TRIM6, widths in
       proportion to the bank (8 um for the top bit) down to 0.42 um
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
The mirror rows are ABCBA with a dummy at each end. C_T is one array of MiM units, 32
columns wide, inside a ring of dummies with both plates on VSS. The small bits share the
top row, bit 5 has one whole row and bit 6 two, and the fixed units fill the rest. Bottom
plates of one net in a row share a metal3 strap, and the top plates join metal4 lines
beside each column. Each bank's switch and clamp stand over its pad at the array's edge,
joined to it by one metal2 wire, so a bank node never runs in a routing channel, and the
long wiring is on RAMP, whose capacitance is the same at every code.

The bank nodes were first routed like any other net, on metal3 tracks side by side across
the whole cell. Each then carried 29 to 95 fF, mostly to the neighbouring bank nets, against
a unit of 9.2 fF, and the bank was far from binary (see the steps below). With the switches
at the pads the extraction gives 2.6 fF on B0 up to 48.7 fF on B6, most of it to VSS and in
rough proportion to the bit.

Sizing
------

``thrsize size`` sizes both cells in lines (25) to (54). The figures below are from
commit 060e6d2.

R_A is picked from a table of 20 to 56 R1 by the least budgeted error over 0 to 70 C,
among the values whose card-TC frequencies stay inside the window (design review R21).
The budgeted error is the core's own error plus the budget's VREF bow (0.05 % of f) and t_d
bow (0.1 ns) divided by the sensitivity at that R_A.

.. list-table:: R_A table, sign-off model, worst corner (``thrsize size`` lines 26 to 35)
   :header-rows: 1

   * - R_A
     - Core error, 0 to 70 C
     - Sensitivity
     - Budgeted error
     - Card-TC margin
   * - 20 R1
     - 0.421 C
     - 0.0965 %/K
     - 1.393 C
     - 0.64 %
   * - 24 R1
     - 0.299 C
     - 0.0844 %/K
     - 1.411 C
     - 1.76 %
   * - 32 R1
     - 0.143 C
     - 0.0675 %/K
     - 1.533 C
     - 3.29 %
   * - 56 R1
     - 0.031 C
     - 0.0424 %/K
     - 2.250 C
     - 5.50 %

The rule picks 20 R1 (40 units), and R_B = 38 units brings VREF to 1.213 V at tt. The
optimum is flat. 24 R1 costs only 0.018 C more and would leave 1.76 % of card-TC margin
against 0.64 %, with f reaching 3.080 MHz at slow_cold and 125 C in the card model. The
rule has no margin term, so the thin margin is taken as it comes. The resistor TC study
(pending) will show whether the card's figure holds.

Since the comparator is sized, t_d comes from its sizing (7.19 ns at tt at commit 6927352,
see the comparator notes) in place of the budget's 10 ns. C_T is then 1.451 pF at tt, the
fixed part 84 units and the sizer's trim codes 48, 11 and 104 at tt, slow_cold and fast_hot
(line 66). The shorter t_d widens f over temperature, and 20 R1 keeps only 0.12 % of
card-TC margin, with f reaching 3.096 MHz at slow_cold and 125 C. The reset switch MRS is
16 um wide, so that a shorter reset empties C_T. The figures below this point are from
commit 060e6d2 unless another is named.

With M = 4 and t_d = 10 ns, C_T = M I (1 / (2 f) - t_d) / VREF = 1.433 pF for 2.2 MHz at
tt, a ramp time of 217.3 ns. Trimmed at 27 C, f runs from 2.061 MHz at -40 C to 2.415 MHz
at 125 C at every corner in the sign-off model, with a calibrated error of 0.42 C over 0
to 70 C and 2.37 C over -40 to 125 C. With the card's TC, f spans 1.750 to 3.080 MHz.

The ramp mirror delivers 0.977 of M I, because its drains sit near 2.2 V against the core
mirror's 0.68 V. RAMP also carries wiring and device junctions. The trim bank is sized with
both, from the extracted ramp bench at tt on the present drawing: C_eff(code) = W + C_off
(127 - code) / 127 + u (F + code), with W = 270 fF at the top code and C_off = -109 fF,
negative because an on bank brings its own node's wiring. The span was sized for the C_T
that trims each corner at 27 C in the sizer's model, with a t_d of 10 ns at that commit,
widened by the mismatch run's 3 sigma of f (5.1 %) and 5 % to spare. Seven bits of a 2.00
um unit (9.245 fF, the least square of the MiM) leave a modelled residual of +/-0.55 % at
slow_cold, where six would leave +/-1.00 %. The fixed part is 83 units. The sizer's trim
codes at 27 C are 47 (tt), 10 (slow_cold) and 103 (fast_hot). The comparator must take
1.024 to 1.392 V, VREF's extremes widened by 3 sigma of the mismatch run's 4.8 %.

The closed loop runs slower than the sizer's model. At slow_cold the comparator and the
reset take 9.64 ns at code 64 against the sizer's 7.73 ns (comp runs at commit d936c66, see
the comparator notes), each ramp starts a few millivolts below VSS after the reset, and RAMP
carries more than the sizer's capacitance at the lowest code. The closed loop therefore
trims at lower codes than the sizer's at every corner. At slow_cold the lowest code leaves
less than 3 sigma of mismatch above 2.2 MHz, so some slow_cold parts cannot be trimmed to
2.2 MHz. The row ramp_low_code adds a fixed 10 ns to the ramp time and reads the lowest code
faster than the loop runs. No committed bench trims the closed loop yet. The osc bench will,
under the row frequency.

Ramp bench
----------

benches/ramp.sp runs the extracted ptat_core, vref and ramp. It finds the operating point
with RST high, checks the core current against the sizer (within 30 %, design review R18)
and starts both transients from it. RST is released at 21 ns, once with every TRIM low and
once with every TRIM high, and the time to the ramp's crossing of VREF gives f = 1 / (2
(ramp time + 10 ns)). The kick is VREF at the crossing less VREF in reset. The figures are
from ``signoff sim signoff/wake33.toml ramp`` at commit 060e6d2.

.. list-table:: Ramp bench, extracted
   :header-rows: 1

   * - Corner
     - VREF at 27 C and at the corner
     - f, lowest code, 27 C (at least 2.31 MHz)
     - f, top code, 27 C (at most 2.09 MHz)
     - Kick at the corner (at most 1.2 mV)
   * - tt
     - 1.2068 V
     - 3.265 MHz
     - 1.424 MHz
     - 0.47 mV
   * - slow_cold
     - 1.2044 V and 1.2100 V
     - 2.446 MHz
     - 1.048 MHz
     - 0.21 mV
   * - fast_hot
     - 1.2094 V and 1.1903 V
     - 4.439 MHz
     - 1.985 MHz
     - 0.80 mV

With the comparator's sizing and the 16 um switch (``signoff sim signoff/wake33.toml ramp``
at commit 5f3d767) the lowest code gives 3.126, 2.350 and 4.235 MHz and the top code
1.393, 1.027 and 1.937 MHz at tt, slow_cold and fast_hot, and the kick is 0.49, 0.18 and
0.90 mV. The lowest code at slow_cold keeps 1.7 % above its row.

The core current lies within 0.5 % of the sizer at every run. The extraction couples RAMP
to VC by 15 fF, because the router keeps the shielded nets PG, VC and RAMP side by side
between their supply tracks. The kick stays within its row at every corner.

Design runs
-----------

``make ramp-runs`` runs three design decks through ``signoff sim`` on the extracted cells
and writes tests/cases/ramp_runs.txt, which the tests read. The figures are from that
record, made at commit 13fcaa4 on the present drawing.

The ramp time at tt by hand takes C_T at the code from the MiM model, the wiring on RAMP
and, at the top code, on the bank nodes from the extracted netlist, the junctions and gate
overlap of the devices on RAMP at zero bias from the kit's figures, VREF from the bench and
the mirror's own current (measured with RAMP held at VREF / 2). It gives 338.9 ns at the top
code against 341.1 ns in the bench (+0.65 %, within the 2 % that the check holds), and
144.4 ns against 143.2 ns at the lowest code (-0.84 %). With M I in place of the mirror's
own current the top code is 3.0 % off.

With PWRUP low and gmin at 1e-15 S (benches/ramp_leak.sp and benches/core_leak.sp), vref
and ramp draw 0.12 pA at tt and the core 0.11 pA, 0.23 pA together against the budget of
0.2 nA. At fast_hot they draw 55.7 and 49.9 pA, 105.6 pA together.

The mismatch run (benches/ramp_mc.sp) takes 20 samples of the extracted cells at tt with
the fixed seeds of ``signoff sim``. Each sample runs codes 64 and 0 at 27 C, solves the code
for 2.2 MHz from the two, and runs that code at 0, 17.5, 35, 52.5 and 70 C.

.. list-table:: 20 mismatch samples at tt, extracted
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - f at code 64, 27 C
     - 1.987 MHz
     - 1.69 %
     - 1.916 MHz
     - 2.042 MHz
   * - Code solved for 2.2 MHz
     - 48.2
     - 2.47
     - 43.0
     - 52.3
   * - VREF
     - 1.212 V
     - 4.80 %
     - 1.093 V
     - 1.326 V
   * - I
     - 1.999 uA
     - 6.40 %
     - 1.748 uA
     - 2.226 uA
   * - f at the solved code, 27 C
     - 2.180 MHz
     - 0.28 %
     - 2.173 MHz
     - 2.192 MHz
   * - Calibrated error, 0 to 70 C
     - 0.33 C
     -
     - 0.23 C
     - 0.48 C

3 sigma of f (5.1 %) and VREF's sigma (4.8 %) are the spec's trim_mismatch and
vref_mismatch, so the bank and the comparator range above are sized from this run. The
solved codes land about 1 % below 2.2 MHz, because the step from two far codes does not
hold exactly (below). The range of VREF, 1.093 to 1.326 V, lies inside the comparator's.

Steps of the trim bank
----------------------

``make ramp-codes`` runs benches/ramp_codes.sp at every code at tt and 27 C on the extracted
cells and writes tests/cases/ramp_codes.txt. At commit d5eca76, the present drawing, the mean
step is 1.56 ns, the greatest 1.99 ns, and one step is negative, -1.10 ns from code 63 to
64. The greatest gap between reachable ramp times is 1.30 % of the half period, so every
target within the range can be trimmed to within +/-0.65 %. tests/ramp.test 8.4 holds the
record to twice the 0.7 % residual.

The step at code 64 comes from the part of each bank node's capacitance that does not grow
with the bit (its wire, its pad and the switch and clamp junctions). Bits 0 to 5 together
carry about one unit more of it than bit 6. A trim that searches the code, rather than
solving it from two codes, finds the best one.

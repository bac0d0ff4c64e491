PTAT core
=========

The core makes the bias current of the sensor. An OTA forces the emitters of Q1 (one
pnp_05v5_W3p40L3p40) and of Q8 (eight in parallel) to the same voltage, with R1 in series
with Q8, so dVBE = (kT/q) ln 8 appears across R1. Each OTA input also has a leg R3 =
18.6 R1 to VSS, which adds a current VBE/R3 that falls with temperature. Each branch
therefore carries

    I = dVBE / R1 + VBE / R3

which is about 2.0 uA at 27 C. A PMOS mirror with its gates on PG copies this current to the
other cells. The port PG is the only output.

Why the CTAT leg
----------------

ngspice applies no temperature coefficient to the body of res_xhigh_po, while the kit's
card gives about -2.5e-3 /K. By the sizer's equations, a plain PTAT current rises 1.71
times from -40 to 125 C in the sign-off model but 2.56 times with the card's TC
(``thrsize size`` lines 20 and 21 with the spec's ctat_ratio set to 0), and a part trimmed
at 27 C would leave the 1.7 to 3.1 MHz window on silicon. With the CTAT leg the span is 1.16
and 1.75 times, both inside the window's 3.1 / 1.7 = 1.82 (line 23 prints the comparison).
The price is a flatter frequency, so errors in kelvin grow. The plan's study puts the
calibrated error of the current alone at 0.38 C over 0 to 70 C in the sign-off model and
1.9 C with the card's TC, and at 2.3 C over -40 to 125 C, so the 1.5 C stretch row is not
expected to hold (design review, finding S1). The target frequency at 27 C becomes 2.2 MHz,
which centres the card-TC span in the window. Setting ctat_ratio to 0 gives the plain PTAT
core back.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
   * - MP1A, MP2A, MP3, MP2B, MP1B, dummies MPX1 and MPX2
     - PMOS mirror, drawn as one ABCBA row with a dummy at each end. Two units feed each
       branch, one feeds the start-up sense string
   * - MIN1A, MIN2A, MIN2B, MIN1B
     - OTA input pair (PMOS, the inputs sit at 0.5 to 0.8 V), ABBA
   * - MNL1, MNL2
     - NMOS mirror load of the first stage
   * - MTAIL
     - tail, a long PMOS biased by PDB rather than by PG
   * - MN2, MPDA, MPDB
     - second stage. MN2 pulls PG down against the mirror's own diode
   * - MCC1, MCC2, MCC3
     - compensation, three 12 x 12 um PMOS used as capacitors from X to VDD
   * - MS, MPU, MNK, sense string RS
     - start-up
   * - MPI, MNI, MPG, MNX, MNS
     - power-down. MNI is 2 um long, the others 0.5 um

The tail takes its bias from PDB because a tail on PG starves the OTA whenever the loop
raises PG to cut an over-current. The first stage then cannot pull X back in time and the
core collapses or cycles at -40 C.

The loop's dominant pole is X, and the next one is PG, which the mirror diodes MPDA and
MPDB hold at a low impedance. The other cells hang their own mirror gates on PG: eleven
4/8 um units in vref and ramp and the comparator's thirteen short copies, 396 um2 of gate
against the core's own 224 um2. With that load PG's pole falls close to the crossover, so
the compensation is sized for the loaded PG and not for the core alone. Three units give
1.27 pF and a GBW of 765 kHz at tt (``thrsize size`` line 14). With one unit the loaded
loop rang hard enough after the start-up surge that the kick fired again, and at -40 C with
high passives the core settled into a relaxation cycle (design review R25).

Start-up
--------

MP3 copies one mirror unit into the sense string RS, 11 strips of the R3 unit. Once the
core runs, VS is about 1.85 V, nearly the same at every corner because the copied current
goes as 1/R. Until VS reaches the threshold of MS against the pull-up MPU, SU stays high and
MNK pulls the OTA's diode node Y low. The first stage then drives X high, MN2 pulls PG down
and the mirror turns on. The kick works on Y and not on PG, so the OTA can always override
it. The release comes at about 0.47 of the final current, above the 0.41 that the CTAT legs
carry while the PNPs are still off, so a partly released kick cannot hold the loop in a
wrong state. The kick stays released only while the loop does not ring back below that
point after the surge. This holds with every cell on PG in the crossing runs below, at every
crossing of the ranges and in the mismatch samples, each with a single kick.

VS falls from near VDD to 1.86 V as the kick releases. In the first drawing its wire ran
beside EB and Y and coupled about 20 fF into EB, which pushed charge into the OTA's input
during start-up (design review R14). The router now runs VS between a VDD and a VSS track wherever it goes
(the cell lists VS as a shielded net), and layout-4.1 in tests/layout.test extracts the
drawn core and requires less than 2 fF from VS or the RS string to EA, EB, EC, Y, X, T
and PG.

Power-down
----------

With PWRUP low, MPG holds PG at VDD, which turns off every mirror device, the diode and the
sense copy. PDB is high, which turns off the tail and the pull-up. MNX holds X and MNS holds
SU at VSS. Y, VS and the emitters fall to VSS through MNL1, the sense string and the R3
legs, so no node floats.

Of the five switches only MNI then holds the whole supply, between PDB and VSS. At 0.5 um
it carried nearly all of the core's 1.2 nA at ff, 3.6 V and 125 C, over the 1 nA of the
stretch row leakage_fast_hot. It is drawn 2 um long (the spec's hold_l), and the core then
draws 50 pA there (see the design runs below). MPI, MPG, MNX and MNS are on while powered
down, so they keep the short length.

How the sizer predicts the core
-------------------------------

dVBE is taken from the PNP card at the operating current, as VBE of Q1 at I_PNP less VBE
of one Q8 emitter at I_PNP / 8 (``thrsize size`` line 3). The card's reverse Early term and
its base recombination current (ISE, NE = 1.64) both move VBE with the current density, and
together they add 0.57 mV to (kT/q) ln 8 at 27 C, about 1 % of dVBE. With the ideal dVBE,
once the second stage was sized for equal gate voltages, ngspice ran the schematic 0.8 %
above the sizer at -40 and 125 C (tests/bench.test 9.3 at commit 2b99f68, which failed its
0.5 %).

The MOS lines use a long-channel model fitted to the kit's models at each locked corner,
with a mobility term and the body effect:

    ID = KP W/L (Vov - VDS/2) VDS / (1 + theta Vov), up to VDS = Vov

    Vth = vth0 + gamma (sqrt(phi + VSB) - sqrt(phi))

``make characterise`` sweeps the core's geometries of both kinds over gate, drain and
body voltage (benches/mos_char.sp) and fits vth0, KP, theta and gamma by
scripts/fit_mos.py. The fits live in thrsize/kit.tcl as mos_fit, and
tests/characterise.test runs the characterisation again and compares. The fit's error in
the log of the current, above 0.5 uA a square, is 11 to 15 % rms over all geometries and
biases. The core's own operating points come out much closer (below).

The tail's gate sits at PDB, low while the core runs, so it sees the whole supply, and its
drain T lies one pair gate voltage above EA. At tt that leaves 1.0 V across the tail
against an overdrive of 2.4 V, so the tail works in triode. The sizer solves T and the tail
current together. Each side of the input pair is two devices, each at a quarter of the
tail. MN2 is then sized for the same gate voltage as the first-stage loads, 1.62/4 um.

Design runs
-----------

``make core-runs`` extracts ptat_core with ``signoff extract`` and runs three decks on the
extracted netlist through ``thrsize bench run``. It writes their figures to
tests/cases/core_runs.txt, which the tests read. The figures below are from that record,
made at commit 3d6afab, and the sizer's from ``thrsize size`` at the same commit.

The operating point (benches/core_op.sp) powers the core up and averages from 9 to 10 us.
Like the core bench, it reads each internal current from a bench copy of the device, with
the copy's gate and source on the original's and its drain held at the original's drain.
The copies draw from their own supply, so I(VDD) is the core's alone.

.. list-table:: Operating point of the extracted core (ngspice) against the sizer
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 27 C
     - slow_cold, 3.0 V, -40 C
     - fast_hot, 3.6 V, 125 C
   * - Branch current
     - 2.0023 uA (sizer 1.9991)
     - 1.6299 uA (sizer 1.6302)
     - 2.5625 uA (sizer 2.5580)
   * - Tail current
     - 2.504 uA (sizer 2.472)
     - 1.813 uA (sizer 1.744)
     - 3.054 uA (sizer 3.077)
   * - Pull-up current
     - 1.587 uA (sizer 1.569)
     - 1.340 uA (sizer 1.353)
     - 1.783 uA (sizer 1.709)
   * - Second stage, current and V(X)
     - 1.964 uA, 1.116 V (sizer 1.999 uA, 1.115 V)
     - 1.606 uA, 1.151 V (sizer 1.630 uA, 1.152 V)
     - 2.508 uA, 1.088 V (sizer 2.558 uA, 1.080 V)
   * - VDD current
     - 11.04 uA (sizer 11.04)
     - 8.82 uA (sizer 8.80)
     - 13.73 uA (sizer 13.74)

Every figure lies within 5 % of ngspice, and tests/size.test holds each at every corner to
the 20 % that the sizer must meet.

The leakage run (benches/core_leak.sp) holds PWRUP low and sets gmin to 1e-15 S, because
ngspice's default of 1e-12 S across every junction would carry most of the current at tt
(design review R13).
The core draws 0.10 pA at tt, 3.3 V and 27 C, and 50.0 pA at fast_hot, 3.6 V and 125 C.

The start-up run (benches/core_startup.sp) raises PWRUP at 0.2 us and runs to 10 us. Its
own control lines take the settled current from the last microsecond and the start-up time
from PWRUP rising to the last moment the branch current lies 1 % or more from it.

.. list-table:: Start-up of the extracted core from the power-down state
   :header-rows: 1

   * - Corner
     - Start-up time
     - Peak current against settled
   * - tt
     - 3.49 us
     - 3.2 times
   * - slow_cold
     - 3.48 us
     - 4.1 times
   * - fast_hot
     - 4.16 us
     - 2.2 times

The branch current overshoots for some hundred nanoseconds, so every cell that copies PG
sees the surge (design review R14), and the cells after the core must tolerate it. This run
loads PG with one bench copy of the unit only. The start-up of the loaded core, with every
cell on PG, is the crossing runs' below.

Not run yet on this drawing: mismatch samples of the core alone, an OTA offset in series
with an input, and a current pulse out of PG.

Crossing runs
-------------

``make crossing-runs`` (scripts/crossing_runs.tcl) runs the startup_crossing deck on the
extracted ptat_core, vref, ramp and comparator, wired as the top cell will wire them. PWRUP
and the trim code (3) come from 3.3 V inverters, and OSC drives two inverter inputs and
20 fF. The loop starts from the power-down state and runs to 10 us after PWRUP plus one gate
window. The post script takes the settled period from the last gate window and the
start-up time from PWRUP to the end of the last period outside 1 % of it, and counts the
kicks (SU rising). The runs cover each process at both supply ends, both temperature ends
and both passive corners, tt at 3.3 V and -40 C with high passives (the row
startup_crossing), and 7 mismatch samples at tt_cold_high and at ff, 3.6 V, -40 C with high
passives, the fastest of the cold crossings. A run misses when start-up exceeds 10 us or
the kick fires other than once. The figures go to tests/cases/crossing_runs.txt, which
tests/startup.test reads.

.. list-table:: Start-up of the extracted loop at the crossings, code 3 (``make crossing-runs``, record at commit c91b3ff)
   :header-rows: 1

   * - Process, supply
     - -40 C, low passives
     - -40 C, high passives
     - 125 C, low passives
     - 125 C, high passives
   * - tt, 3.0 V
     - 3.81 us
     - 3.88 us
     - 4.83 us
     - 5.43 us
   * - tt, 3.6 V
     - 2.92 us
     - 3.35 us
     - 4.12 us
     - 4.58 us
   * - ss, 3.0 V
     - 3.91 us
     - 4.13 us
     - 5.10 us
     - 5.72 us
   * - ss, 3.6 V
     - 3.27 us
     - 3.53 us
     - 4.44 us
     - 4.59 us
   * - ff, 3.0 V
     - 3.42 us
     - 3.90 us
     - 4.71 us
     - 4.98 us
   * - ff, 3.6 V
     - 2.92 us
     - 3.44 us
     - 4.07 us
     - 4.21 us

Every run fires the kick once. The code is fixed, so the settled frequency is not the
trimmed one (2.03 to 2.43 MHz with high passives, 3.63 to 4.32 MHz with low). The slowest
start-up is 5.72 us, at ss, 3.0 V and 125 C with high passives. At tt_cold_high, the row's case, the loop starts in
3.61 us.

The 7 mismatch samples start in 3.56 to 3.92 us at tt_cold_high and in 3.18 to 3.47 us at
ff, 3.6 V, -40 C with high passives, each with a single kick. The 39 runs took 46081 s of CPU.

Core bench
----------

The core bench (benches/core.sp) powers ptat_core up from the power-down state, with
PWRUP rising at 0.2 us, and averages the branch current from 9 to 10 us. PG is the cell's
only analog port, so the bench reads the current from its own copy of one mirror unit
(pfet_g5v0d10v5, 4/8 um) with its gate on PG and its drain held at EA by an ideal
follower, so that the copy sees the VDS of MP1A and MP1B. The copy carries I / 2 and the
bench prints twice its current as iptat_ua. signoff notes the copy as a kit device that is
in no layout. A core that never starts reads about zero, and the post script
(benches/core_post.tcl) then prints an error of 1000 %, so the row fails on a number.

The post script asks the package for the branch current at the run's process, supply,
temperature and passives, in the sign-off model (``thrsize size`` line 22 gives the same
figures beside the card-TC ones), and prints iptat_err_pct = 100 \|predicted -
simulated\| / simulated. The row iptat_prediction holds it to 10 %.

.. list-table:: Extracted ptat_core, ``signoff run signoff/wake33.toml`` at commit 57aa8a8 (.ci/run on a clean clone)
   :header-rows: 1

   * - Corner
     - ngspice
     - Sizer
     - Error
   * - tt (tt, 3.3 V, 27 C)
     - 2.0023 uA
     - 1.9991 uA
     - 0.163 %
   * - slow_cold (ss, 3.0 V, -40 C, high passives)
     - 1.6299 uA
     - 1.6302 uA
     - 0.017 %
   * - fast_hot (ff, 3.6 V, 125 C, low passives)
     - 2.5626 uA
     - 2.5580 uA
     - 0.179 %
   * - tt_cold_high (tt, 3.3 V, -40 C, high passives)
     - 1.6367 uA
     - 1.6296 uA
     - 0.435 %

Two planted faults must fail this row. In the faults check of the same run, with
celsius_kt (kT/q in Celsius, the package not rebuilt) the prediction is 91, 100, 83 and
100 % off at tt, slow_cold, fast_hot and tt_cold_high. With pnp_ratio_1to1 (Q8 as one
device in the schematic and the layout) the error is 66, 38, 119 and 86 %, so the fault is
caught at every corner. With one compensation unit and the window at 4 to 5 us it read
0.06 % at tt (commit 6e8b3cb).

``thrsize bench run`` runs the same deck on any netlist over corners, supplies,
temperatures and mismatch samples, with one ngspice run a corner (or sample) in its own
folder under build/bench. ``make bench`` sweeps the schematic over the three corners,
three supplies and three temperatures. On one worker, the 45 points of three corners,
three supplies and five temperatures took 32.6 s as three runs and 50.6 s as one run a
point (``make bench-cost`` at commit 0cfc9d7), a ratio of 1.55. That puts a model load at
about 0.4 s and the 5 us transient of a point at about 0.7 s.


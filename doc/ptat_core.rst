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
card gives about -2.5e-3 /K. A plain PTAT current then rises 1.71 times from -40 to 125 C
in the sign-off model but 2.54 times with the card's TC, and a part trimmed at 27 C would
leave the 1.7 to 3.1 MHz window on silicon. With the CTAT leg the span is 1.17 and 1.74
times, both inside the window's 3.1 / 1.7 = 1.82 (ngspice, ideal OTA and mirror, the kit's
PNPs, flat resistors against resistors carrying the card's tc1 and tc2). The price is a
flatter frequency, so errors in kelvin grow. Over 0 to 70 C the calibrated error of the
current alone is 0.38 C in the sign-off model and 1.9 C with the card's TC. Over -40 to
125 C it is 2.3 C, so the 1.5 C stretch row is not expected to hold. The target frequency
at 27 C becomes 2.2 MHz, which centres the card-TC span in the window. Setting the spec's
ctat_ratio to 0 gives the plain PTAT core back.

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
   * - MCC
     - compensation, a 12 x 12 um PMOS used as a capacitor from X to VDD
   * - MS, MPU, MNK, sense string RS
     - start-up
   * - MPI, MNI, MPG, MNX, MNS
     - power-down

The tail takes its bias from PDB because a tail on PG starves the OTA whenever the loop
raises PG to cut an over-current. The first stage then cannot pull X back in time and the
core collapses or cycles at -40 C.

Start-up
--------

MP3 copies one mirror unit into the sense string RS, 11 strips of the R3 unit. Once the
core runs, VS is about 1.85 V, nearly the same at every corner because the copied current
goes as 1/R. Until VS reaches the threshold of MS against the pull-up MPU, SU stays high and
MNK pulls the OTA's diode node Y low. The first stage then drives X high, MN2 pulls PG down
and the mirror turns on. The kick works on Y and not on PG, so the OTA can always override
it, and a partly released kick cannot hold the loop in a wrong state. The release comes at
about 0.47 of the final current, above the 0.41 that the CTAT legs carry while the PNPs are
still off.

Power-down
----------

With PWRUP low, MPG holds PG at VDD, which turns off every mirror device, the diode and the
sense copy. PDB is high, which turns off the tail and the pull-up. MNX holds X and MNS holds
SU at VSS. Y, VS and the emitters fall to VSS through MNL1, the sense string and the R3
legs, so no node floats.

Simulations so far
------------------

These runs used scratch ngspice decks on the schematic netlist of ptat_core (not the
extracted one), with the kit's continuous models loaded per corner from its parameter and
model files. The decks are not in the repository, and only the branch current has been
measured again since, on the extracted netlist, by the core bench below.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - Start-up from the power-down state, tt 3.3 V at -40, 27 and 125 C, ss 3.0 V and
       ff 3.6 V at -40 and 125 C, OTA offset 0, +-5 and +-10 mV in series with the EB input
     - R1's current within 1 % of its final value 0.9 to 2.3 us after PWRUP rises, in all
       35 runs
   * - A 0.3 uA, 1 us current pulse out of PG after settling, same runs
     - R1's voltage is steady to 0.2 uV from 3 us after the pulse, at tt 27 and 125 C and at
       ss -40 and 125 C (offset 0)
   * - Operating point with PWRUP low
     - 54 pA at tt, 27 C, 3.3 V. 1.23 nA at ff, 125 C, 3.6 V, which is over the 1 nA of the
       stretch row leakage_fast_hot for the core alone
   * - Average VDD current, running
     - 11.0 uA at tt, 27 C. 8.8 uA at ss, -40 C. 13.7 uA at ff, 125 C
   * - Branch current against temperature with an OTA offset of 0 and +-8 mV, tt
     - f(-40)/f(27), taken as I(-40)/I(27), is 0.939, moving to 0.933 and 0.945 with the
       offset

The ss runs used high passives and the ff runs low ones, as the locked corners do. Not run
yet: mismatch samples, the extracted netlist, and ss and ff at 27 C.

Core bench
----------

The core bench (benches/core.sp) powers ptat_core up from the power-down state, with
PWRUP rising at 0.2 us, and averages the branch current from 4 to 5 us. PG is the cell's
only analog port, so the bench reads the current from its own copy of one mirror unit
(pfet_g5v0d10v5, 4/8 um) with its gate on PG and its drain held at EA by an ideal
follower, so that the copy sees the VDS of MP1A and MP1B. The copy carries I / 2 and the
bench prints twice its current as iptat_ua. signoff notes the copy as a kit device that is
in no layout. A core that never starts reads about zero, and the post script
(benches/core_post.tcl) then prints an error of 1000 %, so the row fails on a number.

The post script asks the package for the branch current at the run's process, supply,
temperature and passives, in the sign-off model (``thrsize size`` line 20 gives the same
figures beside the card-TC ones), and prints iptat_err_pct = 100 \|predicted -
simulated\| / simulated. The row iptat_prediction holds it to 10 %.

.. list-table:: Extracted ptat_core, ``signoff run signoff/wake33.toml`` at commit 0cfc9d7
   :header-rows: 1

   * - Corner
     - ngspice
     - Sizer
     - Error
   * - tt (tt, 3.3 V, 27 C)
     - 1.9997 uA
     - 1.9995 uA
     - 0.014 %
   * - slow_cold (ss, 3.0 V, -40 C, high passives)
     - 1.6312 uA
     - 1.6316 uA
     - 0.023 %
   * - fast_hot (ff, 3.6 V, 125 C, low passives)
     - 2.5480 uA
     - 2.5537 uA
     - 0.224 %

Two planted faults must fail this row. In the faults check of the same run, with celsius_kt (kT/q in Celsius, the package not
rebuilt) the prediction is 91, 108 and 83 % off at tt, slow_cold and fast_hot. With
pnp_ratio_1to1 (Q8 as one device in the schematic and the layout) the extracted core
still runs, because the start-up kick and the OTA settle against each other, and the error
is 2.7 % at tt, 9.3 % at slow_cold and 47 % at fast_hot. The fault is therefore caught at
fast_hot alone, and a core with a lost emitter ratio cannot be told from a good one by its
current at tt.

``thrsize bench run`` runs the same deck on any netlist over corners, supplies,
temperatures and mismatch samples, with one ngspice run a corner (or sample) in its own
folder under build/bench. ``make bench`` sweeps the schematic over the three corners,
three supplies and three temperatures. On one worker, the 45 points of three corners,
three supplies and five temperatures took 32.6 s as three runs and 50.6 s as one run a
point (``make bench-cost`` at commit 0cfc9d7), a ratio of 1.55. That puts a model load at
about 0.4 s and the 5 us transient of a point at about 0.7 s.


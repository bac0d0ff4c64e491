Comparator, reset and toggle
============================

The comparator cell closes the loop. It compares RAMP with VREF, fires a reset pulse on
RST that empties C_T in the ramp cell, and toggles OSC on every reset, so OSC runs at half
the ramp rate with about 50 % duty. t_d is the time from the ramp reaching VREF to the ramp
starting again, and it enters the frequency twice a period:

    f_OSC = 1 / (2 (C_T VREF / (M I) + t_d))

t_d therefore holds the comparator's delay at the ramp's slope, the reset driver and the
reset width. The toggle stage only divides the reset pulses and adds nothing to it (design
review R22).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - the 3.3 V domain
   * - PWRUP
     - input
     - high to run. Low cuts every branch and holds OSC low
   * - PG
     - input
     - the core's mirror gate, which biases the tail and the second stage
   * - VREF
     - input
     - the threshold, from vref
   * - RAMP
     - input
     - the timing capacitor's node, from ramp
   * - RST
     - output
     - the reset pulse to ramp's reset switch, high while C_T is emptied
   * - OSC
     - output
     - the sensor's output, one period for every two ramps

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
   * - MT1 to MT10, dummies MTX1 and MTX2
     - the tail, ten 1/2 um PMOS on the core's mirror gate PG
   * - MI1A, MI1B (RAMP), MI2A, MI2B (VREF), dummies MIX1 and MIX2
     - the PMOS input pair, ABBA in its own n-well on the tail node T
   * - MLB, MLA
     - NMOS mirror load, the diode on the VREF side (B)
   * - MCF1 to MCF3
     - NMOS gate capacitors on VREF against the pair's kickback
   * - MS1 to MS3, dummies MSX1 and MSX2, MN21
     - the second stage, three 4/2 um PMOS on PG into C against one small NMOS sink on A
   * - CB, CM
     - inverters from C to CMP. CB trips low (NMOS 2.0 um against PMOS 0.42 um)
   * - N1, NQ, DL1 to DL4
     - the reset pulse, a NOR pair with a four-inverter delay chain from Q back to NQ
   * - RB, RD
     - the reset driver, Q to RSTB to RST
   * - F1 to F4, FQ, FB, OI
     - the toggle, a NAND flip-flop clocked by RST with QB fed back, and the OSC driver
   * - MPD, MND, MCA, MCC
     - power-down

While the ramp is below VREF, the RAMP side of the pair carries most of the tail current
into A, MLA sinks only the mirrored current of B, and A sits high. MN21 then holds C low, CB
is high and CMP low. As RAMP comes up to VREF, A falls towards B's level. The sink is much
weaker than the loads (0.50/0.50 um against 6.0/0.50 um), so with A at B's level it lets
through only a few percent of the second stage's current, and C rises at nearly the full
current from about the crossing. CB trips at about 1.1 V, so C needs to rise only a third
of the supply before CMP goes high.

CMP high takes N1 low, and Q rises through NQ. RST follows through RB and RD and turns on
ramp's reset switch. Q also runs down the delay chain, and when D rises NQ takes Q low
again, which ends the pulse. If CMP is still high when D has fallen back, Q rises once
more, so the reset keeps firing for as long as the comparator reads the ramp above VREF
(design review R19). A reset that fired once per comparator edge would lock with C_T full
when VREF is still low at start-up.

The toggle is the six-NAND edge-triggered flip-flop with QB fed back as its data, so it
changes state on each rising edge of RST and OSC changes once per ramp. PWRUP clears it.

The pair's well sits on T. With the wells on VDD, the body effect at slow_cold took most of
the tail's headroom. The diode of the load is on the VREF side, so T stays at VREF plus
one VSG while the ramp resets, and the reset edge does not reach VREF through T.

With PWRUP low, MPD and MND raise PD, the core takes PG to VDD, so the tail and the second
stage are off, MCA and MCC hold A and C at VSS, NQ holds Q low, and PWRUP clears the toggle
with OSC low. MND holds the whole supply and takes the hold length of 2 um. No node floats
(see the power-down run below).

Sizing
------

``thrsize size`` sizes the comparator in lines (26) to (38) and (67) to (82). The figures
are from commit 6927352.

The tail and the second stage sit on PG, so their currents follow I over the corners. The
sizer counts each device at its W/L share of the core's 4/8 um mirror unit. The tail's ten
devices are 1/2 um and the second stage's three are 4/2 um. Being shorter than the unit,
they carry more than that share at the same gate voltage. The comparator therefore draws
more than the sizer's 27.4 uA (line 82, with 5.4 uA of switching current in the logic), and
vref, ramp and comparator together more than the plan's 40 uA. No committed bench measures
the cells' supply current yet. The osc bench will measure it for the whole sensor (row
active_current).

The pair must keep its current with VREF at the top of the comparator's input range, 1.392
V (VREF's extremes widened by 3 sigma of the mismatch run's 4.8 %), at slow_cold. Line
(68) gives 156.9 mV of headroom against the budget's 150 mV: 3.0 V less VREF, the pair's
VSG at a quarter of the tail current (1.087 + 0.072 V) and the tail unit's overdrive
(291 mV). With the pair at 5.0 um the headroom was 137.7 mV, so the pair is 10.0 um wide.

t_d is the comparator's delay at the ramp's slope, the logic to RST rising and the reset
width (line 38). The comparator's part runs C from the crossing to CB's trip point (1.109
V at tt, line 31). With A at B's level the small sink lets through 3.5 % of the second
stage's current, so C rises at nearly the sizer's 12 uA into its 25.6 fF from the
crossing. Each gate of the reset path is C VDD / (2 Ieff) into its devices' capacitance and
its drawn wiring. The wiring of every net on the path is the spec's cmp_wiring, read from
the extracted comparator by ``make comp-wiring`` (22.8 fF on A, 16.1 fF on C and 31.9 fF on
Q on the present layout). Without it the sizer gave 8.4 ns at tt for a drawing that the
comp bench measured at 34.5 ns (commit 285a492).

.. list-table:: t_d by the sizer (lines 69 to 71) and in the comp bench, extracted
   :header-rows: 1

   * - Corner
     - Comparator
     - Logic to RST rising
     - Reset width
     - t_d, sizer
     - comp.td_ns
   * - tt
     - 2.61 ns
     - 1.40 ns
     - 3.19 ns
     - 7.19 ns
     - 8.21 ns
   * - slow_cold
     - 3.13 ns
     - 1.42 ns
     - 3.19 ns
     - 7.73 ns
     - 9.64 ns
   * - fast_hot
     - 2.09 ns
     - 1.49 ns
     - 3.44 ns
     - 7.02 ns
     - 6.54 ns

The sizer's t_d lies 12.4 % below the bench at tt, 19.8 % below at slow_cold and 7.4 % above
at fast_hot (``make comp-runs``, below). The probe at the top code (below) gives 1.29 ns
from CMP rising to RST rising and 3.45 ns of reset width at tt, close to the sizer's 1.40
and 3.19 ns, so most of the difference is in the comparator. Its delay depends on where
A stands at the crossing, which the sizer takes as B's level, and the extracted loop trips
early at fast_hot and late at slow_cold.

The sizer expects t_d to rise with temperature at tt, by +0.0118 ns/K, with a bow of 0.005
ns over 0 to 70 C. The extracted loop falls slightly instead (below), which the sizer's
model of the comparator does not reproduce.

The reset must empty C_T. The switch is 16 um wide in the ramp cell, and line (80) gives a
residual of 76 uV at slow_cold with the top code against the spec's 3 mV. The extracted
loop leaves at most 1.37 mV (the probe below). A wider switch empties C_T in a shorter
reset, but injects more charge into RAMP as it opens.


Layout
------

``thrsize layout`` draws the cell from the same cell file as its schematic. The delay path
runs along one row in the order of the signal: the tail, the VREF capacitors, the pair with
its dummies, the loads, the sink and the second stage, then each gate's two devices side by
side, CB, CM, N1, NQ, RB, RD and the delay chain, followed by the toggle. The row is
top-aligned, so the short devices reach the routing channel directly. The cell marks the
path's nets (C, A, CB, CMP, N1, Q, RSTB, RST and the chain) as lead nets, which the router
places on the channel's lowest tracks and packs into shared tracks where their spans keep
clear. PG, VREF and RAMP are shielded between supply tracks.

The first placement put the comparator in bands, and nets that spanned several bands went
to metal4 trunks at the cell's edge. The extracted t_d was then 34.5 ns at tt, with 53.5 fF
on C and 77.8 fF on Q (``make comp-wiring`` at commit a88917c). The single row is 352.6
by 43.1 um (15211 um2 in ``signoff run --only drawn`` at commit 5f3d767), against 8742
um2 for the bands at commit 83bd620. The five cells together come to 40006 um2 of the
50000 um2 that the area row allows the top cell, so the top cell will need the comparator
folded or placed along an edge of the others.

Comp bench
----------

benches/comp.sp runs the extracted ptat_core, vref, ramp and comparator at code 64. The
operating point is found with RAMP held empty by a bench conductance that lets go at 21 ns,
and with the toggle held cleared, so the loop starts from the core's point with C_T empty
(design review R9). The post script checks the core current against the sizer, as the ramp
bench does (design review R18), pairs each crossing of VREF with the reset that follows it,
and prints the worst t_d of cycles 2 to 9, their mean, OSC's duty and frequency over eight
periods and the kick on VREF. Each edge is its own measure in may_fail, so a dead
oscillator prints failing figures and does not void the run (design review R7). The
transient runs 7 us, which fits nine OSC rises at slow_cold.

.. list-table:: Comp bench, extracted, code 64 (``signoff sim`` of the comp bench on the cells of commit d936c66)
   :header-rows: 1

   * - Corner
     - comp.td_ns (at most 10)
     - Mean t_d
     - comp.duty_pct (at least 30)
     - comp.freq_mhz
     - comp.vref_kick_mv (at most 1.2)
   * - tt
     - 8.214
     - 8.128
     - 49.88
     - 1.8808
     - 0.728
   * - slow_cold
     - 9.640
     - 9.590
     - 49.93
     - 1.2980
     - 0.573
   * - fast_hot
     - 6.536
     - 6.493
     - 49.82
     - 2.8703
     - 0.890

The core current lies within 0.2 % of the sizer at every corner (0.17, 0.02 and 0.18 % in
the same runs), and ``make comp-runs`` prints the same t_d and f. The frequency from the
eight periods of OSC agrees with the one from eight ramp cycles of the record's runs within
0.018 %, which holds the toggle to exactly one change a ramp. The duty and the kick meet
their rows, and t_d meets the stretch row at every corner.

The kick is VREF at the crossing less VREF with the ramp held in reset. The pair's gate
charge moves VREF as the ramp crosses, and VREF has only its own wiring to hold it. Without
the gate capacitors on VREF the schematic gave 5.129 mV at tt (the comp bench of commit
c89be4c on the cells of commit f4bdde9), and two 10 by 10 um NMOS gates brought it to 0.209
mV (commit c89be4c). The present drawing has three, placed beside the pair, since a VREF
track out to the routing trunks once ran over the toggle and took its switching into VREF.

Speed
-----

The first drawing met every row but t_d, which was 34.5 ns at tt on the extracted loop
against 8.27 ns on the schematic (the comp bench at commits 83bd620 and c89be4c). The
drawing's wiring, not the devices, set the delay: C carried 53.5 fF and was pulled up by
8 uA, and Q carried 77.8 fF (``make comp-wiring`` at commit a88917c). The table gives each step,
each from the extracted comp bench at tt on its own commit.

.. list-table:: Extracted t_d at tt through the speed work
   :header-rows: 1

   * - Commit
     - Change
     - t_d at tt
   * - 83bd620
     - the comparator in bands, nets across bands on trunks at the cell's edge
     - 34.5 ns
   * - 04834d2
     - one row in the order of the signal, the path's nets on the lowest tracks, pair 10 um
     - 20.4 ns
   * - 7c01357
     - CB skewed low, second stage of three 4/2 um devices, tail 10 units, wider NQ and RB
     - 17.7 ns
   * - 3b3e40b
     - one small sink on C in place of the matched second-stage NMOS
     - 12.7 ns
   * - 037c93f
     - the router packs the path's nets into shared tracks
     - 12.2 ns
   * - ad52911
     - sink lengthened to 0.75 um, which had left C at CB's trip at fast_hot with VREF 170 mV
       low
     - 13.5 ns
   * - 5c8e394
     - delay chain of 2.0/2.4 um units, whose own gates outweigh their wiring
     - 12.2 ns
   * - da3162f
     - loads of 6.0 um, sink 0.50/0.50 um, a third VREF capacitor beside the pair
     - 10.3 ns
   * - 42dbfbd
     - reset switch 16 um in the ramp cell, driver 3 um, chain 1.9 um long
     - 8.65 ns
   * - 6573743
     - NQ and RB at 1.5 um, chain 1.8 um long
     - 8.22 ns

The small sink is the largest single step. A matched second stage trips only once A has
come down to B, while the small sink lets C rise from about the crossing. It has a cost.
At fast_hot, CB falls 0.4 ns before the ramp reaches VREF at the top code (below), so the
comparator carries a systematic offset of a few millivolts that trips it early. The offset
is part of the loop's delay and is trimmed out with the rest, but a larger one would let
the reset start before the crossing, and the comp bench would then find no crossing to
measure t_d from. The sink must also hold C below CB's trip with A at rest, which is
hardest at fast_hot with VREF at the bottom of its range, so it cannot be made weaker
still. This was not run as a committed deck, and the mismatch run of the comparator's
offset is still to come.

Temperature and the hand calculation
------------------------------------

.. list-table:: Comp bench at tt over temperature, extracted (``make comp-runs``)
   :header-rows: 1

   * - Temperature
     - comp.td_ns
     - Mean t_d
     - comp.freq_mhz
     - comp.vref_kick_mv
   * - 0 C
     - 8.238
     - 8.159
     - 1.8302
     - 0.718
   * - 35 C
     - 8.177
     - 8.092
     - 1.8971
     - 0.748
   * - 70 C
     - 7.968
     - 7.908
     - 1.9662
     - 0.853

The mean of the eight cycles is used, because the 0.5 ns step moves a single edge by some
tenths of a nanosecond. t_d falls by 0.0036 ns/K, and its bow at 35 C is 0.059 ns against
the budget's 0.1 ns. The sizer expects a rise of 0.0118 ns/K. The plan prefers a t_d that
rises with temperature, and the measured slope has the other sign, but the change over 0
to 70 C is 0.25 ns against the 4 ns of the plan's study, so its effect on f(T) is small.

``make comp-runs`` also runs the comp bench at each corner beside the sizer's t_d and holds
the two within 25 %: 8.214 against 7.193 ns at tt (12.4 %), 9.640 against 7.732 ns at
slow_cold (19.8 %) and 6.536 against 7.020 ns at fast_hot (7.4 %). A doubled or halved delay
on either side falls outside. The probe below gives the parts.

Design runs
-----------

``make comp-runs`` (scripts/comp_runs.tcl) runs the power-down deck on the schematic, where
the comparator's own nets can be probed, and the others on the extracted cells. It writes
tests/cases/comp_runs.txt. The figures here are from that record, on the cells of commit
d936c66.

With PWRUP held low (benches/comp_off.sp), every logic net sits at its rail at all three
corners, OSC and RST stay below 0.2 uV, and every figure of the loop fails its row on a
number: no frequency, 0 % duty, and 1000 for t_d and the kick. The comparator draws 24.7 pA
at tt, 0.53 pA at slow_cold and 7.27 nA at fast_hot with gmin at 1e-15 S. At tt the
sensor's cells together stay far inside the budget's 0.2 nA. At fast_hot the comparator
alone is seven times the 1 nA of the stretch row leakage_fast_hot. Every static gate holds
the full supply across an off stack of 0.5 um devices, so the logic is where the current
flows. Longer logic devices would slow the reset path, so this stays open for the leak
bench.

With VREF held at VSS for 2 us after PWRUP (benches/comp_vref_low.sp), the reset fires over
and over while the ramp stays above VREF, so C_T can neither charge past VREF nor lock the
loop (design review R19). The third reset comes within 25 ns at every corner, and the ramp
stays under 24 mV during the hold. Once VREF is up, the loop runs as in the comp bench.
With C_T charged to VDD at the start (benches/comp_full.sp), the reset empties the ramp
below 50 mV within 15 ns and the loop runs.

.. list-table:: The loop after the two start-up states, extracted, edges from 4 us and from 0.5 us
   :header-rows: 1

   * - Corner
     - VREF held low: f, duty, t_d
     - C_T full: f, duty, t_d
   * - tt
     - 1.8822 MHz, 49.88 %, 8.227 ns
     - 1.8774 MHz, 49.96 %, 8.231 ns
   * - slow_cold
     - 1.2992 MHz, 49.91 %, 9.687 ns
     - 1.2981 MHz, 49.95 %, 9.703 ns
   * - fast_hot
     - 2.8718 MHz, 49.81 %, 6.556 ns
     - 2.8601 MHz, 49.89 %, 6.610 ns

The probe (benches/comp_probe.sp) runs the loop at the top code, the largest C_T, and times
the third ramp's edges from its crossing.

.. list-table:: Edges after the crossing and RAMP at the reset's end, top code, extracted
   :header-rows: 1

   * - Corner
     - CB falls
     - CMP rises
     - RST rises
     - RST falls
     - RAMP, switch on
     - RAMP as RST falls, and 2 ns later
   * - tt
     - 1.82 ns
     - 2.11 ns
     - 3.40 ns
     - 6.85 ns
     - 0.04 mV
     - -9.11, -3.75 mV
   * - slow_cold
     - 3.22 ns
     - 3.59 ns
     - 4.88 ns
     - 8.29 ns
     - 1.37 mV
     - -6.04, -1.81 mV
   * - fast_hot
     - -0.40 ns
     - -0.10 ns
     - 1.17 ns
     - 4.98 ns
     - -0.08 mV
     - -10.6, -6.20 mV

With RST still at 90 % of VDD the switch has emptied C_T to within 1.37 mV at every corner,
inside the spec's 3 mV. As the 16 um switch opens, its charge pulls RAMP below VSS by up to
11 mV, and the ramp starts from there. That adds about 1 to 2 ns to each ramp, which the
trim takes out at 27 C, and its drift over temperature is part of the loop's measured f.

Cost
----

The extracted loop takes about 8 CPU seconds for each microsecond of transient on one
thread: the comp bench, 7 us, about 59 s a run (356 s for the six comp runs of the record
at commit 33753d5), against the plan's assumption of 2 s/us in its Simulation count in CI.
The start runs took 441 s for three 12 us runs and 197 s for three 8 us runs in that record.
The record at d936c66 shares the machine with the crossing runs and reads about three
times as much. The startup_crossing bench, 41 us, took 11.4 min of CPU at tt_cold_high
alone (``signoff sim`` on the cells of commit e2d485c). The osc and cal benches of the top
cell will run the same loop, so the cost of CI must be counted again with them (design
review R9). ``signoff run`` pinned to two cores took 172 s (264 s of CPU) at commit 4a60fa6,
with the comp bench at three corners among the core and ramp benches, and the whole of
.ci/run on a clean clone 5 min 12 s.

Open points
-----------

- Leakage at fast_hot, 7.27 nA in the comparator's logic against the stretch row's 1 nA.
- Area. The single row is 15211 um2, and the top cell must still fit 50000 um2.
- The early trip at fast_hot, -0.4 ns at the top code, and the sizer's t_d, which leaves
  out the comparator's offset and falls 20 % short at slow_cold.
- VREF starts more slowly with three capacitors on it. The crossing runs put the whole
  loop's start-up at 2.92 to 5.72 us (PTAT core notes, Crossing runs), and the startup row
  waits for the startup bench.

Design review of the wake33 plan
================================

The design review of the plan looked for failures in ordinary operation, at limits and mode
changes, and in the budgets (R1 to R8). A second reading of the plan added three cases
(S1 to S3). The review of the CTAT-leg revision and a second simulation of the drawn core
added R9 to R14, and the study of the oscillator before its cells and a review of the work
orders added R15 to R24. R19 and R22 came in with the comparator, R25 with the crossing
runs and R26 with the notes on the comparator's current, and R24 belongs to the top cell
and comes with it. Each finding is kept here with the case that fails, its severity, what
the design now does about it, and the test or run that covers it. "Not yet covered" names
the part of the work that will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice applies no temperature coefficient to the body of res_xhigh_po. With the
       card's TC, a plain PTAT core trimmed at 27 C leaves the 1.7 to 3.1 MHz window
       on silicon while every row passes in the sign-off model.
     - high
     - The core adds a CTAT leg, R3 = 18.6 R1 from each OTA input to VSS (see S1), so the
       current spans 1.16 times from -40 to 125 C in the sign-off model and 1.75 times
       with the card's TC, both inside the window's 1.82. Sign-off still simulates the kit
       as ngspice evaluates it, and the sizer prints both resistor models.
     - ``thrsize size`` equations (20) and (21); tests/size.test checks the card-TC
       column at one point against a hand calculation. The study with the osc and cal
       benches in the card model is not yet covered (release1:study:resistor_tc).
   * - R2
     - CI would not fit in 60 minutes on two cores with a bit-by-bit trim search and
       twelve cal temperatures.
     - high
     - The trim is solved from two codes and confirmed with a third, the cal bench sweeps
       nine temperatures in one run, and each transient stops after start-up and four
       periods.
     - The wall time of .ci/run on a clean clone is recorded with each issue that adds
       benches. With the tests, two drawn cells and no bench (the run that brought
       pnp_array and ptat_core), it took 25 s on eight cores and 24 s pinned to two. The
       bench budget is not yet covered (the osc and cal benches).
   * - R3
     - Signed error figures meet a lone maximum by being negative, so a correct count
       prints -0.97 about half the time.
     - medium
     - Every error and current is printed as a magnitude, and the count rows take f from
       the mean period between the first and last edges in the window.
     - tests/bench.test feeds the core post script a prediction below and above the
       simulation and one just past 10 %, and the script prints the error as a magnitude.
       Not yet covered: the count bench.
   * - R4
     - A code chosen from one gate window can leave the frequency 1.45 % off.
     - low
     - The reader counts over at least 8 windows. The trim has seven bits (R16, R23).
     - ``thrsize size`` line (51) prints the modelled residual, +/-0.55 % with seven bits,
       and the code sweep of the drawn bank gives +/-0.65 % (see R16). The procedure is not
       yet covered (the datasheet).
   * - R5
     - With Celsius in kT/q, a rebuild meets the log of a negative number and crashes,
       which is no catch for the celsius_kt fault.
     - medium
     - Temperatures are converted to kelvin once, at the interface, and refused there out
       of range. kT/q itself takes kelvin and checks nothing. The fault has no rebuild.
     - tests/size.test refuses a temperature just past each end of the range at the
       interface. The [[fault]] celsius_kt is caught by iptat_prediction at every corner
       (83 to 100 % in ``signoff run`` at commit 6e8b3cb, see the core notes).
   * - R6
     - With Q8 wired as one device, the start-up path sets the current and the trim pulls
       the frequency back into its window.
     - medium
     - The fault pnp_ratio_1to1 fails the untrimmed iptat_prediction row.
     - The [[fault]] pnp_ratio_1to1 is caught by iptat_prediction at slow_cold and fast_hot
       (14.8 and 154 % in ``signoff run`` at commit 6e8b3cb). The extracted core keeps
       running at its nominal current at tt (0.06 % off), held by the start-up kick against
       the OTA.
   * - R7
     - A dead oscillator voids the run instead of failing a row on a number.
     - medium
     - Measures that may find no edge go in may_fail, the frequency is counted from edges
       over a fixed window, and a start-up that never settles prints the transient length.
     - The comp bench measures every edge on its own in may_fail, and its post script prints
       0 MHz, 0 % duty and 1000 for t_d and the kick when an edge is missing. tests/comp.test
       2.3 feeds it a run with a measure that found no edge. ``make comp-runs`` runs the loop with PWRUP
       held low at all three corners, and every figure fails its row on a number without
       voiding the run (record at commit d936c66). Not yet covered: the osc and startup
       benches.
   * - R8
     - The locked corners (ss with high passives, ff with low) are not a section of the
       kit's library, and loading two sections stops ngspice.
     - medium
     - The bench runner writes one model file per corner from the kit's parameter and
       model files.
     - ``thrsize bench run`` writes the model file of each corner. tests/bench.test checks
       the files for slow_cold and compares its iptat_ua there with ``signoff sim`` on the
       same schematic netlist.
   * - R9
     - CI would take about 52 minutes of its 60 on two cores, before the build, once the osc
       and cal benches run their transients from start-up.
     - high
     - The osc and cal transients start from the core's operating point with the ramp held
       in reset, and only the startup bench measures start-up.
     - The comp bench starts from the core's operating point with the ramp held in reset and
       the toggle cleared, and checks the core current. Its extracted loop costs about 8
       CPU seconds for each microsecond of transient, four times the plan's 2 s/us (see the
       comparator notes). Not yet covered: the osc and cal benches. Each issue records
       ``signoff run`` pinned to two cores. With the core bench alone it took 16.4 s at
       commit 6e8b3cb, with the core and ramp benches and four drawn cells 34.3 s (54 s of
       CPU) at commit 9d4ed96, and with the comp bench and five drawn cells 172 s (264 s
       of CPU) at commit 4a60fa6.
   * - R10
     - A count taken from the edges inside the window stays within one count of Tw f for any
       periodic OSC, so a step the wrong way or OSC at half rate passes.
     - medium
     - f comes from the 16 periods after the window at the same code, the step is made with
       PWRUP low, and own rows hold the step ratios.
     - Not yet covered: the count bench and the tests of its post script.
   * - R11
     - With the fixed C_T halved, the trim still reaches 2.2 MHz at two corners, so
       timing_cap_halved is caught at slow_cold alone.
     - low
     - The osc post script predicts f from the sizing's C_T at the code that the bench found.
     - Not yet covered: the osc bench and the fault timing_cap_halved.
   * - R12
     - The drawn core's mismatch is about twice the 10 mV offset budget (6.5 mV sigma in five
       samples), and the current spreads by 9.4 % sigma.
     - medium
     - The trim range is sized from 20 mismatch samples of the core with vref and ramp.
     - ``make ramp-runs`` (benches/ramp_mc.sp, 20 samples of the extracted cells at tt, record
       at commit 13fcaa4): I spreads by 6.4 % sigma and f before trim by 1.69 %. The bank is
       sized for that 3 sigma (5.1 %) and 5 % to spare in the sizer's model, and the ramp
       rows hold. R16 gives what the closed loop leaves at slow_cold. The OTA and mirror are
       kept. The osc and cal benches with mismatch samples are not yet covered.
   * - R13
     - With PWRUP low, MNI at 0.5 um holds the whole supply and puts the core over 1 nA at ff,
       3.6 V and 125 C. At tt most of the quoted leakage was ngspice's default gmin.
     - low
     - MNI is 2 um long (the spec's hold_l). It is the only power-down switch that holds the
       supply while powered down. The leakage runs set gmin to 1e-15 S.
     - tests/emit.test holds MNI at 2 um. The core's leakage run (``make core-runs``,
       benches/core_leak.sp) gives 0.11 pA at tt and 50 pA at fast_hot at commit 6e8b3cb
       (see the core notes). The rows leakage and leakage_fast_hot wait for the leak bench
       on the complete sensor.
   * - R14
     - VS couples 20 fF into EB and 12 fF into Y, so its fall after the kick pushes charge
       into the OTA, and the schematic underestimates start-up.
     - low
     - VS runs between a VDD and a VSS track wherever it is routed, and the startup row is
       held on the extracted netlist.
     - layout-4.1 in tests/layout.test extracts the drawn core and requires less than 2 fF
       from VS and the RS string to the OTA and mirror nets. The core's start-up run on the
       extracted netlist gives 3.48 to 4.16 us at commit 3d6afab. The startup row waits for
       the startup bench on the extracted wake33.
   * - R15
     - The reset edge reaches PG and VREF through the ramp mirror's gate-drain capacitance,
       and VREF moved by 60 mV in the study.
     - medium
     - Each ramp mirror unit drives RAMP through a PMOS cascode with its gate on a diode fed
       by one more mirror unit. PG, VC and RAMP are routed between supply tracks.
     - The row vref_kick (ramp.vref_kick_mv at most 1.2 mV at every corner) holds on the
       extracted cells: 0.47, 0.21 and 0.80 mV at tt, slow_cold and fast_hot (``signoff sim``
       at commit 060e6d2). The osc transient over temperature is not yet covered.
   * - R16
     - The trim bank was narrower than the corners need, and six bits left +/-0.9 %.
     - medium
     - The sizer spans the C_T that trims each corner at 27 C in its model, with the mirror's
       gain and the wiring on RAMP, widened by 3 sigma of mismatch and 5 %. Seven bits, 84
       fixed units. Each bank's switch stands at its pad, so no bank node runs in a routing
       channel.
     - The rows ramp_low_code and ramp_top_code hold on the extracted cells (2.446 MHz at
       slow_cold, 1.985 MHz at fast_hot, both at 27 C, ``signoff sim`` at commit 060e6d2).
       ``make ramp-codes`` at commit d5eca76 gives a greatest gap of 1.30 % between codes,
       which tests/ramp.test 8.4 holds to 1.4 %. One step, at code 64, is -0.7 of a mean
       step. The closed loop runs slower than the sizer's model, and at slow_cold its lowest
       code leaves less than 3 sigma of mismatch above 2.2 MHz (reference and ramp notes,
       Sizing). No bench trims the closed loop yet.
   * - R17
     - VREF follows the core current, so mismatch spreads it over the comparator's input.
     - low
     - The sizer names the comparator's input range, VREF's extremes widened by 3 sigma of
       the mismatch run's 4.8 %: 1.024 to 1.392 V.
     - ``thrsize size`` line (67), and the row vref_range (1.03 to 1.39 V). The mismatch run
       gives 1.093 to 1.326 V (record at commit 13fcaa4). Line (68) gives the pair 156.9 mV of
       headroom at slow_cold with VREF at 1.392 V, against the budget's 150 mV. No bench runs
       the comparator with VREF at the ends of the range yet.
   * - R18
     - The extracted core has a non-physical DC solution with no current.
     - low
     - Every bench that starts from an operating point checks the core current against the
       sizer and prints failing figures when it is more than 30 % off. The ramp decks guess
       PG and the emitters near the live point.
     - benches/ramp_post.tcl, with tests/ramp.test at 29 and 31 % off in both directions.
       The ramp decks and the mismatch run read the current at every operating point.
   * - R19
     - A reset that fires once per comparator edge locks the loop with C_T charged past a VREF
       that is still rising at power-up.
     - high
     - The reset re-fires from its own end for as long as the comparator reads the ramp above
       VREF.
     - ``make comp-runs`` holds VREF at VSS for 2 us and, in a second run, starts with C_T at
       VDD, on the extracted cells at all three corners. The reset fires a third time within
       25 ns while VREF is held, the full C_T is below 50 mV within 15 ns, and the loop then
       runs at the comp bench's frequency and duty in both (record at commit d936c66).
   * - R20
     - The trim-range rows were held at the corner temperatures, where a fixed code runs
       8 % faster at 125 C.
     - high
     - The rows ramp_low_code and ramp_top_code are held at 27 C at every corner.
     - signoff/wake33.toml, ``at = {temp = [27]}`` on both rows.
   * - R21
     - A free choice of R_A can spend the error budget.
     - medium
     - The sizer picks R_A by the least budgeted error over 0 to 70 C among the values whose
       card-TC frequencies stay inside the window. It picks 20 R1 (1.393 C, 0.64 % margin).
     - ``thrsize size`` lines (26) to (39). tests/equations.test 9.6 and 9.7 give the rule
       unequal budgets in both orders and a least budget outside the window.
   * - R22
     - The measured t_d ran to the reset's rising edge and the sizing summed the toggle,
       so the bench could read two thirds of the real figure.
     - medium
     - comp.td_ns runs from the crossing to RST falling at half of VDD, and the sizer's t_d
       is the comparator's delay, the logic to RST rising and the reset width.
     - The comp bench's post script, with tests/comp.test 2.1 against a logged run worked
       by hand. ``make comp-runs`` holds the sizer's t_d within 25 % of the extracted bench
       at each corner (7.19 against 8.21 ns at tt) and probes its parts at the top code.
   * - R25
     - With every cell's mirror gates on PG, the core cycled at tt, 3.3 V, -40 C with high
       passives.
     - high
     - Three compensation units on X.
     - Row startup_crossing, ``make crossing-runs``.
   * - R26
     - The sizer counts each PG device at its W/L share of the 4/8 um unit. The comparator's
       shorter devices draw more than the sizer's 27.4 uA.
     - low
     - The notes call it the sizer's.
     - Not yet covered: row active_current.
   * - S1
     - The frequency window is given up on silicon, though the client's devices can hold
       it: a charging current of dVBE/R1 + VBE/(18.6 R1) with a flat VREF spans 1.15
       times in the sign-off model and 1.72 times with the card's TC.
     - high
     - Taken into ptat_core. By the sizer's equations the current spans 1.16 and 1.75
       times (plain PTAT core 1.71 and 2.56, with ctat_ratio 0). The frequency target moves to
       2.2 MHz, which centres the card-TC span in the window. The plan's study puts the
       cost at the full-range error in the sign-off model, about 2.3 C against 0.15 C for a plain PTAT core
       before any delay or mismatch, so the 1.5 C stretch row is not expected to hold.
       The 0 to 70 C error is 0.38 C in the sign-off model and 1.9 C with the card's TC.
       The start-up releases at about 0.47 of the final current, above the 0.41 that the
       CTAT legs can carry while the PNPs are off.
     - ``thrsize size`` (20), (21), (23) and (17). The window itself is not yet covered (the
       vref, ramp and osc bench, and the resistor TC study).
   * - S2
     - The frequency row runs no mismatch, and an OTA offset of -8 mV would bend a
       trimmed plain PTAT core below 1.7 MHz at -40 C, which no cal sample shows.
     - medium
     - With the CTAT leg the core is far less sensitive. A deck outside the repository,
       run on the first drawing at tt, moved f(-40)/f(27) from 0.939 to 0.933 or 0.945
       with an 8 mV offset of either sign, so a part trimmed to 2.2 MHz would run at about
       2.06 MHz at -40 C. No committed deck repeats that run yet. The OTA offset budget is
       10 mV. An own check that holds the -40 and 125 C frequencies of every cal mismatch
       sample to the window comes with the cal bench.
     - Not yet covered: the cal bench and its own check.
   * - S3
     - A start-up bench that stops four periods after start-up cannot see a slow tail,
       and a start-up that never settles prints a length below 10 us.
     - medium
     - The startup bench runs to at least 10 us plus one gate window, takes the settled
       period from its end, and prints that full length when the period never settles.
     - Not yet covered: the startup bench.

package require tcltest 2.5
namespace import tcltest::*
file mkdir build/test
configure -tmpdir build/test {*}$argv

lappend auto_path thrsize
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

# Hand calculations use the tt fit of kit.tcl at 27 C unless a test says otherwise:
# pfet vth0 0.93074 V, KP 30.962 uA/V2, theta 0.068944 /V, gamma 0.65008, phi 0.8 V;
# nfet vth0 0.77816 V, KP 87.303 uA/V2, theta 0.0071466 /V.

# number format
test equations-1.1 {SI prefixes, rounding into the next prefix, signs and zero} -body {
    list [thrsize::eq::si 0 V] [thrsize::eq::si 53.7846e-3 V] [thrsize::eq::si 999.96e-9 A] \
        [thrsize::eq::si -2.5e-6 A] [thrsize::eq::si 45281.3 Ohm 5]
} -result {{0 V} {53.78 mV} {1.000 uA} {-2.500 uA} {45.281 kOhm}}

# PNP
test equations-2.1 {VBE at ss, high passives, -40 C and 1 uA against a hand calculation} -body {
    # dT = 233.15 - 303.15 = -70 K, T/Tnom = 0.769091, kT/q = 20.0913 mV
    # nF = 1.0009 (1 + 5.972e-6 x -70 - 3e-8 x 4900) = 1.000334
    # IS = 7.119e-18 x 1.0046 / (228 / 197) = 6.17936e-18 A
    # BF = 16.603 x 1.1288 x 1.3^0.95 x 0.769091^1.692 = 15.4214
    # ISE(T) = 1.031e-15 x 0.745 x exp((1.125 (T/Tnom - 1) / (kT/q) + 5 ln(T/Tnom)) / 1.64)
    #   / 0.769091^1.692 = 2.0267e-19 A
    # IE = IS(T) g exp(VBE / (nF kT/q)) + ISE(T) exp(VBE / (1.64 kT/q)) with g = 1 - VBE / 4.3 + 1 / BF,
    # solved by bisection: VBE = 807.4255 mV, g = 0.877072, recombination 8.893 nA
    set result [thrsize::eq::vbe 1e-6 233.15 ss high]
    list [within [dict get $result value] 0.8074255 2e-6] [within [dict get $result recombination] 8.893e-9 0.01e-9]
} -result {1 1}

test equations-2.2 {VBE line names its current and temperature} -body {
    dict get [thrsize::eq::vbe 1e-6 233.15 ss high] line
} -match glob -result {VBE = nF * = 807.4 mV at IE = 1.000 uA, 233.15 K with nF = 1.0003, IS = 6.179e-18 A, g = * = 0.8771, Irec = * = 8.893 nA}

test equations-2.3 {dVBE of Q1 against one Q8 emitter at the core's PNP current} -body {
    # VBE(1.191938 uA) - VBE(0.148992 uA) at 300.15 K, tt, both solved as in equations-2.1:
    # 54.3523 mV, 0.568 mV above 25.865 mV x ln 8
    within [dict get [thrsize::eq::dvbe_card 1.191938e-6 300.15] value] 54.3523e-3 0.1e-6
} -result 1

test equations-2.4 {a current that recombination would take whole is refused} -body {
    error_of {thrsize::eq::vbe 1e-15 398.15}
} -result {VBE at IE = 1.000 fA: the recombination current takes all of it}

# fitted MOS model
test equations-3.1 {the fit is looked up by process and temperature} -body {
    list [dict get [thrsize::eq::mos_card pfet ff 398.15] vth0] [dict get [thrsize::eq::mos_card nfet ss 233.15] kp] \
        [dict get [thrsize::eq::mos_card nfet tt 300.15] phi]
} -result {0.7159 0.00012691 0.8}

test equations-3.2 {a process with no fit, or an unknown kind, is refused} -body {
    list [error_of {thrsize::eq::mos_card nfet nokit 300.15}] [error_of {thrsize::eq::mos_card resistor tt 300.15}] \
        [error_of {thrsize::eq::mos_card resistor tt 310.15}]
} -result {{no MOS characterisation at nokit and 27.00 C, only at tt, 27 C; ss, -40 C; ff, 125 C (make characterise)}\
    {no resistor in the MOS characterisation at tt, 27 C} {no resistor in the MOS characterisation at tt, 27 C}}

test equations-3.9 {between fits the law moves the process's own fit} -body {
    # ss at 27 C from ss at -40 C: vth0 1.0872 - 1.8058 mV/K x 67 K = 0.9662114 V,
    # KP 39.087 u x (300.15 / 233.15)^-1.1681 = 29.0997 uA/V2, theta and gamma kept
    set card [thrsize::eq::mos_card pfet ss 300.15]
    list [within [dict get $card vth0] 0.9662114 1e-7] [within [dict get $card kp] 29.0997e-6 1e-10] \
        [dict get $card theta] [dict get $card gamma] [dict get [thrsize::eq::mos_card nfet tt 300.15] vth0]
} -result {1 1 0.057393 0.6451 0.77816}

test equations-3.10 {a kind without a temperature law is refused off its fit, not taken flat} -body {
    set saved $::thrsize::kit::mos_temperature
    dict unset ::thrsize::kit::mos_temperature nfet
    set result [list [error_of {thrsize::eq::mos_card nfet tt 310.15}] [dict get [thrsize::eq::mos_card nfet tt 300.15] kp]]
    set ::thrsize::kit::mos_temperature $saved
    set result
} -result {{no temperature law for nfet, so no MOS parameters at tt and 37.00 C} 8.7303e-05}

test equations-3.3 {threshold with 1 V of source-body voltage} -body {
    # 0.93074 + 0.65008 (sqrt(1.8) - sqrt(0.8)) = 0.93074 + 0.65008 x 0.447214 = 1.221465 V
    list [within [thrsize::eq::threshold pfet 1.0 tt 300.15] 1.221465 1e-6] \
        [thrsize::eq::threshold pfet 0 tt 300.15]
} -result {1 0.93074}

test equations-3.4 {saturation current of a 4/8 pfet at |VGS| = 2 V} -body {
    # Vov = 1.06926 V, 30.962 u / 2 x 0.5 x 1.143317 / (1 + 0.068944 x 1.06926) = 8.24224 uA
    within [thrsize::eq::mos_current pfet 2.0 3.0 0 4 8 tt 300.15] 8.24224e-6 1e-11
} -result 1

test equations-3.5 {triode current of a 1/20 pfet at |VGS| = 3.3 V and |VDS| = 1 V} -body {
    # Vov = 2.36926 V, 30.962 u x 0.05 x (2.36926 - 0.5) x 1 / (1 + 0.068944 x 2.36926) = 2.48748 uA
    within [thrsize::eq::mos_current pfet 3.3 1.0 0 1 20 tt 300.15] 2.48748e-6 1e-11
} -result 1

test equations-3.6 {the current stops growing at VDS = Vov and is zero below threshold} -body {
    set edge [thrsize::eq::mos_current pfet 2.0 1.06926 0 4 8 tt 300.15]
    set beyond [thrsize::eq::mos_current pfet 2.0 3.0 0 4 8 tt 300.15]
    list [within $edge $beyond 1e-15] [thrsize::eq::mos_current pfet 0.9 3.0 0 4 8 tt 300.15]
} -result {1 0.0}

test equations-3.7 {overdrive of a 4/8 pfet at 1 uA} -body {
    # KP W/(2L) = 7.7405 uA/V2, Vov = (I theta + sqrt((I theta)^2 + 4 x 7.7405u x I)) / (2 x 7.7405u) = 363.912 mV
    set mos [thrsize::eq::overdrive pfet 1e-6 4 8 tt 300.15]
    list [within [dict get $mos vov] 0.363912 1e-6] [dict get $mos threshold]
} -result {1 0.93074}

test equations-3.8 {overdrive gives the current back} -body {
    set vov [dict get [thrsize::eq::overdrive nfet 3e-6 1.6 4 ff 398.15] vov]
    set vgs [expr {[thrsize::eq::threshold nfet 0 ff 398.15] + $vov}]
    within [thrsize::eq::mos_current nfet $vgs 3.0 0 1.6 4 ff 398.15] 3e-6 1e-12
} -result 1

# OTA and mirror
test equations-4.1 {mirror unit of a 2 uA branch} -body {
    # Iu = 1 uA in 4/8: Vov 363.912 mV, |VGS| = 0.93074 + 0.363912 = 1.294652 V
    set mirror [thrsize::eq::mirror 2e-6 4 8]
    list [expr {[dict get $mirror value] == 1e-6}] [within [dict get $mirror vgs] 1.294652 1e-6]
} -result {1 1}

test equations-4.2 {tail in triode against a hand-solved drain node} -body {
    # T = 2.30853 V solves T = 0.684 + Vth(3.3 - T) + Vov(Itail / 4 in 2/8) with
    # Vth = 1.219396 V, |VGS| of the pair 1.624529 V, and
    # Itail = 30.962 u / 20 x (2.36926 - 0.991471 / 2) x 0.991471 / 1.163346 = 2.47189 uA
    set tail [thrsize::eq::tail 3.3 1 20 2 8 0.684]
    list [within [dict get $tail node] 2.30853 1e-5] [within [dict get $tail value] 2.47189e-6 1e-11] \
        [string match {*(triode) = 2.472 uA} [dict get $tail line]]
} -result {1 1 1}

test equations-4.3 {a tail whose drain sits low enough saturates} -body {
    # EA at 0 V still leaves |VDS| below Vov 2.37 V. Only with EA held 3 V below VSS and a
    # wide pair does T fall far enough for the tail to saturate.
    list [string match {*(triode)*} [dict get [thrsize::eq::tail 3.3 1 20 2 8 0.0] line]] \
        [string match {*(saturation)*} [dict get [thrsize::eq::tail 3.3 1 20 40 1 -3.0] line]]
} -result {1 1}

test equations-4.4 {each side of the pair is two devices at a quarter of the tail} -body {
    # 2.4 uA / 4 = 0.6 uA in 2/8: Vov = 399.117 mV, gm = 2 x 2 x 0.6 uA / 0.399117 V = 6.01327 uS
    set pair [thrsize::eq::ota_pair 2.4e-6 2 8]
    list [within [dict get $pair vov] 0.399117 1e-6] [within [dict get $pair value] 6.01327e-6 1e-11]
} -result {1 1}

test equations-4.5 {second stage width for equal VGS} -body {
    # 2 Iu / (Itail / 2) = 2 uA / 1.2 uA = 1.6667, x 2/8 = 0.41667, x 4 um = 1.6667 um, 1.665 on the grid;
    # 2 uA in 1.665/4: Vov 332.164 mV, V(X) = 0.77816 + 0.332164 = 1.110324 V
    set stage [thrsize::eq::second_stage 1e-6 2.4e-6 2 8 4]
    list [dict get $stage value] [expr {[dict get $stage current] == 2e-6}] [within [dict get $stage vgs] 1.110324 1e-6]
} -result {1.665 1 1}

test equations-4.6 {compensation capacitor and bandwidth} -body {
    # Cox = 3.9 x 8.8541878e-12 / 1.175e-8 = 2.938837e-3 F/m2, x 144 um2 = 423.193 fF a
    # unit, and three units 1.26958 pF; 6 uS / (2 pi x 1.26958 pF) = 752.16 kHz
    set one [thrsize::eq::compensation 6e-6 12 12 1]
    set three [thrsize::eq::compensation 6e-6 12 12 3]
    list [within [dict get $one value] 423.193e-15 1e-18] [within [dict get $one bandwidth] 2.25649e6 10] \
        [within [dict get $three value] 1.269579e-12 1e-17] [within [dict get $three bandwidth] 752.16e3 5]
} -result {1 1 1 1}

# start-up
test equations-5.1 {sense string units and voltage} -body {
    # 1.9 V / (1 uA x 168.4 kOhm) = 11.28, so 11 units and 11 x 0.1684 V = 1.8524 V
    set sense [thrsize::eq::sense_string 1.9 1e-6 168.4e3]
    list [dict get $sense units] [within [dict get $sense value] 1.8524 1e-9]
} -result {11 1}

test equations-5.2 {pull-up current at 3.3 V} -body {
    # 30.962 u / 2 x 0.021 x 2.36926^2 / 1.163346 = 1.56868 uA
    within [dict get [thrsize::eq::pullup 3.3 0.42 20] value] 1.56868e-6 1e-11
} -result 1

test equations-5.3 {release fraction of the kick} -body {
    # 1.5 uA in a 4/1 nfet: KP W/(2L) = 174.606 uA/V2, Vov = 92.717 mV,
    # VGS = 0.77816 + 0.092717 = 0.870877 V, 0.870877 / 1.85 = 0.470744
    within [dict get [thrsize::eq::release 1.85 1.5e-6 4 1] value] 0.470744 1e-6
} -result 1

# budget
test equations-6.1 {supply current adds two branches, the sense unit, tail, stage and pull-up} -body {
    # 2 x 2 + 1 + 2.5 + 2 x 1 + 1.5 = 11 uA
    within [dict get [thrsize::eq::budget 2e-6 1e-6 2.5e-6 1.5e-6] value] 11e-6 1e-15
} -result 1

test equations-6.2 {operating point sums its own parts} -body {
    set sizing [dict get [thrsize::size::solve [thrsize spec load specs/wake33.tcl]] sizing]
    set point [thrsize::eq::operating_point 233.15 $sizing 3.0 ss high]
    dict with point {}
    list [within $supply [expr {2 * $branch + $branch / 2 + $tail + $stage + $pullup}] 1e-15] \
        [within $stage $branch 1e-15]
} -result {1 1}
# reference
test equations-7.1 {VREF with Q3 at its own current against a hand-solved node} -body {
    # I = 2 uA into R_A = 912 kOhm (to Q3) and R_B = 866.4 kOhm. Bisection on Q3's current Ia
    # with I = Ia + (Ia R_A + VBE(Ia)) / R_B and VBE from the card as in equations-2.1:
    # Ia = 599.7805 nA, VBE3 = 666.1503 mV, VREF = Ia R_A + VBE3 = 1.2131501 V
    set result [thrsize::eq::vref 2e-6 912e3 866.4e3 300.15]
    list [within [dict get $result value] 1.2131501 1e-7] [within [dict get $result pnp] 599.7805e-9 0.01e-9] \
        [within [dict get $result alpha] [expr {866.4 / (912 + 866.4)}] 1e-12]
} -result {1 1 1}

test equations-7.2 {VREF at ss, high passives and -40 C} -body {
    # 1.5 uA, R_A = 900 kOhm, R_B = 800 kOhm, solved as in equations-7.1: Ia = 247.5938 nA,
    # VREF = 1.0019250 V
    set result [thrsize::eq::vref 1.5e-6 900e3 800e3 233.15 ss high]
    list [within [dict get $result value] 1.0019250 1e-7] [within [dict get $result pnp] 247.5938e-9 0.01e-9]
} -result {1 1}

test equations-7.3 {a divider that leaves Q3 no current is refused} -body {
    # alpha = 0.25 puts VREF near 0.31 V, below any VBE3
    error_of {thrsize::eq::vref 1e-6 600e3 200e3 300.15}
} -result {VREF: no current left for Q3 at I = 1.000 uA and R_A = 600.0 kOhm}

test equations-7.4 {R_B takes the whole count nearest the target, above or below} -body {
    # I = 2 uA, R_A = 912 kOhm, strips of 22.8 kOhm. At VREF = 1.21 V Q3 carries 596.484 nA,
    # so R_B = 1.21 / (2 u - 596.484 n) / 22.8 k = 37.81 units; 38 give 1.2131501 V, 37 give
    # 1.1961888 V. At 1.20 V the exact count is 37.22, and 37 is nearer.
    set upper [thrsize::eq::divider 1.21 2e-6 912e3 22.8e3 300.15]
    set lower [thrsize::eq::divider 1.20 2e-6 912e3 22.8e3 300.15]
    list [dict get $upper value] [within [dict get $upper vref] 1.2131501 1e-7] \
        [dict get $lower value] [within [dict get $lower vref] 1.1961888 1e-7]
} -result {38 1 37 1}

test equations-7.5 {a target that R_A cannot reach is refused} -body {
    # 2 uA x 100 kOhm + VBE3 stays far below 2 V however large R_B is
    error_of {thrsize::eq::divider 2.0 2e-6 100e3 22.8e3 300.15}
} -result {VREF of 2.000 V is out of reach with I = 2.000 uA and R_A = 100.0 kOhm}

test equations-7.6 {mirror copies into VREF and C_T} -body {
    set copies [thrsize::eq::copies 1 4]
    list [dict get $copies vref_units] [dict get $copies ramp_units] [dict get $copies value]
} -result {2 8 4}

# ramp
test equations-8.1 {C_T for 2.2 MHz, its ramp time and f_OSC} -body {
    set ramp [expr {1 / (2 * 2.2e6) - 10e-9}]
    set expected [expr {4 * 2e-6 * $ramp / 1.2}]
    set capacitance [dict get [thrsize::eq::timing_capacitor 2.2e6 10e-9 1.2 4 2e-6] value]
    set time [dict get [thrsize::eq::ramp_time 1.448485e-12 1.2 4 2e-6] value]
    set frequency [dict get [thrsize::eq::frequency 217.2727e-9 10e-9] value]
    list [within $capacitance $expected 1e-21] [within $capacitance 1.448485e-12 1e-18] \
        [within $time [expr {1.448485e-12 * 1.2 / (4 * 2e-6)}] 1e-18] [within $time 217.2727e-9 1e-13] \
        [within $frequency [expr {1 / (2 * (217.2727e-9 + 10e-9))}] 1e-6] [within $frequency 2.2e6 1]
} -result {1 1 1 1 1 1}

test equations-8.2 {a frequency that t_d alone exceeds is refused} -body {
    error_of {thrsize::eq::timing_capacitor 60e6 10e-9 1.2 4 2e-6}
} -result {f_OSC = 60.00 MHz leaves no ramp time beside t_d = 10.00 ns}

test equations-8.3 {MiM capacitance at each corner} -body {
    # 2.0 fF x 2.29^2 = 10.4882 fF, 2.23 fF x 2.385^2 = 12.684742 fF, 1.78 fF x 3.055 x 2.055 = 11.174885 fF
    list [within [thrsize::eq::mim_capacitance 2.14 2.14] 10.4882e-15 1e-20] \
        [within [thrsize::eq::mim_capacitance 2.14 2.14 high] 12.684742e-15 1e-20] \
        [within [thrsize::eq::mim_capacitance 3 2 low] 11.174885e-15 1e-20]
} -result {1 1 1}

# calibrated error and the R_A rule
test equations-9.1 {calibrated error of a bowed f, rising or falling, with a point outside the range} -body {
    # f = 2 MHz +/- 2 kHz/K x + (1 Hz/K2) x (70 - x), x = T - 273.15 K: the line through the
    # ends has a slope of 2 kHz/K, and the bow is x (70 - x) / 2000 K, 0.6125 K at 35 C.
    # -40 C lies outside 0 to 70 C.
    set kelvins {233.15 273.15 290.65 308.15 325.65 343.15}
    set results {}
    foreach sense {1 -1} {
        set frequencies [lmap x {-40 0 17.5 35 52.5 70} {expr {2e6 + $sense * 2000 * $x + $x * (70 - $x)}}]
        set fit [thrsize::eq::calibrated_error $kelvins $frequencies 273.15 343.15]
        lappend results [within [dict get $fit value] 0.6125 1e-9] [within [dict get $fit slope] [expr {$sense * 2000}] 1e-6] \
            [llength [dict get $fit errors]] [within [lindex [dict get $fit errors] 1] 0.459375 1e-9]
    }
    set results
} -result {1 1 5 1 1 1 5 1}

test equations-9.2 {a range without its end points or with a flat f is refused} -body {
    list [error_of {thrsize::eq::calibrated_error {273.15 300.15} {2e6 2.1e6} 273.15 343.15}] \
        [error_of {thrsize::eq::calibrated_error {273.15 343.15} {2e6 2e6} 273.15 343.15}]
} -result {{calibrated error: no frequency at 343.15 K} {calibrated error: f is the same at 273.15 K and 343.15 K}}

test equations-9.3 {window margin takes the nearer edge, in either order, and goes negative outside} -body {
    # (3.1 - 3.08) / 3.1 = 0.645161 % against (1.75 - 1.7) / 1.7 = 2.941176 %;
    # (1.71 - 1.7) / 1.7 = 0.588235 % against (3.1 - 2.5) / 3.1 = 19.35 %
    lmap frequencies {{1.75e6 3.08e6} {3.08e6 1.75e6} {1.71e6 2.5e6} {2.5e6 1.71e6} {1.69e6 2.5e6} {1.7e6 3.1e6}} {
        format %.6f [expr {100 * [dict get [thrsize::eq::window_margin $frequencies 1.7e6 3.1e6] value]}]
    }
} -result {0.645161 0.645161 0.588235 0.588235 -0.588235 0.000000}

test equations-9.4 {error budget adds each bow over the sensitivity} -body {
    # 0.4 C + 0.05 % / 0.082 %/K + 2 x 2.2 MHz x 0.1 ns / 0.082 %/K = 0.4 + 0.609756 + 0.536585 C
    set budget [thrsize::eq::error_budget 0.4 8.2e-4 5e-4 1e-10 2.2e6]
    list [within [dict get $budget value] 1.546341 1e-6] [within [dict get $budget delay] 0.536585 1e-6]
} -result {1 1}

test equations-9.5 {a sensitivity that is not above 0 is refused} -body {
    error_of {thrsize::eq::error_budget 0.4 0 5e-4 1e-10 2.2e6}
} -result {error budget: sensitivity 0 /K is not above 0}

test equations-9.6 {the rule takes the least budget, in either order} -body {
    set higher {name 24 budget 1.5 margin 0.01}
    set lower {name 20 budget 1.4 margin 0.02}
    list [dict get [thrsize::eq::ra_rule [list $higher $lower]] value name] \
        [dict get [thrsize::eq::ra_rule [list $lower $higher]] value name]
} -result {20 20}

test equations-9.7 {a least budget outside the window is passed over, one at the edge is not} -body {
    set outside {name 16 budget 1.2 margin -0.0001}
    set edge {name 18 budget 1.3 margin 0.0}
    set inside {name 24 budget 1.5 margin 0.01}
    list [dict get [thrsize::eq::ra_rule [list $outside $inside]] value name] \
        [dict get [thrsize::eq::ra_rule [list $inside $outside]] value name] \
        [dict get [thrsize::eq::ra_rule [list $outside $edge $inside]] value name]
} -result {24 24 18}

test equations-9.8 {no choice inside the window is refused, naming the nearest} -body {
    error_of {thrsize::eq::ra_rule {{name 16 budget 1.2 margin -0.02} {name 20 budget 1.3 margin -0.005}}}
} -result {no R_A keeps the card-TC frequencies inside the window, the nearest is 20 at -0.50 %}

# trim
# Hand figures of this group were worked in a separate Python calculation. At 2.10 um a unit
# is 2.0 x 2.25^2 = 10.125 fF typical, 2.23 x 2.345^2 = 12.262826 fF high and
# 1.78 x 2.155^2 = 8.266365 fF low.
set bank_caps {typical high low}
set bank_lows {1270e-15 1104e-15 1494e-15}
set bank_highs {1536e-15 1336e-15 1806e-15}

test equations-10.1 {trim span is g C_T widened at each corner, in either order} -body {
    # 0.977 x 1.2 pF = 1.1724 pF, x 0.955 x 0.95 = 1.0636599 pF; 0.977 x 1.7 pF x 1.045 x 1.05 = 1.8224225 pF
    set result {}
    foreach {names capacitances} {{tt slow_cold fast_hot} {1.4e-12 1.2e-12 1.7e-12} {fast_hot slow_cold tt} {1.7e-12 1.2e-12 1.4e-12}} {
        set span [thrsize::eq::trim_span $names $capacitances 0.977 0.045 0.05]
        set slow [lsearch $names slow_cold]
        set fast [lsearch $names fast_hot]
        lappend result [within [lindex [dict get $span targets] $slow] 1.1724e-12 1e-19] \
            [within [lindex [dict get $span lows] $slow] 1.0636599e-12 1e-19] \
            [within [lindex [dict get $span highs] $fast] 1.8224225e-12 1e-19]
    }
    set result
} -result {1 1 1 1 1 1}

test equations-10.2 {C_eff at a code holds the wiring, the off bits' bottom plates and the units on} -body {
    # 188 + 69 x (127 - 37) / 127 + 10.125 x (69 + 37) = 188 + 48.897638 + 1073.25 = 1310.147638 fF,
    # 188 + 69 + 69 x 10.125 = 955.625 fF at code 0, 188 + 196 x 10.125 = 2172.5 fF at 127
    lmap code {37 0 127} {
        format %.6f [expr {1e15 * [dict get [thrsize::eq::ramp_capacitance $code 7 69 10.125e-15 188e-15 69e-15] value]}]
    }
} -result {1310.147638 955.625000 2172.500000}

test equations-10.3 {bank square, fixed part and residual against a hand calculation} -body {
    # 7 bits. At 2.09 um (10.0352, 12.158462, 8.189825 fF) F = floor(min((1104 - 257) / 12.158462,
    # ...)) = floor(69.66) = 69, and 69 + 127 = 196 falls short of (1806 - 188) / 8.189825 = 197.56.
    # At 2.10 um F = floor((1104 - 257) / 12.262826) = floor(69.07) = 69 and 196 reaches 195.73.
    # Half an effective step: (12.262826 - 69 / 127) / 2 / 1104 = 0.530775 % at slow_cold,
    # 0.377232 % at tt, 0.258469 % at fast_hot.
    set bank [thrsize::eq::trim_bank 7 {tt slow_cold fast_hot} $bank_caps $bank_lows $bank_highs 188e-15 69e-15]
    list [dict get $bank side] [dict get $bank fixed] [within [lindex [dict get $bank value] 1] 12.262826e-15 1e-21] \
        [within [dict get $bank residual] 0.00530775 1e-8] [dict get $bank worst] \
        [lmap value [dict get $bank residuals] {format %.5f [expr {100 * $value}]}]
} -result {2.10 69 1 1 slow_cold {0.37723 0.53078 0.25847}}

test equations-10.4 {bits are the least whose bank meets the residual, just past either side} -body {
    # 7 bits leave 0.5307753 % at slow_cold and 6 bits (2.98 um, 36 fixed) 1.0008223 %
    set names {tt slow_cold fast_hot}
    lmap residual {0.005307754 0.005307752 0.010008224 0.010008222} {
        dict get [thrsize::eq::trim_bits $names $bank_caps $bank_lows $bank_highs 188e-15 69e-15 $residual] value
    }
} -result {7 8 6 7}

test equations-10.5 {a corner whose lowest code misses the low end leaves fewer fixed units, in either order} -body {
    # tt alone: 2.00 um (9.245 fF), F = floor((1270 - 257) / 9.245) = 109. At slow_cold that puts
    # the lowest code at 257 + 109 x 11.239256 = 1482.1 fF, above 1104 fF, so slow_cold binds:
    # F = floor((1104 - 257) / 11.239256) = floor(75.36) = 75, 1099.94 fF against 1104 fF
    set alone [thrsize::eq::trim_bank 7 tt typical 1270e-15 1536e-15 188e-15 69e-15]
    set both [thrsize::eq::trim_bank 7 {tt slow_cold} {typical high} {1270e-15 1104e-15} {1536e-15 1336e-15} 188e-15 69e-15]
    set reversed [thrsize::eq::trim_bank 7 {slow_cold tt} {high typical} {1104e-15 1270e-15} {1336e-15 1536e-15} 188e-15 69e-15]
    set unit [lindex [dict get $both value] 1]
    list [dict get $alone side] [dict get $alone fixed] [dict get $both side] [dict get $both fixed] \
        [dict get $reversed fixed] [expr {257e-15 + 75 * $unit <= 1104e-15}] [expr {257e-15 + 76 * $unit > 1104e-15}]
} -result {2.00 109 2.00 75 75 1 1}

test equations-10.6 {a corner whose top code misses the high end takes a larger square, in either order} -body {
    # tt alone: 2.00 um and 109 fixed reach 188 + 236 x 7.516985 = 1962.0 fF at a low-MiM corner,
    # short of 2200 fF. At 2.23 um (11.3288 and 9.293781 fF) F = floor((1270 - 257) / 11.3288) = 89
    # and 216 falls short of (2200 - 188) / 9.293781 = 216.49; at 2.24 um (11.4242 and 9.375305 fF)
    # F = floor(88.67) = 88 and 215 reaches 214.61.
    set both [thrsize::eq::trim_bank 7 {tt fast_hot} {typical low} {1270e-15 1300e-15} {1536e-15 2200e-15} 188e-15 69e-15]
    set reversed [thrsize::eq::trim_bank 7 {fast_hot tt} {low typical} {1300e-15 1270e-15} {2200e-15 1536e-15} 188e-15 69e-15]
    list [dict get $both side] [dict get $both fixed] [dict get $reversed side] [dict get $reversed fixed]
} -result {2.24 88 2.24 88}

test equations-10.7 {the residual is the worst corner's, in either order, and a narrow span takes the least square} -body {
    set forward [thrsize::eq::trim_bank 7 {tt slow_cold fast_hot} $bank_caps $bank_lows $bank_highs 188e-15 69e-15]
    set backward [thrsize::eq::trim_bank 7 {fast_hot slow_cold tt} [lreverse $bank_caps] [lreverse $bank_lows] \
        [lreverse $bank_highs] 188e-15 69e-15]
    set narrow [thrsize::eq::trim_bank 7 tt typical 1270e-15 1300e-15 188e-15 69e-15]
    list [expr {[dict get $forward residual] == [dict get $backward residual]}] [dict get $backward worst] \
        [dict get $backward side] [dict get $backward fixed] [dict get $narrow side]
} -result {1 slow_cold 2.10 69 2.00}

test equations-10.8 {trim code is the nearest, either side of half a step} -body {
    # step = 10.125 - 69 / 127 = 9.581693 fF; code 0 at 257 + 69 x 10.125 = 955.625 fF, so
    # 46.4 steps is 1400.2156 fF and 46.6 steps 1402.1319 fF
    set names {a b}
    set codes [thrsize::eq::trim_code $names {1400.2156e-15 1402.1319e-15} {10.125e-15 10.125e-15} 7 69 188e-15 69e-15]
    dict get $codes value
} -result {46 47}

test equations-10.9 {a wiring and bank past a low end, or a residual that 16 bits miss, is refused} -body {
    # 16 bits keep the least square, (11.239256 - 69 / 65535) / 2 / 1104 = 0.50898 % at slow_cold
    list [error_of {thrsize::eq::trim_bank 7 {tt slow_cold} {typical high} {1270e-15 250e-15} {1536e-15 1336e-15} 188e-15 69e-15}] \
        [error_of {thrsize::eq::trim_bits {tt slow_cold fast_hot} $bank_caps $bank_lows $bank_highs 188e-15 69e-15 0.001}]
} -result {{trim: W + C_off = 257.0 fF is above the low end 250.0 fF at slow_cold}\
    {trim: 16 bits still leave +/-0.509 % at slow_cold against +/-0.10 %}}

test equations-10.10 {comparator range widens the least and greatest VREF, in either order} -body {
    # 1.0 x (1 - 3 x 5.6 %) = 0.832 V, 1.3 x (1 + 3 x 5.6 %) = 1.5184 V
    lmap vrefs {{1.2 1.0 1.3} {1.3 1.2 1.0}} {
        set range [thrsize::eq::comparator_range $vrefs 0.056]
        list [format %.4f [dict get $range low]] [format %.4f [dict get $range high]]
    }
} -result {{0.8320 1.5184} {0.8320 1.5184}}

# comparator and reset
# Hand figures of this group were worked in a separate Python calculation from the fits
# quoted at the top and, at ss and -40 C, pfet vth0 1.0872 V, KP 39.087 uA/V2, theta 0.057393 /V.
test equations-11.1 {copies of the mirror unit scale with W/L and count} -body {
    # 1/2 on a 4/8 unit: ratio 1, 8 x 1 uA = 8 uA; 2/2: ratio 2, 3 x 2 uA = 6 uA
    set tail [thrsize::eq::mirror_copies tail 2e-6 4 8 1 2 8]
    set wide [thrsize::eq::mirror_copies tail 2e-6 4 8 2 2 3]
    list [within [dict get $tail value] 8e-6 1e-15] [within [dict get $tail each] 1e-6 1e-15] \
        [within [dict get $wide value] 6e-6 1e-15] [string match {*so 8.000 uA = 4.00 I} [dict get $tail line]]
} -result {1 1 1 1}

test equations-11.2 {headroom at ss and -40 C against a hand calculation, just either side of its limit} -body {
    # I = 1.63 uA: unit 4/8 at 0.815 uA, Vov = 291.2003 mV; pair 5/0.5 at Itail / 4 = 1.63 uA,
    # Vov = 91.5653 mV, T = 1.392 + 1.0872 + 0.0915653 = 2.5707653 V, VSD = 429.2347 mV,
    # headroom = 429.2347 - 291.2003 = 138.0344 mV
    set result {}
    foreach limit {0.1380334 0.1380354} {
        set headroom [thrsize::eq::comparator_headroom 3.0 1.392 1.63e-6 4 8 6.52e-6 5 0.5 $limit ss 233.15]
        lappend result [within [dict get $headroom value] 0.1380344 1e-7] \
            [regexp {: (meets|short by)[^:]*$} [dict get $headroom line] -> verdict] $verdict
    }
    set result
} -result {1 1 meets 1 1 {short by}}

test equations-11.3 {ramp slope is M I over C_T} -body {
    # 4 x 2 uA / 1.45 pF = 5.517241 mV/ns
    within [dict get [thrsize::eq::ramp_slope 4 2e-6 1.45e-12] value] 5.517241e6 1
} -result 1

test equations-11.4 {node capacitance counts gates with their overlaps and drains by their edge} -body {
    # Cox(nfet) = 3.9 x 8.8541878e-12 / 1.16e-8 = 2.976839 fF/um2: gate 1/0.5 = 1.488420 +
    # 2 x 0.30674 = 2.101900 fF; pfet drain 2 um (0.146 + 0.19771) x 2 = 0.687420 fF; 2.789320 fF
    set devices [list \
        [thrsize::cells::nmos MG {d X g N s VSS b VSS} 1 0.5] \
        [thrsize::cells::pmos MD {d N g Y s VDD b VDD} 2 0.5] \
        [thrsize::cells::pmos MF {d VDD g VDD s VDD b VDD} 4 0.5] \
        [thrsize::cells::capacitor CN {c0 VSS c1 N} 2 2]]
    set node [thrsize::eq::node_capacitance $devices N]
    list [within [dict get $node value] 2.789320e-15 1e-21] [dict get $node gates] [dict get $node edges] \
        [error_of {thrsize::eq::node_capacitance $devices Z}]
} -result {1 1 1 {no device on net Z}}

test equations-11.5 {gate delay from the effective drive, and a stack as one longer device} -body {
    # nfet 1/2.5 at 3.3 V: I(3.3, 1.65) = 96.04098 uA, I(1.65, 3.3) = 13.18971 uA, Ieff 54.61534 uA,
    # 24.59 fF x 3.3 / (2 x 54.61534 uA) = 742.8956 ps. Three pfets 3/0.5 in series are a 3/1.5:
    # Ieff = (135.6296 + 15.26095) / 2 = 75.44526 uA, 32.81 fF x 3.3 / (2 Ieff) = 717.5600 ps
    set single [thrsize::eq::gate_delay D1 nfet 1 2.5 1 24.59e-15 3.3]
    set stack [thrsize::eq::gate_delay Q pfet 3 0.5 3 32.81e-15 3.3]
    list [within [dict get $single drive] 54.61534e-6 1e-11] [within [dict get $single value] 742.8956e-12 1e-16] \
        [within [dict get $stack value] 717.5600e-12 1e-16] [string match {Q (3 x pfet 3.00/0.50 um in series, *} [dict get $stack part]]
} -result {1 1 1 1}

test equations-11.6 {a gate that cannot turn on at its supply is refused} -body {
    error_of {thrsize::eq::gate_delay X nfet 1 0.5 1 10e-15 0.7}
} -result {X: the nfet of 1.00/0.50 um has no drive at VDD = 0.70 V}

test equations-11.7 {comparator delay with the second stage taking all of Istage, and before it} -body {
    # S = 5 mV/ns, Itail = Istage = 8 uA, pair 5/0.5, two loads 0.5/0.5, C_A = 6 fF:
    # Vov1 = 114.1083 mV, gm1 = 70.10885 uS, Vov2 = 303.0402 mV,
    # a = gm1 S / (2 C_A Vov2) = 9.639654e16 /s2, x reaches 1 at 1 / sqrt(a) = 3.220841 ns.
    # C_C = 9 fF: C is at 8 uA / 9 fF x 7/15 x 3.220841 ns = 1.336053 V there, and VDD / 2 at
    # 3.220841 + (1.65 - 1.336053) / (8 uA / 9 fF) = 3.574032 ns.
    # C_C = 4 fF: (8 uA / 4 fF) (2 a t^3 / 3 - a^2 t^5 / 5) = 1.65 V at 2.502801 ns, before x = 1.
    set saturated [thrsize::eq::comparator_delay 5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 9e-15 3.3]
    set early [thrsize::eq::comparator_delay 5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 4e-15 3.3]
    list [within [dict get $saturated gm] 70.10885e-6 1e-11] [within [dict get $saturated vov2] 0.3030402 1e-7] \
        [within [dict get $saturated value] 3.574032e-9 1e-15] [within [dict get $early value] 2.502801e-9 1e-15] \
        [string match {*with all of Istage from 3.221 ns} [dict get $saturated line]] \
        [string match {*before the second stage takes all of Istage*} [dict get $early line]]
} -result {1 1 1 1 1 1}

test equations-11.8 {past Itail the pair slews, and A falls at Itail / C_A} -body {
    # S = 50 mV/ns, C_A = 200 fF, C_C = 59 fF: a = 2.891896e16 /s2, the pair reaches Itail at
    # ts = 8 uA / (gm1 S) = 2.282166 ns with x = a ts^2 = 0.1506180, then x rises at
    # b = 8 uA / (C_A Vov2) = 1.319957e8 /s and reaches 1 at 8.717088 ns. C is at
    # (8 uA / 59 fF) (2 a ts^3 / 3 - a^2 ts^5 / 5 + (G(1) - G(0.1506180)) / b) = 0.6923706 V
    # there, G(x) = x^2 - x^3 / 3, and VDD / 2 at 15.77960 ns, where without the slew it
    # would be 15.30498 ns. C_C = 4 fF: VDD / 2 at 3.704331 ns, after ts and before x = 1.
    set slewing [thrsize::eq::comparator_delay 50e6 8e-6 8e-6 5 0.5 0.5 0.5 2 200e-15 59e-15 3.3]
    set early [thrsize::eq::comparator_delay 50e6 8e-6 8e-6 5 0.5 0.5 0.5 2 200e-15 4e-15 3.3]
    list [within [dict get $slewing slew] 2.282166e-9 1e-15] [within [dict get $slewing value] 15.77960e-9 1e-14] \
        [within [dict get $early value] 3.704331e-9 1e-15] \
        [string match {*the pair steers all of Itail from 2.282 ns*with all of Istage from 8.717 ns} [dict get $slewing line]]
} -result {1 1 1 1}

test equations-11.15 {CB's trip where both devices carry the same current, against the square law by hand} -body {
    # nfet 2/0.5 and pfet 0.42/0.5 at 3.3 V with the output at 1.65 V, both saturated there:
    # 87.303u x 4 x Vn^2 / (2 (1 + 0.0071466 Vn)) = 30.962u x 0.84 x Vp^2 / (2 (1 + 0.068944 Vp))
    # with Vn = x - 0.77816 and Vp = 3.3 - x - 0.93074, solved by Newton: x = 1.108557 V,
    # Vn = 330.397 mV, Vp = 1.260703 V and 19.01547 uA in each
    set trip [thrsize::eq::inverter_trip 2 0.42 0.5 3.3]
    set level [dict get $trip value]
    set down [thrsize::eq::mos_current nfet $level 1.65 0 2 0.5 tt 300.15]
    set up [thrsize::eq::mos_current pfet [expr {3.3 - $level}] 1.65 0 0.42 0.5 tt 300.15]
    list [within $level 1.108557 1e-6] [within $down 19.01547e-6 1e-11] [within $down $up 1e-12] \
        [string match {*at VDD / 2 = 1.65 V: 1.109 V at tt, 300.15 K} [dict get $trip line]]
} -result {1 1 1 1}

test equations-11.16 {a sink weaker than the loads starts the second stage at 1 - Vov(B) / Vov2} -body {
    # equations-11.7 with Vov(B) = 30 mV: start s = 1 - 30 / 303.0402 = 0.9010032, and x reaches 1
    # at sqrt((1 - s) / a) = 1.013397 ns, where C is at (8 uA / 9 fF) ((2s - s^2) t + 2a (1 - s) t^3 / 3
    # - a^2 t^5 / 5) = 0.8960894 V. C is at VDD / 2 at 1.013397 + (1.65 - 0.8960894) / (8 uA / 9 fF)
    # = 1.861547 ns, close to the 1.856250 ns of a rise at Istage / C_C from the crossing.
    set delay [thrsize::eq::comparator_delay 5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 9e-15 3.3 tt 300.15 {} 0.03]
    list [within [dict get $delay start] 0.9010032 1e-7] [within [dict get $delay value] 1.861547e-9 1e-13] \
        [within [dict get $delay value] 1.85625e-9 0.02e-9] \
        [string match {*x = 0.901 + dA / Vov2 (Vov(B) = 30.00 mV)*with all of Istage from 1.013 ns} [dict get $delay line]] \
        [dict get [thrsize::eq::comparator_delay 5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 9e-15 3.3 tt 300.15 {} 0.4] start]
} -result {1 1 1 1 0.0}

test equations-11.17 {C runs to the trip that is given, and to VDD / 2 without one} -body {
    # with the start of equations-11.16, 1.0 V at 1.013397 + (1.0 - 0.8960894) / (8 uA / 9 fF) = 1.130297 ns
    set arguments {5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 9e-15 3.3 tt 300.15}
    set bare [thrsize::eq::comparator_delay {*}$arguments {} 0.03]
    set half [thrsize::eq::comparator_delay {*}$arguments 1.65 0.03]
    set low [thrsize::eq::comparator_delay {*}$arguments 1.0 0.03]
    list [expr {[dict get $bare value] == [dict get $half value]}] [within [dict get $low value] 1.130297e-9 1e-13] \
        [string match {comparator to C at VDD / 2,*reaches 1.650 V at*} [dict get $bare line]] \
        [string match {comparator to C at CB's trip,*reaches 1.000 V at*} [dict get $low line]]
} -result {1 1 1 1}

test equations-11.18 {the charge from a start of 0 is stage_charge's, before and after the slew and past x = 1} -body {
    # a, ts and b of equations-11.8, where x reaches 1 at 8.717088 ns
    lmap time {1e-9 5e-9 12e-9} {
        within [thrsize::eq::stage_charge_from 0 2.891896e16 2.282166e-9 1.319957e8 $time] \
            [thrsize::eq::stage_charge 2.891896e16 2.282166e-9 1.319957e8 $time] [expr {1e-6 * $time}]
    }
} -result {1 1 1}

test equations-11.20 {the charge from a start of 0.5 and of 0.9 against a sum over 20000 steps} -body {
    # a, ts and b of equations-11.8. From 0.5, x reaches 0.6506 at ts, then rises at b and
    # reaches 1 at ts + 0.3494 / b = 4.929 ns. From 0.9, x reaches 1 on the parabola at
    # sqrt(0.1 / a) = 1.860 ns, before ts.
    set rate 2.891896e16
    set slew 2.282166e-9
    set swing 1.319957e8
    lmap {start time} {0.5 1e-9 0.5 4e-9 0.5 8e-9 0.9 1e-9 0.9 3e-9} {
        set steps 20000
        set step [expr {$time / $steps}]
        set sum 0.0
        for {set i 0} {$i < $steps} {incr i} {
            set moment [expr {($i + 0.5) * $step}]
            set x [expr {$moment <= $slew ? $start + $rate * $moment ** 2 : $start + $rate * $slew ** 2 + $swing * ($moment - $slew)}]
            set x [expr {min($x, 1.0)}]
            set sum [expr {$sum + (2.0 * $x - $x ** 2) * $step}]
        }
        within [thrsize::eq::stage_charge_from $start $rate $slew $swing $time] $sum [expr {1e-5 * $time}]
    }
} -result {1 1 1 1 1}

test equations-11.19 {A falls to a share of Vov2 on the parabola or on the slew} -body {
    # equations-11.8: x(ts) = a ts^2 = 0.1506181, so 0.1 at sqrt(0.1 / a) = 1.859553 ns and 0.5 at
    # ts + (0.5 - 0.1506181) / b = 4.929085 ns
    list [within [thrsize::eq::fall_time 2.891896e16 2.282166e-9 1.319957e8 0.1] 1.859553e-9 1e-15] \
        [within [thrsize::eq::fall_time 2.891896e16 2.282166e-9 1.319957e8 0.5] 4.929085e-9 1e-15]
} -result {1 1}

test equations-11.21 {wiring adds to a node, to a gate's load and to C's rise} -body {
    # the node of equations-11.4 with 50 fF of wiring: 2.789320 + 50 = 52.789320 fF.
    # D1 falls into 24.59 + 12 fF: 36.59 fF x 3.3 / (2 x 54.61534 uA) = 1.105431 ns.
    # C_C = 9 + 50 fF with the rest of equations-11.7: C is at 8 uA / 59 fF x 7/15 x 3.220841 ns
    # = 0.2038046 V when x reaches 1, and VDD / 2 at 3.220841 + (1.65 - 0.2038046) / (8 uA / 59 fF)
    # = 13.88653 ns, against 3.574032 ns without the wiring.
    set devices [list \
        [thrsize::cells::nmos MG {d X g N s VSS b VSS} 1 0.5] \
        [thrsize::cells::pmos MD {d N g Y s VDD b VDD} 2 0.5]]
    set node [thrsize::eq::node_capacitance $devices N 50e-15]
    set gate [thrsize::eq::gate_delay D1 nfet 1 2.5 1 24.59e-15 3.3 tt 300.15 12e-15]
    set loaded [thrsize::eq::comparator_delay 5e6 8e-6 8e-6 5 0.5 0.5 0.5 2 6e-15 59e-15 3.3]
    list [within [dict get $node value] 52.789320e-15 1e-21] [within [dict get $node devices] 2.789320e-15 1e-21] \
        [string match {*+ wiring = 2.789 fF + 50.00 fF = 52.79 fF} [dict get $node line]] \
        [within [dict get $gate value] 1.105431e-9 1e-15] [string match {*into 24.59 fF + 12.00 fF wiring*} [dict get $gate part]] \
        [within [dict get $loaded value] 13.88653e-9 1e-14]
} -result {1 1 1 1 1 1}

test equations-11.9 {paths add their gates, the reset width and t_d add their parts} -body {
    # chain 3.25 ns + falling 0.76 ns - rising 0.33 ns = 3.68 ns; t_d = 3.6 + 1.14 + 3.68 = 8.42 ns
    set path [thrsize::eq::path_delay chain [list {value 1e-9 part a} {value 2.25e-9 part b}]]
    set width [thrsize::eq::reset_width 3.25e-9 0.76e-9 0.33e-9]
    set sum [thrsize::eq::delay_sum 3.6e-9 1.14e-9 [dict get $width value] "at tt"]
    list [within [dict get $path value] 3.25e-9 1e-18] [within [dict get $width value] 3.68e-9 1e-18] \
        [within [dict get $sum value] 8.42e-9 1e-18] [string match {*= 8.420 ns at tt} [dict get $sum line]] \
        [error_of {thrsize::eq::reset_width 0.2e-9 0.1e-9 0.3e-9}]
} -result {1 1 1 1 {reset width: the chain's 200.0 ps and RST falling in 100.0 ps do not outlast RST rising in 300.0 ps}}

test equations-11.10 {the greatest is picked in either order and judged just either side of its limit} -body {
    set result {}
    foreach {names values} {{tt slow_cold fast_hot} {8.4e-9 8.5e-9 8.8e-9} {fast_hot slow_cold tt} {8.8e-9 8.5e-9 8.4e-9}
            {tt slow_cold} {2e-3 1e-3} {slow_cold tt} {1e-3 2e-3}} {
        set pick [thrsize::eq::greatest "t" $names $values s 10e-9]
        lappend result [dict get $pick worst]
    }
    lappend result [string match {*, within 8.800 ns} [dict get [thrsize::eq::greatest t {a b} {8.8e-9 1e-9} s 8.8e-9] line]] \
        [string match {*, past 8.799 ns} [dict get [thrsize::eq::greatest t {a b} {8.8e-9 1e-9} s 8.799e-9] line]]
} -result {fast_hot fast_hot tt tt 1 1}

test equations-11.11 {t_d slope and bow against a hand calculation, rising or falling, just either side of the limit} -body {
    # t_d = 8 ns +/- 20 ps/K x + 0.1 ps/K2 x (70 - x), x = T - 273.15 K: the line through the
    # ends has a slope of +/-20 ps/K, and the bow is 0.1 ps x 35 x 35 = 122.5 ps at 35 C
    set kelvins {273.15 290.65 308.15 325.65 343.15}
    set result {}
    foreach sense {1 -1} {
        set delays [lmap x {0 17.5 35 52.5 70} {expr {8e-9 + $sense * 20e-12 * $x + 0.1e-12 * $x * (70 - $x)}}]
        set bow [thrsize::eq::delay_bow $kelvins $delays 0.1e-9]
        lappend result [within [dict get $bow value] 122.5e-12 1e-18] [within [dict get $bow slope] [expr {$sense * 20e-12}] 1e-18] \
            [regexp {(rising|falling) with temperature} [dict get $bow line] -> trend] $trend
    }
    foreach limit {122.6e-12 122.4e-12} {
        lappend result [lindex [regexp -inline {(within|past) [0-9.]+ ns$} \
            [dict get [thrsize::eq::delay_bow $kelvins $delays $limit] line]] 1]
    }
    lappend result [error_of {thrsize::eq::delay_bow {273.15 343.15} {8e-9 9e-9} 1e-10}]
} -result {1 1 1 rising 1 1 1 falling within past {t_d bow: 2 temperatures and 2 delays, expected three or more of each}}

test equations-11.12 {switch on-resistance against a hand calculation, and a supply under threshold refused} -body {
    # (1 + 0.0071466 x 2.52184) / (87.303 uA/V2 x 20 x 2.52184 V) = 231.1962 Ohm, ten times for 1/0.5
    list [within [dict get [thrsize::eq::switch_resistance 10 0.5 3.3] value] 231.1962 1e-3] \
        [within [dict get [thrsize::eq::switch_resistance 1 0.5 3.3] value] 2311.962 1e-2] \
        [error_of {thrsize::eq::switch_resistance 10 0.5 0.7}]
} -result {1 1 {reset switch: VDD = 0.70 V does not turn it on}}

test equations-11.13 {residual after the reset and the level the mirror holds} -body {
    # 1.392 V x exp(-3.685 ns / (231.2 Ohm x 2.221 pF)) = 1.064163 mV; 8 uA x 231.2 Ohm = 1.8496 mV
    set residual [thrsize::eq::reset_residual tt 1.392 3.685e-9 231.2 2.221e-12 8e-6]
    list [within [dict get $residual value] 1.064163e-3 1e-9] [within [dict get $residual held] 1.8496e-3 1e-10]
} -result {1 1}

test equations-11.14 {logic current and the oscillator budget by hand, either side of the plan} -body {
    # 262 fF x 3.3 V x 2 x 2.2 MHz = 3.80424 uA; 2 + 8 + 1 + (8 + 8 + 3.8) = 30.8 uA
    set logic [thrsize::eq::logic_current 262e-15 3.3 2.2e6 30]
    set budget [thrsize::eq::oscillator_budget 2e-6 8e-6 1e-6 8e-6 8e-6 3.8e-6 40e-6]
    list [within [dict get $logic value] 3.80424e-6 1e-12] [within [dict get $budget value] 30.8e-6 1e-12] \
        [within [dict get $budget comparator] 19.8e-6 1e-12] [string match {*, within the plan's 40.00 uA} [dict get $budget line]] \
        [string match {*, past the plan's 30.79 uA} [dict get [thrsize::eq::oscillator_budget 2e-6 8e-6 1e-6 8e-6 8e-6 3.8e-6 30.79e-6] line]]
} -result {1 1 1 1 1}

cleanupTests

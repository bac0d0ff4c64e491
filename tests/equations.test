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

test equations-3.2 {a process or temperature with no fit, or an unknown kind, is refused} -body {
    list [error_of {thrsize::eq::mos_card nfet nokit 300.15}] [error_of {thrsize::eq::mos_card nfet tt 300.16}] \
        [error_of {thrsize::eq::mos_card resistor tt 300.15}]
} -match glob -result {{no MOS characterisation at nokit and 27.00 C, only at tt, 27 C; ss, -40 C; ff, 125 C (make characterise)}\
    {no MOS characterisation at tt and 27.01 C*} {no resistor in the MOS characterisation at tt, 27 C}}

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
    # Cox = 3.9 x 8.8541878e-12 / 1.175e-8 = 2.938837e-3 F/m2, x 144 um2 = 423.193 fF,
    # 6 uS / (2 pi x 423.193 fF) = 2.25649 MHz
    set cc [thrsize::eq::compensation 6e-6 12 12]
    list [within [dict get $cc value] 423.193e-15 1e-18] [within [dict get $cc bandwidth] 2.25649e6 10]
} -result {1 1}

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
cleanupTests

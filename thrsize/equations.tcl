# Sizing equations. Each returns a dict with its value and the line that size prints.
# Temperatures are in kelvin here.

namespace eval thrsize::eq {}

# Number with an SI prefix
proc thrsize::eq::si {value unit {significant 4}} {
    if {$value == 0} {
        return "0 $unit"
    }
    set magnitude [expr {abs($value)}]
    if {!($magnitude < 1e300)} {
        return "$value $unit"
    }
    set exponent [expr {3 * int(floor(log10($magnitude) / 3.0))}]
    set exponent [expr {max(-18, min(9, $exponent))}]
    set mantissa [expr {$value / pow(10, $exponent)}]

    # a mantissa that rounds up to 1000 moves to the next prefix
    if {abs($mantissa) >= 1000 - 0.5 * 10.0 ** (3 - $significant) && $exponent < 9} {
        incr exponent 3
        set mantissa [expr {$value / pow(10, $exponent)}]
    }
    set size [expr {abs($mantissa)}]
    set whole [expr {$size >= 100 ? 3 : $size >= 10 ? 2 : 1}]
    set digits [expr {max(0, $significant - $whole)}]
    set prefix [dict get {-18 a -15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G} $exponent]
    return "[format %.${digits}f $mantissa] $prefix$unit"
}

proc thrsize::eq::kelvin_text {kelvin} {
    format "%.2f K" $kelvin
}

proc thrsize::eq::thermal_voltage {kelvin} {
    expr {$::thrsize::kit::boltzmann_over_charge * $kelvin}
}

proc thrsize::eq::corner {table name} {
    set corners [set ::thrsize::kit::$table]
    if {![dict exists $corners $name]} {
        error "unknown corner '$name', expected one of [join [dict keys $corners] {, }]"
    }
    dict get $corners $name
}

proc thrsize::eq::dvbe {kelvin} {
    set vt [thermal_voltage $kelvin]
    set ratio [expr {log(8)}]
    set value [expr {$vt * $ratio}]
    dict create value $value line \
        "dVBE = (kT/q) ln(8) = [si $vt V 5] x [format %.4f $ratio] = [si $value V] at [kelvin_text $kelvin]"
}

# VBE of one PNP at emitter current IE, from the model card. The reverse Early voltage
# divides the collector current by 1 - VBE/VAR (about 16 %), and the base's recombination
# current (ISE, NE) takes 0.7 % of 1.2 uA and 1.5 % of 0.15 uA, which dVBE sees, so both
# stay in.
proc thrsize::eq::vbe {current kelvin {process tt} {res typical}} {
    set solution [vbe_solution $current $kelvin $process $res]
    if {$current <= 0} {
        return [dict create value 0.0 line \
            "VBE = 0 V at IE = [si $current A], [kelvin_text $kelvin] (no forward current)"]
    }
    dict with solution {}
    dict create value $value recombination $recombination line [join [list \
        "VBE = nF \[(kT/q) ln((IE - Irec) / (IS g)) - XTI (kT/q) ln(T/Tnom) - EG (T/Tnom - 1)\]" \
        "= [si $value V] at IE = [si $current A], [kelvin_text $kelvin]" \
        "with nF = [format %.4f $emission], IS = [format %.4g $saturation] A," \
        "g = 1 - VBE/VAR + 1/BF = [format %.4f $gain], Irec = ISE(T) exp(VBE / (NE kT/q)) = [si $recombination A]"]]
}

# VBE without its line, for the loops that solve it many times
proc thrsize::eq::vbe_solution {current kelvin {process tt} {res typical}} {
    set card $::thrsize::kit::pnp
    set beta_mult [dict get [corner process_corners $process] nw_rs_mult]
    set rdp [dict get [corner res_corners $res] rdp]
    dict with card {}

    set ratio [expr {$kelvin / $tnom_k}]
    set delta [expr {$kelvin - $tnom_k}]
    set emission [expr {$nf * $nf_scale * (1 + $tnf1 * $delta + $tnf2 * $delta * $delta)}]
    set saturation [expr {$is * $is_scale / ($rdp / $rdp_nominal)}]
    set beta [expr {$bf * $bf_scale * pow($beta_mult, $bf_exponent) * pow($ratio, $xtb)}]
    set vt [thermal_voltage $kelvin]

    # A PNP carries no reverse emitter current, so VBE is zero at or below zero current.
    if {$current <= 0} {
        return [dict create value 0.0]
    }

    # recombination saturation current at temperature, as ngspice scales it
    set exponent [expr {$eg * ($ratio - 1) / $vt + $xti * log($ratio)}]
    set recombination_saturation [expr {$ise * $ise_scale * exp($exponent / $ne) / pow($ratio, $xtb)}]

    set value 0.7
    set recombination 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set gain [expr {1 - $value / $var + 1 / $beta}]
        set ideal [expr {$current - $recombination}]
        if {$ideal <= 0} {
            error "VBE at IE = [si $current A]: the recombination current takes all of it"
        }
        set value [expr {$emission * ($vt * (log($ideal / ($saturation * $gain)) - $xti * log($ratio))
                                      - $eg * ($ratio - 1))}]
        set recombination [expr {$pass < 3 ? 0.0 : $recombination_saturation * exp($value / ($ne * $vt))}]
    }
    dict create value $value recombination $recombination emission $emission saturation $saturation gain $gain
}

# dVBE of the pair at its operating current: Q1 at IE against each Q8 emitter at IE / 8
proc thrsize::eq::dvbe_card {current kelvin {process tt} {res typical}} {
    set single [dict get [vbe_solution $current $kelvin $process $res] value]
    set eighth [dict get [vbe_solution [expr {$current / 8.0}] $kelvin $process $res] value]
    set value [expr {$single - $eighth}]
    set ideal [dict get [dvbe $kelvin] value]
    dict create value $value line \
        "dVBE = VBE(IE) - VBE(IE / 8) = [si $single V] - [si $eighth V] = [si $value V] at IE = [si $current A],\
        [kelvin_text $kelvin], [si [expr {$value - $ideal}] V] above (kT/q) ln(8)"
}

# Branch current for given R1 and R3 (R3 of 0 leaves the CTAT legs out). The PNP current
# is dVBE/R1, and dVBE follows that current, so the two are solved over fixed passes.
proc thrsize::eq::branch_current {kelvin r1 r3 {process tt} {res typical}} {
    set pnp [expr {[dict get [dvbe $kelvin] value] / $r1}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set dvbe [dict get [dvbe_card $pnp $kelvin $process $res] value]
        set pnp [expr {$dvbe / $r1}]
    }
    set vbe [dict get [vbe $pnp $kelvin $process $res] value]
    set ctat [expr {$r3 > 0 ? $vbe / $r3 : 0.0}]
    set value [expr {$pnp + $ctat}]
    if {$r3 > 0} {
        set line "I = dVBE/R1 + VBE/R3 = [si $dvbe V] / [si $r1 Ohm] + [si $vbe V] / [si $r3 Ohm]\
            = [si $pnp A] + [si $ctat A] = [si $value A] at [kelvin_text $kelvin]"
    } else {
        set line "I = dVBE/R1 = [si $dvbe V] / [si $r1 Ohm] = [si $value A] at [kelvin_text $kelvin]"
    }
    dict create value $value pnp $pnp vbe $vbe dvbe $dvbe line $line
}

# R1 for a target branch current, with R3 = ratio R1. The PNP current is dVBE/R1, so
# VBE, dVBE and R1 are solved together over a fixed number of passes.
proc thrsize::eq::r1_for_current {current kelvin ratio {passes 5}} {
    set pnp $current
    for {set pass 0} {$pass < $passes} {incr pass} {
        set vbe [dict get [vbe $pnp $kelvin] value]
        set dvbe [dict get [dvbe_card $pnp $kelvin] value]
        set value [expr {$ratio > 0 ? ($dvbe + $vbe / $ratio) / $current : $dvbe / $current}]
        set pnp [expr {$dvbe / $value}]
    }
    if {$ratio > 0} {
        set line "R1 = (dVBE + VBE / $ratio) / I = ([si $dvbe V] + [si $vbe V] / $ratio) / [si $current A]\
            = [si $value Ohm] after $passes passes, PNP current [si $pnp A]"
    } else {
        set line "R1 = dVBE / I = [si $dvbe V] / [si $current A] = [si $value Ohm]"
    }
    dict create value $value vbe $vbe dvbe $dvbe pnp $pnp line $line
}

# VREF = alpha (I R_A + VBE3) with alpha = R_B / (R_A + R_B), or 1 where R_B is left out.
# Q3 carries only (VREF - VBE3) / R_A, and its VBE follows that current, so the two are
# solved over fixed passes.
proc thrsize::eq::vref {current r_a r_b kelvin {process tt} {res typical}} {
    if {$r_b eq ""} {
        set alpha 1.0
    } else {
        set alpha [expr {double($r_b) / ($r_a + $r_b)}]
    }
    set drop [expr {$current * $r_a}]
    set pnp $current
    for {set pass 0} {$pass < 5} {incr pass} {
        set vbe [dict get [vbe_solution $pnp $kelvin $process $res] value]
        set value [expr {$alpha * ($drop + $vbe)}]
        set pnp [expr {($value - $vbe) / $r_a}]
        if {$pnp <= 0} {
            error "VREF: no current left for Q3 at I = [si $current A] and R_A = [si $r_a Ohm]"
        }
    }
    if {$r_b eq ""} {
        set text "VREF = I R_A + VBE3 = [si $current A] x [si $r_a Ohm] + [si $vbe V]"
    } else {
        set text "VREF = alpha (I R_A + VBE3) = [format %.4f $alpha] x ([si $current A] x [si $r_a Ohm] + [si $vbe V])"
    }
    dict create value $value vbe $vbe alpha $alpha pnp $pnp line \
        "$text = [si $value V] at [kelvin_text $kelvin], Q3 at (VREF - VBE3) / R_A = [si $pnp A]"
}

proc thrsize::eq::resistor_geometry {res process} {
    set card $::thrsize::kit::xhigh_po
    set sheet [dict get [corner res_corners $res] sheet]
    set polycd [dict get [corner process_corners $process] polycd]
    dict with card {}
    set weff [expr {$width - $width_offset + 2 * $polycd}]
    set narrow [expr {$weff - $crowding * max($crowding_width - $width, 0)}]
    dict create sheet $sheet narrow $narrow
}

# Head resistance at one end, with its TC, which ngspice applies
proc thrsize::eq::resistor_head {kelvin res process} {
    set card $::thrsize::kit::xhigh_po
    set narrow [dict get [resistor_geometry $res $process] narrow]
    set scale [dict get [corner res_corners $res] head]
    set delta [expr {$kelvin - [dict get $card tnom_k]}]
    expr {[dict get $card head] / ($narrow + [dict get $card head_width]) * $scale
          * (1 + [dict get $card head_tc1] * $delta + [dict get $card head_tc2] * $delta * $delta)}
}

# One res_xhigh_po unit strip of length L. Model signoff keeps the body flat as ngspice
# does, model card applies the card's body TC from tnom.
proc thrsize::eq::unit_resistor {length kelvin {model signoff} {res typical} {process tt}} {
    set card $::thrsize::kit::xhigh_po
    set geometry [resistor_geometry $res $process]
    set sheet [dict get $geometry sheet]
    set narrow [dict get $geometry narrow]
    set head [resistor_head $kelvin $res $process]
    set effective [expr {$length - [dict get $card length_offset]}]
    set body [expr {$sheet * $effective / $narrow}]

    switch -- $model {
        signoff {
            set factor 1.0
        }
        card {
            set tc1 [expr {[dict get $card body_tc1] + [dict get $card body_tc1_sheet] * $sheet}]
            set tc2 [dict get $card body_tc2]
            set delta [expr {$kelvin - [dict get $card tnom_k]}]
            set factor [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
        }
        default {
            error "unknown resistor model '$model', expected signoff or card"
        }
    }
    set body [expr {$body * $factor}]
    set value [expr {$body + 2 * $head}]

    set line "R([format %.3f $length] um) = rs (l - 0.0592) / (weff - 0.0672 (0.69 - w))"
    if {$model eq "card"} {
        append line " (1 + tc1 dT + tc2 dT^2)"
    }
    append line " + 2 rhead = [format %.0f $sheet] x [format %.4f $effective] / [format %.4f $narrow]"
    if {$model eq "card"} {
        append line " x [format %.4f $factor]"
    }
    append line " + 2 x [si $head Ohm] = [si $value Ohm] at [kelvin_text $kelvin] ($model)"
    dict create value $value body $body head $head line $line
}

# Unit strip length for a string of UNITS strips of total R, in the sign-off model,
# rounded to the grid
proc thrsize::eq::unit_length {name resistance units kelvin {res typical} {process tt}} {
    set card $::thrsize::kit::xhigh_po
    set geometry [resistor_geometry $res $process]
    set sheet [dict get $geometry sheet]
    set narrow [dict get $geometry narrow]
    set head [resistor_head $kelvin $res $process]
    set unit [expr {$resistance / $units}]
    set exact [expr {[dict get $card length_offset] + ($unit - 2 * $head) * $narrow / $sheet}]
    set grid $::thrsize::kit::grid
    set value [expr {round($exact / $grid) * $grid}]
    dict create value $value unit $unit line \
        "l($name) = 0.0592 + ($name / $units - 2 rhead) (weff - 0.0672 (0.69 - w)) / rs\
        = 0.0592 + ([si $unit Ohm] - 2 x [si $head Ohm]) x [format %.4f $narrow] / [format %.0f $sheet]\
        = [format %.4f $exact] um, [format %.3f $value] um on the $grid um grid"
}

# Fitted MOS parameters of one kind at a process and temperature: the fit itself where
# one was made there, else the fit of that process nearest in temperature moved by the
# temperature law
proc thrsize::eq::mos_card {kind process kelvin} {
    set celsius [expr {$kelvin - $::thrsize::kit::zero_celsius}]
    set nearest {}
    foreach {key card} $::thrsize::kit::mos_fit {
        lassign $key fitted_process fitted_celsius
        if {$fitted_process ne $process} {
            continue
        }
        if {![dict exists $card $kind]} {
            error "no $kind in the MOS characterisation at $process, $fitted_celsius C"
        }
        set distance [expr {abs($fitted_celsius - $celsius)}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $fitted_celsius [dict merge [dict get $card $kind] \
                [dict create phi [dict get $card phi]]]]
        }
    }
    if {$nearest eq ""} {
        set known [lmap {key card} $::thrsize::kit::mos_fit {join $key {, }}]
        error "no MOS characterisation at $process and [format %.2f $celsius] C, only at\
            [join $known { C; }] C (make characterise)"
    }
    lassign $nearest distance fitted_celsius card
    if {$distance < 1e-6} {
        return $card
    }

    if {![dict exists $::thrsize::kit::mos_temperature $kind]} {
        error "no temperature law for $kind, so no MOS parameters at $process and [format %.2f $celsius] C"
    }
    set law [dict get $::thrsize::kit::mos_temperature $kind]
    set fitted [expr {$fitted_celsius + $::thrsize::kit::zero_celsius}]
    dict set card vth0 [expr {[dict get $card vth0] + [dict get $law vth0_per_k] * ($kelvin - $fitted)}]
    dict set card kp [expr {[dict get $card kp] * pow($kelvin / $fitted, [dict get $law kp_exponent])}]
    return $card
}

# Threshold magnitude with the body effect
proc thrsize::eq::threshold {kind vsb process kelvin} {
    set card [mos_card $kind $process $kelvin]
    dict with card {}
    expr {$vth0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}
}

# Drain current magnitude of the fitted model, triode below VDS = Vov
proc thrsize::eq::mos_current {kind vgs vds vsb width length process kelvin} {
    set card [mos_card $kind $process $kelvin]
    set vov [expr {$vgs - [threshold $kind $vsb $process $kelvin]}]
    if {$vov <= 0} {
        return 0.0
    }
    set vds [expr {min($vds, $vov)}]
    expr {[dict get $card kp] * $width / $length * ($vov - $vds / 2.0) * $vds
          / (1 + [dict get $card theta] * $vov)}
}

# Overdrive in saturation: KP W/(2L) Vov^2 = ID (1 + theta Vov), solved for Vov
proc thrsize::eq::overdrive {kind current width length {process tt} {kelvin 300.15}} {
    set card [mos_card $kind $process $kelvin]
    set half [expr {[dict get $card kp] * $width / (2.0 * $length)}]
    set slope [expr {$current * [dict get $card theta]}]
    set vov [expr {($slope + sqrt($slope * $slope + 4 * $half * $current)) / (2 * $half)}]
    dict create vov $vov kp [dict get $card kp] theta [dict get $card theta] \
        threshold [threshold $kind 0 $process $kelvin]
}

proc thrsize::eq::ratio_text {width length} {
    format "%.2f/%.2f um" $width $length
}

proc thrsize::eq::mirror {branch width length {process tt} {kelvin 300.15}} {
    set unit [expr {$branch / 2.0}]
    set mos [overdrive pfet $unit $width $length $process $kelvin]
    dict with mos {}
    set vgs [expr {$threshold + $vov}]
    dict create value $unit vov $vov vgs $vgs line \
        "mirror unit = I / 2 = [si $unit A] in [ratio_text $width $length]:\
        KP W/(2L) Vov^2 = Iu (1 + theta Vov) gives Vov = [si $vov V] with KP = [si $kp A/V2],\
        theta = [format %.3f $theta] /V, |VGS| = [si $threshold V] + [si $vov V] = [si $vgs V]"
}

# The tail's gate sits at PDB, low while powered up, and its drain T one pair VGS above
# EA. The tail runs in triode there, so T and the current are solved together.
proc thrsize::eq::tail {vdd width length pair_width pair_length ea {process tt} {kelvin 300.15}} {
    set low $ea
    set high $vdd
    for {set pass 0} {$pass < 50} {incr pass} {
        set node [expr {($low + $high) / 2.0}]
        set current [mos_current pfet $vdd [expr {$vdd - $node}] 0 $width $length $process $kelvin]
        set pair [expr {$current > 0 ? [dict get [overdrive pfet [expr {$current / 4.0}] \
            $pair_width $pair_length $process $kelvin] vov] : 0.0}]
        set vgs [expr {[threshold pfet [expr {$vdd - $node}] $process $kelvin] + $pair}]
        if {$node < $ea + $vgs} {
            set low $node
        } else {
            set high $node
        }
    }
    set vov [expr {$vdd - [threshold pfet 0 $process $kelvin]}]
    set region [expr {$vdd - $node < $vov ? "triode" : "saturation"}]
    dict create value $current node $node line \
        "tail [ratio_text $width $length] at |VGS| = VDD = [format %.2f $vdd] V, drain T = V(EA) + |VGS| of the pair\
        at Itail / 4 = [si $ea V] + [si $vgs V] = [si $node V]: Itail = KP W/L (Vov - VSD/2) VSD / (1 + theta Vov)\
        with Vov = [si $vov V], VSD = [si [expr {$vdd - $node}] V] ($region) = [si $current A]"
}

# Each side of the pair is two devices, so each carries a quarter of the tail
proc thrsize::eq::ota_pair {tail width length {process tt} {kelvin 300.15}} {
    set drain [expr {$tail / 4.0}]
    set mos [overdrive pfet $drain $width $length $process $kelvin]
    set vov [dict get $mos vov]
    set gm [expr {2 * 2 * $drain / $vov}]
    dict create value $gm vov $vov line \
        "OTA pair, two [ratio_text $width $length] a side at Itail / 4 = [si $drain A] each:\
        Vov = [si $vov V], gm = 2 x 2 ID / Vov = [si $gm S] a side"
}

# The second stage carries two mirror units and each load half the tail, so equal VGS
# needs (W/L)2 = (W/L)load x 2 Iu / (Itail / 2)
proc thrsize::eq::second_stage {unit tail load_width load_length length {process tt} {kelvin 300.15}} {
    set stage_current [expr {2.0 * $unit}]
    set load_current [expr {$tail / 2.0}]
    set scale [expr {$stage_current / $load_current}]
    set ratio [expr {$scale * $load_width / $load_length}]
    set grid $::thrsize::kit::grid
    set width [expr {round($ratio * $length / $grid) * $grid}]
    set load [overdrive nfet $load_current $load_width $load_length $process $kelvin]
    set stage [overdrive nfet $stage_current $width $length $process $kelvin]
    set vgs [expr {[dict get $stage threshold] + [dict get $stage vov]}]
    dict create value $width vov [dict get $stage vov] vgs $vgs current $stage_current line \
        "(W/L)2 = (W/L)load x 2 Iu / (Itail / 2) = [ratio_text $load_width $load_length] x [format %.3f $scale]\
        = [format %.3f $ratio], W = [format %.3f $width] um at L = [format %.2f $length] um:\
        [si $stage_current A] at Vov = [si [dict get $stage vov] V], V(X) = [si $vgs V], against the load's\
        Vov [si [dict get $load vov] V] at [si $load_current A]"
}

proc thrsize::eq::compensation {gm width length units} {
    set cox [expr {$::thrsize::kit::epsrox * $::thrsize::kit::epsilon_0 / $::thrsize::kit::pfet_tox}]
    set value [expr {$cox * $width * $length * $units * 1e-12}]
    set bandwidth [expr {$gm / (2 * acos(-1) * $value)}]
    dict create value $value bandwidth $bandwidth line \
        "Cc = Cox W L n = [si [expr {$cox * 1e-12}] F/um2] x [format %.2f $width] x [format %.2f $length]\
        x $units = [si $value F], GBW = gm / (2 pi Cc) = [si $bandwidth Hz]"
}

proc thrsize::eq::sense_string {target unit resistor} {
    set units [expr {max(1, round($target / ($unit * $resistor)))}]
    set value [expr {$units * $unit * $resistor}]
    dict create value $value units $units line \
        "sense string = round([si $target V] / ([si $unit A] x [si $resistor Ohm])) = $units units,\
        VS = [si $value V] at one mirror unit"
}

# The pull-up, gate at PDB, holds SU near VSS once the core runs, so it sees the whole supply
proc thrsize::eq::pullup {vdd width length {process tt} {kelvin 300.15}} {
    set value [mos_current pfet $vdd $vdd 0 $width $length $process $kelvin]
    dict create value $value line \
        "pull-up [ratio_text $width $length] at |VGS| = |VDS| = VDD = [format %.2f $vdd] V:\
        KP/2 W/L Vov^2 / (1 + theta Vov) = [si $value A]"
}

# The kick stops once the sense device sinks the pull-up's current
proc thrsize::eq::release {sense pullup sense_width sense_length {process tt} {kelvin 300.15}} {
    set mos [overdrive nfet $pullup $sense_width $sense_length $process $kelvin]
    set vgs [expr {[dict get $mos threshold] + [dict get $mos vov]}]
    set value [expr {$vgs / $sense}]
    dict create value $value line \
        "MS [ratio_text $sense_width $sense_length] sinks the pull-up's [si $pullup A] at\
        VGS = [si [dict get $mos threshold] V] + [si [dict get $mos vov] V] = [si $vgs V],\
        so the kick stops at [si $vgs V] / [si $sense V] = [format %.2f $value] of the final current"
}

proc thrsize::eq::power_down {} {
    set value {
        MPG PG VDD
        MPI PDB VDD
        MNX X VSS
        MNS SU VSS
    }
    dict create value $value line \
        "power-down: MPG holds PG at VDD (mirror and diode off), MPI raises PDB (tail and pull-up off),\
        MNX holds X at VSS (MN2 off), MNS holds SU at VSS (kick off),\
        Y and VS fall to VSS through MNL1 and the sense string"
}

proc thrsize::eq::budget {branch unit tail pullup} {
    set stage [expr {2 * $unit}]
    set value [expr {2 * $branch + $unit + $tail + $stage + $pullup}]
    dict create value $value line \
        "I(VDD) = 2 x [si $branch A] + [si $unit A] (sense) + [si $tail A] (tail)\
        + [si $stage A] (second stage) + [si $pullup A] (pull-up) = [si $value A]"
}

# Branch current of the drawn strings at one corner and temperature
proc thrsize::eq::corner_current {kelvin sizing model {process tt} {res typical}} {
    set r1 [expr {[dict get $sizing r1_units]
                  * [dict get [unit_resistor [dict get $sizing r1_l] $kelvin $model $res $process] value]}]
    set r3 [expr {[dict get $sizing r3_units]
                  * [dict get [unit_resistor [dict get $sizing r3_l] $kelvin $model $res $process] value]}]
    branch_current $kelvin $r1 $r3 $process $res
}

# Operating point of the drawn core at one corner: the branch current in the sign-off
# model, then the OTA, start-up and supply currents that follow from it
proc thrsize::eq::operating_point {kelvin sizing vdd {process tt} {res typical}} {
    dict with sizing {}
    set branch [corner_current $kelvin $sizing signoff $process $res]
    set current [dict get $branch value]
    set unit [expr {$current / 2.0}]
    set tail [tail $vdd $tail_w $tail_l $pair_w $pair_l [dict get $branch vbe] $process $kelvin]
    set stage [overdrive nfet [expr {2 * $unit}] $stage2_w $stage2_l $process $kelvin]
    set pullup [dict get [pullup $vdd $pullup_w $pullup_l $process $kelvin] value]
    set supply [budget $current $unit [dict get $tail value] $pullup]
    dict create branch $current tail [dict get $tail value] node [dict get $tail node] \
        stage [expr {2 * $unit}] stage_vgs [expr {[dict get $stage threshold] + [dict get $stage vov]}] \
        pullup $pullup supply [dict get $supply value]
}

# Branch current at each temperature for strings of drawn unit strips
proc thrsize::eq::temperature_table {kelvins sizing model {process tt} {res typical}} {
    set values {}
    set parts {}
    foreach kelvin $kelvins {
        set current [dict get [corner_current $kelvin $sizing $model $process $res] value]
        lappend values $current
        lappend parts "[si $current A] at [kelvin_text $kelvin]"
    }
    set ratio [expr {[lindex $values end] / [lindex $values 0]}]
    set title [dict get {signoff {sign-off model, flat body} card {card TC on the body}} $model]
    dict create value $values ratio $ratio line \
        "I ($title) = [join $parts {, }], I([kelvin_text [lindex $kelvins end]]) / I([kelvin_text [lindex $kelvins 0]])\
        = [format %.3f $ratio]"
}

# Mirror units of I / 2 into VREF and into C_T
proc thrsize::eq::copies {reference ramp} {
    set vref_units [expr {2 * $reference}]
    set ramp_units [expr {2 * $ramp}]
    dict create value $ramp vref_units $vref_units ramp_units $ramp_units line \
        "mirror copies on PG: $vref_units units of I / 2 into VREF ($reference I), M = $ramp copies of I into C_T\
        ($ramp_units units)"
}

# R_B in whole unit strips that brings VREF nearest the target. At the target Q3 carries
# (VREF - VBE3) / R_A, so R_B = VREF / (I - (VREF - VBE3) / R_A), and the whole counts on
# either side of it are tried.
proc thrsize::eq::divider {target current r_a unit kelvin {process tt} {res typical}} {
    set pnp $current
    for {set pass 0} {$pass < 5} {incr pass} {
        set vbe [dict get [vbe_solution $pnp $kelvin $process $res] value]
        set pnp [expr {($target - $vbe) / $r_a}]
        if {$pnp <= 0 || $pnp >= $current} {
            error "VREF of [si $target V] is out of reach with I = [si $current A] and R_A = [si $r_a Ohm]"
        }
    }
    set exact [expr {$target / ($current - $pnp) / $unit}]
    set value {}
    foreach units [lsort -unique -integer [list [expr {max(1, int(floor($exact)))}] [expr {max(1, int(ceil($exact)))}]]] {
        set trial [dict get [vref $current $r_a [expr {$units * $unit}] $kelvin $process $res] value]
        if {$value eq "" || abs($trial - $target) < abs($vref - $target)} {
            set value $units
            set vref $trial
        }
    }
    dict create value $value vref $vref line \
        "R_B = VREF / (I - (VREF - VBE3) / R_A) = [si $target V] / ([si $current A] - [si $pnp A])\
        = [format %.2f $exact] units of [si $unit Ohm], $value units give VREF = [format %.4f $vref] V\
        at [kelvin_text $kelvin]"
}

# C_T that sets f_OSC: C_T = M I (1 / (2 f) - t_d) / VREF
proc thrsize::eq::timing_capacitor {frequency delay vref ratio current} {
    set ramp [expr {1.0 / (2 * $frequency) - $delay}]
    if {$ramp <= 0} {
        error "f_OSC = [si $frequency Hz] leaves no ramp time beside t_d = [si $delay s]"
    }
    set value [expr {$ratio * $current * $ramp / $vref}]
    dict create value $value line \
        "C_T = M I (1 / (2 f) - t_d) / VREF = $ratio x [si $current A] x (1 / (2 x [si $frequency Hz])\
        - [si $delay s]) / [si $vref V] = [si $value F]"
}

proc thrsize::eq::ramp_time {capacitance vref ratio current} {
    set value [expr {$capacitance * $vref / ($ratio * $current)}]
    dict create value $value line \
        "ramp time = C_T VREF / (M I) = [si $capacitance F] x [si $vref V] / ($ratio x [si $current A])\
        = [si $value s]"
}

proc thrsize::eq::frequency {ramp delay} {
    set value [expr {1.0 / (2 * ($ramp + $delay))}]
    dict create value $value line \
        "f_OSC = 1 / (2 (ramp time + t_d)) = 1 / (2 x ([si $ramp s] + [si $delay s])) = [si $value Hz]"
}

# Calibrated error: the distance of f from the straight line through its values at the ends
# of the range, over the line's slope, at each point of the range
proc thrsize::eq::calibrated_error {kelvins frequencies from to} {
    set ends {}
    foreach end [list $from $to] {
        set found {}
        foreach kelvin $kelvins frequency $frequencies {
            if {abs($kelvin - $end) < 1e-6} {
                set found $frequency
            }
        }
        if {$found eq ""} {
            error "calibrated error: no frequency at [kelvin_text $end]"
        }
        lappend ends $found
    }
    lassign $ends low high
    set slope [expr {($high - $low) / double($to - $from)}]
    if {$slope == 0} {
        error "calibrated error: f is the same at [kelvin_text $from] and [kelvin_text $to]"
    }
    set errors {}
    set used {}
    foreach kelvin $kelvins frequency $frequencies {
        if {$kelvin < $from - 1e-6 || $kelvin > $to + 1e-6} {
            continue
        }
        lappend used $kelvin
        lappend errors [expr {abs($frequency - $low - $slope * ($kelvin - $from)) / abs($slope)}]
    }
    set value [tcl::mathfunc::max {*}$errors]
    dict create value $value slope $slope errors $errors line \
        "calibrated error = |f - line| / slope, line through [si $low Hz] at [kelvin_text $from] and\
        [si $high Hz] at [kelvin_text $to], slope [si $slope Hz/K]:\
        [join [lmap error $errors {format %.3f $error}] {, }] C at\
        [join [lmap kelvin $used {format %.2f $kelvin}] {, }] K, [format %.3f $value] C at most"
}

# How far the frequencies stay inside the window, relative to the nearer edge, and
# negative once one lies outside
proc thrsize::eq::window_margin {frequencies low high} {
    set least [tcl::mathfunc::min {*}$frequencies]
    set most [tcl::mathfunc::max {*}$frequencies]
    set floor [expr {($least - $low) / $low}]
    set ceiling [expr {($high - $most) / $high}]
    set value [expr {min($floor, $ceiling)}]
    dict create value $value line \
        "margin = min((fmin - [si $low Hz]) / [si $low Hz], ([si $high Hz] - fmax) / [si $high Hz])\
        = min([format %.2f [expr {100 * $floor}]] %, [format %.2f [expr {100 * $ceiling}]] %)\
        = [format %.2f [expr {100 * $value}]] % with f from [si $least Hz] to [si $most Hz]"
}

# Budgeted error over the calibration range: the core's own error plus the VREF bow (a
# fraction of f) and the t_d bow (2 f dt_d of f), each over the sensitivity (a fraction per K)
proc thrsize::eq::error_budget {core sensitivity vref_bow delay_bow frequency} {
    if {$sensitivity <= 0} {
        error "error budget: sensitivity [format %.4g $sensitivity] /K is not above 0"
    }
    set delay_share [expr {2 * $frequency * $delay_bow}]
    set vref_part [expr {$vref_bow / $sensitivity}]
    set delay_part [expr {$delay_share / $sensitivity}]
    set value [expr {$core + $vref_part + $delay_part}]
    dict create value $value vref $vref_part delay $delay_part line \
        "budget = core + VREF bow / S + 2 f dt_d / S = [format %.3f $core] C + [format %.3f [expr {100 * $vref_bow}]] %\
        / [format %.4f [expr {100 * $sensitivity}]] %/K + 2 x [si $frequency Hz] x [si $delay_bow s]\
        / [format %.4f [expr {100 * $sensitivity}]] %/K = [format %.3f $core] + [format %.3f $vref_part]\
        + [format %.3f $delay_part] = [format %.3f $value] C"
}

# The R_A rule: the least budgeted error among the choices whose card-TC frequencies stay
# inside the window. Each row is a dict of name, budget and margin.
proc thrsize::eq::ra_rule {rows} {
    set best {}
    set inside 0
    foreach row $rows {
        if {[dict get $row margin] < 0} {
            continue
        }
        incr inside
        if {$best eq "" || [dict get $row budget] < [dict get $best budget]} {
            set best $row
        }
    }
    if {$best eq ""} {
        set nearest [lindex [lsort -real -decreasing -index 1 [lmap row $rows {
            list [dict get $row name] [dict get $row margin]
        }]] 0]
        error "no R_A keeps the card-TC frequencies inside the window, the nearest is\
            [lindex $nearest 0] at [format %.2f [expr {100 * [lindex $nearest 1]}]] %"
    }
    dict create value $best line \
        "R_A = [dict get $best name], the least budgeted error ([format %.3f [dict get $best budget]] C)\
        among the $inside of [llength $rows] choices whose card-TC frequencies stay inside the window"
}

# MiM capacitance of cap_mim_m3_1: C = ca (w + dw) (l + dw)
proc thrsize::eq::mim_capacitance {width length {cap typical}} {
    set corner [corner mim_corners $cap]
    expr {1e-15 * [dict get $corner ca] * ($width + [dict get $corner dw]) * ($length + [dict get $corner dw])}
}

# Effective C on RAMP that trims each corner to the target, g C_T with C_T the timing
# capacitor for M I, widened at both ends by the mismatch and the spare
proc thrsize::eq::trim_span {names capacitances gain mismatch spare} {
    set targets {}
    set lows {}
    set highs {}
    set parts {}
    foreach name $names capacitance $capacitances {
        set target [expr {$capacitance * $gain}]
        set low [expr {$target * (1 - $mismatch) * (1 - $spare)}]
        set high [expr {$target * (1 + $mismatch) * (1 + $spare)}]
        lappend targets $target
        lappend lows $low
        lappend highs $high
        lappend parts "$name [format %.3f $gain] x [si $capacitance F] = [si $target F], [si $low F] to [si $high F]"
    }
    dict create value [list $lows $highs] targets $targets lows $lows highs $highs line \
        "trim span = g C_T (1 -/+ [format %.1f [expr {100 * $mismatch}]] %) (1 -/+ [format %.1f [expr {100 * $spare}]] %)\
        at each corner: [join $parts {; }]"
}

# C on RAMP at a trim code: the wiring, the bottom plates of the bits that are off, and the
# units of the fixed part and of the bits that are on
proc thrsize::eq::ramp_capacitance {code bits fixed unit wiring off} {
    set top [expr {(1 << $bits) - 1}]
    set value [expr {$wiring + $off * ($top - $code) / double($top) + $unit * ($fixed + $code)}]
    dict create value $value line \
        "C_eff = W + C_off (N - code) / N + u (F + code) = [si $wiring F] + [si $off F] x ($top - $code) / $top\
        + [si $unit F] x ($fixed + $code) = [si $value F]"
}

# The binary-weighted bank of BITS over each corner's LOWS to HIGHS, with the unit at the
# corner's MiM (CAPS). The fixed part F is the most units that keep the lowest code under
# every low end, and the unit is the least square on the MiM grid whose top code then
# reaches every high end.
proc thrsize::eq::trim_bank {bits names caps lows highs wiring off} {
    set codes [expr {(1 << $bits) - 1}]
    set grid $::thrsize::kit::mim_grid
    foreach name $names low $lows {
        if {$wiring + $off > $low} {
            error "trim: W + C_off = [si [expr {$wiring + $off}] F] is above the low end [si $low F] at $name"
        }
    }

    # The scan starts at the least square, or higher where a corner's own span needs
    # N u >= high - low + C_off.
    set steps [expr {int(round($::thrsize::kit::mim_least_side / $grid))}]
    foreach cap $caps low $lows high $highs {
        set corner [corner mim_corners $cap]
        set needed [expr {($high - $low + $off) / $codes}]
        set side [expr {sqrt($needed / (1e-15 * [dict get $corner ca])) - [dict get $corner dw]}]
        set steps [expr {max($steps, int(ceil($side / $grid - 1e-6)))}]
    }
    set limit [expr {int(round(1000.0 / $grid))}]
    while 1 {
        set side [expr {$steps * $grid}]
        set units [lmap cap $caps {mim_capacitance $side $side $cap}]
        set floors [lmap low $lows unit $units {expr {($low - $wiring - $off) / $unit}}]
        set fixed [expr {int(floor([tcl::mathfunc::min {*}$floors]))}]
        set tops [lmap high $highs unit $units {expr {($high - $wiring) / $unit}}]
        if {$fixed + $codes >= [tcl::mathfunc::max {*}$tops]} {
            break
        }
        if {[incr steps] > $limit} {
            error "trim: no MiM square up to [format %.0f [expr {$limit * $grid}]] um covers the span with $bits bits"
        }
    }

    # half an effective step, since a bit that turns on takes its share of C_off off RAMP
    set residuals [lmap unit $units low $lows {expr {($unit - $off / double($codes)) / 2.0 / $low}}]
    set residual [tcl::mathfunc::max {*}$residuals]
    set worst [lindex $names [lsearch -exact $residuals $residual]]

    set parts [lmap name $names unit $units {string cat "$name " [si $unit F]}]
    set low_parts [lmap name $names value $floors {format "%s %.2f" $name $value}]
    set high_parts [lmap name $names value $tops {format "%s %.2f" $name $value}]
    set reach [lmap name $names unit $units {
        set bottom [expr {$wiring + $off + $unit * $fixed}]
        set top [expr {$wiring + $unit * ($fixed + $codes)}]
        string cat "$name " [si $bottom F] " to " [si $top F]
    }]
    dict create value $units side [format %.2f $side] fixed $fixed \
        residual $residual residuals $residuals worst $worst line \
        "unit and fixed part: a [format %.2f $side] um square, u = ca (w + dw)^2 = [join $parts {, }];\
        F = floor(min (low - W - C_off) / u) = floor(min([join $low_parts {, }])) = $fixed units\
        with W = [si $wiring F] and C_off = [si $off F], F + $codes = [expr {$fixed + $codes}]\
        >= max (high - W) / u = max([join $high_parts {, }]); C_eff from W + C_off + u F to W + u (F + $codes):\
        [join $reach {, }]"
}

# Least number of bits whose bank leaves half an effective step, (u - C_off / (2^n - 1)) / 2,
# within the residual of the low end at every corner
proc thrsize::eq::trim_bits {names caps lows highs wiring off residual} {
    set value 0
    set banks {}
    for {set bits 1} {$bits <= 16} {incr bits} {
        set bank [trim_bank $bits $names $caps $lows $highs $wiring $off]
        lappend banks $bank
        if {[dict get $bank residual] <= $residual} {
            set value $bits
            break
        }
    }
    if {!$value} {
        error "trim: 16 bits still leave +/-[format %.3f [expr {100 * [dict get $bank residual]}]] % at\
            [dict get $bank worst] against +/-[format %.2f [expr {100 * $residual}]] %"
    }
    set line "bits = least n with (u - C_off / (2^n - 1)) / 2 / low <= [format %.2f [expr {100 * $residual}]] %\
        at every corner: $value bits leave +/-[format %.3f [expr {100 * [dict get $bank residual]}]] % at\
        [dict get $bank worst]"
    if {$value > 1} {
        set fewer [lindex $banks end-1]
        append line ", [expr {$value - 1}] would leave +/-[format %.3f [expr {100 * [dict get $fewer residual]}]] % at\
            [dict get $fewer worst]"
    }
    dict create value $value bank $bank residual [dict get $bank residual] line $line
}

# The code whose C_eff lies nearest the effective C that trims each corner to the target
proc thrsize::eq::trim_code {names targets units bits fixed wiring off} {
    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set parts {}
    foreach name $names target $targets unit $units {
        set step [expr {$unit - $off / double($top)}]
        set exact [expr {($target - $wiring - $off - $unit * $fixed) / $step}]
        set code [expr {max(0, min($top, int(round($exact))))}]
        set reached [dict get [ramp_capacitance $code $bits $fixed $unit $wiring $off] value]
        lappend codes $code
        lappend parts "$name [format %.2f $exact], so $code ([si $reached F] against [si $target F])"
    }
    dict create value $codes line \
        "trim code = (g C_T - W - C_off - u F) / (u - C_off / N) at the design temperature, sign-off model:\
        [join $parts {, }] of 0 to $top"
}

# Comparator input range: VREF's extremes widened by 3 sigma of its mismatch
proc thrsize::eq::comparator_range {vrefs sigma} {
    set least [tcl::mathfunc::min {*}$vrefs]
    set most [tcl::mathfunc::max {*}$vrefs]
    set low [expr {$least * (1 - 3 * $sigma)}]
    set high [expr {$most * (1 + 3 * $sigma)}]
    dict create value [list $low $high] low $low high $high line \
        "comparator input = VREF (1 -/+ 3 sigma) = [si $least V] x (1 - 3 x [format %.1f [expr {100 * $sigma}]] %)\
        to [si $most V] x (1 + 3 x [format %.1f [expr {100 * $sigma}]] %) = [si $low V] to [si $high V]"
}

# Comparator and reset

# Copies of the mirror unit (I / 2 in the core's unit W/L) at the same gate voltage
proc thrsize::eq::mirror_copies {name current unit_width unit_length width length count} {
    set ratio [expr {($width / double($length)) / ($unit_width / double($unit_length))}]
    set each [expr {$ratio * $current / 2.0}]
    set value [expr {$count * $each}]
    dict create value $value each $each line \
        "$name = $count copies on PG of [ratio_text $width $length], each (W/L) / (W/L)unit x I / 2 =\
        [format %.3f $ratio] x [si [expr {$current / 2.0}] A] = [si $each A], so [si $value A]\
        = [format %.2f [expr {$value / $current}]] I"
}

# The tail keeps its headroom with VREF at the top of the comparator's input. At the
# crossing each pair device carries a quarter of the tail, on its own well, so T sits one
# |VGS| above VREF. The tail copies share PG with the mirror unit at the same current
# density, so the unit's overdrive is their saturation voltage.
proc thrsize::eq::comparator_headroom {vdd vref current unit_width unit_length tail pair_width pair_length
        limit {process tt} {kelvin 300.15}} {
    set unit [overdrive pfet [expr {$current / 2.0}] $unit_width $unit_length $process $kelvin]
    set pair [overdrive pfet [expr {$tail / 4.0}] $pair_width $pair_length $process $kelvin]
    set vgs [expr {[dict get $pair threshold] + [dict get $pair vov]}]
    set node [expr {$vref + $vgs}]
    set drop [expr {$vdd - $node}]
    set saturation [dict get $unit vov]
    set value [expr {$drop - $saturation}]
    set verdict [expr {$value >= $limit ? "meets" : "short by [si [expr {$limit - $value}] V]"}]
    dict create value $value node $node drop $drop saturation $saturation line \
        "headroom = VDD - (VREF + |VGS| of the pair at Itail / 4) - Vov of the mirror unit at I / 2\
        = [format %.2f $vdd] V - ([si $vref V] + [si [dict get $pair threshold] V] + [si [dict get $pair vov] V])\
        - [si $saturation V] = [si $drop V] - [si $saturation V] = [si $value V] at $process,\
        [kelvin_text $kelvin], against [si $limit V]: $verdict"
}

# Ramp slope from the mirror current into C_T
proc thrsize::eq::ramp_slope {ratio current capacitance} {
    set value [expr {$ratio * $current / $capacitance}]
    dict create value $value line \
        "S = M I / C_T = $ratio x [si $current A] / [si $capacitance F] = [format %.3f [expr {1e-6 * $value}]] mV/ns"
}

# Capacitance on a net at zero bias: each gate with its channel and both overlaps, each
# drain or source with its gate-side junction edge and overlap. A schematic gives no
# diffusion areas, as in the ramp's capacitance, so none count here. Wiring in F, when
# given, adds to the devices and is printed apart.
proc thrsize::eq::node_capacitance {devices net {wiring {}}} {
    set value 0.0
    set gates 0
    set edges 0
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind ni {nfet pfet}} {
            continue
        }
        set width [dict get $device w]
        set length [dict get $device l]
        set pins [dict get $device pins]
        dict with ::thrsize::kit::mos_junction $kind {}
        if {[dict get $pins g] eq $net} {
            set oxide [expr {1e3 * $::thrsize::kit::epsrox * $::thrsize::kit::epsilon_0 / [set ::thrsize::kit::${kind}_tox]}]
            set value [expr {$value + $oxide * $width * $length + 2 * $cgo * $width}]
            incr gates
        }
        foreach pin {d s} {
            if {[dict get $pins $pin] eq $net} {
                set value [expr {$value + ($cjswg + $cgo) * $width}]
                incr edges
            }
        }
    }
    if {!$gates && !$edges} {
        error "no device on net $net"
    }
    set value [expr {1e-15 * $value}]
    set line "C($net) = sum (Cox W L + 2 Cgo W) over $gates gates + sum (Cjswg + Cgo) W over $edges drains and sources"
    if {$wiring eq ""} {
        return [dict create value $value devices $value wiring 0.0 gates $gates edges $edges line "$line = [si $value F]"]
    }
    set total [expr {$value + $wiring}]
    dict create value $total devices $value wiring $wiring gates $gates edges $edges line \
        "$line + wiring = [si $value F] + [si $wiring F] = [si $total F]"
}

# Delay of one gate into its load, from the effective drive current of its pull-up or
# pull-down: Ieff = (I(VDD, VDD / 2) + I(VDD / 2, VDD)) / 2, for |VGS| and |VDS|, which
# stands in for the slow edge at its input. A stack of n devices counts as one n times
# as long. The load is the devices' and the wiring in F adds to it.
proc thrsize::eq::gate_delay {name kind width length stack load vdd {process tt} {kelvin 300.15} {wiring 0.0}} {
    set stacked [expr {$stack * $length}]
    set half [expr {$vdd / 2.0}]
    set high [mos_current $kind $vdd $half 0 $width $stacked $process $kelvin]
    set low [mos_current $kind $half $vdd 0 $width $stacked $process $kelvin]
    set drive [expr {($high + $low) / 2.0}]
    if {$drive <= 0} {
        error "$name: the $kind of [ratio_text $width $length] has no drive at VDD = [format %.2f $vdd] V"
    }
    set total [expr {$load + $wiring}]
    set value [expr {$total * $vdd / (2.0 * $drive)}]
    set device [expr {$stack > 1 ? "$stack x $kind [ratio_text $width $length] in series" : "$kind [ratio_text $width $length]"}]
    set into [expr {$wiring > 0 ? "[si $load F] + [si $wiring F] wiring" : [si $load F]}]
    dict create name $name value $value drive $drive part \
        "$name ($device, Ieff [si $drive A] into $into) [si $value s]" line \
        "$name: $device into $into, Ieff = ([si $high A] + [si $low A]) / 2 = [si $drive A],\
        t = C VDD / (2 Ieff) = [si $value s]"
}

# Input level at which an inverter's output stands at VDD / 2: the NMOS and the PMOS carry
# the same current there, found by bisection
proc thrsize::eq::inverter_trip {nmos_width pmos_width length vdd {process tt} {kelvin 300.15}} {
    set half [expr {$vdd / 2.0}]
    set low 0.0
    set high $vdd
    for {set pass 0} {$pass < 60} {incr pass} {
        set level [expr {($low + $high) / 2.0}]
        set down [mos_current nfet $level $half 0 $nmos_width $length $process $kelvin]
        set up [mos_current pfet [expr {$vdd - $level}] $half 0 $pmos_width $length $process $kelvin]
        if {$down < $up} {
            set low $level
        } else {
            set high $level
        }
    }
    set value [expr {($low + $high) / 2.0}]
    dict create value $value line \
        "CB's trip, I(nfet [ratio_text $nmos_width $length]) = I(pfet [ratio_text $pmos_width $length]) with the output\
        at VDD / 2 = [format %.2f $half] V: [si $value V] at $process, [kelvin_text $kelvin]"
}

# Comparator from the ramp crossing VREF to C at the trip point of the inverter that it
# drives (VDD / 2 when none is given). The pair's output current
# gm1 S t charges A, so A falls by gm1 S t^2 / (2 C_A), until it reaches Itail at
# ts = Itail / (gm1 S) and A falls at Itail / C_A from there. The second stage then lets
# Istage (2x - x^2) into C, x = dA / Vov2, and all of Istage once x reaches 1.
#
# A sink smaller than the loads carries less than Istage with A at B's level, so the second
# stage already lets start = 1 - Vov(B) / Vov2 of it through at the crossing. balance is the
# loads' overdrive at Itail / 2.
proc thrsize::eq::comparator_delay {slope tail stage pair_width pair_length load_width load_length load_count
        cap_a cap_c vdd {process tt} {kelvin 300.15} {trip {}} {balance {}}} {
    set vov1 [dict get [overdrive pfet [expr {$tail / 4.0}] $pair_width $pair_length $process $kelvin] vov]
    set gm [expr {$tail / $vov1}]
    set vov2 [dict get [overdrive nfet [expr {$stage / double($load_count)}] $load_width $load_length $process $kelvin] vov]
    set rate [expr {$gm * $slope / (2.0 * $cap_a * $vov2)}]
    set slew [expr {$tail / ($gm * $slope)}]
    set swing [expr {$tail / ($cap_a * $vov2)}]
    set at_slew [expr {$rate * $slew ** 2}]
    if {$at_slew >= 1.0} {
        set full [expr {1.0 / sqrt($rate)}]
    } else {
        set full [expr {$slew + (1.0 - $at_slew) / $swing}]
    }
    set scale [expr {$stage / $cap_c}]
    set start 0.0
    if {$balance ne ""} {
        set start [expr {max(0.0, 1.0 - $balance / $vov2)}]
    }
    if {$start > 0} {
        set full [expr {min($full, [fall_time $rate $slew $swing [expr {1.0 - $start}]])}]
        set reached [expr {$scale * [stage_charge_from $start $rate $slew $swing $full]}]
    } else {
        set reached [expr {$scale * [stage_charge $rate $slew $swing $full]}]
    }
    if {$trip eq ""} {
        set target [expr {$vdd / 2.0}]
        set level "VDD / 2"
    } else {
        set target $trip
        set level "CB's trip"
    }
    if {$target <= $reached} {
        set low 0.0
        set high $full
        for {set pass 0} {$pass < 60} {incr pass} {
            set time [expr {($low + $high) / 2.0}]
            if {$start > 0} {
                set charge [stage_charge_from $start $rate $slew $swing $time]
            } else {
                set charge [stage_charge $rate $slew $swing $time]
            }
            if {$scale * $charge < $target} {
                set low $time
            } else {
                set high $time
            }
        }
        set value [expr {($low + $high) / 2.0}]
        set regime "before the second stage takes all of Istage at [si $full s]"
    } else {
        set value [expr {$full + ($target - $reached) / $scale}]
        set regime "with all of Istage from [si $full s]"
    }
    set slewing [expr {$slew < $value ? "the pair steers all of Itail from [si $slew s], so A falls at Itail / C_A\
        from there" : "the pair's output current stays below Itail"}]
    set share [expr {$start > 0 ? "x = [format %.3f $start] + dA / Vov2 (Vov(B) = [si $balance V])" : "x = dA / Vov2"}]
    dict create value $value gm $gm vov2 $vov2 slew $slew start $start line \
        "comparator to C at $level, S = [format %.3f [expr {1e-6 * $slope}]] mV/ns: gm1 = Itail / Vov1 =\
        [si $tail A] / [si $vov1 V] = [si $gm S], Vov2 = [si $vov2 V] at Istage / $load_count in\
        [ratio_text $load_width $load_length], C_A = [si $cap_a F], C_C = [si $cap_c F]; A falls by\
        gm1 S t^2 / (2 C_A) and $slewing; C rises at Istage (2x - x^2) / C_C, $share, and reaches\
        [si $target V] at [si $value s] $regime"
}

# Integral of the second stage's share 2x - x^2 from 0 to t, in s, with x = a t^2 up to
# the slew time ts and x(ts) + b (t - ts) after it, and 1 once x reaches 1
proc thrsize::eq::stage_charge {rate slew swing time} {
    set first [expr {min($time, $slew, 1.0 / sqrt($rate))}]
    set value [expr {2.0 * $rate * $first ** 3 / 3.0 - $rate ** 2 * $first ** 5 / 5.0}]
    set x [expr {$rate * $first ** 2}]
    if {$time > $first && $x < 1.0 && $first >= $slew} {
        set end [expr {min($x + $swing * ($time - $first), 1.0)}]
        set value [expr {$value + (($end ** 2 - $end ** 3 / 3.0) - ($x ** 2 - $x ** 3 / 3.0)) / $swing}]
        set first [expr {$first + ($end - $x) / $swing}]
        set x $end
    }
    if {$time > $first} {
        set value [expr {$value + ($time - $first)}]
    }
    return $value
}

# Time at which A has fallen by the fraction share of Vov2
proc thrsize::eq::fall_time {rate slew swing share} {
    if {$rate * $slew ** 2 >= $share} {
        return [expr {sqrt($share / $rate)}]
    }
    expr {$slew + ($share - $rate * $slew ** 2) / $swing}
}

# The same integral with x starting at start: x = start + a t^2 up to the slew time,
# then linear, and 1 once x reaches 1
proc thrsize::eq::stage_charge_from {start rate slew swing time} {
    set first [expr {min($time, $slew, sqrt(max(0.0, 1.0 - $start) / $rate))}]
    set value [expr {(2.0 * $start - $start ** 2) * $first + 2.0 * $rate * (1.0 - $start) * $first ** 3 / 3.0
        - $first ** 5 * $rate ** 2 / 5.0}]
    set x [expr {$start + $rate * $first ** 2}]
    if {$time > $first && $x < 1.0 && $first >= $slew} {
        set end [expr {min($x + $swing * ($time - $first), 1.0)}]
        set value [expr {$value + (($end ** 2 - $end ** 3 / 3.0) - ($x ** 2 - $x ** 3 / 3.0)) / $swing}]
        set first [expr {$first + ($end - $x) / $swing}]
    }
    if {$time > $first} {
        set value [expr {$value + ($time - $first)}]
    }
    return $value
}

# A chain of gate delays, each a dict of its value and the part that it prints
proc thrsize::eq::path_delay {name stages} {
    set value 0.0
    set parts {}
    foreach stage $stages {
        set value [expr {$value + [dict get $stage value]}]
        lappend parts [dict get $stage part]
    }
    dict create value $value line "$name, t = C VDD / (2 Ieff) with Ieff = (I(VDD, VDD / 2) + I(VDD / 2, VDD)) / 2:\
        [join $parts {, }]; [si $value s] in all"
}

# RST is high from the end of the logic to RST rising until it falls again: the delay
# chain, Q falling and the driver falling, less the driver rising
proc thrsize::eq::reset_width {chain fall rise} {
    set value [expr {$chain + $fall - $rise}]
    if {$value <= 0} {
        error "reset width: the chain's [si $chain s] and RST falling in [si $fall s] do not outlast\
            RST rising in [si $rise s]"
    }
    dict create value $value line \
        "reset width = delay chain + Q and RST falling - RST rising = [si $chain s] + [si $fall s] - [si $rise s]\
        = [si $value s]"
}

# t_d from the ramp reaching VREF until RST falls at VDD / 2 and the ramp starts again
proc thrsize::eq::delay_sum {comparator logic width {where {}}} {
    set value [expr {$comparator + $logic + $width}]
    dict create value $value line \
        "t_d = comparator + logic to RST rising + reset width = [si $comparator s] + [si $logic s] + [si $width s]\
        = [si $value s][expr {$where eq "" ? "" : " $where"}]"
}

# The greatest of a figure over named points, within a limit or past it
proc thrsize::eq::greatest {what names values unit limit} {
    set value [tcl::mathfunc::max {*}$values]
    set worst [lindex $names [lsearch -real -exact $values $value]]
    set parts [lmap name $names item $values {string cat "$name " [si $item $unit]}]
    set verdict [expr {$value <= $limit ? "within" : "past"}]
    dict create value $value worst $worst line \
        "$what: [join $parts {, }], the greatest [si $value $unit] at $worst, $verdict [si $limit $unit]"
}

# Slope and bow of t_d over temperature: the line through the end points and the largest
# distance from it
proc thrsize::eq::delay_bow {kelvins delays limit} {
    if {[llength $kelvins] < 3 || [llength $kelvins] != [llength $delays]} {
        error "t_d bow: [llength $kelvins] temperatures and [llength $delays] delays, expected three or more of each"
    }
    set from [lindex $kelvins 0]
    set to [lindex $kelvins end]
    set first [lindex $delays 0]
    set slope [expr {([lindex $delays end] - $first) / double($to - $from)}]
    set value 0.0
    foreach kelvin $kelvins delay $delays {
        set value [expr {max($value, abs($delay - $first - $slope * ($kelvin - $from)))}]
    }
    set verdict [expr {$value <= $limit ? "within" : "past"}]
    set trend [expr {$slope > 0 ? "rising" : $slope < 0 ? "falling" : "flat"}]
    dict create value $value slope $slope line \
        "t_d at tt: [join [lmap kelvin $kelvins delay $delays {format "%.3f ns at %.2f K" [expr {1e9 * $delay}] $kelvin}] {, }];\
        slope [format %+.4f [expr {1e9 * $slope}]] ns/K ($trend with temperature), bow [format %.4f [expr {1e9 * $value}]] ns,\
        $verdict [format %.2f [expr {1e9 * $limit}]] ns"
}

# On-resistance of the reset switch, KP W/L Vov / (1 + theta Vov) at VDS = 0
proc thrsize::eq::switch_resistance {width length vdd {process tt} {kelvin 300.15}} {
    set card [mos_card nfet $process $kelvin]
    set vov [expr {$vdd - [dict get $card vth0]}]
    if {$vov <= 0} {
        error "reset switch: VDD = [format %.2f $vdd] V does not turn it on"
    }
    set value [expr {(1 + [dict get $card theta] * $vov) * $length / ($width * [dict get $card kp] * $vov)}]
    dict create value $value line \
        "R_on = (1 + theta Vov) / (KP W/L Vov) = [format %.4f [expr {1 + [dict get $card theta] * $vov}]] /\
        ([si [dict get $card kp] A/V2] x [format %.2f [expr {$width / $length}]] x [si $vov V]) = [si $value Ohm]\
        at $process, [format %.2f $vdd] V, [kelvin_text $kelvin]"
}

# What the reset width leaves on C_T: VREF exp(-t_w / (R_on C)). The mirror keeps
# running into the switch, so RAMP also holds M I R_on until the switch opens, which no
# width removes.
proc thrsize::eq::reset_residual {name vref width resistance capacitance current} {
    set constant [expr {$resistance * $capacitance}]
    set value [expr {$vref * exp(-$width / $constant)}]
    set held [expr {$current * $resistance}]
    dict create value $value held $held line \
        "$name: residual = VREF exp(-t_w / (R_on C)) = [si $vref V] x exp(-[si $width s] / ([si $resistance Ohm]\
        x [si $capacitance F])) = [si $value V], beside M I R_on = [si $current A] x [si $resistance Ohm]\
        = [si $held V] held while the switch conducts"
}

# Average logic current: each net charged once a ramp, two ramps an OSC period
proc thrsize::eq::logic_current {capacitance vdd frequency count} {
    set value [expr {$capacitance * $vdd * 2 * $frequency}]
    dict create value $value line \
        "logic = C VDD 2 f_OSC = [si $capacitance F] over $count nets x [format %.2f $vdd] V x 2 x\
        [si $frequency Hz] = [si $value A]"
}

# The comparator's share of the oscillator's budget: VREF, the ramp with its cascode
# bias unit, and the comparator with its logic
proc thrsize::eq::oscillator_budget {reference ramp bias tail stage logic budget} {
    set comparator [expr {$tail + $stage + $logic}]
    set value [expr {$reference + $ramp + $bias + $comparator}]
    set verdict [expr {$value <= $budget ? "within" : "past"}]
    dict create value $value comparator $comparator line \
        "I(VREF, ramp, comparator) = [si $reference A] + [si $ramp A] + [si $bias A] (bias) + comparator\
        ([si $tail A] + [si $stage A] + [si $logic A] logic = [si $comparator A],\
        [format %.0f [expr {100 * $comparator / $budget}]] % of the plan) = [si $value A], $verdict the plan's\
        [si $budget A]"
}

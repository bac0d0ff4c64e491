# SKY130 kit facts, each with the part of the kit that it comes from

namespace eval thrsize::kit {
    variable pdk sky130A

    # Devices of sky130_fd_pr (models in libs.tech/combined, symbols in libs.tech/xschem,
    # generators in libs.tech/magic/sky130A.tcl)
    variable devices {
        pfet {
            model   sky130_fd_pr__pfet_g5v0d10v5
            symbol  sky130_fd_pr/pfet_g5v0d10v5.sym
            pins    {d g s b}
            gencell sky130_fd_pr__pfet_g5v0d10v5
        }
        nfet {
            model   sky130_fd_pr__nfet_g5v0d10v5
            symbol  sky130_fd_pr/nfet_g5v0d10v5.sym
            pins    {d g s b}
            gencell sky130_fd_pr__nfet_g5v0d10v5
        }
        res {
            model   sky130_fd_pr__res_xhigh_po_0p35
            symbol  sky130_fd_pr/res_xhigh_po_0p35.sym
            pins    {p m b}
            gencell sky130_fd_pr__res_xhigh_po_0p35
            width   0.35
        }
        pnp {
            model   sky130_fd_pr__pnp_05v5_W3p40L3p40
            symbol  sky130_fd_pr/pnp_05v5.sym
            pins    {c b e}
            gencell sky130_fd_pr__pnp_05v5_W3p40L3p40
        }
        cap {
            model   sky130_fd_pr__cap_mim_m3_1
            symbol  sky130_fd_pr/cap_mim_m3_1.sym
            pins    {c0 c1}
            gencell sky130_fd_pr__cap_mim_m3_1
        }
    }
}

proc thrsize::kit::device {kind key} {
    variable devices
    if {![dict exists $devices $kind]} {
        error "unknown device kind '$kind'"
    }
    if {![dict exists $devices $kind $key]} {
        error "device kind '$kind' has no '$key'"
    }
    dict get $devices $kind $key
}

# Numeric facts. The package never reads the kit, so a kit update means editing these.

namespace eval thrsize::kit {
    # Physical constants (SI 2019)
    variable boltzmann_over_charge 8.617333262e-5
    variable epsilon_0 8.8541878128e-12
    variable zero_celsius 273.15

    # Drawing grid, um
    variable grid 0.005

    # PNP sky130_fd_pr__pnp_05v5_W3p40L3p40 in libs.tech/combined/continuous/models_bjt.spice,
    # model card sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model (ise_scale is dkisepp5x of
    # the subcircuit). The subcircuit has no area
    # parameter: IS is that of one whole 3.4 x 3.4 um device and mult scales only the
    # mismatch, so a device of N emitters is N instances with N times IS.
    variable pnp {
        is          7.1190e-18
        is_scale    1.0046
        nf          1.000
        nf_scale    1.0009
        tnf1        5.972e-6
        tnf2        -3.0e-8
        eg          1.125
        xti         5.0
        bf          16.603
        bf_scale    1.1288
        bf_exponent 0.95
        xtb         1.692
        var         4.3
        ise         1.0310e-15
        ise_scale   0.745
        ne          1.64
        tnom_k      303.15
        rdp_nominal 197.0
    }

    # res_xhigh_po body and heads, models_resistors.spice in the same folder, subcircuit
    # sky130_fd_pr__res_xhigh_po. Lengths and widths in um, tnom 25 C. ngspice applies the
    # head's TC but not the body's, because the body's value is an expression in v().
    variable xhigh_po {
        width          0.35
        length_offset  0.0592
        width_offset   0.056
        crowding       0.0672
        crowding_width 0.69
        head           188.2
        head_width     1.41
        body_tc1       -1.47e-3
        body_tc1_sheet -5e-7
        body_tc2       2.7e-6
        head_tc1       -4.3e-4
        head_tc2       -1.3e-5
        tnom_k         298.15
    }

    # Passive corners from parameters_res_{nom,high,low}.spice: sheet resistance
    # (sw_sky130_fd_pr__res_xhigh_po_rs, ohm/sq), head factor (sw_poly_head_res) and
    # sw_rdp, which also divides the PNP's IS
    variable res_corners {
        typical {sheet 2000.0 head 1.0   rdp 197.0}
        high    {sheet 2300.0 head 1.125 rdp 228.0}
        low     {sheet 1700.0 head 0.875 rdp 166.0}
    }

    # Transistor corners from parameters_fet_{tt,ss,ff,sf,fs}.spice: sw_nw_rs_mult (PNP beta)
    # and sw_polycd. The resistor adds polycd to widths in um, so it moves nothing there.
    variable process_corners {
        tt {nw_rs_mult 1.0  polycd 0.0}
        ss {nw_rs_mult 1.3  polycd 5.5e-9}
        ff {nw_rs_mult 0.8  polycd -5.5e-9}
        sf {nw_rs_mult 0.42 polycd 0.0}
        fs {nw_rs_mult 1.9  polycd 0.0}
    }

    # Oxide of pfet_g5v0d10v5 and nfet_g5v0d10v5, models_fet.spice (toxe of every
    # phv_model and nhv_model bin), m
    variable pfet_tox 1.175e-8
    variable nfet_tox 1.16e-8

    # MOS model of the sizer, fitted to ngspice on the kit's models by `make characterise`
    # (benches/mos_char.sp, scripts/fit_mos.py) over the core's geometries at each locked
    # corner's process and temperature, keyed by both. Magnitudes, in V and A/V2, with
    # ID = KP W/L (Vov - VDS/2) VDS / (1 + theta Vov) up to VDS = Vov and
    # Vth = vth0 + gamma (sqrt(phi + VSB) - sqrt(phi)). rms_pct and max_pct are the
    # fit's errors in the log of the current above 0.5 uA a square.
    variable mos_fit {
        {tt 27} {
            phi 0.8
            nfet {vth0 0.77816 kp 8.7303e-05 theta 0.0071466 gamma 0.7028 rms_pct 12.2 max_pct 103 points 4401}
            pfet {vth0 0.93074 kp 3.0962e-05 theta 0.068944 gamma 0.65008 rms_pct 11.3 max_pct 48.5 points 4039}
        }
        {ss -40} {
            phi 0.8
            nfet {vth0 0.89985 kp 0.00012691 theta 0.023259 gamma 0.69382 rms_pct 14.9 max_pct 109 points 4234}
            pfet {vth0 1.0872 kp 3.9087e-05 theta 0.057393 gamma 0.6451 rms_pct 11.2 max_pct 73.4 points 3791}
        }
        {ff 125} {
            phi 0.8
            nfet {vth0 0.6085 kp 5.6844e-05 theta 0.0045184 gamma 0.73108 rms_pct 12.1 max_pct 126 points 4662}
            pfet {vth0 0.7159 kp 2.3224e-05 theta 0.064892 gamma 0.65663 rms_pct 12.2 max_pct 53.5 points 4368}
        }
    }

    # Temperature law of the fit, from the fits of `make characterise` at tt and -40, 0,
    # 27, 35, 70 and 125 C: vth0 moves by vth0_per_k, and KP goes as (T / T0)^kp_exponent
    # (least squares on ln KP against ln T). At a temperature with no fit, the sizer
    # applies it to the fit of the same process, keeping theta and gamma.
    variable mos_temperature {
        nfet {vth0_per_k -0.0014182 kp_exponent -1.6092}
        pfet {vth0_per_k -0.0018058 kp_exponent -1.1681}
    }
    variable epsrox 3.9

    # Zero-bias junction and overlap capacitance of the thick-oxide MOS, from
    # libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{n,p}fet_g5v0d10v5.pm3.spice (cjs,
    # cjsws, cjswgs, cgdo), in fF/um2 and fF/um
    variable mos_junction {
        nfet {cj 0.8512  cjsw 0.085204 cjswg 0.054 cgo 0.30674}
        pfet {cj 0.77547 cjsw 0.098717 cjswg 0.146 cgo 0.19771}
    }

    # cap_mim_m3_1, models_capacitors.spice with parameters_cap_{nom,high,low}.spice:
    # C = ca (w + dw) (l + dw), ca in fF/um2 and dw in um
    variable mim_corners {
        typical {ca 2.0  dw 0.15}
        high    {ca 2.23 dw 0.245}
        low     {ca 1.78 dw 0.055}
    }

    # Unit squares of cap_mim_m3_1 go on a 0.01 um grid. The model files set no least
    # size, but Magic's generator (libs.tech/magic/sky130A.tcl, wmin and lmin) draws
    # anything under 2.00 um as 2.00 um, so a smaller unit would not match its layout.
    variable mim_grid 0.01
    variable mim_least_side 2.0
}

# wake33, temperature sensor for the 3.3 V always-on domain

# ramp_gain, ramp_wiring and bank_off come from the extracted ramp bench (signoff sim of
# the ramp bench) at tt, on the drawing that they size (83 fixed units of 2.00 um in 32
# columns, each bank's switch and clamp over its pad). With the trim switches between
# RAMP and the banks, an on bank brings its node's wiring, so the bank adds less at the
# lowest code than the line through the top code gives, and bank_off is negative.

# cmp_wiring is the capacitance that the drawing adds on the comparator's delay path: every
# capacitor on the net and the diffusion's area and outer sidewall, from
# signoff extract of the comparator (make comp-wiring) on the layout of d20399d.

dict create \
    name wake33 \
    supply {min {3.0 V} typ {3.3 V} max {3.6 V}} \
    temperature {min {-40 C} max {125 C}} \
    limits {
        frequency {min {1.7 MHz} max {3.1 MHz}}
        active_current {max {100 uA}}
        leakage {max {1 nA}}
        startup {max {10 us}}
        area {max {50000 um2}}
        calibrated_error {max {3.0 C} from {0 C} to {70 C} stretch 0}
        calibrated_error_full {max {1.5 C} from {-40 C} to {125 C} stretch 1}
        iptat_prediction {max {10 %}}
        frequency_prediction {max {15 %}}
    } \
    targets {
        temperature {27 C}
        branch_current {2.0 uA}
        frequency {2.2 MHz}
        ctat_ratio 18.6
        r1_units 2
        r3_units 5
        sense_voltage {1.9 V}
        mirror_w {4.0 um}
        mirror_l {8.0 um}
        tail_w {1.0 um}
        tail_l {20.0 um}
        pair_w {2.0 um}
        pair_l {8.0 um}
        load_w {2.0 um}
        load_l {8.0 um}
        stage2_l {4.0 um}
        comp_w {12.0 um}
        comp_l {12.0 um}
        comp_units 3
        sense_w {4.0 um}
        sense_l {1.0 um}
        pullup_w {0.42 um}
        pullup_l {20.0 um}
        kick_w {0.42 um}
        kick_l {20.0 um}
        switch_w {1.0 um}
        switch_l {0.5 um}
        hold_l {2.0 um}
        reference_voltage {1.21 V}
        reference_ratio 1
        ramp_ratio 4
        comparator_delay {10 ns}
        vref_bow {0.05 %}
        delay_bow {0.1 ns}
        trim_residual {0.7 %}
        trim_spare {5 %}
        trim_mismatch {5.1 %}
        ramp_gain 0.977
        ramp_wiring {270 fF}
        bank_off {-109 fF}
        vref_mismatch {4.8 %}
        string_units 24
        mim_columns 32
        cascode_w {4.0 um}
        cascode_l {1.0 um}
        bias_w {4.0 um}
        bias_l {2.0 um}
        reset_w {16.0 um}
        reset_l {0.5 um}
        trim_switch_w {8.0 um}
        trim_switch_l {0.5 um}
        cmp_tail_w {1.0 um}
        cmp_tail_l {2.0 um}
        cmp_tail_units 10
        cmp_pair_w {10.0 um}
        cmp_pair_l {0.5 um}
        cmp_load_w {6.0 um}
        cmp_load_l {0.5 um}
        cmp_stage_units 3
        cmp_stage_w {4.0 um}
        cmp_sink_w {0.5 um}
        cmp_sink_l {0.5 um}
        cmp_sink_units 1
        cmp_filter_w {10.0 um}
        cmp_filter_l {10.0 um}
        cmp_filter_units 3
        comparator_headroom {150 mV}
        logic_w {0.5 um}
        logic_l {0.5 um}
        cb_n_w {2.0 um}
        cb_p_w {0.42 um}
        pulse_w {1.5 um}
        delay_w {2.0 um}
        delay_l {1.8 um}
        delay_stages 4
        driver_w {3.0 um}
        cmp_wiring {
            A {22.8 fF}
            C {16.1 fF}
            CB {7.4 fF}
            CMP {7.4 fF}
            N1 {12.3 fF}
            Q {31.9 fF}
            RSTB {8.4 fF}
            RST {26.5 fF}
            D1 {11.0 fF}
            D2 {12.8 fF}
            D3 {11.0 fF}
            D {21.6 fF}
        }
        reset_residual {3 mV}
        oscillator_current {40 uA}
    }

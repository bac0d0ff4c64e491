# Sizing without r1_l

dict create \
    mirror_w 4.0 mirror_l 8.0 tail_w 0.42 tail_l 20.0 pair_w 8.0 pair_l 4.0 load_w 2.0 load_l 8.0 \
    stage2_w 4.0 stage2_l 4.0 comp_w 10.0 comp_l 10.0 comp_units 1 sense_w 2.0 sense_l 2.0 \
    pullup_w 0.42 pullup_l 20.0 kick_w 2.0 kick_l 1.0 switch_w 1.0 switch_l 0.5 hold_l 2.0 \
    r1_units 2 r3_units 5 r3_l 22.865 rs_units 11

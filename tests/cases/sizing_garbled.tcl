# Sizing cut off in the middle of a brace

dict create \
    mirror_w 4.0 \
    mirror_l {8.0

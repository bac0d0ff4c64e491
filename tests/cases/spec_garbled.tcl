# Unbalanced brace in the supply

dict create \
    name wake33 \
    supply {min {3.0 V} typ {3.3 V} max {3.6 V} \
    temperature {min {-40 C} max {125 C}}

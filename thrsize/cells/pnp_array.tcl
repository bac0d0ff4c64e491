# Q1 and the eight devices of Q8 in a 3x3 common centroid, Q1 in the middle

proc thrsize::cells::pnp_array {sizing} {
    set devices {}
    foreach name {Q8A Q8B Q8C Q8D Q1 Q8E Q8F Q8G Q8H} {
        set emitter [expr {$name eq "Q1" ? "E1" : "E8"}]
        lappend devices [dict create name $name kind pnp pins [list c VSS b VSS e $emitter]]
    }

    dict create \
        name pnp_array \
        ports {E1 E8 VSS} \
        devices $devices \
        placement {{grid pnp {{Q8F Q8G Q8H} {Q8D Q1 Q8E} {Q8A Q8B Q8C}} ring VSS}}
}

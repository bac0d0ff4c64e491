# Device constructors shared by the cells

proc thrsize::cells::pmos {name pins w l args} {
    dict create name $name kind pfet w $w l $l nf 1 pins $pins {*}$args
}

proc thrsize::cells::nmos {name pins w l args} {
    dict create name $name kind nfet w $w l $l nf 1 pins $pins {*}$args
}

proc thrsize::cells::resistor {name pins l args} {
    dict create name $name kind res l $l pins $pins {*}$args
}

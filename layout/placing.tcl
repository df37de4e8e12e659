# Shared by the scripts that place drawn blocks (the core and the macro): the level's port order
# from its schematic, and painting and placing on the 5 nm grid

source [file join [file dirname [info script]] ports.tcl]

proc grid {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Device placement shared by the scripts that draw blocks from the kit's generators
source [file join [file dirname [info script]] ports.tcl]

# device sizes from the schematic
proc sizes {path inst} {
    set file [open $path]
    regsub -all {\n\+} [read $file] " " text
    close $file
    foreach line [split $text \n] {
        if {[regexp -nocase "^$inst\\s" $line]} {
            foreach key {w l} {
                if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                    error "$inst in $path has no $key"
                }
                dict set result $key $value
            }
            return $result
        }
    }
    error "$inst not found in $path"
}

proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name c $layer
    port make $index
}

# Generate one device in a cell of its own, renamed after the block so that no
# other script makes a cell of the same name. Its gate is contacted at the bottom,
# the top or not at all. Boxes come back relative to the gate's lower left corner.
proc device {block model inst sizes {contact bottom}} {
    box values 0 0 0 0
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bottom"}]
    magic::gencell sky130::$model $inst {*}$sizes nf 1 guard 0 topc $topc botc $botc \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    set cell ${block}_[string tolower $inst]
    cellname rename [instance list celldef $inst] $cell
    select cell $inst
    delete
    load $cell
    box values -1000um -1000um 1000um 1000um
    foreach {key types} {gate nmos,pmos poly poly contact polycont diff ndiff,pdiff,ndiffc,pdiffc diffc ndiffc,pdiffc} {
        select clear
        select area $types
        dict set boxes $key [select bbox]
    }
    select clear
    lassign [dict get $boxes gate] x0 y0
    dict for {key box} $boxes {
        if {$box eq ""} {continue}
        lassign $box a b c d
        dict set boxes $key [list [expr {$a - $x0}] [expr {$b - $y0}] [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    load $block
    return [dict create cell $cell origin [list $x0 $y0] boxes $boxes]
}

# Place a device with its gate's lower left corner at x y, and return its boxes there
proc place {device inst x y} {
    lassign [dict get $device origin] x0 y0
    getcell [dict get $device cell] child ${x0}um ${y0}um parent ${x}um ${y}um
    identify $inst
    dict for {key box} [dict get $device boxes] {
        lassign $box a b c d
        dict set placed $key [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    return $placed
}

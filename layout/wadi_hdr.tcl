# wadi_hdr layout: row header pMOS, drawn from the kit's generator
set block wadi_hdr
set root [pwd]
units microns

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
# other script makes a cell of the same name. Boxes come back relative to the
# gate's lower left corner.
proc device {block model inst sizes} {
    box values 0 0 0 0
    magic::gencell sky130::$model $inst {*}$sizes nf 1 guard 0 topc 0 botc 1 \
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

set size [sizes $root/cells/$block.spice XHDR]

file mkdir $root/build/layout
cd $root/build/layout
file delete -force $block.mag ${block}_xhdr.mag $block.gds
load $block
set pfet [device $block sky130_fd_pr__pfet_01v8 XHDR $size]
set rel [dict get $pfet boxes]
set w [dict get $size w]

# Rows may be stacked either way up, so every shape that does not run through
# keeps half its spacing rule from the top and bottom edges.
# poly 0.21, npc 0.27 (npc grows 0.1 around the poly contact), psdm 0.38 (0.125 around pdiff)
set base [expr {max(0.105 - [lindex [dict get $rel poly] 1], 0.235 - [lindex [dict get $rel contact] 1])}]
set height [expr {$base + $w + 0.125 + 0.19}]

# n-tap column, then the device 0.27 to its right
set tap0 0.18
set tap1 [expr {$tap0 + 0.29}]
set gatex [expr {$tap1 + 0.27 - [lindex [dict get $rel diff] 0]}]
set dev [place $pfet XHDR $gatex $base]
lassign [dict get $dev diff] diff0 - diff1
lassign [dict get $dev diffc] contact0 contact_y0 contact1 contact_y1
lassign [dict get $dev contact] gate0 gate_y0 gate1 gate_y1
set width [expr {$diff1 + 0.18}]
set top [expr {$base + $w}]

rect nwell 0 0 $width $height
rect nsubdiff $tap0 $base $tap1 $top
rect nsubdiffcont [expr {$tap0 + 0.06}] [expr {$base + 0.12}] [expr {$tap1 - 0.06}] [expr {$top - 0.12}]

# VDD: tap and source on li, up to met2
set source1 [expr {$contact0 + 0.17}]
rect locali [expr {$tap0 + 0.06}] $contact_y0 $source1 $contact_y1
rect mcon [expr {$tap0 + 0.06}] [expr {$base + 0.06}] [expr {$tap1 - 0.06}] [expr {$top - 0.06}]
rect mcon $contact0 [expr {$base + 0.06}] $source1 [expr {$top - 0.06}]
rect metal1 [expr {$tap0 + 0.03}] $base [expr {$source1 + 0.03}] $top
rect via1 [expr {$tap0 + 0.03}] [expr {$base + 0.03}] [expr {$source1 + 0.03}] [expr {$top - 0.03}]
rect metal2 [expr {$tap0 + 0.03}] 0 [expr {$source1 + 0.03}] $height

# VBC: drain to the array's edge on met1
rect mcon [expr {$contact1 - 0.17}] [expr {$base + 0.06}] $contact1 [expr {$top - 0.06}]
rect metal1 [expr {$contact1 - 0.2}] $base $width $top

# BCSW: gate contact to the outer edge on met1
rect mcon $gate0 $gate_y0 $gate1 $gate_y1
rect metal1 0 [expr {$gate_y0 - 0.03}] [expr {$gate1 + 0.06}] [expr {$gate_y1 + 0.03}]

pin BCSW 1 metal1 0 [expr {$gate_y0 - 0.03}] 0.2 [expr {$gate_y1 + 0.03}]
pin VBC 2 metal1 [expr {$width - 0.2}] $base $width $top
pin VDD 3 metal2 [expr {$tap0 + 0.03}] 0 [expr {$source1 + 0.03}] $height
property FIXED_BBOX [list 0 0 $width $height]

select top cell
writeall force $block ${block}_xhdr
gds write $block
puts "$block: [format %.3f $width] x [format %.3f $height] um"
quit -noprompt

# wadi_macro layout: the core, its decoder on the left, and under each column a sense amplifier and
# a precharge and write driver, placed edge to edge with short straps across the gaps; writes the LEF
set block wadi_macro
set root [pwd]
units microns
set rows 16
set columns 16

source [file join $root layout placing.tcl]
set ports [subckt_ports $root/cells/$block.spice $block]

# A pin strip in the top cell, with the direction and use that the LEF takes
proc pin {name layer x0 y0 x1 y1 class use} {
    global ports
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port class $class
    port use $use
}

# m1 to m3: via1 at x, y and via2 0.45 um to its right on a metal 2 bar, since Magic does not
# stack the two cuts. Returns the x of the metal 3 pad.
proc stack {x y} {
    set x3 [expr {$x + 0.45}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x3 + 0.185}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal3 [expr {$x3 - 0.23}] [expr {$y - 0.165}] [expr {$x3 + 0.23}] [expr {$y + 0.165}]
    rect via2 [expr {$x3 - 0.14}] [expr {$y - 0.14}] [expr {$x3 + 0.14}] [expr {$y + 0.14}]
    return $x3
}

# A leaf's outline, and the box of one of its labels, from its own lower left
proc outline {cell} {
    load $cell
    return [property FIXED_BBOX]
}
proc labelled {cell name} {
    load $cell
    select top cell
    box values -999um -999um -999um -999um
    findlabel $name
    set found [box values]
    select clear
    if {[lindex $found 0] == -999} {error "$cell has no label $name"}
    return $found
}

file mkdir $root/build/layout
cd $root/build/layout
file delete -force $block.mag $block.gds $block.lef

lassign [outline wadi_core] core_x0 core_y0 core_x1 core_y1
lassign [outline wadi_dec] - - dec_w dec_h
lassign [outline wadi_sa] - - column_w sa_h
lassign [outline wadi_colpw] - - - pw_h
set pitch $column_w

# Leaf pins, from each leaf's lower left
set core_wl0 [labelled wadi_core WL0]
set core_vdd [labelled wadi_core VDD]
set core_blgnd [labelled wadi_core BLGND]
set dec_wl0 [labelled wadi_dec WL0]
set dec_vdd [labelled wadi_dec VDD]
set dec_vss [labelled wadi_dec VSS]
foreach name {A0 A1 A2 A3 WLEN HDROFF} {set dec_pin($name) [labelled wadi_dec $name]}
for {set row 0} {$row < $rows} {incr row} {
    set dec_row(WL$row) [labelled wadi_dec WL$row]
    set dec_row(BCSW$row) [labelled wadi_dec BCSW$row]
}
foreach name {BL BLB SAEN VDD VSS Q} {set sa($name) [labelled wadi_sa $name]}
foreach name {BL BLB PCHB WEN D VDD VSS} {set pw($name) [labelled wadi_colpw $name]}

# Floorplan, the array's lower left at 0,0. A 0.5 um gap keeps the decoder's devices clear of the
# header column's n-well, and 0.3 um gaps under the core and between the column blocks keep
# their edge shapes apart. The decoder's row 0 lines up with the core's.
set gap 0.3
set dec_x [expr {$core_x0 - 0.5 - $dec_w}]
set dec_y [expr {[lindex $core_wl0 1] - [lindex $dec_wl0 1]}]
set sa_y [expr {$core_y0 - $gap - $sa_h}]
set pw_y [expr {$sa_y - $gap - $pw_h}]
set bottom $pw_y
set columns_x1 [expr {$columns * $pitch}]

load $block
place wadi_core XCORE 0 0
place wadi_dec XDEC $dec_x $dec_y

# Wordlines on metal 3 and header gates on metal 1 across the decoder's gap
for {set row 0} {$row < $rows} {incr row} {
    foreach name [list WL$row BCSW$row] layer {metal3 metal1} {
        lassign $dec_row($name) - y0 - y1
        rect $layer [expr {$dec_x + $dec_w - 0.3}] [expr {$dec_y + $y0}] [expr {$core_x0 + 0.3}] [expr {$dec_y + $y1}]
    }
}

# Column blocks under each column, bitlines strapped across the gaps on metal 2
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    place wadi_sa XSA$column $x $sa_y
    place wadi_colpw XPW$column $x $pw_y
    foreach name {BL BLB} {
        lassign $sa($name) left - right -
        rect metal2 [expr {$x + $left}] [expr {$sa_y + $sa_h - 0.1}] [expr {$x + $right}] [expr {$core_y0 + 0.1}]
        rect metal2 [expr {$x + $left}] [expr {$pw_y + $pw_h - 0.1}] [expr {$x + $right}] [expr {$sa_y + 0.1}]
    }

    # read output down over the column driver on metal 3, data input at the driver's own edge
    lassign $sa(Q) left low right -
    pin Q$column metal3 [expr {$x + $left}] $bottom [expr {$x + $right}] [expr {$sa_y + $low + 0.1}] output signal
    lassign $pw(D) left - right high
    pin D$column metal2 [expr {$x + $left}] $bottom [expr {$x + $right}] [expr {$bottom + $high}] input signal
}

# Supplies on two metal 2 straps left of the columns: VDD under the header column's own strap,
# VSS beside it, each taking every rail that reaches it on metal 1
lassign $core_vdd vdd_x0 - vdd_x1 -
set vss_x0 [expr {$vdd_x1 + 0.3}]
set vss_x1 [expr {$vss_x0 + 0.5}]
rect metal2 $vdd_x0 $bottom $vdd_x1 0.5
rect metal2 $vss_x0 $bottom $vss_x1 [expr {$core_y0 + 0.5}]
proc tap {x0 x1 y0 y1 strap0 strap1} {
    set y [expr {($y0 + $y1) / 2}]
    rect metal1 $strap0 $y0 $x1 $y1
    rect metal1 $strap0 [expr {$y - 0.16}] $strap1 [expr {$y + 0.16}]
    rect via1 [expr {$strap0 + 0.03}] [expr {$y - 0.13}] [expr {$strap1 - 0.03}] [expr {$y + 0.13}]
}
foreach {part y0 strap} [list sa $sa_y VDD sa $sa_y VSS pw $pw_y VDD pw $pw_y VSS] {
    lassign [set ${part}($strap)] - low - high
    set strap0 [expr {$strap eq "VDD" ? $vdd_x0 : $vss_x0}]
    set strap1 [expr {$strap eq "VDD" ? $vdd_x1 : $vss_x1}]
    tap $strap0 0.1 [expr {$y0 + $low}] [expr {$y0 + $high}] $strap0 $strap1
}

# The core's column ground rail is the grounding pairs' VSS, 0.14 um below BLGND
lassign $core_blgnd - blgnd_y0 - blgnd_y1
tap $vss_x0 0.1 [expr {$blgnd_y0 - 0.43}] [expr {$blgnd_y0 - 0.14}] $vss_x0 $vss_x1

# The decoder's rails across its gap
foreach {found strap0 strap1} [list $dec_vdd $vdd_x0 $vdd_x1 $dec_vss $vss_x0 $vss_x1] {
    lassign $found - low - high
    rect metal1 [expr {$dec_x + $dec_w - 0.3}] [expr {$dec_y + $low}] $strap1 [expr {$dec_y + $high}]
    rect via1 [expr {$strap0 + 0.03}] [expr {$dec_y + $low + 0.03}] [expr {$strap1 - 0.03}] [expr {$dec_y + $high - 0.03}]
}
pin VDD metal2 $vdd_x0 $bottom $vdd_x1 [expr {$bottom + 0.5}] inout power
pin VSS metal2 $vss_x0 $bottom $vss_x1 [expr {$bottom + 0.5}] inout ground

# Decoder inputs straight down to the bottom edge
foreach name {A0 A1 A2 A3 WLEN HDROFF} {
    lassign $dec_pin($name) left - right high
    pin $name metal2 [expr {$dec_x + $left}] $bottom [expr {$dec_x + $right}] [expr {$dec_y + $high}] input signal
}

# Column controls from the last column's rails to metal 3 drops right of the columns. PCHB runs
# under WEN, so its via stack steps 0.3 um down, clear of WEN's rail passing above it.
set drop [expr {$columns_x1 + 0.5}]
foreach {part y0 name step} [list sa $sa_y SAEN 0 pw $pw_y PCHB 0.3 pw $pw_y WEN 0] {
    lassign [set ${part}($name)] - low - high
    set y [expr {$y0 + ($low + $high) / 2}]
    rect metal1 [expr {$columns_x1 - 0.3}] [expr {$y0 + $low}] [expr {$drop + 0.16}] [expr {$y0 + $high}]
    rect metal1 [expr {$drop - 0.16}] [expr {$y - $step}] [expr {$drop + 0.16}] $y
    set x3 [stack $drop [expr {$y - $step}]]
    pin $name metal3 [expr {$x3 - 0.165}] $bottom [expr {$x3 + 0.165}] [expr {$y - $step}] input signal
    set drop [expr {$drop + 1.2}]
}

# BLGND from its rail in the last column, between the grounding pair's two bitlines, down over
# the last column's blocks
set x [expr {($columns - 1) * $pitch + 0.8}]
set y [expr {($blgnd_y0 + $blgnd_y1) / 2 + 0.03}]
set x3 [stack $x $y]
pin BLGND metal3 [expr {$x3 - 0.165}] $bottom [expr {$x3 + 0.165}] $y input signal

set x1 [expr {max($core_x1, $drop)}]
set y1 [expr {max($core_y1, $dec_y + $dec_h)}]
property FIXED_BBOX [list $dec_x $bottom $x1 $y1]

save $block
gds write $block
lef write $block -hide
puts [format "%s: %.3f x %.3f um, %.0f um2" $block [expr {$x1 - $dec_x}] [expr {$y1 - $bottom}] \
    [expr {($x1 - $dec_x) * ($y1 - $bottom)}]]
quit -noprompt

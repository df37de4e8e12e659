# wadi_colpw layout: bitline precharge and write driver, drawn from the kit's generators at the cell's column pitch
set block wadi_colpw
set root [pwd]
units microns
source [file join $root layout devices.tcl]

set file [open $root/cells/$block.spice]
regsub -all {\n\+} [read $file] " " text
close $file
regexp -line "^\\.subckt $block (.*)$" $text -> ports
set ports [string trim $ports]

set names {XPBL XPBLB XPEQ XDIP XDIN XWBL XDBL XWBLB XDBLB}
foreach inst $names {
    set size($inst) [sizes $root/cells/$block.spice $inst]
}

file mkdir $root/build/layout
cd $root/build/layout
file delete -force $block.mag $block.gds {*}[lmap inst $names {format %s_%s.mag $block [string tolower $inst]}]
load $block
foreach inst $names {
    set model [expr {[string match XP* $inst] || $inst eq "XDIP" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set dev($inst) [device $block $model $inst $size($inst)]
    set rel($inst) [dict get $dev($inst) boxes]
}

proc edge {inst key index} {
    global rel
    return [lindex [dict get $rel($inst) $key] $index]
}

# Place a device upside down, so that its gate contact is on top; x y is the
# lower left corner of its gate, as for place
proc place_flipped {device inst x y} {
    set w [lindex [dict get $device boxes gate] 3]
    lassign [dict get $device origin] x0 y0
    getcell [dict get $device cell] v child ${x0}um [expr {$y0 + $w}]um parent ${x}um ${y}um
    identify $inst
    dict for {key box} [dict get $device boxes] {
        lassign $box a b c d
        dict set placed $key [list [expr {$a + $x}] [expr {$w - $d + $y}] [expr {$c + $x}] [expr {$w - $b + $y}]]
    }
    return $placed
}

# Highest n-well of a device cell above its gate's top edge, once turned upside down
proc well_over_gate {device} {
    set w [lindex [dict get $device boxes gate] 3]
    lassign [dict get $device origin] - y0
    load [dict get $device cell]
    box values -1000um -1000um 1000um 1000um
    select clear
    select area nwell
    set bottom [lindex [select bbox] 1]
    select clear
    global block
    load $block
    return [expr {$y0 - $bottom}]
}

# li over a diffusion contact column or a gate contact, as the generator draws it
proc column_li {placed which} {
    lassign [dict get $placed diffc] x0 y0 x1 y1
    if {$which eq "left"} {set x1 [expr {$x0 + 0.17}]} else {set x0 [expr {$x1 - 0.17}]}
    return [list $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]]
}
proc pad_li {placed} {
    lassign [dict get $placed contact] x0 y0 x1 y1
    return [list [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc middle {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Column pitch and bitline strips of the cell
set width 6.68
set centre [expr {$width / 2}]
set bl_x 0.28
set blb_x [expr {$width - $bl_x}]
proc mirror {inst x} {
    global width
    return [expr {$width - $x - [edge $inst gate 2]}]
}

# Diffusion keeps half the implant spacing (0.38, with 0.125 around it) from the
# side edges, as columns abut both ways. The rails and the substrate tap run through.
set side 0.315
set diff_space 0.27
set poly_space 0.21
set li_space 0.17
set tap_h 0.29

# x, from the left edge: the write stack (bitline contact, enable gate, data gate,
# VSS contact) and the precharge device by the bitline, the inverter's pMOS left
# of the equaliser, and the equaliser and the inverter's nMOS on the centre
set x(XWBL) [expr {$side - [edge XWBL diff 0]}]
set x(XDBL) [expr {$x(XWBL) + [edge XWBL diff 2] + $diff_space - [edge XDBL diff 0]}]
set x(XPEQ) [expr {$centre - [edge XPEQ gate 2] / 2}]
set x(XDIN) [expr {$centre - [edge XDIN gate 2] / 2}]
set x(XDIP) [expr {$x(XPEQ) + [edge XPEQ diff 0] - $diff_space - [edge XDIP diff 2]}]
# The precharge gate's contact keeps the poly spacing from the enable gate's
# contact below it, and its diffusion the diffusion spacing from the inverter's.
set low [expr {$x(XWBL) + [edge XWBL poly 2] + $poly_space - [edge XPBL poly 0]}]
set high [expr {$x(XDIP) + [edge XDIP diff 0] - $diff_space - [edge XPBL diff 2]}]
if {$low > $high} {error "no room for the precharge device beside the inverter"}
set x(XPBL) [expr {($low + $high) / 2}]
foreach {left right} {XPBL XPBLB XWBL XWBLB XDBL XDBLB} {
    set x($right) [mirror $right $x($left)]
}

# y: the n-tap and VDD at the bottom edge, which is the macro's edge, so the
# n-well reaches it. The p-type row's gate contacts face up to PCHB, WEN runs
# above them, and the n-type row has its enable contacts down on WEN and its data
# contacts up, under the substrate tap and VSS on the top edge.
set ntap0 0.18
set ntap1 [expr {$ntap0 + $tap_h}]
set ptop [expr {$ntap1 + $diff_space + max([dict get $size(XPBL) w], [dict get $size(XPEQ) w])}]
set nwell_top [expr {$ptop + 0.18}]
foreach inst {XPBL XPBLB XPEQ XDIP} {
    set at($inst) [place_flipped $dev($inst) $inst $x($inst) [expr {$ptop - [dict get $size($inst) w]}]]
    set nwell_top [expr {max($nwell_top, $ptop + [well_over_gate $dev($inst)])}]
}
set pchb0 1e9
set pchb1 -1e9
set pad_top -1e9
foreach inst {XPBL XPBLB XPEQ XDIP} {
    lassign [dict get $at($inst) contact] - y0 - y1
    set pchb0 [expr {min($pchb0, $y0 - 0.03)}]
    set pchb1 [expr {max($pchb1, $y1 + 0.03)}]
    set pad_top [expr {max($pad_top, [lindex [dict get $at($inst) poly] 3])}]
}
set wen0 [expr {$pchb1 + 0.14}]
set ybase [expr {$wen0 + 0.03 - [edge XWBL contact 1]}]
set wen1 [expr {$ybase + [edge XWBL contact 3] + 0.03}]
if {$ybase < $nwell_top + 0.34} {error "n-type row too close to the n-well"}
set ntop [expr {$ybase + max([dict get $size(XWBL) w], [dict get $size(XDBL) w])}]

foreach inst {XWBL XWBLB} {
    set at($inst) [place $dev($inst) $inst $x($inst) [expr {$ntop - [dict get $size($inst) w]}]]
}
foreach inst {XDBL XDBLB XDIN} {
    set at($inst) [place_flipped $dev($inst) $inst $x($inst) [expr {$ntop - [dict get $size($inst) w]}]]
}
lassign [dict get $at(XDBL) contact] - data_y0 - data_y1
set ptap0 [expr {$data_y1 + 0.235}]
set ptap1 [expr {$ptap0 + $tap_h}]
set height [expr {$ptap1 + 0.315}]

# Wells and taps. The n-tap stops short of the side edges by its own well
# enclosure and half the implant spacing.
rect nwell 0 0 $width $nwell_top
rect nsubdiff $side $ntap0 [expr {$width - $side}] $ntap1
rect nsubdiffcont [expr {$side + 0.12}] [expr {$ntap0 + 0.06}] [expr {$width - $side - 0.12}] [expr {$ntap1 - 0.06}]
rect psubdiff 0 $ptap0 $width $ptap1
rect psubdiffcont 0.2 [expr {$ptap0 + 0.06}] [expr {$width - 0.2}] [expr {$ptap1 - 0.06}]
foreach {tap0 tap1 inset} [list $ntap0 $ntap1 [expr {$side + 0.12}] $ptap0 $ptap1 0.2] {
    rect locali 0 [expr {$tap0 + 0.06}] $width [expr {$tap1 - 0.06}]
    rect mcon $inset [expr {$tap0 + 0.06}] [expr {$width - $inset}] [expr {$tap1 - 0.06}]
    rect metal1 0 $tap0 $width $tap1
}

# VDD: p-type sources down to the n-tap in li
foreach {inst which} {XPBL right XDIP left XPBLB left} {
    lassign [column_li $at($inst) $which] x0 y0 x1
    rect locali $x0 [expr {$ntap0 + 0.06}] $x1 $y0
}

# PCHB and WEN rails over their gate contacts
rect metal1 0 $pchb0 $width $pchb1
rect metal1 0 $wen0 $width $wen1
foreach inst {XPBL XPEQ XPBLB XWBL XWBLB} {
    rect mcon {*}[dict get $at($inst) contact]
}

# Bitlines: metal 2 edge to edge, joined in metal 1 to the precharge drains and
# the equaliser across the p-type row
rect metal2 [expr {$bl_x - 0.13}] 0 [expr {$bl_x + 0.13}] $height
rect metal2 [expr {$blb_x - 0.13}] 0 [expr {$blb_x + 0.13}] $height
set route_y [expr {$ptop - [dict get $size(XPBL) w] / 2}]
set peq_bl [column_li $at(XPEQ) left]
set peq_blb [column_li $at(XPEQ) right]
rect metal1 [expr {$bl_x - 0.13}] [expr {$route_y - 0.115}] [expr {[lindex $peq_bl 2] + 0.06}] [expr {$route_y + 0.115}]
rect metal1 [expr {[lindex $peq_blb 0] - 0.06}] [expr {$route_y - 0.115}] [expr {$blb_x + 0.13}] [expr {$route_y + 0.115}]
via_at $bl_x $route_y
via_at $blb_x $route_y
foreach column [list [column_li $at(XPBL) left] $peq_bl $peq_blb [column_li $at(XPBLB) right]] {
    mcon_at [lindex [middle $column] 0] $route_y
}

# Write stacks: bitline contacts over to the strips, the two devices of a side
# joined in li, VSS contacts up to the tap in metal 1
set stack_y [lindex [middle [dict get $at(XWBL) gate]] 1]
foreach column [list [column_li $at(XWBL) left] [column_li $at(XWBLB) right]] strip [list $bl_x $blb_x] {
    lassign $column x0 - x1 -
    mcon_at [lindex [middle $column] 0] $stack_y
    rect metal1 [expr {min($x0, $strip) - 0.13}] [expr {$stack_y - 0.16}] [expr {max($x1, $strip) + 0.13}] [expr {$stack_y + 0.16}]
    via_at $strip $stack_y
}
foreach {outer inner} [list [column_li $at(XWBL) right] [column_li $at(XDBL) left] \
        [column_li $at(XDBLB) right] [column_li $at(XWBLB) left]] {
    rect locali [lindex $outer 0] [expr {$stack_y - 0.085}] [lindex $inner 2] [expr {$stack_y + 0.085}]
}
foreach column [list [column_li $at(XDBL) right] [column_li $at(XDBLB) left] [column_li $at(XDIN) right]] {
    lassign [middle $column] column_x column_y
    mcon_at $column_x $column_y
    rect metal1 [expr {$column_x - 0.115}] [expr {$column_y - 0.145}] [expr {$column_x + 0.115}] $ptap1
}

# DBAR: the pMOS drain right of its gate contact, up past the rails in li to the
# nMOS drain and along the top of the stack to the data gate
set dip_drain [column_li $at(XDIP) right]
set strip0 [expr {[lindex [pad_li $at(XDIP)] 2] + $li_space}]
set strip1 [expr {$strip0 + 0.17}]
set din_drain [column_li $at(XDIN) left]
if {$strip0 < [lindex [column_li $at(XDBL) right] 2] + $li_space
        || $strip1 + $li_space > min([lindex $din_drain 0], [lindex $peq_bl 0])} {
    error "no room for DBAR between the stack and the equaliser"
}
rect locali [lindex $dip_drain 0] [lindex $dip_drain 1] $strip1 [lindex $dip_drain 3]
rect locali $strip0 [lindex $dip_drain 1] $strip1 $data_y1
rect locali $strip0 [lindex $din_drain 1] [lindex $din_drain 2] [lindex $din_drain 3]
rect locali [lindex [pad_li $at(XDBL)] 0] $data_y0 $strip1 $data_y1

# D: poly from the pMOS gate contact, under WEN and over to the nMOS gate; li
# from the nMOS gate contact to the far data gate; metal 2 down to the pin
set jog0 [expr {$pad_top + $poly_space}]
set jog1 [expr {$jog0 + 0.15}]
if {$jog1 + 0.075 > $ybase} {error "no room for the D poly under the n-type row"}
lassign [dict get $at(XDIP) gate] dip0 - dip1 -
lassign [dict get $at(XDIN) gate] din0 - din1 -
rect poly $dip0 [expr {[lindex [dict get $at(XDIP) poly] 3] - 0.1}] $dip1 $jog1
rect poly $dip0 $jog0 $din1 $jog1
rect poly $din0 $jog0 $din1 [expr {[lindex [dict get $at(XDIN) poly] 1] + 0.1}]
rect locali [lindex [pad_li $at(XDIN)] 0] $data_y0 [lindex [pad_li $at(XDBLB)] 2] $data_y1

# The via's metal 1 keeps its spacing from the VSS drops on either side, and the
# pin stays within x 2.5 to 4.2 um, where the macro's D route lands.
set d_low [expr {[lindex [column_li $at(XDIN) right] 2] + 0.03 + 0.14 + 0.16}]
set d_high [expr {min(4.2 - 0.13, [lindex [column_li $at(XDBLB) left] 0] - 0.03 - 0.14 - 0.16)}]
if {$d_low > $d_high} {error "no room for the D via"}
set d_x $d_low
set d_y [expr {($data_y0 + $data_y1) / 2}]
mcon_at $d_x $d_y
rect metal1 [expr {$d_x - 0.16}] [expr {$d_y - 0.16}] [expr {$d_x + 0.16}] [expr {$d_y + 0.16}]
rect via1 [expr {$d_x - 0.13}] [expr {$d_y - 0.13}] [expr {$d_x + 0.13}] [expr {$d_y + 0.13}]
rect metal2 [expr {$d_x - 0.13}] 0 [expr {$d_x + 0.13}] [expr {$d_y + 0.16}]

# Ports in the schematic's order
set pins [list \
    BL metal2 [list [expr {$bl_x - 0.13}] 0 [expr {$bl_x + 0.13}] $height] inout signal \
    BLB metal2 [list [expr {$blb_x - 0.13}] 0 [expr {$blb_x + 0.13}] $height] inout signal \
    PCHB metal1 [list 0 $pchb0 0.2 $pchb1] input signal \
    WEN metal1 [list 0 $wen0 0.2 $wen1] input signal \
    D metal2 [list [expr {$d_x - 0.13}] 0 [expr {$d_x + 0.13}] 0.26] input signal \
    VDD metal1 [list 0 $ntap0 0.2 $ntap1] inout power \
    VSS metal1 [list 0 $ptap0 0.2 $ptap1] inout ground]
foreach {name layer box class use} $pins {
    set index [lsearch -exact $ports $name]
    if {$index < 0} {error "$name is not a port of $block"}
    pin $name [expr {$index + 1}] $layer {*}$box
    port $name class $class
    port $name use $use
}
property FIXED_BBOX [list 0 0 $width $height]

select top cell
writeall force $block {*}[lmap inst $names {format %s_%s $block [string tolower $inst]}]
gds write $block
puts [format "%s: %.3f x %.3f um" $block $width $height]
quit -noprompt

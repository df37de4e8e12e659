# wadi_blgnd layout: bitline grounding pair, drawn from the kit's generator
set block wadi_blgnd
set root [pwd]
units microns
source [file join $root layout devices.tcl]

set size_bl [sizes $root/cells/$block.spice XGBL]
set size_blb [sizes $root/cells/$block.spice XGBLB]

file mkdir $root/build/layout
cd $root/build/layout
file delete -force $block.mag ${block}_xgbl.mag ${block}_xgblb.mag $block.gds
load $block
set nfet_bl [device $block sky130_fd_pr__nfet_01v8 XGBL $size_bl]
set nfet_blb [device $block sky130_fd_pr__nfet_01v8 XGBLB $size_blb]
set rel_bl [dict get $nfet_bl boxes]
set rel_blb [dict get $nfet_blb boxes]

# Columns may be placed either way round, so the diffusion keeps half the nsdm
# spacing (0.38, with nsdm 0.125 around it) from the side edges. The substrate
# tap, its li and the VSS and BLGND rails run through.
set tap0 0.135
set tap1 [expr {$tap0 + 0.29}]
set vss0 $tap0
set vss1 $tap1
set blgnd0 [expr {$vss1 + 0.14}]
# The poly contacts keep 0.235 from the tap's psdm edge (licon.9 with psdm.5a).
set contact_low [expr {min([lindex [dict get $rel_bl contact] 1], [lindex [dict get $rel_blb contact] 1])}]
set base [expr {max($blgnd0 + 0.03, $tap1 + 0.235) - $contact_low}]

# drains outside, sources facing each other 0.27 apart
set x_bl [expr {0.315 - [lindex [dict get $rel_bl diff] 0]}]
set bl [place $nfet_bl XGBL $x_bl $base]
set x_blb [expr {[lindex [dict get $bl diff] 2] + 0.27 - [lindex [dict get $rel_blb diff] 0]}]
set blb [place $nfet_blb XGBLB $x_blb $base]
set width [expr {[lindex [dict get $blb diff] 2] + 0.315}]
set top [expr {$base + max([dict get $size_bl w], [dict get $size_blb w])}]
set height [expr {$top + 0.315}]

# VSS: substrate tap under its rail
rect psubdiff 0 $tap0 $width $tap1
rect psubdiffcont 0.2 [expr {$tap0 + 0.06}] [expr {$width - 0.2}] [expr {$tap1 - 0.06}]
rect locali 0 [expr {$tap0 + 0.06}] $width [expr {$tap1 - 0.06}]
rect mcon 0.2 [expr {$tap0 + 0.06}] [expr {$width - 0.2}] [expr {$tap1 - 0.06}]
rect metal1 0 $vss0 $width $vss1

# sources joined on li and taken down to the tap between the gate contacts
lassign [dict get $bl diffc] - contact_y0 source0
lassign [dict get $blb diffc] source1 - - contact_y1
set source0 [expr {$source0 - 0.17}]
set source1 [expr {$source1 + 0.17}]
set middle [expr {($source0 + $source1) / 2}]
set contact_y0 [expr {$contact_y0 - 0.08}]
set contact_y1 [expr {$contact_y1 + 0.08}]
rect locali $source0 $contact_y0 $source1 $contact_y1
rect locali [expr {$middle - 0.085}] [expr {$tap0 + 0.06}] [expr {$middle + 0.085}] $contact_y0

# BLGND: both gate contacts on one rail
set blgnd1 $blgnd0
foreach device [list $bl $blb] {
    lassign [dict get $device contact] x0 y0 x1 y1
    rect mcon $x0 $y0 $x1 $y1
    set blgnd1 [expr {max($blgnd1, $y1 + 0.03)}]
}
rect metal1 0 $blgnd0 $width $blgnd1

# BL and BLB: drains up to the array on met2
set drain_bl [expr {[lindex [dict get $bl diffc] 0] + 0.085}]
set drain_blb [expr {[lindex [dict get $blb diffc] 2] - 0.085}]
foreach x [list $drain_bl $drain_blb] device [list $bl $blb] {
    lassign [dict get $device gate] - y0 - y1
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $height
}

pin BL 1 metal2 [expr {$drain_bl - 0.13}] [expr {$height - 0.2}] [expr {$drain_bl + 0.13}] $height
pin BLB 2 metal2 [expr {$drain_blb - 0.13}] [expr {$height - 0.2}] [expr {$drain_blb + 0.13}] $height
pin BLGND 3 metal1 0 $blgnd0 0.2 $blgnd1
pin VSS 4 metal1 0 $vss0 0.2 $vss1
property FIXED_BBOX [list 0 0 $width $height]

select top cell
writeall force $block ${block}_xgbl ${block}_xgblb
gds write $block
puts "$block: [format %.3f $width] x [format %.3f $height] um"
quit -noprompt

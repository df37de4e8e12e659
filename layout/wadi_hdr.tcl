# wadi_hdr layout: row header pMOS, drawn from the kit's generator
set block wadi_hdr
set root [pwd]
units microns
source [file join $root layout devices.tcl]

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

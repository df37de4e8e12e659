# wadi_core layout: the 16 x 16 array, a header left of each row and a grounding pair under each column
set block wadi_core
set root [pwd]
units microns
set rows 16
set columns 16

source [file join $root layout placing.tcl]
set ports [subckt_ports $root/cells/$block.spice $block]

# Paints a strip of metal in the top cell and labels it; a port if the schematic lists the name
proc pin {name layer x0 y0 x1 y1} {
    global ports
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

proc extent {cell layer} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

file mkdir $root/build/layout
cd $root/build/layout
file delete -force $block.mag $block.gds

# Leaf sizes from their layouts. The cell's rails and bitlines run edge to edge, so their
# extent is the pitch; its n-well overhangs top and bottom and would not do.
lassign [extent wadi_cell metal1] - - cell_w -
lassign [extent wadi_cell metal2] - - - cell_h
load wadi_hdr
lassign [property FIXED_BBOX] - - hdr_w hdr_h
load wadi_blgnd
lassign [property FIXED_BBOX] - - gnd_w gnd_h

# Leaf ports, from each leaf's lower left
set cell_bl {0.15 0.41}
set cell_blb {6.27 6.53}
set cell_wl {0.905 1.205}
set cell_vbc {0.94 1.17}
set cell_vdd {0.07 0.21}
set cell_vss {1.90 2.04}
set hdr_vdd {0.21 1.00}
set hdr_bcsw {0.205 0.435}
set gnd_bl {0.33 0.59}
set gnd_blb {1.77 2.03}
set gnd_blgnd {0.565 0.86}
set gnd_vss {0.135 0.425}

# Floorplan, the array's lower left at 0,0. The header column keeps its n-well 0.5 from the
# cells' access devices (0.34 is the rule). Each header sits at the top of its row, so its gate
# strip stays 0.14 clear of the VDD via below it.
set array_w [expr {$columns * $cell_w}]
set array_h [expr {$rows * $cell_h}]
set hdr_x [expr {-0.5 - $hdr_w}]
set hdr_lift [expr {$cell_h - $hdr_h}]
set gnd_gap 0.8
set gnd_y [expr {-$gnd_gap - $gnd_h}]
set gnd_shift [expr {[lindex $cell_bl 0] - [lindex $gnd_bl 0]}]
set jog [expr {-$gnd_gap / 2}]
set vss_x [expr {$array_w + 0.3}]

load $block

# Array and headers, row 0 at the bottom
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_h}]
    for {set column 0} {$column < $columns} {incr column} {
        place wadi_cell XR${row}C$column [expr {$column * $cell_w}] $y
    }
    set hdr_y [expr {$y + $hdr_lift}]
    place wadi_hdr XH$row $hdr_x $hdr_y

    # VBC from the header's drain to the row's rail
    lassign $cell_vbc low high
    pin VBC$row metal1 [expr {$hdr_x + $hdr_w - 0.2}] [expr {$y + $low}] 0 [expr {$y + $high}]

    # VDD rail out to the header's VDD column, up through a via
    lassign $cell_vdd low high
    lassign $hdr_vdd left right
    rect metal1 [expr {$hdr_x + $left}] [expr {$y + $low}] 0 [expr {$y + $high}]
    set via_top [expr {$hdr_y + [lindex $hdr_bcsw 0] - 0.14}]
    rect metal1 [expr {$hdr_x + $left}] [expr {$via_top - 0.26}] [expr {$hdr_x + $right}] $via_top
    rect via1 [expr {$hdr_x + $left + 0.03}] [expr {$via_top - 0.26}] [expr {$hdr_x + $right - 0.03}] $via_top

    # VSS rail out to the strap on the right
    lassign $cell_vss low high
    rect metal1 $array_w [expr {$y + $low}] [expr {$vss_x + 0.5}] [expr {$y + $high}]

    # wordline over the header to the core's edge
    lassign $cell_wl low high
    rect metal3 $hdr_x [expr {$y + $low}] 0 [expr {$y + $high}]
    pin WL$row metal3 $hdr_x [expr {$y + $low}] [expr {$hdr_x + 0.3}] [expr {$y + $high}]

    lassign $hdr_bcsw low high
    pin BCSW$row metal1 $hdr_x [expr {$hdr_y + $low}] [expr {$hdr_x + 0.2}] [expr {$hdr_y + $high}]
}

# Header column: one n-well, and VDD in metal 2 across the gaps between headers
rect nwell $hdr_x $hdr_lift [expr {$hdr_x + $hdr_w}] $array_h
lassign $hdr_vdd left right
rect metal2 [expr {$hdr_x + $left}] $hdr_lift [expr {$hdr_x + $right}] $array_h
pin VDD metal2 [expr {$hdr_x + $left}] [expr {$array_h - 0.3}] [expr {$hdr_x + $right}] $array_h

# Grounding pairs under the columns, BL straight up and BLB jogged over in metal 2
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $cell_w}]
    set gnd_x [expr {$x + $gnd_shift}]
    place wadi_blgnd XG$column $gnd_x $gnd_y

    lassign $cell_bl left right
    pin BL$column metal2 [expr {$x + $left}] -$gnd_gap [expr {$x + $right}] 0

    lassign $gnd_blb left right
    rect metal2 [expr {$gnd_x + $left}] -$gnd_gap [expr {$gnd_x + $right}] [expr {$jog + 0.13}]
    lassign $cell_blb cell_left cell_right
    rect metal2 [expr {$gnd_x + $left}] [expr {$jog - 0.13}] [expr {$x + $cell_right}] [expr {$jog + 0.13}]
    pin BLB$column metal2 [expr {$x + $cell_left}] [expr {$jog - 0.13}] [expr {$x + $cell_right}] 0

    # Both bitlines on down to the core's bottom edge at the cell's own x, where the column
    # periphery meets them. BLB passes beside the pair, which fills only the column's left side.
    lassign $cell_bl left right
    rect metal2 [expr {$x + $left}] $gnd_y [expr {$x + $right}] [expr {$gnd_y + $gnd_h}]
    rect metal2 [expr {$x + $cell_left}] $gnd_y [expr {$x + $cell_right}] $jog
}

# BLGND and VSS along the row of grounding pairs
set left $gnd_shift
set right [expr {($columns - 1) * $cell_w + $gnd_shift + $gnd_w}]
lassign $gnd_blgnd low high
rect metal1 $left [expr {$gnd_y + $low}] $right [expr {$gnd_y + $high}]
pin BLGND metal1 $left [expr {$gnd_y + $low}] [expr {$left + 0.2}] [expr {$gnd_y + $high}]
lassign $gnd_vss low high
rect metal1 $left [expr {$gnd_y + $low}] [expr {$vss_x + 0.5}] [expr {$gnd_y + $high}]

# VSS strap up the right side, joining the grounding pairs to every row's rail
set top [expr {($rows - 1) * $cell_h + [lindex $cell_vss 1]}]
rect metal1 $vss_x [expr {$gnd_y + $low}] [expr {$vss_x + 0.5}] $top
pin VSS metal1 $vss_x [expr {$top - 0.3}] [expr {$vss_x + 0.5}] $top

# Outline down to the grounding pairs' own, which reaches below their paint
select top cell
lassign [box values] x0 y0 x1 y1
set y0 [expr {min($y0, $gnd_y)}]
property FIXED_BBOX [list $x0 $y0 $x1 $y1]

save $block
gds write $block
puts [format "%s: %.3f x %.3f um" $block [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
quit -noprompt

# Draws wadi_cell into build/layout/ (run from the project's root in batch Magic with the sky130A rc file)
set root [pwd]
set out [file join $root build layout]
file mkdir $out

# Device sizes from the schematic
proc read_sizes {path} {
    set sizes [dict create]
    set inside 0
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[string match ".subckt wadi_half *" $words]} {set inside 1}
        if {[string match ".ends*" $words]} {set inside 0}
        if {$inside && [regexp {^(x\w+) .* w=([0-9.]+) l=([0-9.]+)} $words -> name w l]} {
            dict set sizes $name [list $w $l]
        }
    }
    return $sizes
}
set sizes [read_sizes [file join $root cells wadi_cell.spice]]
lassign [dict get $sizes xload] ld_w ld_l
lassign [dict get $sizes xpd] pd_w pd_l
lassign [dict get $sizes xpg] pg_w pg_l

# Kit rules, from the generator's own set where it has them
set gate_contact [dict get $sky130::ruleset gate_to_diffcont]
set contact [dict get $sky130::ruleset contact_size]
set diff_surround [dict get $sky130::ruleset diff_surround]
set li_end [dict get $sky130::ruleset metal_surround]
set well_surround [dict get $sky130::ruleset sub_surround]
set diff_space 0.27
set ndiff_well 0.34
set poly_diff 0.075
set licon_diff 0.19
set licon_pdiff 0.235
set li_space 0.17
set m1_space 0.14
set m2_space 0.14
set rail 0.14
set hc [expr {$contact / 2}]

# Painting and placing in microns
proc grid {value} {return [expr {round($value * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# A licon on poly with its poly and li pads, the li pad stretched along x or y
proc poly_contact {x y li_along} {
    global hc
    rect poly [expr {$x - $hc - 0.05}] [expr {$y - $hc - 0.08}] [expr {$x + $hc + 0.05}] [expr {$y + $hc + 0.08}]
    square pc $x $y $hc
    if {$li_along eq "x"} {
        rect li [expr {$x - $hc - 0.08}] [expr {$y - $hc}] [expr {$x + $hc + 0.08}] [expr {$y + $hc}]
    } else {
        rect li [expr {$x - $hc}] [expr {$y - $hc - 0.08}] [expr {$x + $hc}] [expr {$y + $hc + 0.08}]
    }
}

# li to metal 1, metal 2 and, if asked, metal 3 at one point
proc stack {x y top} {
    global hc
    square mcon $x $y $hc
    square m1 $x $y 0.16
    square via1 $x $y 0.13
    if {$top eq "m2"} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        return
    }
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    square via2 $x $y 0.14
    square m3 $x $y 0.165
}

# Tap of the given diffusion and contact types, li pad stretched along x
proc tap {diff cont x y} {
    global hc
    rect $diff [expr {$x - $hc - 0.12}] [expr {$y - $hc - 0.06}] [expr {$x + $hc + 0.12}] [expr {$y + $hc + 0.06}]
    square $cont $x $y $hc
    rect li [expr {$x - $hc - 0.08}] [expr {$y - $hc}] [expr {$x + $hc + 0.08}] [expr {$y + $hc}]
}

# Generator devices, renamed so that no other block makes a cell of the same name
proc device {name type args} {
    load wadi_cell_scratch
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
    cellname rename [instance list celldef $name] wadi_cell_$name
}
device ld sky130_fd_pr__pfet_01v8 w $ld_w l $ld_l nf 1
device pg sky130_fd_pr__nfet_01v8 w $pg_w l $pg_l nf 1
# two fingers of half the width, which LVS merges back into the schematic's one device
device pd sky130_fd_pr__nfet_01v8 w [expr {$pd_w / 2}] l $pd_l nf 2

# Half-cell geometry, from the cell's centre
# load pair: sources shared on the centre, drains (Q, QB) outside
set ld_pitch [expr {$ld_l / 2 + $gate_contact}]
set q_x [expr {-2 * $ld_pitch}]
set ld_edge [expr {2 * $ld_pitch + $hc + $diff_surround}]
set well_x [expr {$ld_edge + $well_surround}]
set ld_li [expr {$ld_w / 2 - $diff_surround + $li_end}]
set cross_y [expr {max($ld_li + $li_space, $ld_w / 2 + $licon_pdiff) + $hc}]

# pull-down turned so its fingers run along x: VSS, Q, VSS contacts from top to bottom
set pd_finger [expr {$pd_w / 2}]
set pd_pitch [expr {$pd_l / 2 + $gate_contact}]
set pd_x [expr {-($well_x + $ndiff_well + $pd_finger / 2)}]
set pd_li [expr {$pd_finger / 2 - $diff_surround + $li_end}]
set pd_mcon [expr {$pd_finger / 2 - $diff_surround}]
set vss_y [expr {2 * $pd_pitch}]
set vss_top [expr {$vss_y + $hc + 0.03}]
set bar_x [expr {$pd_x + $pd_finger / 2 + $poly_diff}]

# access device upright, bitline contact outside
set pg_pitch [expr {$pg_l / 2 + $gate_contact}]
set pg_half [expr {$pg_pitch + $hc + $diff_surround}]
set pg_x [expr {$pd_x - $pd_finger / 2 - $diff_space - $pg_half}]
set via_y [expr {$vss_y - $hc - 0.04}]
set bl_x [expr {$pg_x - $pg_pitch}]
set pg_li [expr {$pg_w / 2 - $diff_surround + $li_end}]
set wl_pc_y [expr {min($via_y - $pg_w / 2 - $licon_diff, $via_y - $pg_li - $li_space - $li_end) - $hc}]
set wl_x [expr {$bl_x + 0.13 + $m2_space + 0.185}]
set wl_y [expr {-$via_y}]

# cell outline and rails
set half_w [expr {-($pg_x - $pg_half) + $diff_space / 2}]
set half_h [expr {$vss_top + $m1_space + $rail + $m1_space / 2}]
set vbc_half [expr {$hc + 0.03}]

# taps
set ptap_x [expr {-$half_w + $diff_space / 2 + $hc + 0.12}]
set ptap_y [expr {$wl_y - $hc - $li_space - $hc}]
set ntap_x [expr {-($well_x - $well_surround - $hc - 0.12)}]
set ntap_y [expr {-($cross_y + $hc + $li_space + $hc)}]

load wadi_cell_half
place wadi_cell_ld 0 [expr {-$ld_pitch}] 0
place wadi_cell_pd 90 $pd_x 0
place wadi_cell_pg 0 $pg_x $via_y

# n-well half, past the cell's edges by what the taps need; rows overlap it
set well_y [expr {max($half_h, -$ntap_y + $hc + 0.06 + $well_surround)}]
rect nwell [expr {-$well_x}] [expr {-$well_y}] 0 $well_y

# input: load gate up to the cross-couple contact, over to the pull-down fingers
set ld_gate_x [expr {-$ld_pitch}]
rect poly [expr {$ld_gate_x - $ld_l / 2}] [expr {$ld_w / 2 + 0.05}] [expr {$ld_gate_x + $ld_l / 2}] $cross_y
poly_contact $ld_gate_x $cross_y x
rect poly $bar_x [expr {$cross_y - 0.075}] $ld_gate_x [expr {$cross_y + 0.075}]
rect poly $bar_x [expr {-$pd_pitch - $pd_l / 2}] [expr {$bar_x + 0.15}] [expr {$cross_y + 0.075}]

# output: load drain to the pull-down's middle contact and on to the other half's input contact
rect li [expr {$q_x - $hc}] [expr {-$cross_y - $hc}] [expr {$q_x + $hc}] 0
rect li [expr {$q_x - $hc}] [expr {-$cross_y - $hc}] [expr {$ld_pitch + $hc + 0.08}] [expr {-$cross_y + $hc}]
rect li [expr {$pd_x + $pd_li - 0.01}] [expr {-$hc}] $q_x $hc

# access: source to the pull-down's middle contact, clear of the wordline contact
set q_strap [expr {$pg_x + $hc + $li_space}]
rect li $q_strap [expr {-$hc}] [expr {$pd_x - $pd_li + 0.01}] $hc
rect li $q_strap [expr {-$hc}] [expr {$q_strap + $contact}] $via_y

# wordline: gate down to its contact, li down to the stack, metal 3 tab up to the rail
rect poly [expr {$pg_x - $pg_l / 2}] [expr {$wl_pc_y - $hc}] [expr {$pg_x + $pg_l / 2}] [expr {$via_y - $pg_w / 2 - 0.05}]
poly_contact $pg_x $wl_pc_y y
rect li [expr {$pg_x - $hc}] [expr {$wl_y - $hc}] [expr {$pg_x + $hc}] $wl_pc_y
rect li [expr {$pg_x - $hc}] [expr {$wl_y - $hc}] [expr {$wl_x + $hc}] [expr {$wl_y + $hc}]
stack $wl_x $wl_y m3
rect m3 [expr {$wl_x - 0.165}] $wl_y [expr {$wl_x + 0.165}] 0

# bitline contact up to metal 2
stack $bl_x $via_y m2

# VSS: pads on both outer contacts, joined in metal 2 across the VBC rail
foreach side {1 -1} {
    set y [expr {$side * $vss_y}]
    rect mcon [expr {$pd_x - $pd_mcon}] [expr {$y - $hc}] [expr {$pd_x + $pd_mcon}] [expr {$y + $hc}]
    set inner [expr {$side * ($via_y - 0.13)}]
    rect m1 [expr {$pd_x - $pd_mcon - 0.06}] [expr {min($inner, $side * $vss_top)}] \
        [expr {$pd_x + $pd_mcon + 0.06}] [expr {max($inner, $side * $vss_top)}]
    square via1 $pd_x [expr {$side * $via_y}] 0.13
}
rect m2 [expr {$pd_x - 0.13}] [expr {-$via_y - 0.16}] [expr {$pd_x + 0.13}] [expr {$via_y + 0.16}]

# substrate tap, tied in li to the lower VSS contact
tap psd psc $ptap_x $ptap_y
set tie_x [expr {$pd_x - $pd_li}]
rect li [expr {$ptap_x - $hc}] [expr {$ptap_y - $hc}] [expr {$tie_x + $contact}] [expr {$ptap_y + $hc}]
rect li $tie_x [expr {$ptap_y - $hc}] [expr {$tie_x + $contact}] [expr {-$vss_y}]

# n-well tap; the top cell ties the lower one of the pair to VDD
tap nsd nsc $ntap_x $ntap_y

# Top cell: the half twice, point-symmetric about the centre
set width [expr {2 * $half_w}]
set height [expr {2 * $half_h}]
load wadi_cell
place wadi_cell_half 0 $half_w $half_h
place wadi_cell_half 180 $half_w $half_h

# rails: VSS on top, VBC on the centre, VDD at the bottom, WL in metal 3, bitlines in metal 2;
# VSS and VDD keep half a spacing from the top and bottom edges, as the next row holds the other one
set rail_edge [expr {$half_h - $m1_space / 2}]
rect m1 0 [expr {$rail_edge - $rail + $half_h}] $width [expr {$rail_edge + $half_h}]
rect m1 0 [expr {$half_h - $vbc_half}] $width [expr {$half_h + $vbc_half}]
rect m1 0 [expr {$half_h - $rail_edge}] $width [expr {$half_h - $rail_edge + $rail}]
rect m3 0 [expr {$half_h - 0.15}] $width [expr {$half_h + 0.15}]
rect m2 [expr {$half_w + $bl_x - 0.13}] 0 [expr {$half_w + $bl_x + 0.13}] $height
rect m2 [expr {$half_w - $bl_x - 0.13}] 0 [expr {$half_w - $bl_x + 0.13}] $height

# VBC on the shared load source
square mcon $half_w $half_h $hc

# VSS tabs from the upper pad of each pull-down
foreach x [list [expr {$half_w + $pd_x}] [expr {$half_w - $pd_x}]] {
    rect m1 [expr {$x - $pd_mcon - 0.06}] [expr {$half_h + $vss_top - 0.01}] \
        [expr {$x + $pd_mcon + 0.06}] [expr {$half_h + $rail_edge - $rail + 0.01}]
}

# VDD on the lower n-well tap
set x [expr {$half_w + $ntap_x}]
set y [expr {$half_h + $ntap_y}]
square mcon $x $y $hc
rect m1 [expr {$x - $hc - 0.06}] [expr {$half_h - $rail_edge}] [expr {$x + $hc + 0.06}] [expr {$y + $hc + 0.03}]

# ports in the schematic's order, and the storage nodes
set index 0
foreach {name layer x y} [list \
        BL m2 [expr {$half_w + $bl_x}] $half_h \
        BLB m2 [expr {$half_w - $bl_x}] $half_h \
        WL m3 0.2 $half_h \
        VBC m1 0.2 $half_h \
        VDD m1 0.2 [expr {$half_h - $rail_edge + $rail / 2}] \
        VSS m1 0.2 [expr {$half_h + $rail_edge - $rail / 2}]] {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make [incr index]
}
foreach {name x} [list Q [expr {$half_w + $pd_x}] QB [expr {$half_w - $pd_x}]] {
    square li $x $half_h $hc
    box values [grid $x]um [grid $half_h]um [grid $x]um [grid $half_h]um
    label $name c li
}

# Save beside the subcells and write the GDS
cellname delete wadi_cell_scratch
cd $out
foreach cell {wadi_cell_ld wadi_cell_pg wadi_cell_pd wadi_cell_half wadi_cell} {
    load $cell
    save $cell
}
gds write wadi_cell
puts "wadi_cell: [format %.3f $width] um x [format %.3f $height] um"
quit -noprompt

# wadi_dec layout: row decoder with its predecoders and enable buffers, drawn from the kit's generators
set block wadi_dec
set root [pwd]
units microns
source [file join $root layout devices.tcl]
set spice $root/cells/$block.spice

set ports [subckt_ports $spice $block]

# The schematic as one line a card, where each device's model is looked up
set file [open $spice]
regsub -all {\n\+} [read $file] " " text
close $file

# Rules and pitches (um). Magic checks spacing at corners as squares, so pads that sit diagonally
# keep a full spacing in x or in y. The generator's p devices carry their own n-well 0.31 past the
# diffusion, and that sets the gaps between n and p.
set hc 0.085
set pitch 0.44
set endcap 0.13
set poly_space 0.21
set poly_diff 0.075
set ndiff_well 0.34
set well_pdiff 0.31
set well_space 1.27
set track_pitch 0.42
set tracks 11
set row_pitch 2.11
set rows 16

proc on_grid {value} {return [expr {round($value * 200) / 200.0}]}

proc paint_box {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li up to metal 2, or on to metal 3; the metal 1 pad lies along x (h) or y (v)
proc stack {x y top {along h}} {
    global hc
    square mcon $x $y $hc
    if {$along eq "h"} {
        paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.13
    if {$top eq "metal2"} {
        paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
        return
    }
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.14
    square metal3 $x $y 0.165
}

# A licon on poly with its pad; the li reaches 0.08 past it above and below
proc poly_contact {x y} {
    global hc
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square polycont $x $y $hc
    paint_box locali [expr {$x - $hc}] [expr {$y - $hc - 0.08}] [expr {$x + $hc}] [expr {$y + $hc + 0.08}]
}

proc tap {diff contact x y width} {
    global hc
    paint_box $diff [expr {$x - $width / 2}] [expr {$y - 0.145}] [expr {$x + $width / 2}] [expr {$y + 0.145}]
    square $contact $x $y $hc
    paint_box locali [expr {$x - $hc}] [expr {$y - $hc - 0.08}] [expr {$x + $hc}] [expr {$y + $hc + 0.08}]
}

# One generator device per schematic instance and finger count; placed with its gate along x
proc transistor {inst fingers} {
    global spice text devices
    set key $inst/$fingers
    if {[dict exists $devices $key]} {return [dict get $devices $key]}
    set size [sizes $spice $inst]
    set width [expr {[dict get $size w] / $fingers}]
    if {abs([on_grid $width] - $width) > 1e-9} {error "$inst: [dict get $size w] um does not split into $fingers fingers on the grid"}
    if {![regexp -nocase -line "^$inst\\s.*\\s(sky130_fd_pr__\\w+)" $text -> model]} {error "$inst has no kit model"}
    set cell wadi_dec_[string tolower $inst]
    if {$fingers > 1} {append cell _f$fingers}
    load wadi_dec_scratch
    box values 0 0 0 0
    magic::gencell sky130::$model $inst w $width l [dict get $size l] nf 1 guard 0 topc 0 botc 0 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    cellname rename [instance list celldef $inst] $cell
    load $cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area nmos,pmos
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set record [dict create cell $cell w $width cx [expr {($x0 + $x1) / 2}] cy [expr {($y0 + $y1) / 2}]]
    dict set devices $key $record
    load wadi_dec
    return $record
}

# Gate centre at x y, gate along x (the generator's cell turned 90 degrees clockwise)
proc put {device x y} {
    box values 0 0 0 0
    getcell [dict get $device cell] 90 child [dict get $device cx]um [dict get $device cy]um \
        parent [on_grid $x]um [on_grid $y]um
}

# Devices of one width sharing their contacted diffusions, gates at y0, y0 + pitch, ...
proc chain {instances fingers x y0} {
    global pitch
    set width ""
    set k 0
    foreach inst $instances {
        set device [transistor $inst $fingers]
        if {$width ne "" && abs([dict get $device w] - $width) > 1e-9} {error "chain $instances mixes widths"}
        set width [dict get $device w]
        put $device $x [expr {$y0 + $k * $pitch}]
        incr k
    }
}

proc port_pin {name layer x0 y0 x1 y1 class use} {
    global ports
    paint_box $layer $x0 $y0 $x1 $y1
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index < 0} {error "$name is not a port of the schematic"}
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# Paths. A path is a first gate (inverter, NAND2 or NAND3) whose inputs face the bus in the middle,
# then an inverter folded into fingers whose output leaves on the outer side. The first gate's
# devices are listed from g0 upwards, n in series with g0 next to VSS, p in parallel. Inverter
# rows alternate source and drain from "start". The output goes to the core's edge or to a bus track.
proc path_spec {first_n first_p first_g0 inv_n inv_p fingers start inv_g0 inputs output} {
    return [dict create first_n $first_n first_p $first_p first_g0 $first_g0 inv_n $inv_n inv_p $inv_p \
        fingers $fingers start $start inv_g0 $inv_g0 inputs $inputs output $output]
}

proc row_path {side row} {
    set low L[expr {$row % 4}]
    set high H[expr {$row / 4}]
    if {$side eq "left"} {
        return [path_spec {XWNB XWNA XWNE} {XWPB XWPA XWPE} 0.615 XWDN XWDP 2 S 0.835 \
            [list $high $low EN] {edge metal3}]
    }
    return [path_spec {XHNB XHNA XHNE} {XHPB XHPA XHPE} 0.615 XHDN XHDP 1 D 0.695 \
        [list $high $low HOFF] {edge metal1}]
}

# Lower slots: the left path's output lands at 1.6 and the right path's at 0.95, so that the two
# never meet in metal 3 whatever their tracks.
proc level {side} {return [expr {$side eq "left" ? 1.6 : 0.95}]}

proc buffer {side in out} {
    return [path_spec {XN1} {XP1} 0.615 XN2 XP2 4 S 0.835 [list $in] [list track $out [level $side]]]
}

proc address {letter in inverted true} {
    set names [expr {$letter eq "A" ? {XANN XANP XATN XATP} : {XBNN XBNP XBTN XBTP}}]
    lassign $names first_n first_p inv_n inv_p
    set spec [path_spec [list $first_n] [list $first_p] 0.615 $inv_n $inv_p 1 D 0.77 [list $in] [list track $true 0.55]]
    dict set spec mid [list $inverted 1.35]
    return $spec
}

proc select_line {side a b out} {
    return [path_spec {XNB XNA} {XPB XPA} 0.45 XIN XIP 2 S 0.835 [list $b $a] [list track $out [level $side]]]
}

# From the bottom: enable buffers, low predecoder, high predecoder; name, height, left, right
set slots [list \
    [list buffers 3.2 [buffer left WLEN EN] [buffer right HDROFF HOFF]] \
    [list low_address 2.11 [address A A0 lo_an lo_at] [address B A1 lo_bn lo_bt]] \
    [list low_select_01 2.11 [select_line left lo_an lo_bn L0] [select_line right lo_at lo_bn L1]] \
    [list low_select_23 2.11 [select_line left lo_an lo_bt L2] [select_line right lo_at lo_bt L3]] \
    [list high_address 2.11 [address A A2 hi_an hi_at] [address B A3 hi_bn hi_bt]] \
    [list high_select_01 2.11 [select_line left hi_an hi_bn H0] [select_line right hi_at hi_bn H1]] \
    [list high_select_23 2.2 [select_line left hi_an hi_bt H2] [select_line right hi_at hi_bt H3]] \
]

# Bus tracks. A track carries signals one above the other where their spans do not meet; every
# signal runs upwards from where it is driven (or from a pin at the bottom edge) to its last use.
# Jumpers from the left path must end left of those from the right path at the same height, and
# outputs landing at the same level two tracks apart.
set track_of [dict create \
    WLEN 0 EN 0  A2 1 hi_an 1 H2 1  A0 2 lo_an 2 L2 2  hi_at 3  A3 4 hi_bn 4 H1 4 \
    lo_at 5 hi_bt 5 H3 5  A1 6 lo_bn 6 L1 6  HDROFF 7 lo_bt 7 L3 7  HOFF 8  L0 9  H0 10]
set spans [dict create]

file mkdir $root/build/layout
cd $root/build/layout
foreach old [glob -nocomplain ${block}*.mag] {file delete -force $old}
file delete -force $block.gds
set devices [dict create]
load $block

# Column edges, measured from the outer edge of each side towards the bus: the widest device of each
# column over every path of that side
set left_paths [list [row_path left 0]]
set right_paths [list [row_path right 0]]
foreach slot $slots {
    lappend left_paths [lindex $slot 2]
    lappend right_paths [lindex $slot 3]
}
proc widest {paths key fingered} {
    set widest 0
    foreach spec $paths {
        set fingers [expr {$fingered ? [dict get $spec fingers] : 1}]
        foreach inst [dict get $spec $key] {
            set widest [expr {max($widest, [dict get [transistor $inst $fingers] w])}]
        }
    }
    return $widest
}
proc columns {paths} {
    global ndiff_well well_pdiff endcap poly_space
    set inv_n [widest $paths inv_n 1]
    set inv_p [widest $paths inv_p 1]
    set first_p [widest $paths first_p 0]
    set first_n [widest $paths first_n 0]
    set edge 0.35
    set gap [expr {$ndiff_well + $well_pdiff}]
    set a [expr {$edge + $inv_n + $gap + $inv_p}]
    set b [expr {$a + 0.485 + $poly_space + $endcap}]
    set n [expr {$b + $first_p + $gap + $first_n}]
    return [dict create inv_n_outer $edge inv_n_inner [expr {$edge + $inv_n}] \
        well_outer [expr {$edge + $inv_n + $ndiff_well}] inv_gap [expr {$edge + $inv_n + $gap / 2}] \
        inv_p_inner $a first_p_outer $b well_inner [expr {$b + $first_p + $well_pdiff}] \
        first_n_inner $n contact_near [expr {$n + 0.275}] contact_far [expr {$n + 0.815}] \
        bus_edge [expr {$n + 0.815 + 0.45}]]
}
set left [columns $left_paths]
set right [columns $right_paths]

# x across the decoder: the left side as measured, the bus, the right side mirrored. The right
# edge keeps the n-well a full spacing from the core's header well, which reaches the core's edge.
set track0 [dict get $left bus_edge]
set bus_right [expr {$track0 + ($tracks - 1) * $track_pitch}]
proc at {side key} {
    global left right bus_right
    if {$side eq "left"} {return [dict get $left $key]}
    return [expr {$bus_right + [dict get $right bus_edge] - [dict get $right $key]}]
}
set width [expr {max([at right inv_n_outer] + 0.45, [at right well_outer] + $well_space)}]

proc track_x {signal} {
    global track_of track0 track_pitch
    if {![dict exists $track_of $signal]} {error "no bus track for $signal"}
    return [expr {$track0 + [dict get $track_of $signal] * $track_pitch}]
}

# A bus signal met at y; half is its pad's half height on the track
proc reach {signal y half} {
    global spans
    dict lappend spans $signal [expr {$y - $half}] [expr {$y + $half}]
}

# A bus signal arrives from metal 3 at y
proc land {signal y} {
    set x [track_x $signal]
    square via2 $x $y 0.14
    square metal3 $x $y 0.165
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    reach $signal $y 0.185
}

# Power lines in metal 2, one over each column, clear of the via stacks in the gaps
proc power_x {side column} {
    set s [expr {$side eq "left" ? 1 : -1}]
    switch $column {
        inv_n {return [expr {[at $side inv_n_inner] - $s * 0.15}]}
        inv_p {return [expr {[at $side inv_p_inner] - $s * 0.23}]}
        first_p {return [expr {[at $side first_p_outer] + $s * 0.17}]}
        first_n {return [expr {[at $side first_n_inner] - $s * 0.17}]}
    }
}

proc draw_path {side spec base} {
    global hc pitch poly_diff
    set s [expr {$side eq "left" ? 1 : -1}]
    set first_n [dict get $spec first_n]
    set first_p [dict get $spec first_p]
    set k [llength $first_n]
    set g0 [expr {$base + [dict get $spec first_g0]}]
    set fingers [dict get $spec fingers]
    set i0 [expr {$base + [dict get $spec inv_g0]}]

    # devices, each aligned to the side that its connections face
    set wn [dict get [transistor [lindex $first_n 0] 1] w]
    set wp [dict get [transistor [lindex $first_p 0] 1] w]
    set win [dict get [transistor [dict get $spec inv_n] $fingers] w]
    set wip [dict get [transistor [dict get $spec inv_p] $fingers] w]
    set n_inner [at $side first_n_inner]
    set n_outer [expr {$n_inner - $s * $wn}]
    set p_outer [at $side first_p_outer]
    set p_inner [expr {$p_outer + $s * $wp}]
    set in_inner [at $side inv_n_inner]
    set in_outer [expr {$in_inner - $s * $win}]
    set ip_inner [at $side inv_p_inner]
    set ip_outer [expr {$ip_inner - $s * $wip}]
    chain $first_n 1 [expr {($n_inner + $n_outer) / 2}] $g0
    chain $first_p 1 [expr {($p_inner + $p_outer) / 2}] $g0
    chain [lrepeat $fingers [dict get $spec inv_n]] $fingers [expr {($in_inner + $in_outer) / 2}] $i0
    chain [lrepeat $fingers [dict get $spec inv_p]] $fingers [expr {($ip_inner + $ip_outer) / 2}] $i0

    # first gate: bridges across its gap, input contacts staggered towards the bus, li on to the track
    for {set j 0} {$j < $k} {incr j} {
        set y [expr {$g0 + $j * $pitch}]
        paint_box poly $p_inner [expr {$y - 0.075}] $n_outer [expr {$y + 0.075}]
        set x [at $side [expr {$j % 2 ? "contact_far" : "contact_near"}]]
        paint_box poly $n_inner [expr {$y - 0.075}] [expr {$x + $s * 0.165}] [expr {$y + 0.075}]
        poly_contact $x $y
        set signal [lindex [dict get $spec inputs] $j]
        set track [track_x $signal]
        paint_box locali [expr {$x - $s * $hc}] [expr {$y - $hc}] [expr {$track + $s * $hc}] [expr {$y + $hc}]
        stack $track $y metal2 v
        reach $signal $y 0.16
    }

    # first gate rows: Y on the top row of both chains, joined across the gap; VSS at the n chain's foot
    set top [expr {$g0 + ($k - 0.5) * $pitch}]
    paint_box locali $p_inner [expr {$top - $hc}] $n_outer [expr {$top + $hc}]
    stack [power_x $side first_n] [expr {$g0 - $pitch / 2}] metal2

    # p rows: Y where k - row is even, out to the strip; the others VDD
    set strip_x [expr {$ip_inner + $s * 0.32}]
    set strip [list $top]
    for {set row 0} {$row <= $k} {incr row} {
        set y [expr {$g0 + ($row - 0.5) * $pitch}]
        if {($k - $row) % 2 == 0} {
            paint_box locali $strip_x [expr {$y - $hc}] $p_outer [expr {$y + $hc}]
            lappend strip $y
        } else {
            stack [power_x $side first_p] $y metal2
        }
    }

    # inverter gate: a poly bar over every finger's end, contacted under the strip. The contact
    # keeps 0.235 from the p diffusion (licon.9 with psdm.5a).
    set bar_low [expr {$i0 - 0.075}]
    set bar_high [expr {$i0 + ($fingers - 1) * $pitch + 0.075}]
    set contact_y [expr {($bar_low + $bar_high) / 2}]
    if {$fingers == 1} {
        set bar_low [expr {$i0 - 0.135}]
        set bar_high [expr {$i0 + 0.135}]
    }
    paint_box poly [expr {$ip_inner + $s * $poly_diff}] $bar_low [expr {$ip_inner + $s * 0.485}] $bar_high
    square polycont $strip_x $contact_y $hc
    lappend strip $contact_y
    if {[dict exists $spec mid]} {
        lassign [dict get $spec mid] signal level
        set level [expr {$base + $level}]
        lappend strip $level
        stack $strip_x $level metal3
        paint_box metal3 $strip_x [expr {$level - 0.165}] [track_x $signal] [expr {$level + 0.165}]
        land $signal $level
    }
    set strip [lsort -real $strip]
    paint_box locali [expr {$strip_x - $hc}] [expr {[lindex $strip 0] - $hc - 0.08}] \
        [expr {$strip_x + $hc}] [expr {[lindex $strip end] + $hc + 0.08}]

    # inverter bridges
    for {set j 0} {$j < $fingers} {incr j} {
        set y [expr {$i0 + $j * $pitch}]
        paint_box poly $in_inner [expr {$y - 0.075}] $ip_outer [expr {$y + 0.075}]
    }

    # inverter rows: sources to the power lines, drains across the gap and joined there
    set gap_x [at $side inv_gap]
    set drains {}
    set kind [dict get $spec start]
    for {set row 0} {$row <= $fingers} {incr row} {
        set y [expr {$i0 + ($row - 0.5) * $pitch}]
        if {$kind eq "S"} {
            stack [power_x $side inv_n] $y metal2
            stack [power_x $side inv_p] $y metal2
            set kind D
        } else {
            paint_box locali $in_inner [expr {$y - $hc}] $ip_outer [expr {$y + $hc}]
            lappend drains $y
            set kind S
        }
    }
    set drain [lindex $drains 0]
    paint_box locali [expr {$gap_x - $hc}] [expr {$drain - $hc}] [expr {$gap_x + $hc}] [expr {[lindex $drains end] + $hc}]

    # well and substrate taps over the inverter, tied in li to its top row, which is a source
    set top_row [expr {$i0 + ($fingers - 0.5) * $pitch}]
    set tap_y [expr {$top_row + 0.145 + 0.27 + 0.145}]
    foreach {inner outer diff contact} [list $in_inner $in_outer psubdiff psubdiffcont $ip_inner $ip_outer nsubdiff nsubdiffcont] {
        set middle [expr {($inner + $outer) / 2}]
        tap $diff $contact $middle $tap_y [expr {abs($inner - $outer)}]
        paint_box locali [expr {$middle - $hc}] $top_row [expr {$middle + $hc}] $tap_y
    }

    # output
    lassign [dict get $spec output] kind what level
    if {$kind eq "edge" && $what eq "metal3"} {
        stack $gap_x $drain metal3
        return [list $gap_x $drain]
    }
    if {$kind eq "edge"} {
        set x [expr {$in_inner - $s * ($win - 0.15)}]
        square mcon $x $drain $hc
        return [list $x $drain]
    }
    set level [expr {$base + $level}]
    stack $gap_x $drain metal3
    paint_box metal3 [expr {$gap_x - 0.165}] [expr {min($drain, $level) - 0.165}] [expr {$gap_x + 0.165}] [expr {max($drain, $level) + 0.165}]
    paint_box metal3 $gap_x [expr {$level - 0.165}] [track_x $what] [expr {$level + 0.165}]
    land $what $level
    return {}
}

# Substrate tap under the bus, tied in metal 1 to the left first gate's VSS line
proc bus_tap {y} {
    global track0 track_pitch hc
    set x [expr {$track0 + $track_pitch / 2}]
    tap psubdiff psubdiffcont $x $y 0.41
    square mcon $x $y $hc
    set line [power_x left first_n]
    paint_box metal1 [expr {$line - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    square via1 $line $y 0.13
}

# Rails at the bottom edge, VSS below VDD
set vss_rail {0.10 0.50}
set vdd_rail {0.64 1.04}

# Lower slots
set first_base 1.0
set base $first_base
foreach slot $slots {
    lassign $slot name height left_spec right_spec
    draw_path left $left_spec $base
    draw_path right $right_spec $base
    bus_tap [expr {$base + 1.7}]
    set base [expr {$base + $height}]
}

# Rows: WL leaves in metal 3 and BCSW in metal 1 at the core's own heights
set row0 $base
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row0 + $row * $row_pitch}]
    lassign [draw_path left [row_path left $row] $y] x -
    paint_box metal3 $x [expr {$y + 0.905}] $width [expr {$y + 1.205}]
    port_pin WL$row metal3 [expr {$width - 0.3}] [expr {$y + 0.905}] $width [expr {$y + 1.205}] output signal
    lassign [draw_path right [row_path right $row] $y] x -
    paint_box metal1 [expr {$x - 0.145}] [expr {$y + 0.36}] $width [expr {$y + 0.59}]
    port_pin BCSW$row metal1 [expr {$width - 0.3}] [expr {$y + 0.36}] $width [expr {$y + 0.59}] output signal
    bus_tap [expr {$y + 2.055}]
}
set height [expr {$row0 + $rows * $row_pitch + 0.35}]

# n-wells, one per side, the whole height of the paths
foreach side {left right} {
    paint_box nwell [at $side well_outer] [expr {$first_base - 0.1}] [at $side well_inner] [expr {$height - 0.05}]
}

# Power lines from the rails to the top row
set top_line [expr {$height - 0.2}]
foreach side {left right} {
    foreach {column rail} {inv_n vss inv_p vdd first_p vdd first_n vss} {
        set x [power_x $side $column]
        lassign [set ${rail}_rail] low high
        paint_box metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $top_line
        square via1 $x [expr {($low + $high) / 2}] 0.13
    }
}

# Rails, pinned at the left end; the right end keeps half a spacing from whatever abuts there
set rail_end [expr {$width - 0.07}]
lassign $vss_rail low high
paint_box metal1 0 $low $rail_end $high
port_pin VSS metal1 0 $low 0.3 $high bidirectional ground
lassign $vdd_rail low high
paint_box metal1 0 $low $rail_end $high
port_pin VDD metal1 0 $low 0.3 $high bidirectional power

# Input pins: their tracks reach the bottom edge
foreach pin {A0 A1 A2 A3 WLEN HDROFF} {
    set x [track_x $pin]
    reach $pin 0.1 0.1
    port_pin $pin metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.3 input signal
}

# Bus tracks, each signal from its lowest to its highest point; signals sharing a track must not meet
dict for {signal points} $spans {
    set points [lsort -real $points]
    set low [lindex $points 0]
    set high [lindex $points end]
    set x [track_x $signal]
    paint_box metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    dict lappend on_track [dict get $track_of $signal] [list $low $high $signal]
}
dict for {track list} $on_track {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] - below_high below
        lassign [lindex $list $i] above_low - above
        if {$above_low - $below_high < 0.14} {error "track $track: $below and $above meet"}
    }
}

property FIXED_BBOX [list 0 0 [on_grid $width] [on_grid $height]]
cellname delete wadi_dec_scratch
select top cell
writeall force
gds write $block
puts [format "%s: %.3f x %.3f um, rows from y = %.3f um" $block $width $height $row0]
quit -noprompt

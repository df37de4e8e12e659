# wadi_sa layout: latch sense amplifier with held output, one column pitch wide
set block wadi_sa
set root [pwd]
units microns
source [file join $root layout devices.tcl]
set spice $root/cells/$block.spice

set ports [subckt_ports $spice $block]

foreach inst {XTAIL XINM XINP XLNM XLNP XLPM XLPP XRM XRP XRDM XRDP XEBP XEBN XEIP XEIN
        XSIP XSIN XRIP XRIN XHQP1 XHQP2 XHQN1 XHQN2 XHBP1 XHBP2 XHBN1 XHBN2 XOP XON} {
    set size($inst) [sizes $spice $inst]
}
foreach {one other} {XINM XINP XLNM XLNP XLPM XLPP} {
    if {$size($one) ne $size($other)} {error "$one and $other differ, and the layout matches them"}
}

file mkdir $root/build/layout
cd $root/build/layout
file delete -force {*}[glob -nocomplain ${block}.mag ${block}_*.mag] $block.gds
load $block

# Generate one device in a cell of its own, with its gate contact on the given side
# (top, bottom or none), and return its boxes relative to the gate's lower left corner.
proc half {sizes} {
    dict set sizes w [expr {[dict get $sizes w] / 2.0}]
    return $sizes
}

# Centres of a placed device: gate, left and right diffusion contact columns
proc gatex {device} {
    lassign [dict get $device gate] x0 - x1
    return [expr {($x0 + $x1) / 2}]
}
proc leftx {device} {return [expr {[lindex [dict get $device diff] 0] + 0.145}]}
proc rightx {device} {return [expr {[lindex [dict get $device diff] 2] - 0.145}]}
proc bottom {device} {return [lindex [dict get $device diff] 1]}
proc top {device} {return [lindex [dict get $device diff] 3]}

# Wiring
proc li {x0 y0 x1 y1} {rect locali $x0 $y0 $x1 $y1}
proc stub {x y0 y1} {rect locali [expr {$x - 0.085}] [expr {min($y0, $y1)}] [expr {$x + 0.085}] [expr {max($y0, $y1)}]}
proc m1 {x0 y0 x1 y1} {rect metal1 $x0 $y0 $x1 $y1}
proc m2 {x0 y0 x1 y1} {rect metal2 $x0 $y0 $x1 $y1}
proc track {x0 x1 y} {rect metal1 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.115}]}
proc wire2 {x y0 y1} {rect metal2 [expr {$x - 0.07}] [expr {min($y0, $y1)}] [expr {$x + 0.07}] [expr {max($y0, $y1)}]}
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# Poly contact with its li pad long in y (or in x), joined to a gate column at x gate
proc polycontact {x y {gate ""} {long y}} {
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set left [expr {$x - 0.135}]
    set right [expr {$x + 0.135}]
    if {$gate ne ""} {
        set left [expr {min($left, $gate - 0.075)}]
        set right [expr {max($right, $gate + 0.075)}]
    }
    rect poly $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    if {$long eq "y"} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

proc terminal {name layer x0 y0 x1 y1 class use} {
    global ports
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port class $class
    port use $use
}

# Device cells. The matched pairs are split into two equal fingers.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set tail [device $block $nfet XTAIL [half $size(XTAIL)] bottom]
set inm [device $block $nfet XINM [half $size(XINM)] top]
set inp [device $block $nfet XINP [half $size(XINP)] top]
set lnm [device $block $nfet XLNM [half $size(XLNM)] none]
set lnp [device $block $nfet XLNP [half $size(XLNP)] none]
set lpm [device $block $pfet XLPM [half $size(XLPM)] none]
set lpp [device $block $pfet XLPP [half $size(XLPP)] none]
foreach inst {XRM XRP XRDM XRDP} {
    set cell($inst) [device $block $pfet $inst $size($inst) bottom]
}
foreach inst {XSIP XRIP XHQP1 XHQP2 XHBP1 XHBP2 XOP XEBP XEIP} {
    set cell($inst) [device $block $pfet $inst $size($inst) none]
}
foreach inst {XSIN XRIN XHQN1 XHQN2 XHBN1 XHBN2 XON XEBN XEIN} {
    set cell($inst) [device $block $nfet $inst $size($inst) none]
}

set l_in [dict get $size(XINM) l]
set w_in [dict get [half $size(XINM)] w]
set l_ln [dict get $size(XLNM) l]
set w_ln [dict get [half $size(XLNM)] w]
set l_lp [dict get $size(XLPM) l]
set w_lp [dict get [half $size(XLPM)] w]
set l_tail [dict get $size(XTAIL) l]
set w_tail [dict get [half $size(XTAIL)] w]
set l_rs [dict get $size(XRM) l]
set w_rs [dict get $size(XRM) w]
set l_band [dict get $size(XSIN) l]

# Outline and rules used below
set width 6.68
set centre [expr {$width / 2}]
set bl {0.15 0.41}
set blb {6.27 6.53}
set gap 0.27
set end 0.29
proc mirror {x} {global width; return [expr {$width - $x}]}

# Rows, from the bottom edge up. The n-wells keep half their spacing (1.27) from the bottom
# edge, and the top tap's implant keeps clear of the core's tap just above our top edge.
set y_tap_e 0.815
set y_ep_top [expr {$y_tap_e + 0.29 + $gap + max([dict get $size(XEIP) w], [dict get $size(XEBP) w])}]
set y_en [expr {$y_ep_top + 0.66}]
set y_en_top [expr {$y_en + max([dict get $size(XEIN) w], [dict get $size(XEBN) w])}]
set y_tap_b [expr {$y_en_top + $gap}]
set band_n [expr {max([dict get $size(XSIN) w], [dict get $size(XHBN1) w], [dict get $size(XON) w])}]
set band_p [expr {max([dict get $size(XSIP) w], [dict get $size(XHBP1) w], [dict get $size(XOP) w])}]
set y_bn_top [expr {$y_tap_b + 0.29 + $gap + $band_n}]
set y_bp [expr {$y_bn_top + 1.08}]
set y_tap_p [expr {$y_bp + $band_p + $gap}]
set y_rs [expr {$y_tap_p + 0.29 + 0.19 + 0.435}]
set y_lp [expr {$y_rs + 0.97}]
set y_ln [expr {$y_lp + $w_lp + 1.0}]
set y_in [expr {$y_ln + $w_ln + 1.0}]
set y_in_top [expr {$y_in + $w_in}]
set y_vss [expr {$y_in_top + 0.95}]
set height [expr {$y_vss + 0.29 + 0.495}]
set y_ln_top [expr {$y_ln + $w_ln}]
set y_lp_top [expr {$y_lp + $w_lp}]

# The core is drawn as its own mirror image about the centre line with M and P exchanged, so
# every M net meets the same parasitics as its P twin: the latch resolves on a few fF, and its
# offset moves by about 100 mV for each fF of difference between OUTM and OUTP. Each matched
# pair is interdigitated M P M P, the two fingers of a device facing opposite ways.

# ---- Input pair, with the tail's two fingers at the row's ends as the outer fingers' neighbours
set total [expr {2 * ($l_tail + 2 * $end) + 2 * ($l_in + 2 * $end) + (2 * $l_in + 3 * $end) + 4 * $gap}]
set x [expr {($width - $total) / 2}]
set tail0 [place $tail XTAIL_0 [expr {$x + $end}] $y_in]
set x [expr {$x + $l_tail + 2 * $end + $gap}]
set inm0 [place $inm XINM_0 [expr {$x + $end}] $y_in]
set x [expr {$x + $l_in + 2 * $end + $gap}]
set inp0 [place $inp XINP_0 [expr {$x + $end}] $y_in]
set inm1 [place $inm XINM_1 [expr {$x + 2 * $end + $l_in}] $y_in]
set x [expr {$x + 2 * $l_in + 3 * $end + $gap}]
set inp1 [place $inp XINP_1 [expr {$x + $end}] $y_in]
set x [expr {$x + $l_in + 2 * $end + $gap}]
set tail1 [place $tail XTAIL_1 [expr {$x + $end}] $y_in]

# ---- Latch: separate fingers M P M P, n over p, each column one inverter
set pitch [expr {$l_ln + 2 * $end + $gap}]
set x0 [expr {($width - 4 * $pitch + $gap) / 2 + $end}]
set names {XLNM_0 XLNP_0 XLNM_1 XLNP_1}
set pnames {XLPM_0 XLPP_0 XLPM_1 XLPP_1}
set cells [list $lnm $lnp $lnm $lnp]
set pcells [list $lpm $lpp $lpm $lpp]
for {set k 0} {$k < 4} {incr k} {
    set gx [expr {$x0 + $k * $pitch}]
    set column($k) [expr {$gx + $l_ln / 2}]
    set ln($k) [place [lindex $cells $k] [lindex $names $k] $gx $y_ln]
    set lp($k) [place [lindex $pcells $k] [lindex $pnames $k] [expr {$column($k) - $l_lp / 2}] $y_lp]
    # drains on the left for the two left fingers, on the right for the two right ones
    if {$k < 2} {
        set drain($k) [leftx $ln($k)]
        set lp_drain($k) [leftx $lp($k)]
        set source($k) [rightx $ln($k)]
        set lp_source($k) [rightx $lp($k)]
    } else {
        set drain($k) [rightx $ln($k)]
        set lp_drain($k) [rightx $lp($k)]
        set source($k) [leftx $ln($k)]
        set lp_source($k) [leftx $lp($k)]
    }
}

# ---- Reset devices, a mirrored pair of strips, drains under the outer latch drains
set rm [place $cell(XRM) XRM [expr {$lp_drain(0) + 0.145}] $y_rs]
set rdm [place $cell(XRDM) XRDM [expr {[gatex $rm] + $l_rs / 2 + $end}] $y_rs]
set rp [place $cell(XRP) XRP [expr {$lp_drain(3) - 0.145 - $l_rs}] $y_rs]
set rdp [place $cell(XRDP) XRDP [expr {[gatex $rp] - $l_rs / 2 - $end - $l_rs}] $y_rs]

# ---- Output band: set and reset inverters, the hold latch's two NOR gates and the buffer
set single [expr {$l_band + 2 * $end}]
set double [expr {2 * $l_band + 3 * $end}]
set x [expr {($width - 3 * $single - 2 * $double - 4 * $gap) / 2 + $end}]
proc pair {n p x} {
    global cell size y_bn_top y_bp
    set nd [place $cell($n) $n $x [expr {$y_bn_top - [dict get $size($n) w]}]]
    set pd [place $cell($p) $p $x $y_bp]
    return [list $nd $pd]
}
lassign [pair XSIN XSIP $x] sin sip
set x [expr {$x + $l_band + $end + $gap + $end}]
lassign [pair XHBN1 XHBP1 $x] hbn1 hbp1
set x [expr {$x + $l_band + $end}]
lassign [pair XHBN2 XHBP2 $x] hbn2 hbp2
set x [expr {$x + $l_band + $end + $gap + $end}]
lassign [pair XON XOP $x] on op
set x [expr {$x + $l_band + $end + $gap + $end}]
lassign [pair XHQN2 XHQP2 $x] hqn2 hqp2
set x [expr {$x + $l_band + $end}]
lassign [pair XHQN1 XHQP1 $x] hqn1 hqp1
set x [expr {$x + $l_band + $end + $gap + $end}]
lassign [pair XRIN XRIP $x] rin rip

# Metal 2 spines, each through the core with a mirrored twin
set x_saeni 1.2
set x_outm [leftx $sin]
set x_outp [rightx $rin]
set x_dm [rightx $rdm]
set x_dp [mirror $x_dm]
set x_vss 2.3
set x_vdd_e 2.84

# ---- Enable buffer at the bottom, n over p, SAENI's column under its spine
set x [expr {$x_saeni + 0.145}]
set ein [place $cell(XEIN) XEIN $x $y_en]
set eip [place $cell(XEIP) XEIP $x [expr {$y_ep_top - [dict get $size(XEIP) w]}]]
set x [expr {$x + $l_band + $end + $gap + $end}]
set ebn [place $cell(XEBN) XEBN $x $y_en]
set ebp [place $cell(XEBP) XEBP $x [expr {$y_ep_top - [dict get $size(XEBP) w]}]]

# ---- Rails, taps and wells
# An n-tap stops short of the side edges, inside its well and clear of the next column's implant.
proc tap {type y} {
    global width
    set inset [expr {$type eq "nsub" ? 0.315 : 0}]
    rect ${type}diff $inset $y [expr {$width - $inset}] [expr {$y + 0.29}]
    rect ${type}diffcont [expr {$inset + 0.2}] [expr {$y + 0.06}] [expr {$width - $inset - 0.2}] [expr {$y + 0.23}]
    rect locali 0 [expr {$y + 0.06}] $width [expr {$y + 0.23}]
    rect mcon 0.2 [expr {$y + 0.06}] [expr {$width - 0.2}] [expr {$y + 0.23}]
    rect metal1 0 $y $width [expr {$y + 0.29}]
}
tap psub $y_vss
tap psub $y_tap_b
tap nsub $y_tap_p
tap nsub $y_tap_e
rect nwell 0 [expr {$y_bp - 0.5}] $width [expr {$y_lp_top + 0.45}]
rect nwell 0 [expr {$y_tap_e - 0.18}] $width [expr {$y_ep_top + 0.31}]

# Bitlines straight through on metal 2
rect metal2 [lindex $bl 0] 0 [lindex $bl 1] $height
rect metal2 [lindex $blb 0] 0 [lindex $blb 1] $height
set x_bl [expr {([lindex $bl 0] + [lindex $bl 1]) / 2}]
set x_blb [expr {([lindex $blb 0] + [lindex $blb 1]) / 2}]

# ---- Input pair wiring
# BL on the pads' own level, BLB one track above; both reach past the centre to the middle strip
lassign [dict get $inm0 contact] - y0 - y1
set y_bl [expr {($y0 + $y1) / 2}]
set y_blb [expr {$y_bl + 0.37}]
foreach device [list $inm0 $inm1] {mcon [gatex $device] $y_bl}
track $x_bl [gatex $inm1] $y_bl
via $x_bl $y_bl
foreach device [list $inp0 $inp1] {
    stub [gatex $device] $y_bl [expr {$y_blb + 0.085}]
    mcon [gatex $device] $y_blb
}
track [gatex $inp0] $x_blb $y_blb
via $x_blb $y_blb

# tail over the row, from one tail finger's drain to the other's
set y_tail [expr {$y_in + $w_tail / 2}]
foreach x [list [rightx $tail0] [rightx $inm0] [rightx $inp0] [leftx $inp1] [leftx $tail1]] {mcon $x $y_tail}
track [rightx $tail0] [leftx $tail1] $y_tail
foreach x [list [leftx $tail0] [rightx $tail1]] {stub $x [top $tail0] [expr {$y_vss + 0.23}]}

# tail gates to SAENI, one spine each side
lassign [dict get $tail0 contact] - y0 - y1
set y_tail_gate [expr {($y0 + $y1) / 2}]
foreach device [list $tail0 $tail1] x [list $x_saeni [mirror $x_saeni]] {
    mcon [gatex $device] $y_tail_gate
    m1 [expr {min($x, [gatex $device])}] [expr {$y_tail_gate - 0.115}] [expr {max($x, [gatex $device])}] [expr {$y_tail_gate + 0.115}]
    via $x $y_tail_gate
}

# Drains to the latch sources. The outer pairs sit one over the other; the inner pairs jog on li
# on the lower level. DM and DP then cross on two levels, each upper on its own side, DP over a
# metal 2 jumper at the centre. The latch outputs cross below with OUTM on the jumper, so the
# two crossings lean opposite ways.
set y_up [expr {$y_in - 0.33}]
set y_low [expr {$y_up - 0.37}]
li [expr {[leftx $inm0] - 0.085}] $y_ln_top [expr {$source(0) + 0.085}] $y_in
li [expr {$source(3) - 0.085}] $y_ln_top [expr {[rightx $inp1] + 0.085}] $y_in
foreach x_in [list [leftx $inp0] [rightx $inm1]] x_ln [list $source(1) $source(2)] {
    stub $x_in $y_low $y_in
    stub $x_ln $y_ln_top $y_low
    li [expr {min($x_in, $x_ln) - 0.085}] [expr {$y_low - 0.085}] [expr {max($x_in, $x_ln) + 0.085}] [expr {$y_low + 0.085}]
}
set x_dm_outer [expr {([leftx $inm0] + $source(0)) / 2}]
set x_dp_inner [expr {([leftx $inp0] + $source(1)) / 2}]
set x_dm_inner [mirror $x_dp_inner]
set x_dp_outer [mirror $x_dm_outer]
set x_jump0 [expr {$centre - 0.39}]
set x_jump1 [expr {$centre + 0.39}]
# DP: lower on the left, jumper, upper on the right
mcon $x_dp_inner $y_low
m1 [expr {$x_dp_inner - 0.145}] [expr {$y_low - 0.115}] [expr {$x_jump0 + 0.13}] [expr {$y_low + 0.115}]
via $x_jump0 [expr {$y_low - 0.1}]
m2 [expr {$x_jump0 - 0.13}] [expr {$y_low - 0.26}] [expr {$x_jump0 + 0.13}] [expr {$y_up + 0.26}]
m2 [expr {$x_jump0 - 0.13}] [expr {$y_up - 0.06}] [expr {$x_jump1 + 0.13}] [expr {$y_up + 0.26}]
via $x_jump1 [expr {$y_up + 0.1}]
mcon $x_dp_outer $y_up
m1 [expr {$x_jump1 - 0.13}] [expr {$y_up - 0.115}] [expr {$x_dp_outer + 0.145}] [expr {$y_up + 0.115}]
# DM: upper on the left, straight down at the centre, lower on the right
mcon $x_dm_outer $y_up
m1 [expr {$x_dm_outer - 0.145}] [expr {$y_up - 0.115}] [expr {$centre + 0.115}] [expr {$y_up + 0.115}]
m1 [expr {$centre - 0.115}] [expr {$y_low - 0.115}] [expr {$centre + 0.115}] [expr {$y_up + 0.115}]
mcon $x_dm_inner $y_low
m1 [expr {$centre - 0.115}] [expr {$y_low - 0.115}] [expr {$x_dm_inner + 0.145}] [expr {$y_low + 0.115}]
# DM's balancing stub: the mirror of the jumper's drop, so DM meets the same metal 2 as DP
via $x_jump1 [expr {$y_low - 0.1}]
m2 [expr {$x_jump1 - 0.13}] [expr {$y_low - 0.26}] [expr {$x_jump1 + 0.13}] [expr {$y_up - 0.2}]
via $x_dm $y_up
via $x_dp $y_up

# ---- Latch wiring
# Each column's gate runs from its n finger down to its p finger, with its contact on one of two
# levels between them. OUTM takes the upper level on the left and OUTP on the right.
set y_a [expr {$y_ln - 0.275}]
set y_b [expr {$y_a - 0.37}]
for {set k 0} {$k < 4} {incr k} {
    rect poly [expr {$column($k) - $l_lp / 2}] $y_lp_top [expr {$column($k) + $l_lp / 2}] $y_ln
    # the n drain's column runs down into the p finger's, under the contacts
    stub $drain($k) [expr {$y_lp_top - 0.2}] $y_ln
}
polycontact $column(0) $y_b
polycontact $column(1) $y_a
polycontact $column(2) $y_a
polycontact $column(3) $y_b
# OUTM: upper left, down on metal 2 under OUTP and along below it, lower right, the jumper
# centred on OUTP's riser. Metal 2 between the spines keeps the jumper's length off DM and DP.
set x_drop [expr {$centre - 0.39}]
set x_rise $centre
set x_land [mirror $x_drop]
foreach x [list $drain(0) $column(1)] {mcon $x $y_a}
track $x_outm $column(1) $y_a
via $x_outm $y_a
m1 $column(1) [expr {$y_a - 0.115}] $x_drop [expr {$y_a + 0.115}]
via $x_drop [expr {$y_a + 0.1}]
m2 [expr {$x_drop - 0.13}] [expr {$y_b - 0.38}] [expr {$x_drop + 0.13}] [expr {$y_a + 0.26}]
m2 [expr {$x_drop - 0.13}] [expr {$y_b - 0.38}] [expr {$x_land + 0.13}] [expr {$y_b - 0.12}]
via $x_land [expr {$y_b - 0.1}]
foreach x [list $drain(2) $column(3)] {mcon $x $y_b}
m1 [expr {$x_land - 0.13}] [expr {$y_b - 0.115}] [expr {$column(3) + 0.145}] [expr {$y_b + 0.115}]
# OUTP: lower left, up at the centre, upper right
foreach x [list $column(0) $drain(1)] {mcon $x $y_b}
m1 [expr {$column(0) - 0.145}] [expr {$y_b - 0.115}] [expr {$x_rise + 0.115}] [expr {$y_b + 0.115}]
m1 [expr {$x_rise - 0.115}] [expr {$y_b - 0.115}] [expr {$x_rise + 0.115}] [expr {$y_a + 0.26}]
foreach x [list $column(2) $drain(3)] {mcon $x $y_a}
m1 [expr {$x_rise - 0.115}] [expr {$y_a - 0.115}] [expr {$x_outp + 0.13}] [expr {$y_a + 0.115}]
via $x_outp [expr {$y_a + 0.1}]
# OUTP's balancing stub, the mirror of the jumper's drop above its landing
via $x_land [expr {$y_a + 0.1}]
m2 [expr {$x_land - 0.13}] [expr {$y_b + 0.2}] [expr {$x_land + 0.13}] [expr {$y_a + 0.26}]

# dummy poly beside the outer fingers
rect poly 0.115 [expr {$y_lp - 0.13}] 0.265 [expr {$y_ln_top + 0.13}]
rect poly [mirror 0.265] [expr {$y_lp - 0.13}] [mirror 0.115] [expr {$y_ln_top + 0.13}]

# ---- Sources to VDD and reset drains, between the latch and the reset row
set y_strap [expr {$y_lp - 0.275}]
# each reset pair's source joins the nearest latch source on li, one contact for the two
foreach reset [list [rightx $rm] [leftx $rp]] latch [list $lp_source(0) $lp_source(3)] {
    stub $reset [top $rm] [expr {$y_strap + 0.085}]
    stub $latch $y_lp [expr {$y_strap - 0.085}]
    li [expr {min($reset, $latch) - 0.085}] [expr {$y_strap - 0.085}] [expr {max($reset, $latch) + 0.085}] [expr {$y_strap + 0.085}]
    mcon [expr {($reset + $latch) / 2}] $y_strap
}
foreach x [list $lp_source(1) $lp_source(2)] {
    stub $x $y_lp [expr {$y_strap - 0.085}]
    mcon $x $y_strap
}
track 0.545 [mirror 0.545] $y_strap
m1 0.43 $y_tap_p 0.66 $y_strap
m1 [mirror 0.66] $y_tap_p [mirror 0.43] $y_strap
# reset drains straight up to the outer latch drains
foreach x [list [leftx $rm] [rightx $rp]] {stub $x [top $rm] $y_lp}

# reset drains on DM and DP
set y_reset_mid [expr {$y_rs + $w_rs / 2}]
foreach x [list $x_dm $x_dp] {
    mcon $x $y_reset_mid
    via $x $y_reset_mid
}

# reset gates: each pair's pads joined, then on to SAENI
lassign [dict get $rm contact] - y0 - y1
set y_pad [expr {($y0 + $y1) / 2}]
foreach {one other} [list $rm $rdm $rdp $rp] {
    rect poly [gatex $one] [expr {$y0 - 0.08}] [gatex $other] [expr {$y1 + 0.08}]
    li [gatex $one] $y0 [gatex $other] $y1
}
mcon [rightx $rm] $y_pad
mcon [leftx $rp] $y_pad
track $x_saeni [mirror $x_saeni] $y_pad
via $x_saeni $y_pad
via [mirror $x_saeni] $y_pad

# ---- Output band
foreach device [list $sin $hbn1 $hbn2 $on $hqn2 $hqn1 $rin] {
    lassign [dict get $device gate] x0 - x1
    rect poly $x0 $y_bn_top $x1 $y_bp
}
# outputs straight across, or jogged over the p side where n and p drains differ
foreach x [list [rightx $sin] [leftx $on] [leftx $rin]] {li [expr {$x - 0.085}] $y_bn_top [expr {$x + 0.085}] $y_bp}
foreach {p n} [list [rightx $hbp2] [rightx $hbn1] [leftx $hqp2] [rightx $hqn2]] {
    li [expr {$p - 0.085}] [expr {$y_bp - 0.36}] [expr {$p + 0.085}] $y_bp
    li [expr {min($p, $n) - 0.085}] [expr {$y_bp - 0.36}] [expr {max($p, $n) + 0.085}] [expr {$y_bp - 0.19}]
    li [expr {$n - 0.085}] $y_bn_top [expr {$n + 0.085}] [expr {$y_bp - 0.19}]
}
# Gate contacts sit over each gate's source side, clear of its own output.
set row_l [expr {$y_bn_top + 0.355}]
set row_u [expr {$row_l + 0.37}]
polycontact $x_outm $row_l [gatex $sin]
polycontact [leftx $hbn1] $row_l [gatex $hbn1]
set x_hq [expr {[rightx $hbn2] + 0.22}]
polycontact $x_hq $row_l [gatex $hbn2]
set x_hqb [expr {[rightx $on] + 0.17}]
polycontact $x_hqb $row_u [gatex $on]
rect poly $x_hqb [expr {$row_u - 0.165}] [expr {[gatex $hqn2] + 0.075}] [expr {$row_u + 0.165}]
polycontact [rightx $hqn1] $row_l [gatex $hqn1]
polycontact $x_outp $row_l [gatex $rin]
# set and reset on li to their NOR gates
li [expr {[rightx $sin] - 0.085}] [expr {$row_l - 0.085}] [expr {[leftx $hbn1] + 0.085}] [expr {$row_l + 0.085}]
li [expr {[rightx $hqn1] - 0.085}] [expr {$row_l - 0.085}] [expr {[leftx $rin] + 0.085}] [expr {$row_l + 0.085}]
# HQ and HQB across the band
mcon $x_hq $row_l
mcon [rightx $hqn2] $row_l
track $x_hq [rightx $hqn2] $row_l
mcon [rightx $hbn1] $row_u
mcon $x_hqb $row_u
track [rightx $hbn1] $x_hqb $row_u
# OUTM and OUTP from the latch
mcon $x_outm $row_l
via $x_outm $row_l
mcon $x_outp $row_l
via $x_outp $row_l
wire2 $x_outm $row_l $y_a
wire2 $x_outp $row_l [expr {$y_a + 0.1}]

# sources to the rails
foreach x [list [leftx $sip] [leftx $hbp1] [rightx $op] [rightx $hqp1] [rightx $rip]] {
    stub $x [expr {$y_bp + 0.2}] [expr {$y_tap_p + 0.23}]
}
foreach device [list $sin $hbn1 $hbn2 $on $hqn2 $hqn1 $rin] side {left left right right left right right} {
    set x [${side}x $device]
    stub $x [expr {$y_tap_b + 0.06}] [expr {[top $device] - 0.2}]
}

# Q: metal 1 to 3 on the buffer's n drain
set y_q [expr {$y_bn_top - [dict get $size(XON) w] / 2}]
set x_q 3.2
mcon [leftx $on] $y_q
m1 [leftx $on] [expr {$y_q - 0.115}] $x_q [expr {$y_q + 0.115}]
via $x_q $y_q
rect via2 [expr {$x_q - 0.14}] [expr {$y_q - 0.14}] [expr {$x_q + 0.14}] [expr {$y_q + 0.14}]
rect metal3 [expr {$x_q - 0.2}] [expr {$y_q - 0.4}] [expr {$x_q + 0.2}] [expr {$y_q + 0.4}]
m2 [expr {$x_q - 0.14}] [expr {$y_q - 0.2}] [expr {$x_q + 0.14}] [expr {$y_q + 0.2}]

# ---- Enable buffer
set y_ec [expr {$y_ep_top + 0.33}]
foreach device [list $ein $ebn] {
    lassign [dict get $device gate] x0 - x1
    rect poly $x0 $y_ep_top $x1 $y_en
}
polycontact [rightx $ein] $y_ec [gatex $ein] x
polycontact [rightx $ebn] $y_ec [gatex $ebn] x
li [expr {$x_saeni - 0.085}] $y_ep_top [expr {$x_saeni + 0.085}] $y_en
li [expr {[leftx $ebn] - 0.085}] $y_ep_top [expr {[leftx $ebn] + 0.085}] $y_en
li [rightx $ein] [expr {$y_ec - 0.085}] [expr {[leftx $ebn] + 0.085}] [expr {$y_ec + 0.085}]
rect metal1 0 [expr {$y_ec - 0.115}] $width [expr {$y_ec + 0.115}]
mcon [rightx $ebn] $y_ec
foreach device [list $eip $ebp] {stub [rightx $device] [expr {$y_tap_e + 0.06}] [expr {[top $device] - 0.2}]}
foreach device [list $ein $ebn] {stub [rightx $device] [expr {[bottom $device] + 0.2}] [expr {$y_tap_b + 0.23}]}
set y_saeni [expr {$y_en + [dict get $size(XEIN) w] / 2}]
mcon $x_saeni $y_saeni
via $x_saeni $y_saeni

# ---- Spines
foreach x [list $x_saeni [mirror $x_saeni]] {wire2 $x $y_saeni $y_tail_gate}
wire2 $x_dm $y_reset_mid $y_up
wire2 $x_dp $y_reset_mid $y_up
via $x_vdd_e [expr {$y_tap_e + 0.145}]
via $x_vdd_e [expr {$y_tap_p + 0.145}]
wire2 $x_vdd_e [expr {$y_tap_e + 0.145}] [expr {$y_tap_p + 0.145}]
foreach x [list $x_vss [mirror $x_vss]] {
    via $x [expr {$y_tap_b + 0.145}]
    via $x [expr {$y_vss + 0.145}]
    wire2 $x [expr {$y_tap_b + 0.145}] [expr {$y_vss + 0.145}]
}

# ---- Ports, in the order of the .subckt line
terminal BL metal2 [lindex $bl 0] [expr {$height - 0.3}] [lindex $bl 1] $height input signal
terminal BLB metal2 [lindex $blb 0] [expr {$height - 0.3}] [lindex $blb 1] $height input signal
terminal SAEN metal1 0 [expr {$y_ec - 0.115}] 0.3 [expr {$y_ec + 0.115}] input signal
terminal Q metal3 [expr {$x_q - 0.2}] [expr {$y_q - 0.4}] [expr {$x_q + 0.2}] [expr {$y_q + 0.4}] output signal
terminal VDD metal1 0 $y_tap_p 0.3 [expr {$y_tap_p + 0.29}] inout power
terminal VSS metal1 0 $y_tap_b 0.3 [expr {$y_tap_b + 0.29}] inout ground

property FIXED_BBOX [list 0 0 $width $height]
select top cell
writeall force $block {*}[lmap name [cellname list children $block] {set name}]
gds write $block
puts [format "%s: %.3f x %.3f um" $block $width $height]
quit -noprompt

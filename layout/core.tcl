# furtwin core layout from the SKY130 device generators; coordinates in um

set out_dir build/layout

# sheet resistance of the tank lead metals (ohm a square)
set sheet(m4) 0.047
set sheet(m5) 0.029

snap internal
drc off
crashbackups stop

# drawing primitives

proc ongrid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    erase $layer
}

# A wire from (x1, y1) to (x2, y2), horizontal or vertical, width w centred on that line.
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $layer from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
    }
}

# via between metal n and n + 1: its own size, then the lower and the upper metal's pad
set via_rule(1) {via1 0.26 0.26 0.26 0.32 0.26 0.32}
set via_rule(2) {via2 0.40 0.40 0.40 0.50 0.50 0.50}
set via_rule(3) {via3 0.40 0.40 0.50 0.50 0.50 0.50}
set via_rule(4) {via4 1.20 1.20 1.40 1.40 1.60 1.60}
set metal_name {li m1 m2 m3 m4 m5}

# One via centred at (x, y), with the enclosures of both metals
proc via {level x y {width 0} {height 0}} {
    global via_rule metal_name
    lassign $via_rule($level) type vw vh lw lh uw uh
    set width [expr {max($width, $vw)}]
    set height [expr {max($height, $vh)}]
    set lower [lindex $metal_name $level]
    set upper [lindex $metal_name [expr {$level + 1}]]
    set dw [expr {max($width, $lw) / 2.0}]
    set dh [expr {max($height, $lh) / 2.0}]
    rect $lower [expr {$x - $dw}] [expr {$y - $dh}] [expr {$x + $dw}] [expr {$y + $dh}]
    set dw [expr {max($width, $uw) / 2.0}]
    set dh [expr {max($height, $uh) / 2.0}]
    rect $upper [expr {$x - $dw}] [expr {$y - $dh}] [expr {$x + $dw}] [expr {$y + $dh}]
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc stack {from to x y {width 0} {height 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $width $height
    }
}

proc label_at {name layer x y {port 0}} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    if {$port} {
        port make
    }
}

# instance placement

# Puts the instance so that its bounding box starts at (x, y); returns the new bounding box in um.
proc place {name x y} {
    select cell $name
    move to [ongrid $x]um [ongrid $y]um
    select cell $name
    set bbox {}
    foreach value [box values] {
        lappend bbox [expr {$value * 0.005}]
    }
    select clear
    return $bbox
}

proc new_device {kind name args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
}

# Finger pitch and bounding box width of the generator's MOSFET
proc finger_pitch {l nf} {
    set half_gate [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    return [expr {2.0 * ceil(($half_gate + 0.145) / 0.005 - 1e-6) * 0.005}]
}

proc mos_width {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] + 1.67}]
}

# MOSFET with its own straps
#
# w is the schematic's total width, split into nf fingers. The generator draws the fingers
# with drain contacts at the even stripes counted from the left. On top of it we draw the
# gate joined on metal 1 at the west side, the body ring joined on metal 1 at the east side,
# and the drains and sources on two metal 2 bars across the device (drains north, sources
# south). Returns a dict with the bounding box and the four terminals.
proc mos {kind name w l nf x y} {
    set finger [expr {double($w) / $nf}]
    new_device ${kind}_01v8 $name w $finger l $l nf $nf viagb 100 viagt 100
    lassign [place $name $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]

    set pitch [finger_pitch $l $nf]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set top [expr {$cy + $finger / 2.0}]
    set bottom [expr {$cy - $finger / 2.0}]

    # gate rows and their joiner on the west side
    set pad [expr {$kind eq "pfet" ? 0.205 : 0.16}]
    set gx [expr {$x1 - 0.25}]
    foreach sign {1 -1} {
        set ya [expr {$cy + $sign * ($finger / 2.0 + $pad)}]
        set yb [expr {$ya + $sign * 0.23}]
        rect m1 [expr {$gx - 0.15}] $ya [expr {$last + 0.115}] $yb
    }
    set gate_top [expr {$top + $pad + 0.23}]
    set gate_bottom [expr {$bottom - $pad - 0.23}]
    rect m1 [expr {$gx - 0.15}] $gate_bottom [expr {$gx + 0.15}] $gate_top

    # body ring strips and their joiner on the east side
    set bx [expr {$x2 + 0.25}]
    foreach sign {1 -1} {
        set ya [expr {$cy + $sign * ($hh - 0.15)}]
        set yb [expr {$cy + $sign * ($hh - 0.38)}]
        rect m1 [expr {$x2 - 0.4}] $ya [expr {$bx + 0.15}] $yb
    }
    set body_top [expr {$cy + $hh - 0.15}]
    set body_bottom [expr {$cy - $hh + 0.15}]
    rect m1 [expr {$bx - 0.15}] $body_bottom [expr {$bx + 0.15}] $body_top

    # drain and source bars; on a narrow finger they reach 1 um past it to leave room for vias
    set gap [expr {$finger < 2.0 ? 0.07 : 0.2}]
    set reach [expr {$finger < 2.0 ? 1.0 : 0.0}]
    set drain [list [expr {min($first - 0.13, $x1 + 0.3)}] [expr {$cy + $gap}] [expr {max($last + 0.13, $x2 - 0.3)}] [expr {$top + $reach}]]
    set source [list [expr {min($first - 0.13, $x1 + 0.3)}] [expr {$bottom - $reach}] [expr {max($last + 0.13, $x2 - 0.3)}] [expr {$cy - $gap}]]
    rect m2 {*}$drain
    rect m2 {*}$source
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set sx [expr {$first + $stripe * $pitch}]
        if {$stripe % 2 == 0} {
            set ya [expr {$cy + $gap}]
            set yb $top
        } else {
            set ya $bottom
            set yb [expr {$cy - $gap}]
        }
        rect m1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
        rect via1 [expr {$sx - 0.13}] [expr {$ya + 0.03}] [expr {$sx + 0.13}] [expr {$yb - 0.03}]
    }

    return [dict create name $name box [list $x1 $y1 $x2 $y2] cx $cx cy $cy \
        gate [list [expr {$gx - 0.15}] $gate_bottom [expr {$gx + 0.15}] $gate_top] \
        body [list [expr {$bx - 0.15}] $body_bottom [expr {$bx + 0.15}] $body_top] \
        drain $drain source $source first $first last $last]
}

# MIM capacitor; its bottom plate is reached on metal 3 or on the metal 4 strip at its east side
proc mim {name w l x y} {
    new_device cap_mim_m3_1 $name w $w l $l
    lassign [place $name $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    return [dict create box [list $x1 $y1 $x2 $y2] cx $cx cy $cy \
        top [list [expr {$cx - $hw - 0.535}] [expr {$cy - $hl + 0.195}] [expr {$cx + $hw - 0.925}] [expr {$cy + $hl - 0.195}]] \
        bottom [list $x1 $y1 $x2 $y2] \
        strip [list [expr {$cx + $hw + 0.43}] [expr {$cy - $hl - 0.14}] [expr {$cx + $hw + 0.91}] [expr {$cy + $hl + 0.14}]]]
}

# Resistor, drawn upright with metal 1 pads at its north and south ends, or with axis x
# lying with the pads at its west and east ends. The high and xhigh poly kinds share one pad
# geometry. The n+ diffusion kind nd is drawn upright, with metal 1 only on the side of its
# p-tap ring named by side (w or e), returned as its body, so that pad wiring can cross the rest.
proc resistor {kind name w l x y {axis y} {side w}} {
    if {$kind eq "nd"} {
        new_device res_generic_nd $name w $w l $l [dict get {w viagl e viagr} $side] 100
        set pad_x [expr {$w / 2.0}]
        set pad_in 0.055
        set pad_out 0.485
    } else {
        new_device res_${kind}_po_[string map {. p} [format %.2f $w]] $name l $l
        set pad_x [expr {$w / 2.0 - 0.05}]
        set pad_in -0.055
        set pad_out 2.05
    }
    if {$axis eq "x"} {
        select cell $name
        rotate 90
        select clear
    }
    lassign [place $name $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hl [expr {$l / 2.0}]
    if {$axis eq "x"} {
        return [dict create box [list $x1 $y1 $x2 $y2] cx $cx cy $cy \
            west [list [expr {$cx - $hl - $pad_out}] [expr {$cy - $pad_x}] [expr {$cx - $hl - $pad_in}] [expr {$cy + $pad_x}]] \
            east [list [expr {$cx + $hl + $pad_in}] [expr {$cy - $pad_x}] [expr {$cx + $hl + $pad_out}] [expr {$cy + $pad_x}]]]
    }
    set device [dict create box [list $x1 $y1 $x2 $y2] cx $cx cy $cy \
        north [list [expr {$cx - $pad_x}] [expr {$cy + $hl + $pad_in}] [expr {$cx + $pad_x}] [expr {$cy + $hl + $pad_out}]] \
        south [list [expr {$cx - $pad_x}] [expr {$cy - $hl - $pad_out}] [expr {$cx + $pad_x}] [expr {$cy - $hl - $pad_in}]]]
    if {$kind eq "nd"} {
        set sign [dict get {w -1 e 1} $side]
        set inner [expr {$cx + $sign * ($w / 2.0 + 0.41)}]
        set outer [expr {$cx + $sign * ($w / 2.0 + 0.64)}]
        dict set device body [list [expr {min($inner, $outer)}] [expr {$cy - $hl - 1.015}] [expr {max($inner, $outer)}] [expr {$cy + $hl + 1.015}]]
    }
    return $device
}

proc mid {rect axis} {
    lassign $rect x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

proc edge {rect side} {
    lassign $rect x1 y1 x2 y2
    return [dict get [dict create w $x1 s $y1 e $x2 n $y2] $side]
}

# wiring to tracks

proc track {layer y x1 x2 {width 0.4}} {
    wire $layer $width $x1 $y $x2 $y
}

# Connects a terminal straight up or down to a track at y on metal 2, or on metal 4 for the
# tank busses. Gate, body and resistor ends leave their metal 1 at their own x; drains and
# sources leave their metal 2 bars at cx + dx on metal 3.
proc hook {device terminal y {layer m2} {dx 0}} {
    set rect [dict get $device $terminal]
    set level [expr {$layer eq "m4" ? 4 : 2}]
    if {$terminal in {gate body north south west east}} {
        set x [mid $rect x]
        wire m1 0.3 $x [mid $rect y] $x $y
        stack 1 $level $x $y
    } else {
        set x [expr {[dict get $device cx] + $dx}]
        via 2 $x [mid $rect y]
        wire m3 0.4 $x [mid $rect y] $x $y
        via [expr {$level == 4 ? 3 : 2}] $x $y
    }
    return $x
}

# Connects a MIM plate to a track at y. The top plate leaves on metal 4 and drops to metal 3
# 1.8 um out, clear of the capm spacing to other metal 3.
proc hook_plate {cap plate y {layer m2} {dx 0}} {
    set x [expr {[dict get $cap cx] + $dx}]
    set level [expr {$layer eq "m4" ? 4 : 2}]
    lassign [dict get $cap box] x1 y1 x2 y2
    set side [expr {$y > [dict get $cap cy] ? 1 : -1}]
    set edge_y [expr {$side > 0 ? $y2 : $y1}]
    if {$plate eq "top"} {
        set plate_edge [expr {$side > 0 ? [edge [dict get $cap top] n] : [edge [dict get $cap top] s]}]
        set out [expr {$edge_y + $side * 1.8}]
        wire m4 1.0 $x [expr {$plate_edge - $side * 0.5}] $x $out
        via 3 $x $out
        wire m3 0.6 $x $out $x $y
    } else {
        wire m3 1.0 $x [expr {$edge_y - $side * 0.3}] $x $y
    }
    if {$level == 4} {
        via 3 $x $y
    } else {
        via 2 $x $y
    }
    return $x
}

# Deep n-well under the given devices, with the n-well everywhere but a hole around the
# NMOS, which then sit in their own isolated p-well.
proc deep_well {pmos nmos} {
    set hx1 1e9
    set hy1 1e9
    set hx2 -1e9
    set hy2 -1e9
    foreach device $nmos {
        lassign [dict get $device box] x1 y1 x2 y2
        set hx1 [expr {min($hx1, $x1 - 0.8)}]
        set hy1 [expr {min($hy1, $y1 - 0.8)}]
        set hx2 [expr {max($hx2, $x2 + 0.8)}]
        set hy2 [expr {max($hy2, $y2 + 0.8)}]
    }
    set dx1 [expr {$hx1 - 1.5}]
    set dy1 [expr {$hy1 - 1.5}]
    set dx2 [expr {$hx2 + 1.5}]
    set dy2 [expr {$hy2 + 1.5}]
    foreach device $pmos {
        lassign [dict get $device box] x1 y1 x2 y2
        set dx1 [expr {min($dx1, $x1)}]
        set dy1 [expr {min($dy1, $y1 - 1.0)}]
        set dx2 [expr {max($dx2, $x2)}]
        set dy2 [expr {max($dy2, $y2 + 1.0)}]
    }
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
    erase_rect nwell $hx1 $hy1 $hx2 $hy2
    return [list [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]]
}

# Places devices left to right from x with their boxes starting at y; each entry is
# {name kind w l nf}. Returns the list of device dicts.
proc mos_row {x y gap entries} {
    set devices {}
    foreach entry $entries {
        lassign $entry name kind w l nf
        set device [mos $kind $name $w $l $nf $x $y]
        lappend devices $device
        set x [expr {[edge [dict get $device box] e] + $gap}]
    }
    return $devices
}

proc top_of {devices} {
    set top -1e9
    foreach device $devices {
        set top [expr {max($top, [edge [dict get $device box] n])}]
    }
    return $top
}

proc right_of {devices} {
    set right -1e9
    foreach device $devices {
        set right [expr {max($right, [edge [dict get $device box] e])}]
    }
    return $right
}

# gm cell: cross-coupled PMOS pair in its n-well, NMOS pair in an isolated p-well, tank MIMs
#
# Drawn as the primary's cell with the core's axis to its east. Rows from the bottom: tail
# cap, coupling caps with the gate bias resistors, NMOS pair, PMOS pair, tank MIMs and the
# two tank leads up to the north edge. Bias and supply ports leave on metal 3 columns at the
# east side down to the south edge; p and n leave eastwards on metal 4 to the mode gates.
proc gm_cell {} {
    set pmos_w 300
    set pmos_l 0.15
    set pmos_nf 60
    set nmos_w 100
    set nmos_l 0.15
    set nmos_nf 20
    set couple_w 22
    set couple_l 22
    set bias_l 2
    set tank_w 27
    set tank_l 22
    # 32 x 32 um is over the generator's 30 um limit, so the tail cap is four quarter units
    set tail_w 16
    set tail_l 16

    load gm_cell -quiet
    set x0 3.0

    # tail cap, two by two
    set tail_units {}
    set y 2.0
    foreach j {0 1} {
        set x $x0
        foreach i {0 1} {
            set unit [mim xctl$i$j $tail_w $tail_l $x $y]
            lappend tail_units $unit
            set x [expr {[edge [dict get $unit box] e] + 1.5}]
        }
        set y [expr {[edge [dict get $unit box] n] + 1.9}]
    }
    set unit_top [edge [dict get [lindex $tail_units 2] box] n]
    set y_tail [expr {$unit_top + 1.6}]
    set y_vgn [expr {$y_tail + 1.6}]
    set y_b1 [expr {$y_vgn + 2.0}]

    # coupling caps and gate bias resistors, the resistors' north ends just over the caps
    set cc1 [mim xcc1 $couple_w $couple_l $x0 $y_b1]
    set y_gs [expr {[edge [dict get $cc1 box] n] + 1.5}]
    set y_g [expr {[edge [dict get $cc1 box] n] + 2.4}]
    set y_res [expr {$y_g - 3.0 - $bias_l / 2.0 - 2.91}]
    set rb1 [resistor high xrb1 0.35 $bias_l [expr {[edge [dict get $cc1 box] e] + 1.2}] $y_res]
    set rb2 [resistor high xrb2 0.35 $bias_l [expr {[edge [dict get $rb1 box] e] + 2.0}] $y_res]
    set cc2 [mim xcc2 $couple_w $couple_l [expr {[edge [dict get $rb2 box] e] + 2.0}] $y_b1]

    # channel under the NMOS pair
    set y_bp [expr {$y_g + 1.2}]
    set y_bn [expr {$y_g + 2.4}]
    set y_n [expr {$y_bn + 3.8}]

    # pairs
    set pmos_width [mos_width $pmos_l $pmos_nf]
    set nmos_width [mos_width $nmos_l $nmos_nf]
    set xp1_center [expr {$x0 + $pmos_width / 2.0}]
    set xp2_center [expr {$xp1_center + $pmos_width + 2.5}]
    set n1 [mos nfet xn1 $nmos_w $nmos_l $nmos_nf [expr {$xp1_center - $nmos_width / 2.0}] $y_n]
    set n2 [mos nfet xn2 $nmos_w $nmos_l $nmos_nf [expr {$xp2_center - $nmos_width / 2.0}] $y_n]
    set n_top [edge [dict get $n1 box] n]
    set y_p [expr {$n_top + 4.5}]
    set p1 [mos pfet xp1 $pmos_w $pmos_l $pmos_nf $x0 $y_p]
    set p2 [mos pfet xp2 $pmos_w $pmos_l $pmos_nf [expr {[edge [dict get $p1 box] e] + 2.5}] $y_p]
    set p_top [edge [dict get $p1 box] n]

    # isolated p-well: deep n-well under both pairs, n-well everywhere but the NMOS hole
    deep_well [list $p1 $p2] [list $n1 $n2]

    # tank caps
    set y_v [expr {$p_top + 0.8}]
    set y_pt [expr {$p_top + 2.4}]
    set y_nt [expr {$p_top + 4.0}]
    set y_c [expr {$p_top + 6.0}]
    set ct1 [mim xct1 $tank_w $tank_l $x0 $y_c]
    set ct2 [mim xct2 $tank_w $tank_l [expr {[edge [dict get $ct1 box] e] + 3.0}] $y_c]
    set cap_top [edge [dict get $ct1 box] n]

    # port columns at the east side
    set x_col [expr {max([edge [dict get $p2 box] e], [edge [dict get $ct2 box] e]) + 1.8}]
    foreach name {vgn tail vbp vss} {
        set column($name) $x_col
        set x_col [expr {$x_col + 1.6}]
    }
    set column(vdd) [expr {$x_col + 0.4}]
    set east [expr {$column(vdd) + 1.5}]

    # p and n trunks through both pairs
    set x_pt [expr {[dict get $n1 cx] - 2.0}]
    set x_nt [expr {[dict get $n2 cx] - 2.0}]
    set p_drain [expr {[dict get $p1 cy] + 1.35}]
    set n_drain [expr {[dict get $n1 cy] + 1.35}]
    foreach x [list $x_pt $x_nt] {
        via 2 $x $p_drain
        via 2 $x $n_drain
    }
    wire m3 1.0 $x_pt [expr {$y_bn + 1.0}] $x_pt [expr {$y_c - 1.8}]
    wire m3 1.0 $x_nt $y_bn $x_nt $y_v

    # p: top plate of xct1, bottom plate of xct2, then east on metal 4
    via 3 $x_pt [expr {$y_c - 1.8}]
    wire m4 1.0 $x_pt [expr {$y_c - 1.8}] $x_pt [expr {$y_c + 1.0}]
    set x_p2 [expr {[edge [dict get $ct2 box] e] - 6.0}]
    wire m3 1.0 $x_pt $y_pt $x_p2 $y_pt
    wire m3 1.0 $x_p2 $y_pt $x_p2 [expr {$y_c + 0.5}]
    via 3 $x_p2 $y_pt
    wire m4 1.0 $x_p2 $y_pt $east $y_pt

    # n: top plate of xct2, bottom plate of xct1 through its strip, then east on metal 4
    via 3 $x_nt $y_v
    wire m4 1.0 $x_nt $y_v $x_nt [expr {$y_c + 1.0}]
    wire m4 1.0 $x_nt $y_nt $east $y_nt
    set strip [dict get $ct1 strip]
    set ct2_top [dict get $ct2 top]
    rect m4 [edge $strip w] [expr {[dict get $ct1 cy] - 5.0}] [expr {[edge $ct2_top w] + 0.5}] [expr {[dict get $ct1 cy] + 5.0}]

    # tank leads, metal 4 and metal 5 stacked, from the top plates to the north edge
    set north [expr {$cap_top + 4.0}]
    set lead_width 24.0
    set leads {}
    foreach {name cap} [list p $ct1 n $ct2] {
        set lx [dict get $cap cx]
        set x1 [expr {$lx - 0.73 - $lead_width / 2.0}]
        set x2 [expr {$lx - 0.73 + $lead_width / 2.0}]
        set y1 [expr {[edge [dict get $cap top] n] - 3.0}]
        rect m4 $x1 $y1 $x2 $north
        rect m5 $x1 $y1 $x2 $north
        # no via4 in the last 2 um, where the core's pin is drawn over the lead
        rect via4 [expr {$x1 + 0.2}] [expr {[edge [dict get $cap top] n] + 0.4}] [expr {$x2 - 0.2}] [expr {$north - 2.0}]
        dict set leads $name [list $x1 [edge [dict get $cap top] n] $x2 $north]
    }

    # cross-coupled gates and the bodies, on the metal 2 tracks between the pairs
    set y_tb [expr {$y_p - 0.8}]
    set y_ta [expr {$y_p - 1.6}]
    set y_td [expr {$y_p - 2.4}]
    set g1 [mid [dict get $p1 gate] x]
    set g2 [mid [dict get $p2 gate] x]
    wire m1 0.3 $g1 $y_ta $g1 [dict get $p1 cy]
    wire m1 0.3 $g2 $y_tb $g2 [dict get $p2 cy]
    via 1 $g1 $y_ta
    via 1 $g2 $y_tb
    wire m2 0.4 $g1 $y_ta $x_nt $y_ta
    wire m2 0.4 $x_pt $y_tb $g2 $y_tb
    via 2 $x_nt $y_ta
    via 2 $x_pt $y_tb

    foreach device [list $p1 $p2] {
        set bx [mid [dict get $device body] x]
        wire m1 0.3 $bx $y_td $bx [dict get $device cy]
        via 1 $bx $y_td
    }
    wire m2 0.4 [mid [dict get $p1 body] x] $y_td $column(vbp) $y_td
    via 2 $column(vbp) $y_td
    # the NMOS p-well rides on the tail: each body joiner onto its own source bar
    foreach device [list $n1 $n2] {
        set bx [mid [dict get $device body] x]
        set y [mid [dict get $device source] y]
        via 1 $bx $y
        wire m2 0.5 $bx $y [edge [dict get $device source] e] $y
    }

    # vdd: PMOS sources up to a metal 4 rail
    set y_vdd [expr {[dict get $p1 cy] - 1.35}]
    foreach device [list $p1 $p2] {
        foreach dx {-8.0 8.0} {
            stack 2 4 [expr {[dict get $device cx] + $dx}] $y_vdd
        }
    }
    wire m4 1.5 [expr {[dict get $p1 cx] - 8.0}] $y_vdd $column(vdd) $y_vdd
    wire m4 1.5 $column(vdd) $y_vdd $column(vdd) 0

    # NMOS gates down to the coupling caps and the bias resistors
    foreach {device cap res} [list $n1 $cc1 $rb1 $n2 $cc2 $rb2] {
        set gx [mid [dict get $device gate] x]
        if {$gx < [edge [dict get $cap top] w] + 1.0 || $gx > [edge [dict get $cap top] e] - 1.0} {
            error "gm_cell: the gate of [dict get $device name] misses its coupling cap"
        }
        wire m1 0.3 $gx [edge [dict get $device gate] s] $gx $y_gs
        stack 1 4 $gx $y_gs
        wire m4 1.0 $gx $y_gs $gx [expr {[edge [dict get $cap top] n] - 0.5}]
        set rx [dict get $res cx]
        wire m1 0.3 $gx $y_g $rx $y_g
        wire m1 0.25 $rx $y_g $rx [mid [dict get $res north] y]
    }

    # coupling cap bottom plates: xcc1 to n, xcc2 to p
    set x_c1 [expr {[dict get $cc1 cx] + 4.0}]
    wire m3 1.0 $x_c1 [expr {[edge [dict get $cc1 box] n] - 0.5}] $x_c1 $y_bn
    wire m3 1.0 $x_c1 $y_bn $x_nt $y_bn
    set x_c2 [expr {[dict get $cc2 cx] + 6.0}]
    via 3 $x_pt [expr {$y_bn + 1.0}]
    wire m4 1.0 $x_pt [expr {$y_bn + 1.0}] $x_pt $y_bp
    wire m4 1.0 $x_pt $y_bp $x_c2 $y_bp
    via 3 $x_c2 $y_bp
    wire m3 1.0 $x_c2 [expr {[edge [dict get $cc2 box] n] - 0.5}] $x_c2 $y_bp

    # vgn from the resistors' south ends
    foreach res [list $rb1 $rb2] {
        set rx [dict get $res cx]
        wire m1 0.25 $rx [mid [dict get $res south] y] $rx $y_vgn
        stack 1 3 $rx $y_vgn
    }
    wire m3 0.8 [dict get $rb1 cx] $y_vgn $column(vgn) $y_vgn

    # tail: NMOS sources down on metal 2, tail cap top plates on metal 4
    foreach device [list $n1 $n2] {
        set tx [expr {[dict get $device cx] + 3.0}]
        wire m2 1.0 $tx [expr {[dict get $device cy] - 1.35}] $tx $y_tail
        stack 2 4 $tx $y_tail
    }
    wire m4 1.0 [dict get [lindex $tail_units 0] cx] $y_tail $column(tail) $y_tail
    via 3 $column(tail) $y_tail
    foreach {lower upper} [list [lindex $tail_units 0] [lindex $tail_units 2] [lindex $tail_units 1] [lindex $tail_units 3]] {
        set ux [dict get $lower cx]
        wire m4 2.0 $ux [expr {[edge [dict get $lower top] n] - 1.0}] $ux [expr {[edge [dict get $upper top] s] + 1.0}]
        wire m4 2.0 $ux [expr {[edge [dict get $upper top] n] - 1.0}] $ux $y_tail
        rect m3 [expr {$ux + 3.0}] [edge [dict get $lower box] n] [expr {$ux + 5.0}] [edge [dict get $upper box] s]
    }

    # vss: tail cap bottom plates
    set first [lindex $tail_units 0]
    set second [lindex $tail_units 1]
    rect m3 [edge [dict get $first box] w] 0.4 [edge [dict get $second box] e] 1.4
    foreach unit [list $first $second] {
        rect m3 [edge [dict get $unit box] w] 1.0 [edge [dict get $unit box] e] [edge [dict get $unit box] s]
    }
    set x_vss [expr {[edge [dict get $second box] e] - 0.5}]
    via 2 $x_vss 0.9
    wire m2 1.0 $x_vss 0.9 $column(vss) 0.9
    via 2 $column(vss) 0.9

    # columns down to the south edge
    wire m3 0.8 $column(vgn) $y_vgn $column(vgn) 0
    wire m3 0.8 $column(tail) $y_tail $column(tail) 0
    wire m3 0.8 $column(vbp) $y_td $column(vbp) 0
    wire m3 0.8 $column(vss) 0.9 $column(vss) 0

    set ports [dict create north $north east $east leads $leads p_y $y_pt n_y $y_nt]
    foreach name {vgn tail vbp vss vdd} {
        dict set ports $name $column($name)
    }
    return $ports
}

# One gate set: the NMOS pair, the channel of its four tank busses, the PMOS pair over it and
# the deep n-well around them. Returns the NMOS, the PMOS, the busses and the top edge.
proc gate_set {set x y size busses} {
    set nmos [mos_row $x $y 3.0 [lmap unit {1 2} {list x${set}n$unit nfet {*}$size}]]
    set n_top [top_of $nmos]
    set ys {}
    foreach net $busses offset {1.6 3.2 4.8 6.4} {
        dict set ys $net [expr {$n_top + $offset}]
    }
    set pmos [mos_row $x [expr {$n_top + 8.0}] 3.0 [lmap unit {1 2} {list x${set}p$unit pfet {*}$size}]]
    deep_well $pmos $nmos
    return [list $nmos $pmos $ys [top_of $pmos]]
}

# Mode gates: both transmission-gate sets with their switched wells, drivers and resistors
#
# Drawn about the core's axis (x = 0). The low set sits above the high set, each in its own
# deep n-well with the NMOS in the hole (bnl, bnh) and the PMOS in the ring's n-well (bpl,
# bph). pp and pn arrive on metal 5 spines at the west side, sp and sn at the east side, and
# each set and the resistor row take them from metal 4 busses. Control and well nets run on
# metal 2 tracks to metal 3 spines at both sides.
proc mode_gates {} {
    set gate_w 300
    set gate_l 0.15
    set gate_nf 24
    set pull_up {
        {xd1p pfet 6 0.15 2} {xd2p pfet 20 0.15 4} {xd3p pfet 20 0.15 4}
        {xwpl pfet 4 0.15 1} {xwph pfet 4 0.15 1}
    }
    set pull_down {
        {xd1n nfet 3 0.15 1} {xd2n nfet 10 0.15 2} {xd3n nfet 10 0.15 2}
        {xwnl nfet 2 0.15 1} {xwnh nfet 2 0.15 1}
    }
    # damping resistors, n+ diffusion in two halves
    set damping_w 4
    set damping_l 5.66
    set sense_l 5.25
    set well_l 10

    load mode_gates -quiet

    set spine(mode) -28.0
    set spine(mb) -29.0
    set spine(mf) -30.0
    set spine(mbb) -31.0
    set spine(vdd) -32.0
    set spine(bpl) 28.0
    set spine(bph) 29.0
    set spine(bnl) 30.0
    set spine(bnh) 31.0
    set spine(cm) 32.0
    set spine(vss) 33.0
    set tank(pp) -40.0
    set tank(pn) -36.0
    set tank(sn) 36.0
    set tank(sp) 40.0
    foreach net {mode mb mf mbb vdd bpl bph bnl bnh cm vss} {
        set reach($net) {}
    }

    # resistor row and the tracks under it
    set y_c5 {cm 1.0 bnl 2.0 bpl 3.0 bnh 4.0 bph 5.0}
    set half_l [expr {$damping_l / 2.0}]
    set order [list \
        {xrbnl high 0.35 well} {xrbpl high 0.35 well} {xr1 high 0.35 sense} {xr2 high 0.35 sense} \
        [list xrx1a nd $damping_w damp w] [list xrx1b nd $damping_w damp e] \
        [list xrx2a nd $damping_w damp w] [list xrx2b nd $damping_w damp e] \
        {xr3 high 0.35 sense} {xr4 high 0.35 sense} {xrbnh high 0.35 well} {xrbph high 0.35 well}]
    set x -26.55
    foreach entry $order {
        lassign $entry name kind w use side
        set l [dict get [dict create well $well_l sense $sense_l damp $half_l] $use]
        set res($name) [resistor $kind $name $w $l $x 6.5 y $side]
        set x [expr {[edge [dict get $res($name) box] e] + 1.5}]
    }
    set r_top -1e9
    foreach name [array names res] {
        set r_top [expr {max($r_top, [edge [dict get $res($name) box] n])}]
    }

    # tank busses over the resistor row, and in each set's channel
    set y_cm4 [expr {$r_top + 1.0}]
    # The set channels run their busses in two orders, so that each pair of tank nets lies
    # side by side once; the row's busses are spaced wider to add little coupling of their own.
    set bus_c4 [dict create pp [expr {$r_top + 2.4}] pn [expr {$r_top + 5.4}] sp [expr {$r_top + 8.4}] sn [expr {$r_top + 11.4}]]
    set y_vss [expr {$r_top + 13.2}]

    foreach {name net} {xr1 pp xr2 pn xr3 sp xr4 sn xrx1a pp xrx1b sn xrx2a pn xrx2b sp} {
        hook $res($name) north [dict get $bus_c4 $net] m4
    }
    foreach name {xr1 xr2 xr3 xr4} {
        lappend reach(cm) [hook $res($name) south [dict get $y_c5 cm]]
    }
    foreach {name net} {xrbnl bnl xrbpl bpl xrbnh bnh xrbph bph} {
        lappend over_row [hook $res($name) north $y_cm4]
        lappend reach($net) [hook $res($name) south [dict get $y_c5 $net]]
    }
    # The joiner of the halves crosses their inner p-tap sides, so each ring goes to vss from
    # its outer side.
    foreach {a b} {xrx1a xrx1b xrx2a xrx2b} {
        set y [mid [dict get $res($a) south] y]
        wire m1 0.6 [mid [dict get $res($a) south] x] $y [mid [dict get $res($b) south] x] $y
        lappend reach(vss) [hook $res($a) body $y_vss] [hook $res($b) body $y_vss]
    }
    foreach {net y} $y_c5 {
        track m2 $y [::tcl::mathfunc::min {*}$reach($net)] $spine($net)
        dict set taps $net [list $y]
        set reach($net) {}
    }
    track m2 $y_cm4 [::tcl::mathfunc::min {*}$over_row] $spine(cm)
    dict lappend taps cm $y_cm4

    # drivers and well switches
    set y_s2 [expr {$y_vss + 1.0}]
    set sinks [mos_row -11.0 $y_s2 2.0 $pull_down]
    set s2_top [top_of $sinks]
    set y_c2 {}
    set y $s2_top
    foreach net {mode mb mf mbb bnl bnh vdd} {
        set y [expr {$y + 1.0}]
        dict set y_c2 $net $y
    }
    set y_s1 [expr {$y + 1.0}]
    set sources [mos_row -11.0 $y_s1 2.0 $pull_up]
    set s1_top [top_of $sources]
    rect nwell -12.0 $y_s1 [expr {[right_of $sources] + 1.0}] $s1_top
    set y_c1 {}
    set y $s1_top
    foreach net {bph bpl mbb mb mode mf bnh} {
        set y [expr {$y + 1.0}]
        dict set y_c1 $net $y
    }

    foreach device $sinks {
        lappend reach(vss) [hook $device source $y_vss]
        lappend reach(vss) [hook $device body $y_vss]
    }
    foreach device $sources {
        lappend reach(vdd) [hook $device source [dict get $y_c2 vdd]]
        lappend reach(vdd) [hook $device body [dict get $y_c2 vdd]]
    }
    set i 0
    foreach {gate drain} {mode mb mb mf mf mbb mf bnl mbb bnh} {
        set device [lindex $sinks $i]
        lappend c2($gate) [hook $device gate [dict get $y_c2 $gate]]
        lappend c2($drain) [hook $device drain [dict get $y_c2 $drain]]
        incr i
    }
    set i 0
    foreach {gate drain} {mode mb mb mf mf mbb mbb bpl mf bph} {
        set device [lindex $sources $i]
        lappend c1($gate) [hook $device gate [dict get $y_c1 $gate]]
        lappend c1($drain) [hook $device drain [dict get $y_c1 $drain]]
        incr i
    }
    track m2 $y_vss [::tcl::mathfunc::min {*}$reach(vss)] $spine(vss)
    dict lappend taps vss $y_vss
    track m2 [dict get $y_c2 vdd] $spine(vdd) [::tcl::mathfunc::max {*}$reach(vdd)]
    dict lappend taps vdd [dict get $y_c2 vdd]

    # the two sets
    set gate [list $gate_w $gate_l $gate_nf]
    set x_left [expr {-[mos_width $gate_l $gate_nf] - 1.5}]
    lassign [gate_set h $x_left [expr {$s1_top + 8.5}] $gate {sp pp sn pn}] high_n high_p bus_high hp_top
    set y_mid [dict create bph [expr {$hp_top + 1.0}] mbb [expr {$hp_top + 2.0}] bnl [expr {$hp_top + 3.0}]]
    lassign [gate_set l $x_left [expr {$hp_top + 9.8}] $gate {pp pn sp sn}] low_n low_p bus_low lp_top
    set y_top [dict create mf [expr {$lp_top + 1.0}] bpl [expr {$lp_top + 2.0}]]

    # channels: drains to the primary busses, sources to the secondary ones
    foreach {pmos nmos busses nets} [list $low_p $low_n $bus_low {pp sp pn sn} $high_p $high_n $bus_high {pp sn pn sp}] {
        foreach device_p $pmos device_n $nmos {drain source} $nets {
            foreach dx {-5.0 -1.0 3.0} {
                hook $device_p drain [dict get $busses $drain] m4 $dx
                hook $device_n drain [dict get $busses $drain] m4 $dx
            }
            foreach dx {-3.0 1.0 5.0} {
                hook $device_p source [dict get $busses $source] m4 $dx
                hook $device_n source [dict get $busses $source] m4 $dx
            }
        }
    }

    # gates and wells of the sets
    foreach device $low_p {
        lappend top(mf) [hook $device gate [dict get $y_top mf]]
        lappend top(bpl) [hook $device body [dict get $y_top bpl]]
    }
    foreach device $low_n {
        lappend mid(mbb) [hook $device gate [dict get $y_mid mbb]]
        lappend mid(bnl) [hook $device body [dict get $y_mid bnl]]
    }
    foreach device $high_p {
        lappend mid(mbb) [hook $device gate [dict get $y_mid mbb]]
        lappend mid(bph) [hook $device body [dict get $y_mid bph]]
    }
    foreach device $high_n {
        lappend c1(mf) [hook $device gate [dict get $y_c1 mf]]
        lappend c1(bnh) [hook $device body [dict get $y_c1 bnh]]
    }

    # tracks out to their spines
    foreach {group ys} [list c1 $y_c1 c2 $y_c2 mid $y_mid top $y_top] {
        foreach {net y} $ys {
            if {![info exists ${group}($net)]} {
                continue
            }
            set xs [set ${group}($net)]
            if {$spine($net) < 0} {
                track m2 $y $spine($net) [::tcl::mathfunc::max {*}$xs]
            } else {
                track m2 $y [::tcl::mathfunc::min {*}$xs] $spine($net)
            }
            dict lappend taps $net $y
        }
    }

    # spines, with the ports mode, vdd and vss down to the south edge
    foreach net {mode mb mf mbb vdd bpl bph bnl bnh cm vss} {
        set ys [dict get $taps $net]
        set low [::tcl::mathfunc::min {*}$ys]
        set high [::tcl::mathfunc::max {*}$ys]
        if {$net in {mode vdd vss}} {
            set low 0
        }
        wire m3 0.4 $spine($net) $low $spine($net) $high
        foreach y $ys {
            via 2 $spine($net) $y
        }
    }

    # tank busses and spines
    set bus_low_y 1e9
    set bus_high_y -1e9
    foreach busses [list $bus_c4 $bus_high $bus_low] {
        foreach {net y} $busses {
            wire m4 1.0 $tank(pp) $y $tank(sp) $y
            via 4 $tank($net) $y
            set bus_low_y [expr {min($bus_low_y, $y)}]
            set bus_high_y [expr {max($bus_high_y, $y)}]
        }
    }
    foreach net {pp pn sp sn} {
        wire m5 2.0 $tank($net) [expr {$bus_low_y - 0.7}] $tank($net) [expr {$bus_high_y + 0.7}]
    }

    return [dict create tank [array get tank] mode $spine(mode) vdd $spine(vdd) vss $spine(vss) \
        top [expr {[dict get $y_top bpl] + 1.0}] tank_low [expr {$bus_low_y - 0.7}] tank_high [expr {$bus_high_y + 0.7}]]
}

# Track from a spine at x0 to the farthest of the hooks' x
proc run_to {y x0 xs} {
    if {[llength $xs] == 0} {
        return
    }
    set far [expr {$x0 < [::tcl::mathfunc::min {*}$xs] ? [::tcl::mathfunc::max {*}$xs] : [::tcl::mathfunc::min {*}$xs]}]
    track m2 $y $x0 $far
}

# Well bias: vbp and the NMOS gate bias vgn from the gate line
#
# Rows from the bottom: the gate-line filter resistor, the cascoded NMOS sinks on the filtered
# line nbf with the replica's resistor, the PMOS master and vgn source with vbp's resistor and
# the vgn replica in its own isolated p-well, then the MIMs. Every net reaches a metal 3 spine
# at the west side, and the spines run up to the north edge as the ports.
proc well_bias {} {
    set sinks {
        {xmm nfet 57.6 1 6} {xmmc nfet 57.6 0.5 6} {xmp nfet 256 1 32} {xmpc nfet 256 0.5 32}
    }
    # 20 um fingers, since the schematic's 30 um ones would leave p-diffusion over 15 um from
    # an n-tap (LU.3)
    set sources {
        {xpm pfet 360 1 18} {xpg pfet 1440 1 72}
    }
    set replica {xrep nfet 24 0.15 4}
    set vbp_res {2.85 2.9}
    set replica_res {5.73 2.8}
    set filter_res {0.35 175}
    set vbp_cap 30
    # 40 x 40 um is over the generator's limit, so the vgn cap is four quarter units
    set vgn_cap 20
    set filter_cap 20

    load well_bias -quiet
    set x 1.0
    foreach net {vdd vss vbp vgn pm xg nbias vcn nbf} {
        set spine($net) -$x
        set taps($net) {}
        set x [expr {$x + 1.0}]
    }

    # The filter resistor is one straight device along the south edge, so at 175 um it runs
    # about 30 um past the block's east side, under the tail mirror's port columns.
    set xrf [resistor xhigh xrf {*}$filter_res 1.0 0.5 x]
    set y_c0 [channel [edge [dict get $xrf box] n] {vss nbias nbf vcn}]

    # NMOS row with the replica's resistor to vss
    set y_n [expr {[dict get $y_c0 vcn] + 1.0}]
    set row [mos_row 1.0 $y_n 2.0 $sinks]
    lassign $row xmm xmmc xmp xmpc
    set xrg [resistor high xrg {*}$replica_res [expr {[right_of $row] + 2.0}] $y_n]
    set n_top [expr {max([top_of $row], [edge [dict get $xrg box] n])}]
    set y_c1 [channel $n_top {mms mps pm_n vbp_n xg_n pm vbp xg vgn}]

    # PMOS row: vbp's resistor outside the n-well, the master and vgn source, and the replica's
    # deep n-well, whose ring merges with the row's n-well at vdd
    set y_p [expr {[dict get $y_c1 vgn] + 1.5}]
    set xrp [resistor high xrp {*}$vbp_res 1.0 [expr {$y_p + 6.0}]]
    set row_p [mos_row [expr {[edge [dict get $xrp box] e] + 3.0}] $y_p 2.0 $sources]
    lassign $row_p xpm xpg
    set p_top [top_of $row_p]
    rect nwell [expr {[edge [dict get $xpm box] w] - 0.3}] $y_p [expr {[right_of $row_p] + 0.3}] $p_top
    lassign $replica name kind w l nf
    set xrep [mos $kind $name $w $l $nf [expr {[right_of $row_p] + 2.5}] [expr {$y_p + 7.0}]]
    deep_well {} [list $xrep]
    set y_c3 [channel $p_top {vdd vbp vss vgn nbf}]

    # caps
    set y_caps [expr {[dict get $y_c3 nbf] + 3.0}]
    set caps [list [mim xcp $vbp_cap $vbp_cap 1.0 $y_caps]]
    foreach unit {0 1 2 3} {
        lappend caps [mim xcg$unit $vgn_cap $vgn_cap [expr {[edge [dict get [lindex $caps end] box] e] + 1.5}] $y_caps]
    }
    lappend caps [mim xcf $filter_cap $filter_cap [expr {[edge [dict get [lindex $caps end] box] e] + 1.5}] $y_caps]
    set caps_top [top_of $caps]

    # NMOS row hooks
    foreach {device gate drain source} [list $xmm nbf mms vss $xmmc vcn pm_n mms $xmp nbf mps vss $xmpc vcn vbp_n mps] {
        lappend c0($gate) [hook $device gate [dict get $y_c0 $gate]]
        lappend c0(vss) [hook $device body [dict get $y_c0 vss]]
        if {$source eq "vss"} {
            lappend c0(vss) [hook $device source [dict get $y_c0 vss]]
            lappend c1($drain) [hook $device drain [dict get $y_c1 $drain]]
        } else {
            lappend c1($drain) [hook $device drain [dict get $y_c1 $drain] m2 -1.0]
            lappend c1($source) [hook $device source [dict get $y_c1 $source] m2 1.0]
        }
    }
    lappend c1(xg_n) [hook $xrg north [dict get $y_c1 xg_n]]
    lappend c0(vss) [hook $xrg south [dict get $y_c0 vss]]
    lappend c0(nbias) [hook $xrf west [dict get $y_c0 nbias]]
    lappend c0(nbf) [hook $xrf east [dict get $y_c0 nbf]]

    # PMOS row hooks
    foreach {device drain} [list $xpm pm $xpg vgn] {
        lappend c1(pm) [hook $device gate [dict get $y_c1 pm]]
        lappend c1($drain) [hook $device drain [dict get $y_c1 $drain] m2 -2.0]
        lappend c3(vdd) [hook $device source [dict get $y_c3 vdd] m2 2.0]
        lappend c3(vdd) [hook $device body [dict get $y_c3 vdd]]
    }
    lappend c3(vdd) [hook $xrp north [dict get $y_c3 vdd]]
    lappend c1(vbp) [hook $xrp south [dict get $y_c1 vbp]]
    lappend c1(vgn) [hook $xrep gate [dict get $y_c1 vgn]]
    lappend c1(vgn) [hook $xrep drain [dict get $y_c1 vgn] m2 -0.8]
    lappend c1(xg) [hook $xrep source [dict get $y_c1 xg] m2 0.8]
    lappend c1(xg) [hook $xrep body [dict get $y_c1 xg]]

    # cap hooks
    foreach cap $caps {top bottom} {vdd vbp vgn vss vgn vss vgn vss vgn vss nbf vss} {
        lappend c3($top) [hook_plate $cap top [dict get $y_c3 $top] m2 -7.0]
        lappend c3($bottom) [hook_plate $cap bottom [dict get $y_c3 $bottom] m2 7.0]
    }

    # tracks, spines and ports
    foreach {group ys} [list c0 $y_c0 c1 $y_c1 c3 $y_c3] {
        foreach {net y} $ys {
            if {![info exists ${group}($net)]} {
                continue
            }
            set target [string map {_n {}} $net]
            set xs [set ${group}($net)]
            if {[info exists spine($target)]} {
                run_to $y $spine($target) $xs
                via 2 $spine($target) $y
                lappend taps($target) $y
            } else {
                track m2 $y [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
            }
        }
    }
    set north [expr {$caps_top + 1.0}]
    foreach net [array names spine] {
        set low [::tcl::mathfunc::min {*}$taps($net)]
        set high [expr {$net in {pm xg nbf} ? [::tcl::mathfunc::max {*}$taps($net)] : $north}]
        wire m3 0.4 $spine($net) $low $spine($net) $high
    }
    set ports {}
    foreach net {nbias vcn vbp vgn vdd vss} {
        dict set ports $net $spine($net)
    }
    return [dict create north $north ports $ports]
}

# A row of equal PMOS units, left to right
proc unit_row {names x y unit width} {
    set row {}
    foreach name $names {
        lappend row [mos pfet $name {*}$unit $x $y]
        set x [expr {$x + $width + 2.0}]
    }
    return $row
}

# Lays out the tracks of one channel from the bottom up at 1 um pitch; returns {net y ...}.
proc channel {y0 nets} {
    set ys {}
    foreach net $nets {
        set y0 [expr {$y0 + 1.0}]
        dict set ys $net $y0
    }
    return $ys
}

# Places the devices of one row of the tail array, centred on their column
proc place_row {slots row pitch y} {
    set placed {}
    foreach slot $slots {
        lassign $slot r c entry role
        if {$r != $row} {
            continue
        }
        lassign $entry name kind w l nf
        set width [mos_width $l $nf]
        lappend placed [list [mos $kind $name $w $l $nf [expr {$c * $pitch - $width / 2.0}] $y] $role]
    }
    return $placed
}

# Tail mirror: reference, turn-around, gate line, switch drives and the tails of both cells
#
# Rows from the bottom: the switch and steering logic (PMOS over NMOS, each column one gate),
# the PMOS turn-around, the cascoded reference and small sinks with the cascode bias, the
# common centroid tail array, and the drain switches with the dummy followers at the row ends.
# Nets that span rows run on metal 3 spines at both sides; tail_p, tail_s, nbias, vcn and vgn
# leave at the north edge, the inputs, iref, div_bias, ireg and the supplies at the south edge.
proc tail_mirror {} {
    # tail units: every group is drawn as units of 80/1 um with 4 fingers of 20 um
    set unit {80 1 4}
    set groups {b 320 0 160 1 320 2 640}
    # unit pairs from the centre outwards; each pair puts two units of each cell in a cross quad
    set order {2 b 1 2 0 2 1 b 2}
    set master {xmaster nfet 80 1 4}
    set reference {xref nfet 8 1 1}
    set switches {b {30 0.15 4} 0 {15 0.15 2} 1 {30 0.15 4} 2 {60 0.15 8}}
    set follower {200 0.15 40}
    # PMOS turn-around: each device is drawn as four units in parallel, with 20 um fingers so
    # that no p-diffusion lies more than 15 um from an n-tap (the schematic's 40 um fail LU.3)
    set turn_w 1600
    set turn_l 4
    set turn_units 4
    set turn_finger 20.0
    set cascode_bias {xcp pfet 100 4 4}
    set small {
        {xksp nfet 4 0.15 1} {xkp nfet 32 1 4} {xdiv nfet 16 1 2} {xreg nfet 32 1 4}
        {xup nfet 41.8 1 4} {xupc nfet 41.8 0.5 4} {xrefc nfet 8 0.5 1} {xcn nfet 1 1.5 1}
        {xks nfet 32 1 4} {xkss nfet 4 0.15 1}
    }
    set cascode_res_l 2
    # 100 um start-up resistor, drawn as eight parts in series
    set start_res_l 100
    set start_res_parts 8
    # each column: PMOS, NMOS, their input and output, the NMOS source, and for a NAND's lower
    # NMOS the stack node that its drain goes to
    set logic {
        {xbn1 pfet 4 0.15 1 xbn2 nfet 2 0.15 1 en enb vss}
        {xbp1 pfet 16 0.15 2 xbp2 nfet 8 0.15 2 enb gb vss}
        {xa0p1 pfet 4 0.15 1 xa0n1 nfet 4 0.15 1 en n0 a0}
        {xa0p2 pfet 4 0.15 1 xa0n2 nfet 4 0.15 1 code0 n0 vss a0}
        {xi0p pfet 8 0.15 2 xi0n nfet 4 0.15 1 n0 g0 vss}
        {xa1p1 pfet 4 0.15 1 xa1n1 nfet 4 0.15 1 en n1 a1}
        {xa1p2 pfet 4 0.15 1 xa1n2 nfet 4 0.15 1 code1 n1 vss a1}
        {xi1p pfet 16 0.15 2 xi1n nfet 8 0.15 2 n1 g1 vss}
        {xa2p1 pfet 4 0.15 1 xa2n1 nfet 4 0.15 1 en n2 a2}
        {xa2p2 pfet 4 0.15 1 xa2n2 nfet 4 0.15 1 code2 n2 vss a2}
        {xi2p pfet 24 0.15 4 xi2n nfet 12 0.15 2 n2 g2 vss}
        {xhbp pfet 16 0.15 2 xhbn nfet 8 0.15 2 gb hb vss}
        {xm0p1 pfet 4 0.15 1 xm0n1 nfet 4 0.15 1 enb m0 b0}
        {xm0p2 pfet 4 0.15 1 xm0n2 nfet 4 0.15 1 code0 m0 vss b0}
        {xh0p pfet 8 0.15 2 xh0n nfet 4 0.15 1 m0 h0 vss}
        {xm1p1 pfet 4 0.15 1 xm1n1 nfet 4 0.15 1 enb m1 b1}
        {xm1p2 pfet 4 0.15 1 xm1n2 nfet 4 0.15 1 code1 m1 vss b1}
        {xh1p pfet 16 0.15 2 xh1n nfet 8 0.15 2 m1 h1 vss}
        {xm2p1 pfet 4 0.15 1 xm2n1 nfet 4 0.15 1 enb m2 b2}
        {xm2p2 pfet 4 0.15 1 xm2n2 nfet 4 0.15 1 code2 m2 vss b2}
        {xh2p pfet 24 0.15 4 xh2n nfet 12 0.15 2 m2 h2 vss}
    }

    load tail_mirror -quiet
    set x 116.0
    foreach net {gb g0 g1 g2 hb h0 h1 h2 enb nbias pu rs iref tail_p dbp d0p d1p d2p vdd} {
        set spine($net) [expr {-$x}]
        set x [expr {$x + 1.0}]
    }
    set x 96.0
    foreach net {en code0 code1 code2 div_bias ireg vcn vss tail_s dbs d0s d1s d2s vgn} {
        set spine($net) $x
        set x [expr {$x + 1.0}]
    }
    foreach net [array names spine] {
        set taps($net) {}
    }

    # switch logic: PMOS over NMOS, both gates of a column on one input
    set y_vss0 0.5
    set y_n 1.5
    set x -80.0
    set columns {}
    foreach entry $logic {
        lassign $entry pname pkind pw pl pnf nname nkind nw nl nnf input output source stack
        set nmos [mos $nkind $nname $nw $nl $nnf $x $y_n]
        lappend columns [list $nmos $input $output $source $stack]
        set x [expr {max([edge [dict get $nmos box] e], $x + [mos_width $pl $pnf]) + 2.0}]
    }
    set n_top [top_of [lmap column $columns {lindex $column 0}]]
    # The stack nodes sit under the outputs, since a NAND's lower NMOS and its PMOS leave
    # their drains at one x, the first upwards and the second downwards.
    set y_mid [channel $n_top {a0 a1 a2 b0 b1 b2 en code0 code1 code2 enb gb n0 n1 n2 m0 m1 m2 g0 g1 g2 hb h0 h1 h2}]
    set y_p [expr {[dict get $y_mid h2] + 1.5}]
    set pmos_row {}
    foreach entry $logic column $columns {
        lassign $entry pname pkind pw pl pnf
        set nmos [lindex $column 0]
        lappend pmos_row [mos $pkind $pname $pw $pl $pnf [edge [dict get $nmos box] w] $y_p]
    }
    set p_top [top_of $pmos_row]
    rect nwell [expr {-80.5}] $y_p [expr {[right_of $pmos_row] + 0.5}] $p_top
    set y_c01 [channel $p_top {vdd pu nbias}]

    foreach column $columns pmos $pmos_row {
        lassign $column nmos input output source stack
        lappend mid($input) [hook $nmos gate [dict get $y_mid $input]]
        lappend mid($input) [hook $pmos gate [dict get $y_mid $input]]
        # the PMOS drain drops past its own source bar, so its source rises 1 um away
        set drain_dx [expr {[dict get $nmos cx] - 0.5 - [dict get $pmos cx]}]
        lappend mid($output) [hook $pmos drain [dict get $y_mid $output] m2 $drain_dx]
        lappend c01(vdd) [hook $pmos source [dict get $y_c01 vdd] m2 [expr {$drain_dx + 1.0}]]
        lappend c01(vdd) [hook $pmos body [dict get $y_c01 vdd]]
        lappend bottom(vss) [hook $nmos body $y_vss0]
        if {$source eq "vss"} {
            lappend bottom(vss) [hook $nmos source $y_vss0]
            set drain [expr {$stack eq "" ? $output : $stack}]
            lappend mid($drain) [hook $nmos drain [dict get $y_mid $drain] m2 -0.5]
        } else {
            lappend mid($output) [hook $nmos drain [dict get $y_mid $output] m2 -0.5]
            lappend mid($source) [hook $nmos source [dict get $y_mid $source] m2 0.5]
        }
    }

    # PMOS turn-around: xpu and xpc as four units each, in two pairs of rows in common centroid.
    # Each pair shares a vdd track; the units' drains leave at different x for xpu and xpc so
    # that the rows facing one channel never meet on it.
    set unit_p [list [expr {$turn_w / $turn_units}] $turn_l [expr {int($turn_w / $turn_units / $turn_finger)}]]
    set unit_width [mos_width $turn_l [lindex $unit_p 2]]
    set x_units [expr {-($unit_width + 1.0)}]
    set row_1 [unit_row {xpc_0 xpu_1} $x_units [expr {[dict get $y_c01 nbias] + 1.5}] $unit_p $unit_width]
    set y_vdd1 [expr {[top_of $row_1] + 1.0}]
    set row_2 [unit_row {xpu_2 xpc_3} $x_units [expr {[top_of $row_1] + 2.0}] $unit_p $unit_width]
    set y_cm [channel [top_of $row_2] {pu nbias}]
    set row_3 [unit_row {xpu_4 xpc_5} $x_units [expr {[dict get $y_cm nbias] + 1.5}] $unit_p $unit_width]
    set y_vdd2 [expr {[top_of $row_3] + 1.0}]
    set row_4 [unit_row {xpc_6 xpu_7} $x_units [expr {[top_of $row_3] + 2.0}] $unit_p $unit_width]
    lassign $cascode_bias name kind w l nf
    set xcp [mos $kind $name $w $l $nf [expr {$x_units - 2.0 - [mos_width $l $nf]}] [edge [dict get [lindex $row_4 0] box] s]]
    set pa_top [top_of [concat $row_4 [list $xcp]]]
    rect nwell [expr {[edge [dict get $xcp box] w] - 0.3}] [edge [dict get [lindex $row_1 0] box] s] [expr {[right_of $row_1] + 0.3}] $pa_top
    set y_c12 [channel $pa_top {nbias pu vcs vss}]

    set turn_drain {xpu pu xpc nbias}
    set turn_dx {xpu -3.0 xpc 3.0}
    foreach {row ys group y_vdd} [list $row_1 $y_c01 c01 $y_vdd1 $row_3 $y_cm cm $y_vdd2] {
        foreach device $row {
            set kind [string range [dict get $device name] 0 2]
            set drain [dict get $turn_drain $kind]
            lappend ${group}($drain) [hook $device drain [dict get $ys $drain] m2 [dict get $turn_dx $kind]]
            lappend ${group}(pu) [hook $device gate [dict get $ys pu]]
            hook $device source $y_vdd
            hook $device body $y_vdd
        }
    }
    foreach {row ys group y_vdd} [list $row_2 $y_cm cm $y_vdd1 [concat $row_4 [list $xcp]] $y_c12 c12 $y_vdd2] {
        foreach device $row {
            set kind [string range [dict get $device name] 0 2]
            set drain [dict get [dict merge $turn_drain {xcp vcs}] $kind]
            lappend ${group}($drain) [hook $device drain [dict get $ys $drain] m2 [dict get [dict merge $turn_dx {xcp 0.0}] $kind]]
            lappend ${group}(pu) [hook $device gate [dict get $ys pu]]
            hook $device source $y_vdd
            hook $device body $y_vdd
        }
    }
    foreach y [list $y_vdd1 $y_vdd2] {
        track m2 $y $spine(vdd) [right_of $row_1]
        via 2 $spine(vdd) $y
        lappend taps(vdd) $y
    }

    # cascoded reference, turn-around NMOS, divider and regulator legs, keep-alive, cascode bias
    set y_l2 [expr {[dict get $y_c12 vss] + 1.5}]
    set row2 [mos_row -88.0 $y_l2 2.0 $small]
    foreach device $row2 {
        set dev([dict get $device name]) $device
    }
    set x [expr {[right_of $row2] + 2.0}]
    set xrcs [resistor high xrcs 0.35 $cascode_res_l $x $y_l2]
    set x [expr {[edge [dict get $xrcs box] e] + 1.5}]
    set parts {}
    for {set part 0} {$part < $start_res_parts} {incr part} {
        set res [resistor high xrcn$part 0.35 [expr {double($start_res_l) / $start_res_parts}] $x $y_l2]
        lappend parts $res
        set x [expr {[edge [dict get $res box] e] + 1.5}]
    }
    set l2_top [top_of [concat $row2 $parts]]
    set y_uc2 [channel [expr {$l2_top + 2.0}] {dkp dks tail_p tail_s div_bias ireg us iref rs vcn vdd enb nbias vss}]

    foreach {name drain dx_d gate source dx_s} {
        xksp tail_p -0.5 enb dkp 0.5  xkss tail_s -0.5 enb dks 0.5
        xrefc iref -0.5 vcn rs 0.5  xupc {} 0 vcn us 1.5
    } {
        set device $dev($name)
        if {$drain ne ""} {
            lappend uc2($drain) [hook $device drain [dict get $y_uc2 $drain] m2 $dx_d]
        }
        lappend uc2($gate) [hook $device gate [dict get $y_uc2 $gate]]
        lappend uc2($source) [hook $device source [dict get $y_uc2 $source] m2 $dx_s]
        lappend c12(vss) [hook $device body [dict get $y_c12 vss]]
    }
    lappend c12(pu) [hook $dev(xupc) drain [dict get $y_c12 pu] m2 -1.5]
    foreach {name drain gate} {xkp dkp nbias xks dks nbias xdiv div_bias nbias xreg ireg nbias xup us iref xcn vcn vcn} {
        set device $dev($name)
        lappend uc2($drain) [hook $device drain [dict get $y_uc2 $drain]]
        lappend uc2($gate) [hook $device gate [dict get $y_uc2 $gate]]
        lappend c12(vss) [hook $device source [dict get $y_c12 vss]]
        lappend c12(vss) [hook $device body [dict get $y_c12 vss]]
    }
    lappend uc2(vcn) [hook $xrcs north [dict get $y_uc2 vcn]]
    lappend c12(vcs) [hook $xrcs south [dict get $y_c12 vcs]]
    lappend uc2(vcn) [hook [lindex $parts 0] north [dict get $y_uc2 vcn]]
    lappend uc2(vdd) [hook [lindex $parts end] north [dict get $y_uc2 vdd]]
    for {set part 1} {$part < $start_res_parts} {incr part} {
        set a [lindex $parts [expr {$part - 1}]]
        set b [lindex $parts $part]
        set side [expr {$part % 2 ? "south" : "north"}]
        set y [mid [dict get $a $side] y]
        wire m1 0.5 [mid [dict get $a $side] x] $y [mid [dict get $b $side] x] $y
    }

    # tail array: row 1 under its channel, row 0 over it
    foreach {group width} $groups {
        set count($group) 0
    }
    foreach group $order {
        incr count($group) 2
    }
    foreach {group width} $groups {
        if {$count($group) * [lindex $unit 0] != $width} {
            error "tail group $group of $width um does not fill $count($group) units of [lindex $unit 0] um"
        }
    }
    set pitch 8.4
    set y_r1 [expr {[dict get $y_uc2 vss] + 1.0}]
    set slots {}
    for {set c -10} {$c <= 10} {incr c} {
        set k [expr {abs($c) - 1}]
        foreach row {0 1} {
            if {$c == 0} {
                set entry [expr {$row == 0 ? $master : $reference}]
                set role [expr {$row == 0 ? "master" : "reference"}]
            } elseif {abs($c) == 10} {
                set entry [list dummy_${row}_[expr {$c > 0 ? "e" : "w"}] nfet {*}$unit]
                set role dummy
            } else {
                set group [lindex $order $k]
                set cell [expr {($c > 0) == ($row == 0) ? "p" : "s"}]
                set entry [list x${group}${cell}_${row}_[expr {$c > 0 ? "e" : "w"}][expr {abs($c)}] nfet {*}$unit]
                set role d$group$cell
            }
            lappend slots [list $row $c $entry $role]
        }
    }
    set row1 [place_row $slots 1 $pitch $y_r1]
    set r1_top [top_of [lmap entry $row1 {lindex $entry 0}]]
    set y_array [channel $r1_top {dbp d0p d1p d2p dbs d0s d1s d2s rs iref}]
    set y_r0 [expr {[dict get $y_array iref] + 1.5}]
    set row0 [place_row $slots 0 $pitch $y_r0]
    set r0_top [top_of [lmap entry $row0 {lindex $entry 0}]]

    foreach entry $row1 {
        lassign $entry device role
        switch $role {
            reference {
                lappend array(rs) [hook $device drain [dict get $y_array rs] m4]
                lappend array(iref) [hook $device gate [dict get $y_array iref] m4]
                lappend uc2(vss) [hook $device source [dict get $y_uc2 vss]]
            }
            dummy {
                lappend uc2(vss) [hook $device drain [dict get $y_uc2 vss] m2 -1.5]
                lappend uc2(vss) [hook $device gate [dict get $y_uc2 vss]]
                lappend uc2(vss) [hook $device source [dict get $y_uc2 vss] m2 1.5]
            }
            default {
                lappend array($role) [hook $device drain [dict get $y_array $role] m4 0.5]
                lappend uc2(nbias) [hook $device gate [dict get $y_uc2 nbias]]
                lappend uc2(vss) [hook $device source [dict get $y_uc2 vss] m2 1.5]
            }
        }
        lappend uc2(vss) [hook $device body [dict get $y_uc2 vss]]
    }
    set y_top0 [channel $r0_top {nbias vss db d0 d1 d2}]
    foreach entry $row0 {
        lassign $entry device role
        switch $role {
            master {
                lappend top0(nbias) [hook $device drain [dict get $y_top0 nbias] m2 -1.5]
                lappend top0(nbias) [hook $device gate [dict get $y_top0 nbias]]
                lappend top0(vss) [hook $device source [dict get $y_top0 vss] m2 1.5]
            }
            dummy {
                lappend top0(vss) [hook $device drain [dict get $y_top0 vss] m2 -1.5]
                lappend top0(vss) [hook $device gate [dict get $y_top0 vss]]
                lappend top0(vss) [hook $device source [dict get $y_top0 vss] m2 1.5]
            }
            default {
                # one column holds a unit of each cell, so the two rows drop at different x
                lappend array($role) [hook $device drain [dict get $y_array $role] m4 -1.0]
                lappend top0(nbias) [hook $device gate [dict get $y_top0 nbias]]
                lappend top0(vss) [hook $device source [dict get $y_top0 vss] m2 1.5]
            }
        }
        lappend top0(vss) [hook $device body [dict get $y_top0 vss]]
    }

    # drain switches, each group's steering switch beside its tail switch, and the dummy
    # followers at the row ends: primary on the west half, secondary mirrored on the east half
    set y_sw [expr {[dict get $y_top0 d2] + 1.5}]
    set west [list [list xfp nfet {*}$follower]]
    foreach group {2 1 0 b} {
        lappend west [list xs${group}pd nfet {*}[dict get $switches $group]]
        lappend west [list xs${group}p nfet {*}[dict get $switches $group]]
    }
    set east {}
    set span [expr {2.0 * ([llength $west] - 1)}]
    foreach entry [lreverse $west] {
        lassign $entry name kind w l nf
        lappend east [lreplace $entry 0 0 [string map {p s} $name]]
        set span [expr {$span + [mos_width $l $nf]}]
    }
    set west [mos_row [expr {-4.0 - $span}] $y_sw 2.0 $west]
    set east [mos_row 4.0 $y_sw 2.0 $east]
    set switch_top [top_of [concat $west $east]]
    set y_sw_top [channel $switch_top {tail dum gb g0 g1 g2 hb h0 h1 h2 vgn vdd vss}]
    foreach device [concat $west $east] {
        set name [dict get $device name]
        lappend sw_top(vss) [hook $device body [dict get $y_sw_top vss]]
        if {[string match xf? $name]} {
            set cell [string index $name 2]
            lappend sw_top(vdd) [hook $device drain [dict get $y_sw_top vdd] m2 -3.0]
            lappend sw_top(dum_$cell) [hook $device source [dict get $y_sw_top dum] m2 3.0]
            lappend sw_top(vgn) [hook $device gate [dict get $y_sw_top vgn]]
            continue
        }
        set group [string index $name 2]
        set cell [string index $name 3]
        lappend switch_d(d$group$cell) [hook $device source [dict get $y_top0 d$group]]
        if {[string index $name 4] eq "d"} {
            lappend sw_top(dum_$cell) [hook $device drain [dict get $y_sw_top dum]]
            lappend sw_top(h$group) [hook $device gate [dict get $y_sw_top h$group]]
        } else {
            lappend sw_top(tail_$cell) [hook $device drain [dict get $y_sw_top tail]]
            lappend sw_top(g$group) [hook $device gate [dict get $y_sw_top g$group]]
        }
    }

    # tracks to their spines, or between their own hooks
    foreach {group ys} [list bottom [dict create vss $y_vss0] mid $y_mid c01 $y_c01 cm $y_cm c12 $y_c12 uc2 $y_uc2 top0 $y_top0 sw_top $y_sw_top] {
        foreach net [array names $group] {
            set xs [set ${group}($net)]
            set y [dict get $ys [expr {[dict exists $ys $net] ? $net : [regsub {_[ps]$} $net {}]}]]
            if {[info exists spine($net)]} {
                run_to $y $spine($net) $xs
                via 2 $spine($net) $y
                lappend taps($net) $y
            } else {
                track m2 $y [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
            }
        }
    }
    foreach net [array names switch_d] {
        set y [dict get $y_top0 [string range $net 0 1]]
        run_to $y $spine($net) $switch_d($net)
        via 2 $spine($net) $y
        lappend taps($net) $y
    }
    foreach net [array names array] {
        set y [dict get $y_array $net]
        set xs $array($net)
        set far [expr {$spine($net) < 0 ? [::tcl::mathfunc::max {*}$xs] : [::tcl::mathfunc::min {*}$xs]}]
        wire m4 0.5 $spine($net) $y $far $y
        via 3 $spine($net) $y
        lappend taps($net) $y
    }

    # spines; ports at the south and north edges
    set north [expr {[dict get $y_sw_top vss] + 1.0}]
    foreach net [array names spine] {
        if {[llength $taps($net)] == 0} {
            error "tail_mirror: spine $net has no track"
        }
        set low [::tcl::mathfunc::min {*}$taps($net)]
        set high [::tcl::mathfunc::max {*}$taps($net)]
        if {$net in {iref vdd en code0 code1 code2 div_bias ireg vss}} {
            set low 0
        }
        if {$net in {tail_p tail_s nbias vcn vgn vdd vss}} {
            set high $north
        }
        wire m3 0.4 $spine($net) $low $spine($net) $high
    }
    return [dict create north $north ports [array get spine]]
}

# Resistance of a stacked metal 4 and metal 5 lead from its squares
proc lead_ohm {length width} {
    global sheet
    set squares [expr {double($length) / $width}]
    return [expr {$squares / (1.0 / $sheet(m4) + 1.0 / $sheet(m5))}]
}

# core: the blocks, the bias and supply channel between them, the tank leads and the pins
#
# The gm cells sit at the north edge on either side of the mode gates, the secondary's cell
# mirrored about the axis. Under them a channel of metal 4 busses joins the ports of every
# block: the well bias sits under the channel and the tail mirror under the well bias, with
# the control inputs at the south edge.
proc core {} {
    set gm [gm_cell]
    set gates [mode_gates]
    set mirror [tail_mirror]
    set bias [well_bias]

    load core -quiet

    # tail mirror, then the well bias over it
    set mirror_dx 13.0
    set mirror_top [dict get $mirror north]
    box values 0 0 0 0
    getcell tail_mirror child 0 0 parent ${mirror_dx}um 0um
    set bias_dx -60.0
    set bias_dy [expr {$mirror_top + 4.0}]
    box values 0 0 0 0
    getcell well_bias child 0 0 parent ${bias_dx}um ${bias_dy}um
    set bias_top [expr {$bias_dy + [dict get $bias north]}]

    # busses of the channel, from the bottom
    set y [expr {$bias_top + 2.0}]
    foreach {net width} {vss 2.0 vdd 2.0 vbp 1.0 vgn 1.0 tail_p 1.0 tail_s 1.0 nbias 1.0 vcn 1.0 mode 1.0} {
        set y [expr {$y + $width / 2.0 + 0.8}]
        set bus($net) $y
        set bus_width($net) $width
        set y [expr {$y + $width / 2.0}]
    }
    set band [expr {$y + 3.0}]

    # gm cells and mode gates, their north edges on the core's north edge
    set gm_north [dict get $gm north]
    set gates_north [dict get $gates top]
    set north [expr {$band + max($gm_north, $gates_north)}]
    set gm_dy [expr {$north - $gm_north}]
    set gates_dy [expr {$north - $gates_north}]
    set gm_x [expr {-42.0 - [dict get $gm east]}]
    box values 0 0 0 0
    getcell mode_gates child 0 0 parent 0um ${gates_dy}um
    box values 0 0 0 0
    getcell gm_cell child 0 0 parent ${gm_x}um ${gm_dy}um
    box values 0 0 0 0
    getcell gm_cell h child 0 0 parent [expr {-$gm_x}]um ${gm_dy}um
    select clear

    # p and n of each gm cell into the mode gates' tank spines
    set tank [dict get $gates tank]
    foreach {side sign p n} {primary -1 pp pn secondary 1 sp sn} {
        foreach {net local} [list $p p_y $n n_y] {
            set y [expr {$gm_dy + [dict get $gm $local]}]
            if {$y < $gates_dy + [dict get $gates tank_low] + 1.0 || $y > $gates_dy + [dict get $gates tank_high] - 1.0} {
                error "core: the $side cell's $net track misses the mode gates' spines"
            }
            set x0 [expr {$sign * -$gm_x - $sign * [dict get $gm east]}]
            wire m4 1.0 $x0 $y [dict get $tank $net] $y
            via 4 [dict get $tank $net] $y
        }
    }

    # block ports into the channel
    foreach sign {-1 1} tail {tail_p tail_s} {
        foreach net {vgn vbp vss} {
            set x [expr {$sign * ($gm_x + [dict get $gm $net])}]
            wire m3 0.8 $x $gm_dy $x $bus($net)
            via 3 $x $bus($net)
        }
        set x [expr {$sign * ($gm_x + [dict get $gm tail])}]
        wire m3 0.8 $x $gm_dy $x $bus($tail)
        via 3 $x $bus($tail)
        set x [expr {$sign * ($gm_x + [dict get $gm vdd])}]
        via 3 $x [expr {$gm_dy + 0.5}]
        wire m3 0.8 $x [expr {$gm_dy + 0.5}] $x $bus(vdd)
        via 3 $x $bus(vdd)
    }
    foreach net {mode vdd vss} {
        set x [dict get $gates $net]
        wire m3 0.4 $x $gates_dy $x $bus($net)
        via 3 $x $bus($net)
    }
    foreach {net x} [dict get $bias ports] {
        set x [expr {$bias_dx + $x}]
        wire m3 0.4 $x $bias_top $x $bus($net)
        via 3 $x $bus($net)
    }
    set mirror_ports [dict get $mirror ports]
    foreach net {tail_p tail_s nbias vcn vgn vdd vss} {
        set x [expr {$mirror_dx + [dict get $mirror_ports $net]}]
        wire m3 0.4 $x $mirror_top $x $bus($net)
        via 3 $x $bus($net)
        lappend reach($net) $x
    }

    # the busses span their ports; mode continues to the south edge past the tail mirror
    set x_mode -131.0
    foreach net [array names bus] {
        wire m4 $bus_width($net) [expr {$net eq "mode" ? $x_mode : -128.0}] $bus($net) 128.0 $bus($net)
    }
    wire m4 1.0 $x_mode $bus(mode) $x_mode 0

    # tank leads, from the caps of each gm cell to the north edge
    foreach {net local sign} {pp p -1 pn n -1 sp p 1 sn n 1} {
        lassign [dict get $gm leads $local] x1 y1 x2 y2
        set xa [expr {$sign < 0 ? $gm_x + $x1 : -$gm_x - $x2}]
        set xb [expr {$sign < 0 ? $gm_x + $x2 : -$gm_x - $x1}]
        set length [expr {$y2 - $y1}]
        set ohm [lead_ohm $length [expr {$x2 - $x1}]]
        puts [format "lead_%s_ohm = %.4f" $net $ohm]
        rect m5 $xa [expr {$north - 1.8}] $xb $north
        label_at $net metal5 [expr {($xa + $xb) / 2.0}] [expr {$north - 0.9}] 1
    }

    # pins on the south edge
    foreach net {iref en code0 code1 code2 div_bias ireg vdd vss} {
        set x [expr {$mirror_dx + [dict get $mirror_ports $net]}]
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
        label_at $net metal3 $x 0.5 1
    }
    label_at mode metal4 $x_mode 0.5 1

    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "core_box_um = %.1f x %.1f" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

core
file mkdir $out_dir
load core
gds write $out_dir/core.gds
quit -noprompt

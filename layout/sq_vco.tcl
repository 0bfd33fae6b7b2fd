drc off
load sq_vco

# SIZES
# finger width, length and finger count of each transistor (um)
array set fet {
    MPS  {4.8 0.35 26}
    MP   {4 0.35 10}
    MQ   {1 0.15 6}
    MN   {3 0.15 10}
    MNS  {4.8 0.3 13}
    MB5  {2.9 0.15 2}
    MB4  {4.81 0.15 1}
    MB3  {3.65 0.15 1}
    MB2  {3.49 0.15 1}
    MB1  {2.02 0.15 1}
    MB0  {0.84 0.15 1}
    MH   {0.42 1 1}
    MPD  {16 0.35 1}
    MPCC {6 0.5 24}
    MPC  {4 0.5 4}
    MPB  {2 1 1}
    MNC  {4 1 16}
    MND  {7 0.3 1}
    MNM  {8 0.3 1}
}
# MIM sides and resistor lengths (um)
array set mim {CB5 6.96 CB4 4.84 CB3 4.19 CB2 4.1 CB1 3.06 CB0 1.91 CD 20}
array set res {RF 5.18}
set rc_legs 7                 ;# RC's 97.5 um of n+ diffusion in seven legs
set rc_leg 13.93

set model(MPS) pfet_01v8_lvt
set model(MP)  pfet_01v8_lvt
set model(MQ)  pfet_01v8
set model(MN)  nfet_01v8_lvt
set model(MNS) nfet_01v8_lvt
set model(MB)  nfet_01v8
set model(MH)  pfet_01v8_lvt

# PAINTING
proc rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}
proc hwire {type y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $type [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vwire {type x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $type [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}
proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
# A via on a gate bar takes its metal1 landing along the bar, clear of the columns.
proc via1 {x y {along v}} {
    square via1 $x $y 0.13
    if {$along eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
}
proc via3 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.25
    square metal4 $x $y 0.2
}

# Taps: a strip of tap diffusion under local interconnect. A rail strip also carries
# contacts up to a metal1 rail; a side strip stays on local interconnect, so that
# metal1 can cross it.
proc tap_rail {kind y x1 x2 {rail 0.5}} {
    set plus [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $plus $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    hwire metal1 $y $x1 $x2 $rail
}
proc tap_side {kind x y1 y2} {
    set plus [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $plus [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.45}] [expr {$x + 0.085}] [expr {$y2 - 0.45}]
    rect li [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# DEVICES
# A transistor is generated without a guard ring and placed with the left edge of its
# diffusion at x and its centre at y. Columns of source and drain contacts are numbered
# from 0 at the left; even columns are called drains.
proc pitch {l nf} {
    # The generator stretches short fingers of a multi-finger device to the kit's
    # 0.185 um, rounded up to 0.19.
    if {$nf > 1 && $l < 0.185} { return 0.48 }
    return [expr {$l + 0.29}]
}
proc extent {l nf} { return [expr {$nf * [pitch $l $nf] + 0.29}] }

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set sx [magic::i2u [expr {$x2 - $x1}]]
    set sy [magic::i2u [expr {$y2 - $y1}]]
    move to [expr {$x - $sx / 2.0}]um [expr {$y - $sy / 2.0}]um
}

proc mos {name type w l nf x y {options {}}} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 {*}$options
    place $name [expr {$x + [extent $l $nf] / 2.0}] $y
    set pad [expr {[string index $type 0] eq "p" ? 0.32 : 0.275}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf pitch [pitch $l $nf] \
        pad $pad alternate [expr {$nf > 1 && $l < 0.26}]]
}
proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}
proc col {name k} {
    return [expr {[get $name x] + 0.145 + $k * [get $name pitch]}]
}
proc finger {name k} {
    return [expr {[get $name x] + 0.145 + ($k + 0.5) * [get $name pitch]}]
}
proc left {name} { return [get $name x] }
proc right {name} { return [expr {[get $name x] + [extent [get $name l] [get $name nf]]}] }
proc pady {name side} {
    set d [expr {[get $name w] / 2.0 + [get $name pad]}]
    return [expr {$side eq "top" ? [get $name y] + $d : [get $name y] - $d}]
}
proc strapy {name side} {
    set d [expr {[get $name w] / 2.0 - 0.2}]
    if {$d < 0} { set d 0 }
    return [expr {$side eq "top" ? [get $name y] + $d : [get $name y] - $d}]
}

# metal2 strap over the columns of one parity (0 drains, 1 sources), with a via on each,
# reaching out to x when given
proc strap {name parity side {reach {}}} {
    set y [strapy $name $side]
    set xs {}
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        set x [col $name $k]
        via1 $x $y
        lappend xs $x
    }
    if {$reach ne ""} { lappend xs $reach }
    set xs [lsort -real $xs]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    return $y
}

# metal1 bar over the gate contacts on one side, reaching out to x when given. Where
# short fingers take their contacts alternately at the top and the bottom, both bars
# are drawn and joined beside the last column.
proc gate {name side {reach {}}} {
    set nf [get $name nf]
    set ks {}
    for {set k 0} {$k < $nf} {incr k} {
        if {[get $name alternate] && ($k % 2 == 1) != ($side eq "top")} { continue }
        lappend ks [finger $name $k]
    }
    if {$reach ne ""} { lappend ks $reach }
    if {[get $name alternate]} {
        set join [expr {[col $name $nf] + 0.545}]
        lappend ks $join
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        set ko [list $join]
        for {set k [expr {$side eq "top" ? 0 : 1}]} {$k < $nf} {incr k 2} {
            lappend ko [finger $name $k]
        }
        set ko [lsort -real $ko]
        # a lone contact still needs the minimum metal1 area
        if {[llength $ko] == 2} { lappend ko [expr {[lindex $ko 0] - 0.2}] }
        set ko [lsort -real $ko]
        hwire metal1 [pady $name $other] [lindex $ko 0] [lindex $ko end] 0.23
        vwire metal1 $join [pady $name top] [pady $name bottom] 0.23
    }
    set ks [lsort -real $ks]
    set x1 [lindex $ks 0]
    set x2 [lindex $ks end]
    if {$x2 - $x1 < 0.2} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.1}]
        set x2 [expr {$x1 + 0.2}]
    }
    hwire metal1 [pady $name $side] $x1 $x2 0.23
    return [pady $name $side]
}

proc mim {name side x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side wmin 1 lmin 1
    place $name $x $y
}
proc mim_width {side} { return [expr {$side + 1.86}] }
proc mim_height {side} { return [expr {$side + 0.4}] }

proc resistor {name type length x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name l $length guard 1
    place $name $x $y
}
# terminal centres of a resistor standing at x, y
proc ends {length y} {
    set d [expr {$length / 2.0 + 1.0}]
    return [list [expr {$y + $d}] [expr {$y - $d}]]
}

# RING STAGES
# One column a stage, PMOS above and NMOS below:
#   VREG rail, MPS (first half), VBP gate band, MPS (second half), MP and MQ,
#   input gate band, MN, VBN gate band, MNS, VSS rail.
# The output leaves in the input band: on metal2 to the next stage and down a
# metal4 spine to its band bank.
set P 0.32                  ;# PMOS gate contact beyond the diffusion
set N 0.275                 ;# NMOS gate contact beyond the diffusion
set xdev 0.9
lassign $fet(MPS) wps lps nps
lassign $fet(MP) wp lp np
lassign $fet(MQ) wq lq nq
lassign $fet(MN) wn ln nn
lassign $fet(MNS) wns lns nns
set half [expr {$nps / 2}]

set y_rail 0.0
set y_a [expr {$y_rail - 0.75 - $P - $wps / 2.0}]
set y_vbp [expr {$y_a - $wps / 2.0 - $P - 0.3}]
set y_b [expr {$y_vbp - 0.3 - $P - $wps / 2.0}]
set y_pq [expr {$y_b - $wps / 2.0 - 2 * $P - 0.6 - $wp}]        ;# bottom of MP and MQ
set y_in [expr {$y_pq - $P - 0.3}]
set y_n [expr {$y_in - 0.3 - $N - $wn / 2.0}]
set y_vbn [expr {$y_n - $wn / 2.0 - $N - 0.6}]        ;# VBN line on the MNS gates
set y_s [expr {$y_vbn - $N - $wns / 2.0}]
set y_vss [expr {$y_s - $wns / 2.0 - $N - 0.75}]
set y_well [expr {$y_pq - $P - 0.45}]

set x_mq [expr {$xdev + [extent $lp $np] + 0.6}]
set stage_right [expr {max($xdev + [extent $lps [expr {$nps - $half}]], \
    $x_mq + [extent $lq $nq] + 0.55, $xdev + [extent $ln $nn] + 0.55, \
    $xdev + [extent $lns $nns])}]
set x_ps [expr {$stage_right + 0.45}]
set x_spine [expr {$xdev + 0.145 + $nn * [pitch $ln $nn]}]

# BANK CELLS
# row by row: column, bit, MIM and switch of each cell
set bank {
    {{0 5 CB5 MB5} {1 5 CB5 MB5} {2 5 CB5 MB5}}
    {{0 4 CB4 MB4} {1 4 CB4 MB4} {2 4 CB4 MB4}}
    {{0 2 CB2 MB2} {1 3 CB3 MB3} {2 3 CB3 MB3}}
    {{0 0 CB0 MB0} {2 1 CB1 MB1}}
}
set side_max 0
foreach row $bank {
    foreach cell $row {
        set side_max [expr {max($side_max, $mim([lindex $cell 2]))}]
    }
}
set cap_left [expr {$x_spine - 0.6}]                  ;# MIMs left-aligned on the spine
set x_tab [expr {$cap_left - 0.2 + [mim_width $side_max] + 0.45}]
set bank_right 0
foreach row $bank {
    foreach cell $row {
        lassign $fet([lindex $cell 3]) w l nf
        set r [expr {$x_tab + 0.4 + max([extent $l $nf] + 0.55, [extent [lindex $fet(MH) 1] 1])}]
        set bank_right [expr {max($bank_right, $r)}]
    }
}
set width [expr {max($x_ps + 0.8, $bank_right) + 0.6}]     ;# column pitch
proc column_x {k} {
    global width
    return [expr {$k * $width}]
}

for {set k 0} {$k < 3} {incr k} {
    set x0 [column_x $k]
    set s [expr {$k + 1}]
    set xd [expr {$x0 + $xdev}]

    mos MPS${s}a $model(MPS) $wps $lps $half $xd $y_a
    mos MPS${s}b $model(MPS) $wps $lps [expr {$nps - $half}] $xd $y_b
    # The switching devices' metal1 covers only the end of each column that its strap
    # reaches, so drain and source columns face each other on local interconnect alone.
    mos MP$s $model(MP) $wp $lp $np $xd [expr {$y_pq + $wp / 2.0}] {viasrc +60 viadrn +60}
    mos MQ$s $model(MQ) $wq $lq $nq [expr {$x0 + $x_mq}] [expr {$y_pq + $wq / 2.0}] {viasrc -40 viadrn +40}
    mos MN$s $model(MN) $wn $ln $nn $xd $y_n {viasrc +40 viadrn -40}
    mos MNS$s $model(MNS) $wns $lns $nns $xd $y_s

    set xv [expr {$x0 + 0.2}]
    set xp [expr {$x0 + $x_ps}]
    set xo [expr {$x0 + $x_spine}]

    # starvers: VREG to the left, PS to the right
    foreach half_name [list MPS${s}a MPS${s}b] {
        strap $half_name 1 top $xv
        strap $half_name 0 bottom $xp
    }
    foreach side {top bottom} {
        gate MPS${s}a $side
        gate MPS${s}b $side
        gate MNS$s $side
    }
    gate MP$s top
    vwire metal2 $xv $y_rail [strapy MPS${s}b top]
    via1 $xv $y_rail

    # inverter
    set y_psq [strapy MQ$s top]
    set y_oq [strapy MQ$s bottom]
    hwire metal2 $y_psq [col MP$s 1] [col MQ$s [expr {$nq - 1}]]
    hwire metal2 $y_oq [col MP$s 0] [col MQ$s $nq] 0.32   ;# covers the vias, which the spine passes close by
    for {set c 0} {$c <= $np} {incr c} {
        via1 [col MP$s $c] [expr {$c % 2 ? $y_psq : $y_oq}]
    }
    for {set c 0} {$c <= $nq} {incr c} {
        via1 [col MQ$s $c] [expr {$c % 2 ? $y_psq : $y_oq}]
    }
    hwire metal2 $y_psq [col MQ$s [expr {$nq - 1}]] $xp
    vwire metal2 $xp [strapy MPS${s}a bottom] $y_psq
    gate MP$s bottom
    gate MQ$s bottom
    hwire metal1 $y_in [expr {$xd - 0.1}] [expr {[col MQ$s $nq] + 0.545}] 0.83
    gate MN$s top
    set y_on [strap MN$s 0 top]
    set y_ns [strap MN$s 1 bottom]
    vwire metal2 $xo $y_oq $y_on

    # current sink
    set y_nss [strap MNS$s 0 top]
    set y_sv [strap MNS$s 1 bottom]
    vwire metal2 [col MN$s 3] $y_ns $y_nss
    for {set c 1} {$c <= $nns} {incr c 2} {
        vwire metal2 [col MNS$s $c] $y_sv $y_vss
        via1 [col MNS$s $c] $y_vss
    }

    # output: spine down to the bank, and on to the next stage
    via2 $xo $y_in
    via3 $xo $y_in
    if {$k < 2} {
        hwire metal2 $y_in $xo [expr {[column_x [expr {$k + 1}]] + $xdev - 0.1}]
        via1 [expr {[column_x [expr {$k + 1}]] + $xdev - 0.1}] $y_in
    }

    # taps at both sides
    tap_side n [expr {$x0 + 0.2}] $y_rail [expr {$y_pq - 0.1}]
    tap_side n [expr {$xp + 0.55}] $y_rail [expr {$y_pq - 0.1}]
    tap_side p [expr {$x0 + 0.2}] $y_vss [expr {$y_well - 0.45}]
    tap_side p [expr {$xp + 0.55}] $y_vss [expr {$y_well - 0.45}]
}

# OSC RETURN
# The one long ring wire runs on metal4 over the quiet VBP band, with nothing else on
# metal4 above the spines.
set x_ret_a [expr {$xdev + 0.45}]
set x_ret_c [expr {[column_x 2] + $x_spine}]
vwire metal4 $x_ret_c $y_in $y_vbp 0.4
hwire metal4 $y_vbp $x_ret_a $x_ret_c 0.4
vwire metal4 $x_ret_a $y_vbp $y_in 0.4
via3 $x_ret_a $y_in
via2 $x_ret_a $y_in
hwire metal2 $y_in [expr {$xdev - 0.1}] $x_ret_a
via1 [expr {$xdev - 0.1}] $y_in

# BANK
# Each cell is its MIM with the switch to the right, hold device below the bit lines:
#   VSS rail, switches, bit lines, hold devices, VBN line, VREG rail.
set y_top $y_vss
set rows {}
foreach row $bank {
    set wb 0
    set cmax 0
    set bits {}
    foreach cell $row {
        lassign $cell column bit cap switch
        set wb [expr {max($wb, [lindex $fet($switch) 0])}]
        set cmax [expr {max($cmax, $mim($cap))}]
        if {[lsearch $bits $bit] < 0} { lappend bits $bit }
    }
    set bits [lsort -integer -decreasing $bits]
    set y_sw [expr {$y_top - 0.75 - $N}]                ;# top of the switches
    set y_bit [expr {$y_sw - $wb - $N - 0.6}]
    set y_hp [expr {$y_bit - 0.5 * ([llength $bits] - 1) - 0.6}]
    set y_h [expr {$y_hp - $P - [lindex $fet(MH) 0] / 2.0}]
    set y_vb [expr {$y_h - [lindex $fet(MH) 0] / 2.0 - $P - 0.5}]
    set y_vr [expr {$y_vb - 0.7}]
    # room for a MIM of the row between its neighbours
    set spare [expr {$cmax + 1.8 - ($y_top - $y_vr)}]
    if {$spare > 0} {
        set y_vb [expr {$y_vb - $spare}]
        set y_vr [expr {$y_vr - $spare}]
    }
    lappend rows [list $y_top $y_sw $y_bit $bits $y_h $y_vb $y_vr]
    set y_top [expr {$y_vr - 1.0}]
}
set y_bottom $y_top

set index 0
foreach row $bank geometry $rows {
    lassign $geometry y_top y_sw y_bit bits y_h y_vb y_vr
    set y_cap [expr {($y_top + $y_vr) / 2.0}]
    foreach cell $row {
        lassign $cell column bit cap switch
        set x0 [column_x $column]
        lassign $fet($switch) w l nf
        lassign $fet(MH) wh lh
        set id [incr index]
        set left_edge [expr {$x0 + $cap_left - 0.2}]
        mim C$id $mim($cap) [expr {$left_edge + [mim_width $mim($cap)] / 2.0}] $y_cap
        set spine_end($column) $y_cap
        set x_t [expr {$x0 + $x_tab}]
        set plate_right [expr {$left_edge + [mim_width $mim($cap)]}]
        rect metal3 [expr {$plate_right - 0.3}] [expr {$y_cap - 0.25}] [expr {$x_t + 0.2}] [expr {$y_cap + 0.25}]
        via2 $x_t $y_cap

        mos S$id $model(MB) $w $l $nf [expr {$x_t + 0.4}] [expr {$y_sw - $w / 2.0}]
        mos H$id $model(MH) $wh $lh 1 [expr {$x_t + 0.4}] $y_h
        set y_t1 [strap S$id 0 bottom $x_t]
        set y_t2 [strap H$id 0 bottom $x_t]
        vwire metal2 $x_t [expr {max($y_t1, $y_cap)}] [expr {min($y_t2, $y_cap)}]
        set y_s1 [strap S$id 1 top]
        vwire metal2 [col S$id 1] $y_s1 $y_top
        via1 [col S$id 1] $y_top
        strap H$id 1 bottom
        vwire metal2 [col H$id 1] $y_h $y_vb
        via1 [col H$id 1] $y_vb

        set y_line [expr {$y_bit - 0.5 * [lsearch $bits $bit]}]
        gate S$id top
        set y_g1 [gate S$id bottom]
        set x_g1 [finger S$id 0]
        via1 $x_g1 $y_g1 h
        vwire metal2 $x_g1 $y_g1 $y_line
        via1 $x_g1 $y_line
        gate H$id bottom
        set y_g2 [gate H$id top]
        set x_g2 [finger H$id 0]
        via1 $x_g2 $y_g2 h
        vwire metal2 $x_g2 $y_g2 $y_line
        via1 $x_g2 $y_line
        set last_x($bit) $x_g2
    }
    foreach bit $bits {
        hwire metal1 [expr {$y_bit - 0.5 * [lsearch $bits $bit]}] 0.3 $last_x($bit)
        set bit_y($bit) [expr {$y_bit - 0.5 * [lsearch $bits $bit]}]
    }
    rect nwell -0.2 [expr {$y_vr - 0.45}] [expr {3 * $width - 0.1}] [expr {$y_h + [lindex $fet(MH) 0] / 2.0 + 0.4}]
    lappend row_lines [list $y_top $y_vb $y_vr]
}

# spines through the top plates
# Each ends on its own node's last MIM. A ring's period is the sum of its stage delays,
# so wire added to match the nodes would only cost range.
for {set k 0} {$k < 3} {incr k} {
    vwire metal4 [expr {[column_x $k] + $x_spine}] $y_in $spine_end($k) 0.4
}

# TRUNKS
# VBP, VBN, VSS and VREG come down between the ring and the bias part on metal2.
set x_tr [expr {3 * $width + 0.2}]
set x_vbp $x_tr
set x_vbn [expr {$x_tr + 0.8}]
set x_vss [expr {$x_tr + 1.6}]
set x_vreg [expr {$x_tr + 2.4}]
set xb [expr {$x_tr + 3.2}]                            ;# bias part

# BIAS
# PMOS hang from the VREG rail and NMOS stand on their own VSS rail, both facing a
# channel of metal1 tracks. The resistors stand at the right and the two 20 um MIMs
# cover the rest.
set bias_p {MPD MPCC MPC MPB}
set bias_n {MND MNM MNC}
set y_ptop [expr {$y_rail - 0.75 - $P}]
set x [expr {$xb + 0.9}]
set y_low 0
foreach name $bias_p {
    lassign $fet($name) w l nf
    mos $name pfet_01v8_lvt $w $l $nf $x [expr {$y_ptop - $w / 2.0}]
    set x [expr {[right $name] + 1.0}]
    set y_low [expr {min($y_low, [pady $name bottom])}]
}
set p_right [expr {$x - 1.0}]
set taken {}
foreach name $bias_p {
    lappend taken [expr {[left $name] - 0.4}] [col $name 0]
}
proc clear_of {xs taken} {
    foreach x $xs {
        foreach t $taken {
            if {abs($x - $t) < 0.5} { return 0 }
        }
    }
    return 1
}
set tracks {VBP VBN VBPC IB DEG}
set i 0
foreach net $tracks {
    set track($net) [expr {$y_low - 0.6 - 0.5 * $i}]
    incr i
}
set y_ntop [expr {$track(DEG) - 0.6 - $N}]
set x [expr {$xb + 0.9}]
set y_nlow 0
# NMOS verticals into the channel are kept clear of the PMOS ones
foreach name $bias_n {
    lassign $fet($name) w l nf
    while {![clear_of [list [expr {$x - 0.4}] [expr {$x + 0.145}] \
            [expr {$x + [extent $l $nf] + 0.4}]] $taken]} {
        set x [expr {$x + 0.05}]
    }
    mos $name nfet_01v8_lvt $w $l $nf $x [expr {$y_ntop - $w / 2.0}]
    set x [expr {[right $name] + 1.2}]
    set y_nlow [expr {min($y_nlow, [pady $name bottom])}]
}
set y_bvss [expr {$y_nlow - 0.75}]

# resistors at the right
# RF hangs from the top rail. RC's serpentine hangs beside it, with its first leg's end
# at the top right and its last leg's at the bottom left. Their guard rings need no
# metal, because the substrate is VSS.
set x_rf [expr {$p_right + 2.0}]
set x_rc [expr {$x_rf + 4.6}]
set y [expr {$y_rail - 1.5 - $res(RF) / 2.0 - 2.86}]
resistor RF res_high_po_0p35 $res(RF) $x_rf $y
lassign [ends $res(RF) $y] rf_top rf_bottom
set y_bottom [expr {min($y_bottom, $y - $res(RF) / 2.0 - 3.5)}]

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_nd RC w 0.42 l $rc_leg nx $rc_legs snake 1 guard 1
select cell RC
lassign [box values] x1 y1 x2 y2
set rc_half [expr {[magic::i2u [expr {$y2 - $y1}]] / 2.0}]
set rc_side [expr {[magic::i2u [expr {$x2 - $x1}]] / 2.0}]
set rc_y [expr {$y_rail - 1.5 - $rc_half}]
place RC $x_rc $rc_y
set rc_dx [expr {($rc_legs - 1) / 2 * 0.72}]
set rc_dy [expr {$rc_half - 0.88}]
set x_deg [expr {$x_rc + $rc_dx}]
set rc_top [expr {$rc_y + $rc_dy}]
set x_rcs [expr {$x_rc - $rc_dx}]
set rc_bottom [expr {$rc_y - $rc_dy}]
set right_edge [expr {$x_rc + $rc_side + 0.6}]
set y_bottom [expr {min($y_bottom, $rc_y - $rc_half - 2.0)}]
# the generator leaves the diffusion's ends on local interconnect alone
foreach {x y} [list $x_deg $rc_top $x_rcs $rc_bottom] {
    square li $x $y 0.23
    square mcon $x $y 0.085
    square metal1 $x $y 0.17
}
# RC's VSS end drops on metal2, across the channel's DEG track
via1 $x_rcs $rc_bottom
vwire metal2 $x_rcs $rc_bottom $y_bottom
via1 $x_rcs $y_bottom

# PMOS: sources up to the rail, drains and gates down to the channel
foreach {name drain gate} {MPD VBP VBP MPCC VBN VBPC MPC VBPC VBPC MPB IB IB} {
    set nf [get $name nf]
    strap $name 1 top
    set last_odd [expr {$nf % 2 ? $nf : $nf - 1}]
    vwire metal2 [col $name $last_odd] [strapy $name top] $y_rail
    via1 [col $name $last_odd] $y_rail
    set yd [strap $name 0 bottom]
    vwire metal2 [col $name 0] $yd $track($drain)
    via1 [col $name 0] $track($drain)
    set xg [expr {[left $name] - 0.4}]
    gate $name top
    set yg [gate $name bottom $xg]
    via1 $xg $yg h
    vwire metal2 $xg $yg $track($gate)
    via1 $xg $track($gate)
}

# NMOS: drains and gates up to the channel, sources down to the rail
foreach {name drain gate} {MND VBN VBN MNM VBP VBN MNC VBPC -} {
    set nf [get $name nf]
    set yd [strap $name 0 top]
    vwire metal2 [col $name 0] $yd $track($drain)
    via1 [col $name 0] $track($drain)
    set xg [expr {[left $name] - 0.4}]
    gate $name bottom
    set yg [gate $name top $xg]
    if {$gate ne "-"} {
        via1 $xg $yg h
        vwire metal2 $xg $yg $track($gate)
        via1 $xg $track($gate)
    } else {
        set vctrl_y $yg
        set vctrl_x $xg
    }
    if {$name eq "MNC"} {
        set xs [expr {[right $name] + 0.4}]
        set ys [strap $name 1 bottom $xs]
        vwire metal2 $xs $ys $track(DEG)
        via1 $xs $track(DEG)
    } else {
        set ys [strap $name 1 bottom]
        set last_odd [expr {$nf % 2 ? $nf : $nf - 1}]
        vwire metal2 [col $name $last_odd] $ys $y_bvss
        via1 [col $name $last_odd] $y_bvss
    }
}

# channel tracks, VBN and VBP out to their trunks
foreach net $tracks {
    set x1 [expr {$xb + 0.3}]
    if {$net eq "VBP"} { set x1 $x_vbp }
    if {$net eq "VBN"} { set x1 $x_vbn }
    set x2 [expr {$x_rf - 0.8}]
    if {$net eq "DEG"} { set x2 $x_deg }
    if {$net eq "VBN"} { set x2 $x_rf }
    hwire metal1 $track($net) $x1 $x2
}
foreach {x ytop net} [list $x_deg $rc_top DEG $x_rf $rf_bottom VBN] {
    via1 $x $ytop
    vwire metal2 $x $ytop $track($net)
    via1 $x $track($net)
}
vwire metal1 $x_rf $rf_top $y_rail

# 20 um MIMs: CDP (VREG over VBP) above CDN (VBN over VSS)
set side $mim(CD)
set x_cd [expr {$xb + 1.8 + [mim_width $side] / 2.0}]
set y_cdp [expr {$y_rail - 0.4 - [mim_height $side] / 2.0}]
set y_cdn [expr {$y_cdp - [mim_height $side] - 1.8}]
mim CDP $side $x_cd $y_cdp
mim CDN $side $x_cd $y_cdn
set cd_left [expr {$xb + 1.8}]
# bottom plate out to its trunk on metal3, top plate on metal4
foreach {y x_plate x_top} [list $y_cdp $x_vbp $x_vreg $y_cdn $x_vss $x_vbn] {
    set y_plate [expr {$y - 1.5}]
    set y_plate_top [expr {$y + 1.5}]
    hwire metal3 $y_plate $x_plate [expr {$cd_left + 0.5}] 0.5
    via2 $x_plate $y_plate
    hwire metal4 $y_plate_top $x_top [expr {$cd_left + 1.5}] 0.6
    via3 $x_top $y_plate_top
    via2 $x_top $y_plate_top
}

# RAILS, TAPS AND WELLS
set x_end [expr {3 * $width}]
tap_rail n $y_rail 0 [expr {$p_right + 0.2}]
hwire metal1 $y_rail 0 $right_edge 0.5
hwire metal1 $y_vbp 0 $x_vbp 0.83
hwire metal1 $y_vbn 0 $x_vbn 0.23
tap_rail p $y_vss 0 [expr {$x_vss + 0.3}]
foreach lines $row_lines {
    lassign $lines y_top y_vb y_vr
    tap_rail p $y_top 0 [expr {$x_vss + 0.3}]
    hwire metal1 $y_vb 0.3 $x_vbn
    tap_rail n $y_vr 0 [expr {$x_end - 0.3}]
    hwire metal1 $y_vr $x_end $x_vreg 0.5
}
tap_rail p $y_bottom 0 $right_edge
tap_rail p $y_bvss [expr {$xb + 0.2}] [expr {$p_right + 0.3}]
hwire metal1 $y_bvss $x_vss [expr {$xb + 0.2}] 0.5
rect nwell -0.2 [expr {$y_well}] [expr {$p_right + 0.6}] [expr {$y_rail + 0.6}]
rect nwell [expr {$xb + 0.3}] [expr {$y_low - 0.45}] [expr {$p_right + 0.6}] $y_well

vwire metal2 $x_vbp $y_vbp $track(VBP)
via1 $x_vbp $y_vbp
via1 $x_vbp $track(VBP)
vwire metal2 $x_vbn [expr {max($track(VBN), $y_vbn)}] [lindex $row_lines end 1]
foreach y [concat $track(VBN) $y_vbn [lmap l $row_lines {lindex $l 1}]] { via1 $x_vbn $y }
vwire metal2 $x_vss [expr {max($y_vss, $y_bvss)}] $y_bottom
foreach y [concat $y_vss $y_bvss $y_bottom [lmap l $row_lines {lindex $l 0}]] { via1 $x_vss $y }
vwire metal2 $x_vreg $y_rail [lindex $row_lines end 2]
foreach y [concat $y_rail [lmap l $row_lines {lindex $l 2}]] { via1 $x_vreg $y }

# PORTS
set index 0
foreach {name layer x y} [list \
        VREG metal1 [expr {$right_edge - 0.3}] [expr {$y_rail + 0.2}] \
        VSS metal1 [expr {$right_edge - 0.3}] [expr {$y_bottom - 0.2}] \
        VCTRL metal1 $vctrl_x $vctrl_y \
        IB metal1 [expr {$x_rf - 1.0}] $track(IB) \
        B5 metal1 0.3 $bit_y(5) \
        B4 metal1 0.3 $bit_y(4) \
        B3 metal1 0.3 $bit_y(3) \
        B2 metal1 0.3 $bit_y(2) \
        B1 metal1 0.3 $bit_y(1) \
        B0 metal1 0.3 $bit_y(0) \
        OSC metal4 [expr {($x_ret_a + $x_ret_c) / 2.0}] $y_vbp] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}
# bias lines named in the extraction, for the benches' probes
foreach net {VBN VBP} {
    box values [expr {$xb + 0.3}]um $track($net)um [expr {$xb + 0.3}]um $track($net)um
    label $net c metal1
}
foreach name {VREG VSS} {
    port $name class inout
    port $name use [expr {$name eq "VREG" ? "power" : "ground"}]
}

# OUTPUT
box values 0 0 0 0
file mkdir build/layout
cd build/layout
save sq_vco
writeall force sq_vco {*}[cellname list children sq_vco]
gds write sq_vco.gds
quit -noprompt

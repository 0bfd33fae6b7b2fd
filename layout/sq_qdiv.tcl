drc off
load sq_qdiv

# GRID (um)
set vss_top  0.6          ;# VSS rail and substrate tap
set n_top    5.7          ;# NMOS diffusions hang from here
set p_bottom 11.1         ;# PMOS diffusions stand on here
set vdd_bot  19.4         ;# VDD rail and well tap
set height   20.1
set spine    15.0         ;# centre line, x1 spans 0 to the spine
set gap      0.34         ;# diffusion to diffusion between groups

proc track {k} { return [expr {6.2 + 0.4 * $k}] }   ;# channel tracks, bottom up

# PAINTING
# u is the distance from the outer edge of the current flip-flop, so that x2 reuses
# every coordinate of x1 mirrored about the spine.
set side 1
proc xat {u} {
    global side spine
    if {$side == 1} { return $u }
    return [expr {2.0 * $spine - $u}]
}
proc rect {type u1 y1 u2 y2} {
    set x1 [xat $u1]
    set x2 [xat $u2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}
proc square {type u y half} {
    rect $type [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

# metal1 landing with a via to metal2, stacked on an mcon
proc drop {u y} {
    square mcon $u $y 0.085
    rect metal1 [expr {$u - 0.13}] [expr {$y - 0.16}] [expr {$u + 0.13}] [expr {$y + 0.16}]
    square via1 $u $y 0.13
}
proc via_at {u y} {
    square via1 $u $y 0.13
}
proc vertical {u y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect metal2 [expr {$u - 0.13}] [expr {$y1 - 0.16}] [expr {$u + 0.13}] [expr {$y2 + 0.16}]
}

# gate contact in the channel, landing on the metal1 track at y
proc gate_contact {u y} {
    rect poly [expr {$u - 0.135}] [expr {$y - 0.165}] [expr {$u + 0.135}] [expr {$y + 0.165}]
    square pc $u $y 0.085
    rect li [expr {$u - 0.085}] [expr {$y - 0.165}] [expr {$u + 0.085}] [expr {$y + 0.165}]
    square mcon $u $y 0.085
}

# NETS
# Every net runs on a metal1 track in the channel between the PMOS and NMOS rows, and
# reaches its drains on metal2 at each drain's own x, so no two nets share a vertical.
# dx1 and dx2 only join their own two drains and need no track.
array set track_of {
    dm 0  m1 0  m3 0  m2 1  s2 1  m2c 3  s1 5  RSTB 11
    I 7  IB 8  Q 9  QB 10
}
set supplies {VDD VSS -}

# GROUPS
# name, gates, PMOS width, NMOS width (each finger), PMOS and NMOS nets at each
# source/drain from the outer edge, and each gate: a net with its track, or the PMOS
# and NMOS halves of a split gate. "top" and "bottom" tie a gate to the rail beside it.
# Schematic devices: dxinv M25 to M28, dxtg M23 M24, master M1 M2, nand1 M3 to M6,
# nand2 M7 to M10, slave1 M11 M12, nand3 M19 to M22, slave2 M13 M14, invt M15 M16,
# invc M17 M18. The dummy pair at the outer end is shorted and has no schematic device.
set groups {
    {dummy  1 6 3   {VDD VDD}      {VSS VSS}      {{VDD top VSS bottom}}}
    {dxinv  2 6 3   {dx1 VDD dx2}  {dx1 VSS dx2}  {{dm 0} {dm 0}}}
    {dxtg   1 2 1   {DX dm}        {DX dm}        {{CK 6 CKB 4}}}
    {master 1 2 1   {D m1}         {D m1}         {{CK 6 CKB 4}}}
    {nand1  2 6 3   {m2 VDD m2}    {m2 - VSS}     {{m1 0} {RSTB 11}}}
    {nand2  2 6 3   {m2c VDD m2c}  {m2c - VSS}    {{m1 0} {RSTB 11}}}
    {slave1 1 8 3   {m2 s1}        {m2 s1}        {{CKB 4 CK 2}}}
    {nand3  2 6 3   {m3 VDD m3}    {m3 - VSS}     {{m2c 3} {VDD top}}}
    {slave2 1 8 3   {m3 s2}        {m3 s2}        {{CKB 4 CK 2}}}
    {invt   2 8 4.5 {VDD QT VDD}   {VSS QT VSS}   {{s1 5} {s1 5}}}
    {invc   2 8 4.5 {VDD QC VDD}   {VSS QC VSS}   {{s2 1} {s2 1}}}
}

# FLIP-FLOP
# ports of each flip-flop: QT, QC, D, DX
set port_names(1) {QT I QC IB D QB DX Q}
set port_names(2) {QT Q QC QB D I DX IB}

proc flop {which} {
    global side groups track_of supplies port_names n_top p_bottom vss_top vdd_bot gap ends
    set side $which
    array set rename $port_names($which)
    array unset span
    set u0 0.4

    foreach group $groups {
        lassign $group name gates wp wn pnets nnets gatelist
        set width [expr {0.29 + 0.44 * $gates}]
        set ptop [expr {$p_bottom + $wp}]
        set nbot [expr {$n_top - $wn}]

        # diffusion
        rect pdiff $u0 $p_bottom [expr {$u0 + $width}] $ptop
        rect ndiff $u0 $nbot [expr {$u0 + $width}] $n_top

        # gates
        for {set g 0} {$g < $gates} {incr g} {
            set left [expr {$u0 + 0.29 + 0.44 * $g}]
            set right [expr {$left + 0.15}]
            set centre [expr {$left + 0.075}]
            set spec [lindex $gatelist $g]
            if {[llength $spec] == 2} {
                lassign $spec net k
                if {$k eq "top"} {
                    rect poly $left [expr {$nbot - 0.13}] $right [expr {$ptop + 0.5}]
                } else {
                    rect poly $left [expr {$nbot - 0.13}] $right [expr {$ptop + 0.13}]
                }
                set shared($g) [list $net $k $centre]
            } else {
                lassign $spec pnet pk nnet nk
                if {$pk eq "top"} {
                    rect poly $left [expr {$p_bottom - 0.13}] $right [expr {$ptop + 0.5}]
                } else {
                    rect poly $left [expr {[track $pk] - 0.165}] $right [expr {$ptop + 0.13}]
                    gate_contact $centre [track $pk]
                    lappend span($pnet,$pk) $centre
                }
                if {$nk eq "bottom"} {
                    rect poly $left [expr {$nbot - 0.5}] $right [expr {$n_top + 0.13}]
                } else {
                    rect poly $left [expr {$nbot - 0.13}] $right [expr {[track $nk] + 0.165}]
                    gate_contact $centre [track $nk]
                    lappend span($nnet,$nk) $centre
                }
                if {$pk eq "top"} { set shared($g) [list $pnet top $centre] }
                if {$nk eq "bottom"} { set tied_low $centre }
            }
        }

        # Two gates of one net share a poly bar in the channel, contacted between them,
        # because two contacts 0.44 um apart break the poly spacing.
        if {$gates == 2 && [info exists shared(0)] && [info exists shared(1)]
                && [lindex $shared(0) 0] eq [lindex $shared(1) 0]} {
            lassign $shared(0) net k
            set y [track $k]
            rect poly [expr {$u0 + 0.29}] [expr {$y - 0.165}] [expr {$u0 + 0.88}] [expr {$y + 0.165}]
            set middle [expr {$u0 + 0.585}]
            gate_contact $middle $y
            lappend span($net,$k) $middle
        } else {
            foreach g [array names shared] {
                lassign $shared($g) net k centre
                if {$k eq "top"} { continue }
                gate_contact $centre [track $k]
                lappend span($net,$k) $centre
            }
        }

        # gates tied to a rail, contacted past the diffusion end and strapped to the
        # supply strip on their left
        foreach g [array names shared] {
            lassign $shared($g) net k centre
            if {$k ne "top"} { continue }
            set y [expr {$ptop + 0.335}]
            rect poly [expr {$centre - 0.135}] [expr {$y - 0.165}] [expr {$centre + 0.135}] [expr {$y + 0.165}]
            square pc $centre $y 0.085
            set strap_right [expr {[lindex $pnets [expr {$g + 1}]] eq "VDD" ? $centre + 0.3 : $centre + 0.165}]
            rect li [expr {$centre - 0.3}] [expr {$y - 0.085}] $strap_right [expr {$y + 0.085}]
        }
        if {[info exists tied_low]} {
            set y [expr {$nbot - 0.335}]
            rect poly [expr {$tied_low - 0.135}] [expr {$y - 0.165}] [expr {$tied_low + 0.135}] [expr {$y + 0.165}]
            square pc $tied_low $y 0.085
            rect li [expr {$tied_low - 0.3}] [expr {$y - 0.085}] [expr {$tied_low + 0.3}] [expr {$y + 0.085}]
            unset tied_low
        }
        array unset shared

        # sources and drains
        for {set s 0} {$s <= $gates} {incr s} {
            set u [expr {$u0 + 0.145 + 0.44 * $s}]
            set pnet [lindex $pnets $s]
            set nnet [lindex $nnets $s]
            if {[info exists rename($pnet)]} { set pnet $rename($pnet) }
            if {[info exists rename($nnet)]} { set nnet $rename($nnet) }

            rect pdc [expr {$u - 0.085}] [expr {$p_bottom + 0.06}] [expr {$u + 0.085}] [expr {$ptop - 0.06}]
            set top [expr {$pnet eq "VDD" ? $vdd_bot + 0.44 : $ptop + 0.02}]
            rect li [expr {$u - 0.085}] [expr {$p_bottom - 0.02}] [expr {$u + 0.085}] $top
            if {$nnet ne "-"} {
                rect ndc [expr {$u - 0.085}] [expr {$nbot + 0.06}] [expr {$u + 0.085}] [expr {$n_top - 0.06}]
                set bottom [expr {$nnet eq "VSS" ? $vss_top - 0.47 : $nbot - 0.02}]
                rect li [expr {$u - 0.085}] $bottom [expr {$u + 0.085}] [expr {$n_top + 0.02}]
            }

            # metal2 from each drain to the channel, with a via on the net's track
            set ys {}
            if {[lsearch $supplies $pnet] < 0} {
                set y [expr {$p_bottom + 0.25}]
                drop $u $y
                lappend ys $y
            }
            if {[lsearch $supplies $nnet] < 0} {
                set y [expr {$n_top - 0.25}]
                drop $u $y
                lappend ys $y
            }
            set net [expr {[lsearch $supplies $pnet] < 0 ? $pnet : $nnet}]
            if {[llength $ys] == 0} { continue }
            if {[info exists track_of($net)]} {
                set k $track_of($net)
                via_at $u [track $k]
                lappend ys [track $k]
                lappend span($net,$k) $u
            }
            set ys [lsort -real $ys]
            vertical $u [lindex $ys 0] [lindex $ys end]
        }

        set ends($which,$name) $u0
        set u0 [expr {$u0 + $width + $gap}]
    }

    # TRACKS LOCAL TO THE FLIP-FLOP
    foreach key [array names span] {
        lassign [split $key ,] net k
        if {[lsearch {CK CKB RSTB I IB Q QB} $net] >= 0} { continue }
        set us [lsort -real $span($key)]
        set y [track $k]
        rect metal1 [expr {[lindex $us 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $us end] + 0.16}] [expr {$y + 0.13}]
    }
}

flop 1
flop 2
set side 1

# SHARED TRACKS
# Clocks and reset run to the spine and across it. Every output runs the full width
# between the two dummy inputs, so the four phases carry equal wire whichever input
# they drive.
set clock_start [expr {$ends(1,dxtg) + 0.365 - 0.16}]
set slave_start [expr {$ends(1,slave1) + 0.365 - 0.16}]
set reset_start [expr {$ends(1,nand1) + 0.805 - 0.16}]
set output_start [expr {$ends(1,dxtg) + 0.145 - 0.16}]
set far [expr {2.0 * $spine}]
foreach {start k} [list $clock_start 6 $clock_start 4 $slave_start 2 $reset_start 11 \
        $output_start 7 $output_start 8 $output_start 9 $output_start 10] {
    set y [track $k]
    rect metal1 $start [expr {$y - 0.13}] [expr {$far - $start}] [expr {$y + 0.13}]
}

# CLOCK SPINE
# CK enters from below and CKB from above, both on the centre line. The two CK tracks
# are strapped beside the last inverter of each flip-flop, one strap the mirror of the other.
set strap [expr {$ends(1,invc) + 1.025}]
foreach u [list $strap [expr {$far - $strap}]] {
    via_at $u [track 2]
    via_at $u [track 6]
    vertical $u [track 2] [track 6]
}
via_at $spine [track 2]
rect metal2 [expr {$spine - 0.13}] 0 [expr {$spine + 0.13}] [expr {[track 2] + 0.16}]
via_at $spine [track 4]
rect metal2 [expr {$spine - 0.13}] [expr {[track 4] - 0.16}] [expr {$spine + 0.13}] $height

# RAILS AND TAPS
# VSS is the only net on the substrate.
set edge 0.2
rect psd $edge 0.13 [expr {$far - $edge}] 0.47
rect psc [expr {$edge + 0.12}] 0.215 [expr {$far - $edge - 0.12}] 0.385
rect li $edge 0.13 [expr {$far - $edge}] 0.47
rect mcon [expr {$edge + 0.12}] 0.215 [expr {$far - $edge - 0.12}] 0.385
rect metal1 0 0 $far $vss_top

rect nwell 0 [expr {$p_bottom - 0.2}] $far $height
rect nsd $edge [expr {$vdd_bot + 0.1}] [expr {$far - $edge}] [expr {$vdd_bot + 0.44}]
rect nsc [expr {$edge + 0.12}] [expr {$vdd_bot + 0.185}] [expr {$far - $edge - 0.12}] [expr {$vdd_bot + 0.355}]
rect li $edge [expr {$vdd_bot + 0.1}] [expr {$far - $edge}] [expr {$vdd_bot + 0.44}]
rect mcon [expr {$edge + 0.12}] [expr {$vdd_bot + 0.185}] [expr {$far - $edge - 0.12}] [expr {$vdd_bot + 0.355}]
rect metal1 0 $vdd_bot $far [expr {$vdd_bot + 0.54}]

# PORTS
# A label over an mcon is moved onto the contact, so the rail labels sit at the rail edge.
set left_label [expr {$output_start + 0.3}]
set index 0
foreach {name layer u y} [list \
        VDD metal1 1.0 [expr {$vdd_bot + 0.05}] \
        VSS metal1 1.0 0.05 \
        CK metal2 $spine 0.3 \
        CKB metal2 $spine [expr {$height - 0.3}] \
        RSTB metal1 [expr {$spine + 0.6}] [track 11] \
        I metal1 $left_label [track 7] \
        Q metal1 $left_label [track 9] \
        IB metal1 $left_label [track 8] \
        QB metal1 $left_label [track 10]] {
    set x [xat $u]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}
foreach name {VDD VSS} {
    port $name class inout
    port $name use [expr {$name eq "VDD" ? "power" : "ground"}]
}

# OUTPUT
box values 0 0 0 0
file mkdir build/layout
cd build/layout
save sq_qdiv
gds write sq_qdiv.gds
quit -noprompt

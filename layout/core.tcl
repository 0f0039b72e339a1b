# core.tcl: draws `core` (cells/core.sp) from the IHP SG13G2 kit's Magic device generators, writes
# build/gds/core.gds and the route parasitics cells/core_routes.sp.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# (make layout). Run from the project's root.
#
# Plan: devices stand in rows, fingers vertical. Above and below each row runs a channel of Metal3
# tracks, one a net; each device terminal drops a Metal2 stub to its net's track (gates, resistor tops
# and capacitor top plates up, sources, drains, bulks, resistor bottoms and bottom plates down). A net
# that spans channels gets a Metal4 spine on the left, tied to its tracks by Via3. DA, DB, GA, GB are
# wide: each bank's capacitor units on one of them share a TopMetal1 strap a row, the straps of a net
# are joined by a TopMetal2 bar at the arrays' centre, and that bar carries the port (the transformer
# terminal). Sizes and counts are in the table below; a resize is an edit of that table.

# ---------------------------------------------------------------- sizes (um) and counts
# gm pair (cells/gm_pair.sp): 20 fingers of 10u x 0.6u a side, drawn as units of 2 fingers (drain in
# the middle, source T outside), ABBA...ABBA with a dummy at each end
set S(gm_w) 10;   set S(gm_l) 0.6;  set S(gm_units) 10;  set S(gm_nf) 2
# tail (cells/core_tail in cells/core.sp)
set S(md_w) 4;    set S(md_l) 1
set S(mt_w) 9.5;  set S(mt_l) 1;    set S(mt_units) 8;   set S(mt_nf) 14   ;# 112 fingers, 1064u
set S(me_w) 10;   set S(me_l) 0.13; set S(me_units) 4;   set S(me_nf) 8    ;# 32 fingers, 320u
set S(cf_w) 28.75; set S(cf_n) 16;  set S(cf_row) 8      ;# XCF, 115u x 115u as 16 units
set S(cn_w) 18;   set S(cn_n) 4                           ;# XCN, 36u x 36u as 4 units
set S(cc_w) 21.9
set S(rn_l) 19;   set S(rf_l) 57
# primary bank (cells/bank_pri.sp): units a bit, switch, capacitors, resistors
set S(bp_bits) {band 6 c3 8 c2 4 c1 2 c0 1}
set S(bp_cw) 10.5;  set S(bp_fix) 10.6; set S(bp_vm) 18.3; set S(bp_row) 8
set S(bp_sw_w) 7.5; set S(bp_sw_nf) 8;  set S(bp_sw_l) 0.13           ;# 60u in 8 fingers
set S(bp_rg_l) 19.2; set S(bp_rx_l) 96; set S(bp_rvm_l) 77
# secondary bank (cells/bank_sec.sp): units a bit on each side
set S(bs_bits) {f3 8 f2 4 f1 2 f0 1}
set S(bs_ca) 2.9; set S(bs_cb) 3.27; set S(bs_vm) 10
set S(bs_sw_w) 4; set S(bs_sw_nf) 2;  set S(bs_sw_l) 0.13             ;# 8u in 2 fingers
set S(bs_rn_l) 96; set S(bs_rvm_l) 77
# routing
set S(pitch) 0.9;  set S(trk_w) 0.38; set S(stub_w) 0.2; set S(via) 0.28; set S(pad) 0.38
set S(spine_pitch) 1.2; set S(spine_w) 0.5; set S(gap) 1.2; set S(row_gap) 1.5
set S(strap_max) 28; set S(bar_w) 12
# route parasitics: sheet resistance (ohm/sq) and thickness (um) of TopMetal1 and TopMetal2 (process
# specification, metallisation), and of Metal3, Metal4
set S(rs_m6) 0.021; set S(t_m6) 2.0; set S(rs_m7) 0.0145; set S(t_m7) 3.0
set S(rs_m3) 0.088; set S(rs_m4) 0.088; set S(t_m3) 0.49

set PORTS {VDD VSS IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T}
set WIDE {DA DB GA GB}

# ---------------------------------------------------------------- the rows
# a device: {instance generator {parameters} {terminal net ...}}; MOS terminals D (even strips), S (odd
# strips), G, B (PMOS n-well); resistors R1 (top) R2 (bottom); capacitors C1 (top plate) C2 (bottom)
proc nmos {inst w l nf d g s {hv 0}} {
    set gen [expr {$hv ? "sg13_hv_nmos" : "sg13_lv_nmos"}]
    list $inst $gen [list w $w l $l nf $nf] [list D $d S $s G $g]
}
proc pmos {inst w l nf d g s b} {
    list $inst sg13_lv_pmos [list w $w l $l nf $nf] [list D $d S $s G $g B $b]
}
proc res {inst l a b} { list $inst rppd [list w 0.5 l $l] [list R1 $a R2 $b] }
proc cap {inst w top bot} { list $inst cap_cmim [list w $w l $w] [list C1 $top C2 $bot] }
proc tap {inst} { list $inst tap {} {T VSS} }

set ROWS {}
proc row {name devs {strap ""}} { lappend ::ROWS [list $name $devs $strap] }

# gm pair: ABBA units, dummies (every terminal on VSS, which LVS drops) at both ends
set d [list [tap tgm] [nmos gmdl $S(gm_w) $S(gm_l) $S(gm_nf) VSS VSS VSS 1]]
for {set i 0} {$i < $S(gm_units)} {incr i} {
    set pair [expr {$i % 2 ? {B A} : {A B}}]
    foreach s $pair {
        if {$s eq "A"} { lappend d [nmos gm1_$i $S(gm_w) $S(gm_l) $S(gm_nf) T GA DA 1]
        } else {         lappend d [nmos gm2_$i $S(gm_w) $S(gm_l) $S(gm_nf) T GB DB 1] }
    }
}
lappend d [nmos gmdr $S(gm_w) $S(gm_l) $S(gm_nf) VSS VSS VSS 1]
row gm $d

# tail mirror: the diode in the middle of the tail units, a dummy at each end; the EN switch units
set d [list [tap tt] [nmos mtdl $S(mt_w) $S(mt_l) 2 VSS VSS VSS]]
for {set i 0} {$i < $S(mt_units)} {incr i} {
    if {$i == $S(mt_units) / 2} { lappend d [nmos md $S(md_w) $S(md_l) 1 IBIAS IBIAS VSS] }
    lappend d [nmos mt$i $S(mt_w) $S(mt_l) $S(mt_nf) ND NG VSS]
}
lappend d [nmos mtdr $S(mt_w) $S(mt_l) 2 VSS VSS VSS]
row tail $d
set d [list [tap te]]
for {set i 0} {$i < $S(me_units)} {incr i} { lappend d [nmos me$i $S(me_w) $S(me_l) $S(me_nf) ND ENB2 T] }
lappend d [nmos i1n 2 0.13 1 ENB1 EN VSS] [nmos i2n 6 0.13 2 ENB2 ENB1 VSS]
lappend d [pmos i1p 4 0.13 1 ENB1 EN VDD VDD] [pmos i2p 6 0.13 4 ENB2 ENB1 VDD VDD]
lappend d [res rn $S(rn_l) IBIAS NB] [res rf $S(rf_l) IBIAS NG]
row en $d
set d {}
for {set i 0} {$i < $S(cn_n)} {incr i} { lappend d [cap cn$i $S(cn_w) NB VSS] }
lappend d [cap cc $S(cc_w) NG ENB1]
row tailc $d
for {set r 0} {$r < $S(cf_n) / $S(cf_row)} {incr r} {
    set d {}
    for {set i 0} {$i < $S(cf_row)} {incr i} { lappend d [cap cf${r}_$i $S(cf_w) NG VSS] }
    row cf$r $d
}

# primary bank: unit capacitors on DA and on DB in rows under TopMetal1 straps, the fixed capacitor
# with the DA units; switches and resistors a unit; the bit drivers
set units {}
foreach {b n} $S(bp_bits) { for {set i 0} {$i < $n} {incr i} { lappend units [list $b $i] } }
foreach side {a b} net {DA DB} {
    set d {}
    if {$side eq "a"} { lappend d [cap cfix $S(bp_fix) DA DB] }
    foreach u $units {
        lassign $u b i
        lappend d [cap c${side}_${b}$i $S(bp_cw) $net x${side}_$b]
        if {[llength $d] == $S(bp_row)} { row bp_c$side[llength $::ROWS] $d $net; set d {} }
    }
    if {[llength $d]} { row bp_c$side[llength $::ROWS] $d $net }
}
set d [list [tap tbs] [nmos bpdl $S(bp_sw_w) $S(bp_sw_l) 2 VSS VSS VSS]]
foreach u $units {
    lassign $u b i
    lappend d [nmos sw_${b}$i $S(bp_sw_w) $S(bp_sw_l) $S(bp_sw_nf) xa_$b gi_$b xb_$b]
}
lappend d [nmos bpdr $S(bp_sw_w) $S(bp_sw_l) 2 VSS VSS VSS]
row bp_sw $d
set d {}
foreach u $units {
    lassign $u b i
    lappend d [res rg_${b}$i $S(bp_rg_l) g_$b gi_$b]
}
row bp_rg $d
set d [list [res rvm1 $S(bp_rvm_l) VDD VMP] [res rvm2 $S(bp_rvm_l) VMP VSS]]
foreach u $units {
    lassign $u b i
    lappend d [res ra_${b}$i $S(bp_rx_l) bx_$b xa_$b] [res rb_${b}$i $S(bp_rx_l) bx_$b xb_$b]
}
row bp_rx $d
set d [list [tap tbd] [cap cvmp $S(bp_vm) VMP VSS]]
foreach {b n} $S(bp_bits) {
    set in [string toupper $b]
    lappend d [pmos p1_$b 2 0.13 1 g_$b $in VDD VDD] [nmos n1_$b 1 0.13 1 g_$b $in VSS] \
              [pmos p2_$b 2 0.13 1 bx_$b g_$b VMP VMP] [nmos n2_$b 1 0.13 1 bx_$b g_$b VSS]
}
row bp_drv $d

# secondary bank: GA and GB units in rows under TopMetal1 straps, the lower capacitors, switches,
# resistors and drivers
foreach side {a b} net {GA GB} {
    set d {}
    foreach {b n} $S(bs_bits) {
        for {set i 0} {$i < $n} {incr i} { lappend d [cap ca_${b}${side}$i $S(bs_ca) $net n_$b$side] }
    }
    row bs_ca$side $d $net
}
foreach side {a b} {
    set d {}
    foreach {b n} $S(bs_bits) {
        for {set i 0} {$i < $n} {incr i} { lappend d [cap cb_${b}${side}$i $S(bs_cb) n_$b$side VSS] }
    }
    row bs_cb$side $d
}
set d [list [tap tss] [nmos bsdl $S(bs_sw_w) $S(bs_sw_l) 2 VSS VSS VSS]]
foreach side {a b} {
    foreach {b n} $S(bs_bits) {
        for {set i 0} {$i < $n} {incr i} {
            lappend d [nmos sn_${b}${side}$i $S(bs_sw_w) $S(bs_sw_l) $S(bs_sw_nf) n_$b$side g_$b VSS]
        }
    }
}
lappend d [nmos bsdr $S(bs_sw_w) $S(bs_sw_l) 2 VSS VSS VSS]
row bs_sw $d
set d [list [res svm1 $S(bs_rvm_l) VDD VMS] [res svm2 $S(bs_rvm_l) VMS VSS]]
foreach side {a b} {
    foreach {b n} $S(bs_bits) {
        for {set i 0} {$i < $n} {incr i} { lappend d [res rn_${b}${side}$i $S(bs_rn_l) bn_$b n_$b$side] }
    }
}
row bs_rn $d
set d [list [tap tsd] [cap cvms $S(bs_vm) VMS VSS]]
foreach {b n} $S(bs_bits) {
    set in [string toupper $b]
    lappend d [pmos p1_$b 2 0.13 1 g_$b $in VDD VDD] [nmos n1_$b 2 0.13 1 g_$b $in VSS] \
              [pmos p2_$b 2 0.13 1 bn_$b g_$b VMS VMS] [nmos n2_$b 1 0.13 1 bn_$b g_$b VSS]
}
row bs_drv $d

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc sq {layer x y a} { set h [expr {$a / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# via of Metal(n) to Metal(n+1) at x y with pads
proc via {n x y} {
    global S
    sq metal$n $x $y $S(pad); sq metal[expr {$n+1}] $x $y $S(pad); sq via$n $x $y $S(via)
}
# Metal5 down to Metal2 at x y
proc stack52 {x y} { foreach n {4 3 2} { via $n $x $y } }
# TopMetal1 down to Metal5 (TopVia1)
proc via5 {x y} { sq metal6 $x $y 1.64; sq metal5 $x $y 0.82; sq via5 $x $y 0.62 }

# generate a device at x y (lower left); return its size and terminals {name x y} in the layout
proc gen {inst gen par x y} {
    set p [dict merge {m 1} $par]
    if {[string match *mos $gen]} {
        dict set p guard 1; dict set p botc 0; dict set p conn_gates 1; dict set p viagate 100
    }
    if {$gen eq "rppd"} { dict set p bar 0; dict set p guard 0 }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $inst {*}$p
    select cell $inst
    lassign [box values] ix1 iy1 ix2 iy2
    set child [instance list celldef $inst]
    return [list $child $ix1 $iy1 $ix2 $iy2]
}
proc labelpos {cell name} {
    global TOP
    load $cell
    select top cell
    lassign [box values] cx1 cy1
    if {[catch {findlabel $name}]} { load $TOP; return {} }
    lassign [box values] lx1 ly1 lx2 ly2
    load $TOP
    return [list [expr {($lx1+$lx2)/2.0 - $cx1}] [expr {($ly1+$ly2)/2.0 - $cy1}]]
}

# ---------------------------------------------------------------- place the rows
set TOP core
load $TOP
box 0 0 0 0
set ::TERMS {}        ;# {net x y dir row}
set ::CAPS {}         ;# {net x1 y1 x2 y2 row} of strapped capacitor plates
set ::EXTB {}

# spine area on the left: its width is fixed after counting nets, so count first
proc netsof {devs} { set n {}; foreach dv $devs { foreach {t net} [lindex $dv 3] { lappend n $net } }; return $n }
set allnets {}
foreach r $ROWS { lappend allnets {*}[netsof [lindex $r 1]] }
set allnets [lsort -unique $allnets]
set ::SPX {}
set k 0
foreach n $allnets { dict set ::SPX $n [expr {$S(spine_pitch) * ($k + 0.5)}]; incr k }
set X0 [expr {$S(spine_pitch) * $k + 3.0}]

set y 0.0
set ::ROWINFO {}
foreach r $ROWS {
    lassign $r rname devs strap
    # channel above: nets of up terminals; below: down terminals (known from the terminal kinds)
    set up {}; set dn {}
    foreach dv $devs {
        lassign $dv inst gen par tm
        foreach {t net} $tm {
            if {$net in $WIDE && ($t eq "C1")} continue
            if {$t in {G R1 C1}} { lappend up $net } else { lappend dn $net }
        }
    }
    set up [lsort -unique $up]; set dn [lsort -unique $dn]
    set hA [expr {[llength $up] * $S(pitch) + 1.0}]
    set ytop [expr {$y - $hA}]
    # place each device with its top at ytop
    set x $X0
    set terms {}
    set ybot $ytop
    foreach dv $devs {
        lassign $dv inst gen par tm
        if {$gen eq "tap"} {
            set cx [expr {$x + 0.5}]; set cy [expr {$ytop - 0.5}]
            sq psubdiff $cx $cy 0.8; sq psubdiffcont $cx $cy 0.36
            sq metal1 $cx $cy 0.5; sq via1 $cx $cy 0.28; sq metal2 $cx $cy 0.38
            lappend terms [list VSS $cx $cy down]
            set x [expr {$x + 1.0 + $S(gap)}]
            set ybot [expr {min($ybot, $ytop - 1.0)}]
            continue
        }
        if {$gen eq "cap_cmim"} {
            # bottom-plate tab on the left, top-plate via stack on the right (unless strapped)
            set w [dict get $par w]
            set lead 2.2
            lassign [gen $inst $gen $par [expr {$x + $lead}] 0] child ix1 iy1 ix2 iy2
            set h [expr {$iy2 - $iy1}]; set wd [expr {$ix2 - $ix1}]
            select cell $inst; move to [format %.3fum [expr {$x + $lead}]] [format %.3fum [expr {$ytop - $h}]]
            set px1 [expr {$x + $lead}]; set px2 [expr {$px1 + $wd}]
            set py1 [expr {$ytop - $h}]; set py2 $ytop; set pcy [expr {($py1 + $py2) / 2.0}]
            rect metal5 [expr {$x + 0.3}] [expr {$pcy - 0.6}] $px1 [expr {$pcy + 0.6}]
            stack52 [expr {$x + 0.7}] $pcy
            lappend terms [list [dict get $tm C2] [expr {$x + 0.7}] $pcy down]
            set top [dict get $tm C1]
            if {$top in $WIDE} {
                lappend ::CAPS [list $top $px1 $py1 $px2 $py2 $rname]
                set x [expr {$px2 + $S(gap)}]
            } else {
                set sx [expr {$px2 + 1.6}]
                rect metal6 [expr {($px1 + $px2) / 2.0}] [expr {$pcy - 0.82}] $sx [expr {$pcy + 0.82}]
                via5 $sx $pcy; stack52 $sx $pcy
                lappend terms [list $top $sx $pcy up]
                set x [expr {$sx + 0.82 + 2.0}]
            }
            set ybot [expr {min($ybot, $py1)}]
            continue
        }
        lassign [gen $inst $gen $par $x 0] child ix1 iy1 ix2 iy2
        set h [expr {$iy2 - $iy1}]; set wd [expr {$ix2 - $ix1}]
        select cell $inst; move to [format %.3fum $x] [format %.3fum [expr {$ytop - $h}]]
        set ox $x; set oy [expr {$ytop - $h}]
        if {$gen eq "rppd"} {
            # EXTBlock (111/0) over the body, as the kit's pSD: Magic leaves it out of the GDS
            set cx [expr {$ox + $wd / 2.0}]; set cy [expr {$oy + $h / 2.0}]
            set hl [expr {[dict get $par l] / 2.0 + 0.61}]
            lappend ::EXTB [list [expr {$cx - 0.43}] [expr {$cy - $hl}] [expr {$cx + 0.43}] [expr {$cy + $hl}]]
            foreach t {R1 R2} dir {up down} {
                lassign [labelpos $child $t] lx ly
                lappend terms [list [dict get $tm $t] [expr {$ox + $lx}] [expr {$oy + $ly}] $dir]
            }
        } else {
            set nf [dict get $par nf]
            set l0 [expr {$nf == 1 ? "D" : "D0"}]; set l1 [expr {$nf == 1 ? "S" : "S1"}]
            lassign [labelpos $child $l0] x0 sy
            lassign [labelpos $child $l1] x1
            set pitch [expr {$x1 - $x0}]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [dict get $tm [expr {$i % 2 ? "S" : "D"}]]
                lappend terms [list $net [expr {$ox + $x0 + $i * $pitch}] [expr {$oy + $sy}] down]
            }
            lassign [labelpos $child G] gx gy
            lappend terms [list [dict get $tm G] [expr {$ox + $gx}] [expr {$oy + $gy}] up]
            if {[dict exists $tm B]} {
                # n-well tie: a Via1 on the guard ring's left side, below the strips
                lassign [labelpos $child B] bx by
                set rx [expr {$ox + $x0 - 0.51}]; set ry [expr {$oy + $by + 0.5}]
                sq metal1 $rx $ry 0.36; sq via1 $rx $ry 0.28; sq metal2 $rx $ry 0.38
                lappend terms [list [dict get $tm B] $rx $ry down]
            }
        }
        set x [expr {$x + $wd + $S(gap) + ([string match *pmos $gen] ? 1.0 : 0) + ([string match *hv* $gen] ? 1.0 : 0)}]
        set ybot [expr {min($ybot, $oy)}]
    }
    set hB [expr {[llength $dn] * $S(pitch) + 1.0}]
    # tracks: up nets above the row, down nets below
    set k 0
    foreach n $up {
        dict set trk $rname up $n [expr {$ytop + 0.8 + $k * $S(pitch)}]; incr k
    }
    set k 0
    foreach n $dn {
        dict set trk $rname dn $n [expr {$ybot - 0.8 - $k * $S(pitch)}]; incr k
    }
    foreach t $terms { lappend ::TERMS [linsert $t end $rname] }
    lappend ::ROWINFO [list $rname $ytop $ybot $x]
    set y [expr {$ybot - $hB - $S(row_gap)}]
}

# ---------------------------------------------------------------- stubs, tracks and spines
set h [expr {$S(stub_w) / 2.0}]
set span {}      ;# net -> row -> dir -> {xmin xmax}
foreach t $::TERMS {
    lassign $t net x ty dir rname
    set ty2 [dict get $trk $rname [expr {$dir eq "up" ? "up" : "dn"}] $net]
    rect metal2 [expr {$x - $h}] [expr {min($ty, $ty2)}] [expr {$x + $h}] [expr {max($ty, $ty2)}]
    via 2 $x $ty2
    set key [list $net $rname $dir]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set span $key [list $x $x] }
}
# which nets need a spine: on more than one track, or a port
set ntr {}
dict for {key v} $span { dict lappend ntr [lindex $key 0] $key }
set spined {}
dict for {net keys} $ntr {
    if {[llength $keys] > 1 || $net in $PORTS} { lappend spined $net }
}
set ty_of {}
dict for {key v} $span {
    lassign $key net rname dir
    lassign $v a b
    set ty [dict get $trk $rname [expr {$dir eq "up" ? "up" : "dn"}] $net]
    if {$net in $spined} {
        set sx [dict get $::SPX $net]
        set a $sx
        via 3 $sx $ty
        dict lappend ty_of $net $ty
    }
    set hw [expr {$S(trk_w) / 2.0}]
    rect metal3 [expr {$a - 0.2}] [expr {$ty - $hw}] [expr {$b + 0.2}] [expr {$ty + $hw}]
}

# ---------------------------------------------------------------- straps and bars of DA DB GA GB
set ::ROUTES {}
foreach net $WIDE {
    set rows {}
    foreach c $::CAPS { if {[lindex $c 0] eq $net} { dict lappend rows [lindex $c 5] [lrange $c 1 4] } }
    set xs {}; set ylist {}
    dict for {rname plates} $rows {
        set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
        foreach p $plates {
            lassign $p a b c d
            set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
            set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
        }
        set cy [expr {($y1 + $y2) / 2.0}]
        set hw [expr {min($S(strap_max), max(4.0, $y2 - $y1 - 1.2)) / 2.0}]
        # the strap reaches left to the net's spine, where TopVia1 and Via4 join it to Metal4
        set sx [dict get $::SPX $net]
        rect metal6 [expr {$sx - 0.82}] [expr {$cy - $hw}] [expr {$x2 - 0.6}] [expr {$cy + $hw}]
        via5 $sx $cy; via 4 $sx $cy
        dict lappend ty_of $net $cy
        lappend xs $x1 $x2; lappend ylist [list $cy $hw $x1 $x2]
    }
    # TopMetal2 bar across the straps at the arrays' centre; TopVia2 on each strap; the port on it
    set xc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set ys {}
    foreach yl $ylist { lappend ys [lindex $yl 0] }
    set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
    set bw [expr {$S(bar_w) / 2.0}]
    rect metal7 [expr {$xc - $bw}] [expr {$ya - 1.5}] [expr {$xc + $bw}] [expr {$yb + 1.5}]
    foreach yl $ylist {
        lassign $yl cy hw
        rect via6 [expr {$xc - $bw + 0.5}] [expr {$cy - $hw + 0.5}] [expr {$xc + $bw - 0.5}] [expr {$cy + $hw - 0.5}]
    }
    set ym [expr {($ya + $yb) / 2.0}]
    dict set ::ROUTES $net [list xc $xc ya $ya yb $yb rows $ylist]
    dict set ::PORTXY $net [list $xc $ym metal7]
}

# spines
set hw [expr {$S(spine_w) / 2.0}]
foreach net $spined {
    set sx [dict get $::SPX $net]
    set ys [dict get $ty_of $net]
    set a [tcl::mathfunc::min {*}$ys]; set b [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$sx - $hw}] [expr {$a - 0.3}] [expr {$sx + $hw}] [expr {$b + 0.3}]
    if {$net in $PORTS && $net ni $WIDE} {
        set ym [expr {($a + $b) / 2.0}]
        dict set ::PORTXY $net [list $sx $ym metal4]
    }
}
# ports in the subcircuit's order
set i 1
foreach p $PORTS {
    if {![dict exists $::PORTXY $p]} { puts "core.tcl: port $p has no net in the layout"; continue }
    lassign [dict get $::PORTXY $p] px py layer
    box [format %.3fum [expr {$px - 0.1}]] [format %.3fum [expr {$py - 0.1}]] [format %.3fum [expr {$px + 0.1}]] [format %.3fum [expr {$py + 0.1}]]
    label $p c $layer
    port make $i
    port use [expr {$p eq "VDD" ? "power" : ($p eq "VSS" ? "ground" : "signal")}]
    incr i
}

# ---------------------------------------------------------------- route parasitics (PR5)
# Straight conductor (Grover): L = 2e-7 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] H, l, w, t in m.
# R = Rs l / w. Each net's route: the TopMetal2 bar from the port to its farthest strap, then that
# strap from the bar to its farthest unit (each part a straight conductor; no mutual term).
proc lstraight {l w t} {
    set l [expr {$l * 1e-6}]; set wt [expr {($w + $t) * 1e-6}]
    if {$l <= 0} { return 0.0 }
    return [expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.5 + $wt / (3.0 * $l))}]
}
set out [open cells/core_routes.sp w]
puts $out "* core_routes: route inductance and resistance of DA, DB, GA, GB between the transformer"
puts $out "* terminals and the drawn core. Generated by layout/core.tcl from the drawn geometry (make layout);"
puts $out "* do not edit. Each side: TopMetal2 bar from the port to its farthest TopMetal1 strap, then that"
puts $out "* strap from the bar to its farthest unit (straight-conductor inductance, sheet resistance)."
puts $out "* Pins: the tank side (DA_T DB_T GA_T GB_T), then the core side (DA DB GA GB)."
puts $out ".subckt core_routes DA_T DB_T GA_T GB_T DA DB GA GB"
foreach net $WIDE {
    set r [dict get $::ROUTES $net]
    set xc [dict get $r xc]; set ym [expr {([dict get $r ya] + [dict get $r yb]) / 2.0}]
    set lbar 0.0; set lstrap 0.0; set wstrap 1.0
    foreach yl [dict get $r rows] {
        lassign $yl cy hw x1 x2
        set lbar [expr {max($lbar, abs($cy - $ym))}]
        set ls [expr {max($xc - $x1, $x2 - $xc)}]
        if {$ls > $lstrap} { set lstrap $ls; set wstrap [expr {2.0 * $hw}] }
    }
    set L [expr {[lstraight $lbar $S(bar_w) $S(t_m7)] + [lstraight $lstrap $wstrap $S(t_m6)]}]
    set R [expr {$S(rs_m7) * $lbar / $S(bar_w) + $S(rs_m6) * $lstrap / $wstrap}]
    puts $out [format "* %s: bar %.1f um x %.1f um, strap %.1f um x %.1f um" $net $lbar $S(bar_w) $lstrap $wstrap]
    puts $out [format "L%s %s_T %s_M %.3fp" $net $net $net [expr {$L * 1e12}]]
    puts $out [format "R%s %s_M %s %.4f" $net $net $net $R]
    puts [format "core.tcl: route %s L = %.2f pH, R = %.4f ohm" $net [expr {$L * 1e12}] $R]
}
puts $out ".ends core_routes"
close $out

# ---------------------------------------------------------------- EXTBlock
# Magic writes rppd without EXTBlock (111/0): the rectangles go into a small GDS of their own, read back
# with 'gds readonly true' (which keeps layers that Magic has no type for) and placed in the top cell.
proc gds_rec {f type data} { puts -nonewline $f [binary format SS [expr {4 + [string length $data]}] $type]$data }
proc gds_str {s} { if {[string length $s] % 2} { append s "\0" }; return $s }
proc gds_rects {file name layer dt rects} {
    set f [open $file wb]
    set now [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    gds_rec $f 0x0002 [binary format S 600]
    gds_rec $f 0x0102 $now
    gds_rec $f 0x0206 [gds_str $name]
    # units: 1e-3 user unit and 1e-9 m a database unit (GDS eight-byte reals)
    gds_rec $f 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]
    gds_rec $f 0x0502 $now
    gds_rec $f 0x0606 [gds_str $name]
    foreach r $rects {
        lassign [lmap v $r {expr {5 * round($v * 200.0)}}] x1 y1 x2 y2
        gds_rec $f 0x0800 ""
        gds_rec $f 0x0D02 [binary format S $layer]
        gds_rec $f 0x0E02 [binary format S $dt]
        gds_rec $f 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_rec $f 0x1100 ""
    }
    gds_rec $f 0x0700 ""
    gds_rec $f 0x0400 ""
    close $f
}
file mkdir build/gds
gds_rects build/gds/core_extblock.gds core_extblock 111 0 $::EXTB
gds readonly true
gds read build/gds/core_extblock.gds
load $TOP
box 0 0 0 0
getcell core_extblock child 0 0 parent 0 0

# ---------------------------------------------------------------- write
select top cell
puts "core.tcl: [llength $::TERMS] terminals, [llength $spined] spines, size [box size]"
file mkdir build/gds build/mag
cd build/mag
writeall force
cd ../..
gds write build/gds/core.gds
quit -noprompt

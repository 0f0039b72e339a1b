# core.tcl: draws `core` (cells/core.sp) from the IHP SG13G2 kit's Magic device generators and writes
# build/gds/core.gds, and the route parasitics of DA DB GA GB into cells/core_routes.sp.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# (make layout), from the project's root.
#
# Plan. Devices stand in rows, fingers vertical; the tank's rows are centred on one axis, wider rows
# start at the left edge. Above and below each row runs a channel of Metal3 tracks, one a net; each
# terminal drops a Metal2 stub to its net's track (gates, resistor tops and capacitor top plates up;
# sources, drains, n-wells, resistor bottoms and bottom plates down). A net on more than one track, or a
# port, gets a Metal4 spine on the left, tied to its tracks by Via3. The tank nets are wide and mirrored
# about the gm row: rows of DA units, GA units, the gm row, GB units, DB units; each row of one net's
# units sits under a TopMetal1 strap (with TopMetal2 on the drain side), a dummy unit at each end, and
# the straps of one net are joined into a TopMetal1 sheet. The gm row carries DA and DB as TopMetal
# bands over its fingers, T as a Metal4 band between them, GA on a TopMetal1 strap above it and GB
# below. A TopMetal2 bar at the centre of each net's units joins its sheet and its band or strap, and
# carries the port (the transformer terminal) where the worst route is least. The route of each tank
# net from its port to its farthest unit is written as lumped L and R (PR5). Sizes, counts and the EN
# buffers are in the table; the rows are built from it (a change of a cell's structure is an edit of the
# row lists below the table).

# ---------------------------------------------------------------- sizes (um) and counts
# gm pair (cells/gm_pair.sp): 20 fingers of 10u x 0.6u a side, drawn as units of 10 fingers (sources T
# on the outer strips), A B B A, a dummy unit of 2 fingers at each end (all its terminals on VSS)
set S(gm_w) 10;   set S(gm_l) 0.6;  set S(gm_units) 2;   set S(gm_nf) 10
# tail (cells/tail.sp): mirror MT in units about the diode MD, a dummy at each end; the EN switch ME in
# units at both ends of the gm row, so that T stays on the gm row's band; the charge-compensation device
# MCC in units beside the mirror; RF (rhigh, b bends) as b + 1 straight segments in series
set S(md_w) 4;    set S(md_l) 1
set S(mt_w) 10;   set S(mt_l) 1;    set S(mt_units) 10;  set S(mt_nf) 11   ;# 110 fingers, 1100u
set S(me_w) 10;   set S(me_l) 0.13; set S(me_units) 4;   set S(me_nf) 8    ;# 32 fingers, 320u
set S(mcc_w) 10;  set S(mcc_l) 1;   set S(mcc_units) 3;  set S(mcc_nf) 9   ;# 27 fingers, 270u
set S(cf_w) 30;   set S(cf_n) 48;   set S(cf_row) 8      ;# XCF, 48 units of 30 um
set S(cn_w) 25.5; set S(cn_n) 2                           ;# XCN, 2 units of 25.5 um
set S(rn_l) 19;   set S(rf_l) 34;   set S(rf_seg) 10      ;# XRF rhigh l = 34u b = 9: 10 segments
# EN buffers: {instance type finger-width fingers drain gate source}
set S(en_devs) {
    i1n n 2 1 ENB1 EN VSS   i2n n 6 2 ENB2 ENB1 VSS   i3n n 5 4 ENB3 EN VSS
    i1p p 4 1 ENB1 EN VDD   i2p p 6 4 ENB2 ENB1 VDD   i3p p 4 2 ENB3 EN VDD
}
# primary bank (cells/bank_pri.sp): units a bit (weights by unit count), switch a unit
set S(bp_bits) {band 6 c3 8 c2 4 c1 2 c0 1}
set S(bp_cw) 10.5;  set S(bp_fix) 0; set S(bp_vm) 18.3; set S(bp_row) 7   ;# units a row
set S(bp_sw_w) 7.5; set S(bp_sw_nf) 8;  set S(bp_sw_l) 0.13                  ;# 60u in 8 fingers
# the drain side's floorplan: mirror (DA units, GA units, the gm row, GB units, DB units; the primary
# bank's switches in one row below) or groups (each unit a column: its DA capacitor, its switch below it,
# its DB capacitor below that, every second group upside down; a group of units is three such rows above
# the gm row, each inner node in the channel between its capacitor's row and the switches'; the gate
# units below the gm row; the primary bank's resistors and drivers above the groups). Measured (extracted
# core, AC at the EN operating point, typ): with the same routes the two plans' tanks agree within 0.1%;
# groups' routes, as counted, are twice mirror's (README, Layout)
set S(plan) mirror
set S(bp_vias) {viadrn -20 viasrc +20}                 ;# groups: the switch's drains up (xa), sources down
set S(bp_rg_l) 19.2; set S(bp_rx_l) 96; set S(bp_rvm_l) 77
# bank_pri's low rail VL for its on units' nodes, as bank_sec's below: {rvm2 l rvl l cvl w}
set S(bp_vl) {rvm2 61.6 rvl 15.4 cvl 18.3}
# secondary bank (cells/bank_sec.sp): differential units, GA - Ca - na - switch - nb - Ca - GB, Cs across
# the switch; units a bit
set S(bs_bits) {f3 8 f2 4 f1 2 f0 1}
set S(bs_ca) 2.9; set S(bs_cs) 2.31; set S(bs_vm) 10; set S(bs_row) 8      ;# units a row
set S(bs_sw_w) 4; set S(bs_sw_nf) 2;  set S(bs_sw_l) 0.13                    ;# 8u in 2 fingers
set S(bs_rg_l) 96; set S(bs_rn_l) 96; set S(bs_rvm_l) 77
# the secondary bank's rows above the DA units (1), nearest to the GA and GB units whose inner nodes they
# take, or below the primary bank's (0): their na, nb spines about 100 and 170 um long, not about 400
set S(bs_top) [expr {$S(plan) eq "mirror"}]
# a low rail VL for the on units' nodes (the on drivers' sources): {} for none (on nodes at VSS), or the
# divider's lengths and VL's capacitor: {rvm2 l rvl l cvl w}, VDD - rvm1 - VM - rvm2 - VL - rvl - VSS
set S(bs_vl) {rvm2 51 rvl 25.8 cvl 10}
# the bank switches' strips: Via1 and Metal2 on a fifth of each strip, the drains' at the bottom end and
# the sources' at the top, so that drain stubs leave downward and source stubs upward. The generator's
# full Metal2 strips doubled the drain-to-source coupling: one 60 um switch alone (Magic, C only) 19.8 fF
# with full strips, 9.4 fF so (8.7 with no Metal2 on the strips); fewer, wider fingers do not change it
# (19.8, 19.9, 20.0, 20.0 fF in 8, 4, 2, 1 fingers: the strips' facing length is the width)
set S(sw_vias) {viadrn +20 viasrc -20}
# the banks' inner nodes: one side's (xa, na) tracks and spines apart from the other side's (xb, nb),
# other nets between them or this gap, so that a unit's two nodes do not face each other
set S(ab_gap) 2.5
set S(ab_trk_w) 0.24                                  ;# their tracks' and spines' width
set S(cap_dummy) 1                                                        ;# dummy units at row ends
# drivers of both banks
set S(drv_w) {p1 2 n1_bp 1 n1_bs 1 p2 2 n2 1}
# routing
set S(pitch_gap) 0.45; set S(trk_w) 0.38; set S(stub_w) 0.2; set S(via) 0.28; set S(pad) 0.38
set S(spine_gap) 0.7; set S(gap) 1.2; set S(row_gap) 1.5; set S(tap_every) 15; set S(ntie) 2.4
set S(wide_trk) {VSS 1.2 ND 1.6 VDD 0.8 ENB2 0.5}     ;# track and spine widths of the current nets
set S(strap_max) 28; set S(strap_min) 6.0          ;# TopMetal1 straps over a row of units
# TopMetal2 bars: x from the axis and width; rows of a net's units are centred on its bar (groups: on
# the axis)
# tm2: the nets whose straps and bands carry TopMetal2 over their TopMetal1 (mirror: the drain side; the
# bars cross no other); tm2band: bands only (groups: DA's, which the DA bar reaches over DB's band)
# sheet: the nets whose straps are joined into one sheet over their units (TopMetal1)
if {$S(plan) eq "mirror"} {
    set S(bar) {DA {0 28} DB {0 28} GA {-23 12} GB {-23 12}}
    set S(tm2) {DA DB}; set S(tm2band) {}; set S(sheet) {DA DB GA GB}
} else {
    set S(bar) {DA {-15 26} DB {15 26} GA {-23 12} GB {23 12}}
    set S(tm2) {}; set S(tm2band) {DA}; set S(sheet) {GA GB}
}
set S(band) 3.2;  set S(band_h) 2.6; set S(tband_h) 2.0                  ;# gm row bands from its centre
set S(gstrap_h) 8.0; set S(gstrap_gap) 1.8
# route parasitics: sheet resistance (ohm/sq, typical, the kit's extraction rules) and thickness (um)
# of TopMetal1 and TopMetal2
set S(rs_m6) 0.018; set S(t_m6) 2.0; set S(rs_m7) 0.011; set S(t_m7) 3.0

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
# a bank switch: its strips' vias at opposite ends (S(sw_vias)); sources up, drains down
proc swvias {dv {vias {}}} {
    if {![llength $vias]} { set vias $::S(sw_vias) }
    lset dv 2 [dict merge [lindex $dv 2] $vias]; return $dv
}
# the terminal (D or S) whose strips' vias sit at the top end, so that its stubs leave upward; "" for none
proc splitsd {par} {
    foreach t {D S} k {viadrn viasrc} { if {[dict exists $par $k] && [string index [dict get $par $k] 0] eq "-"} { return $t } }
    return ""
}
# side of a bank's inner node: a (xa, n_*a), b (xb, n_*b), or none; channels and spines keep a and b apart
proc abside {net} {
    if {[regexp {^(xa_|n_.*a$)} $net]} { return a }
    if {[regexp {^(xb_|n_.*b$)} $net]} { return b }
    return ""
}
# a channel's or the spines' order: side a first, other nets, side b last (by name within each); each
# net with the extra gap before it (S(ab_gap) where side b follows side a directly)
proc aborder {nets} {
    set g {a {} "" {} b {}}
    foreach n [lsort -unique $nets] { dict lappend g [abside $n] $n }
    set o {}; set prev ""
    foreach n [concat [dict get $g a] [dict get $g ""] [dict get $g b]] {
        lappend o $n [expr {$prev eq "a" && [abside $n] eq "b" ? $::S(ab_gap) : 0.0}]
        set prev [abside $n]
    }
    return $o
}
proc res {inst l a b {gen rppd}} { list $inst $gen [list w 0.5 l $l] [list R1 $a R2 $b] }
proc cap {inst w top bot} { list $inst cap_cmim [list w $w l $w] [list C1 $top C2 $bot] }
proc tap {inst} { list $inst tap {} {T VSS} }
proc gap {w} { list gap$w gap [list w $w] {} }

set ROWS {}
# opts: bands {net offset layer ...} (strips of these nets join a band at that offset from the row's
# centre line), gstraps {net ...} (gates of these nets join straps above the row)
proc row {name devs {opts {}}} {
    # a row of a tank net's units gets a dummy unit (both plates on VSS) at each end
    if {[dict exists $opts strap] && $::S(cap_dummy)} {
        lassign [lindex $devs 0] - - par
        set w [dict get $par w]
        set devs [concat [list [cap ${name}_dl $w VSS VSS]] $devs [list [cap ${name}_dr $w VSS VSS]]]
    }
    lappend ::ROWS [list $name $devs $opts]
}
# mirrored halves: left units in order, a gap on the axis, right units in reverse
proc mirror {left right} { concat $left [list [gap 3.0]] [lreverse $right] }
proc chunks {l n} { set o {}; for {set i 0} {$i < [llength $l]} {incr i $n} { lappend o [lrange $l $i [expr {$i + $n - 1}]] }; return $o }

# The tank's rows, mirrored about the gm row: DA units, GA units, the gm row, GB units, DB units.
# Each unit row sits under its net's strap, centred on that net's bar; the gate units' rows take the
# largest bit first, each row its smaller bits at the left, nearest the spines.
foreach side {a b} net {GA GB} {
    set u($net) {}
    foreach {b n} $S(bs_bits) {
        for {set i 0} {$i < $n} {incr i} { lappend u($net) [cap ca_${b}${side}$i $S(bs_ca) $net n_$b$side] }
    }
}
# rows of the banks' switches, resistors and gate units take the bits smallest first: each bit's tracks
# run from the spines at the left to its farthest unit, so the largest bit goes last
proc upbits {bits} { lsort -stride 2 -index 1 -integer $bits }
set units {}
foreach {b n} [upbits $S(bp_bits)] { for {set i 0} {$i < $n} {incr i} { lappend units [list $b $i] } }
# the drain-side units on a common centroid: slots taken in point-mirrored pairs from the array's centre
# outward, each bit's units in pairs (an odd one on the centre slot), bits in turn
proc centroid {bits ncol} {
    set n 0; foreach {b k} $bits { incr n $k }
    set nrow [expr {($n + $ncol - 1) / $ncol}]
    set slots {}
    for {set r 0} {$r < $nrow} {incr r} { for {set c 0} {$c < $ncol} {incr c} {
        lappend slots [list [expr {hypot($r - ($nrow - 1) / 2.0, ($c - ($ncol - 1) / 2.0) / 2.0)}] $r $c]
    } }
    set grid {}; set left {}; set odd {}
    foreach {b k} $bits { dict set left $b [expr {$k / 2}]; if {$k % 2} { lappend odd $b } }
    set used {}; set idx {}
    foreach {b k} $bits { dict set idx $b 0 }
    foreach s [lsort -real -index 0 $slots] {
        lassign $s - r c
        if {[dict exists $used "$r $c"]} continue
        set r2 [expr {$nrow - 1 - $r}]; set c2 [expr {$ncol - 1 - $c}]
        if {$r == $r2 && $c == $c2} {
            if {[llength $odd]} { set b [lindex $odd 0]; set odd [lrange $odd 1 end]
                dict set grid "$r $c" [list $b [dict get $idx $b]]; dict incr idx $b; dict set used "$r $c" 1 }
            continue
        }
        set pick ""
        foreach {b k} $bits { if {[dict get $left $b] > 0 && ($pick eq "" || [dict get $left $b] > [dict get $left $pick])} { set pick $b } }
        if {$pick eq ""} break
        dict incr left $pick -1
        foreach {rr cc} [list $r $c $r2 $c2] {
            dict set grid "$rr $cc" [list $pick [dict get $idx $pick]]; dict incr idx $pick; dict set used "$rr $cc" 1
        }
    }
    set out {}
    for {set r 0} {$r < $nrow} {incr r} { for {set c 0} {$c < $ncol} {incr c} {
        if {[dict exists $grid "$r $c"]} { lappend out [dict get $grid "$r $c"] }
    } }
    foreach b $odd { lappend out [list $b [dict get $idx $b]]; dict incr idx $b }
    return $out
}
set cunits [centroid $S(bp_bits) $S(bp_row)]
foreach side {a b} net {DA DB} {
    set u($net) {}
    foreach un $cunits { lassign $un b i; lappend u($net) [cap c${side}_${b}$i $S(bp_cw) $net x${side}_$b] }
}
# mirror: the fixed capacitor (DA to DB) ends the DA row next to the gm row, its bottom plate (DB) on a
# track
if {$S(plan) eq "mirror"} {
    set rl [chunks $u(DA) $S(bp_row)]
    if {$S(bp_fix) > 0} { lset rl end [concat [lindex $rl end] [list [cap cfix $S(bp_fix) DA DB]]] }
    foreach c $rl { row da[llength $ROWS] $c [list strap DA] }
    foreach c [chunks $u(GA) $S(bs_row)] { row ga[llength $ROWS] [lreverse $c] [list strap GA] }
}
# groups: the drain array, groups of units, each three rows on the axis: DA capacitors (under DA's
# strap), the units' switches, each under its DA capacitor, and the DB capacitors (under DB's strap)
# under them; the fixed capacitor (DA to DB, its bottom plate on a track) ends the last group's DA row
set ga_ 0
set rl [expr {$S(plan) eq "groups" ? [chunks $cunits $S(bp_row)] : {}}]
foreach c $rl {
    set g [incr ga_]
    set da {}; set sw {}; set db {}
    foreach un $c {
        lassign $un b i
        lappend da [cap ca_${b}$i $S(bp_cw) DA xa_$b]
        # a flipped group's switches: sources (xb) up, drains (xa) down
        set vias [expr {$g % 2 ? $S(bp_vias) : [list viadrn [dict get $S(bp_vias) viasrc] viasrc [dict get $S(bp_vias) viadrn]]}]
        lappend sw [swvias [nmos sw_${b}$i $S(bp_sw_w) $S(bp_sw_l) $S(bp_sw_nf) xa_$b gi_$b xb_$b] $vias]
        lappend db [cap cb_${b}$i $S(bp_cw) DB xb_$b]
    }
    if {$S(bp_fix) > 0 && $c eq [lindex $rl end]} {
        lappend da [cap cfix $S(bp_fix) DA DB]; lappend sw [gap 0]; lappend db [gap 0]
    }
    # every second group flipped (DB capacitors on top), so that neighbouring groups face each other with
    # straps of one net: DA's straps never beside DB's
    set sw [concat [list [gap 0]] $sw [list [gap 0]]]
    if {$g % 2} {
        row pa$g $da [list strap DA axis 0]
        # the end slots of the capacitor rows' dummies stay empty
        row ps$g $sw [list align pa$g alignoff 1.6 upto 1]
        row pb$g $db [list strap DB axis 0 align pa$g upto 1]
    } else {
        row pb$g $db [list strap DB axis 0]
        row ps$g $sw [list align pb$g alignoff 1.6 upto 1]
        row pa$g $da [list strap DA axis 0 align pb$g upto 1]
    }
}

# gm pair, ABBA (A: M1, drain DA, gate GA at the top; B: M2, drain DB, gate GB at the bottom), a dummy
# unit at each end, the EN switch units at both ends on the same T band
set d {}
for {set i 0} {$i < $S(me_units) / 2} {incr i} { lappend d [nmos me$i $S(me_w) $S(me_l) $S(me_nf) ND ENB2 T] }
lappend d [nmos gmdl $S(gm_w) $S(gm_l) 2 VSS VSS VSS 1]
for {set i 0} {$i < $S(gm_units)} {incr i} {
    foreach s [expr {$i % 2 ? {B A} : {A B}}] {
        if {$s eq "A"} {
            set dv [nmos gm1_$i $S(gm_w) $S(gm_l) $S(gm_nf) T GA DA 1]
            # groups: both gate straps on the gate side, the A units' gates at the bottom too
            if {$S(plan) eq "groups"} { set dv [lreplace $dv 2 2 [list w $S(gm_w) l $S(gm_l) nf $S(gm_nf) topc 0 botc 1]] }
            lappend d $dv
        } else {         lappend d [lreplace [nmos gm2_$i $S(gm_w) $S(gm_l) $S(gm_nf) T GB DB 1] 2 2 \
                             [list w $S(gm_w) l $S(gm_l) nf $S(gm_nf) topc 0 botc 1]] }
    }
}
lappend d [nmos gmdr $S(gm_w) $S(gm_l) 2 VSS VSS VSS 1]
for {set i [expr {$S(me_units) / 2}]} {$i < $S(me_units)} {incr i} { lappend d [nmos me$i $S(me_w) $S(me_l) $S(me_nf) ND ENB2 T] }
if {$S(plan) eq "mirror"} {
    row gm $d [list bands [list DA $S(band) metal6 T 0 metal4 DB -$S(band) metal6] gstraps {GA up GB dn}]
    foreach c [lreverse [chunks $u(GB) $S(bs_row)]] { row gb[llength $ROWS] [lreverse $c] [list strap GB] }
    foreach c [lreverse [chunks $u(DB) $S(bp_row)]] { row db[llength $ROWS] $c [list strap DB] }
} else {
    # groups: DB's band on the drain side (TopMetal1, joining DB's strap above), DA's on the gate side
    # with TopMetal2, which the DA bar reaches over DB's band; both gate straps on the gate side
    row gm $d [list bands [list DB $S(band) metal6 T 0 metal4 DA -$S(band) metal6] gstraps {GA dn GB dn}]
    foreach c [chunks $u(GA) $S(bs_row)] { row ga[llength $ROWS] [lreverse $c] [list strap GA] }
    foreach c [chunks $u(GB) $S(bs_row)] { row gb[llength $ROWS] [lreverse $c] [list strap GB] }
}

# primary bank: switches (mirror: one row below the DB units), gate resistors, off-node resistors, drivers
if {$S(plan) eq "mirror"} {
    set d [list [tap tbs] [nmos bpdl $S(bp_sw_w) $S(bp_sw_l) 2 VSS VSS VSS]]
    foreach un $units {
        lassign $un b i
        lappend d [swvias [nmos sw_${b}$i $S(bp_sw_w) $S(bp_sw_l) $S(bp_sw_nf) xa_$b gi_$b xb_$b]]
    }
    lappend d [nmos bpdr $S(bp_sw_w) $S(bp_sw_l) 2 VSS VSS VSS] [tap tbs2]
    row bp_sw $d
}
if {[llength $S(bp_vl)]} {
    set d [list [res rvm1 $S(bp_rvm_l) VDD VMP] [res rvm2 [dict get $S(bp_vl) rvm2] VMP VLP] \
               [res rvl [dict get $S(bp_vl) rvl] VLP VSS]]
    set bp_on VLP
} else {
    set d [list [res rvm1 $S(bp_rvm_l) VDD VMP] [res rvm2 $S(bp_rvm_l) VMP VSS]]
    set bp_on VSS
}
foreach un $units {
    lassign $un b i
    # xa, xb at the resistors' ends that face the switches (groups: the bottom, the array being below)
    if {$S(plan) eq "mirror"} {
        lappend d [res ra_${b}$i $S(bp_rx_l) xa_$b bx_$b] [res rb_${b}$i $S(bp_rx_l) xb_$b bx_$b]
    } else {
        lappend d [res ra_${b}$i $S(bp_rx_l) bx_$b xa_$b] [res rb_${b}$i $S(bp_rx_l) bx_$b xb_$b]
    }
}
row bp_rx $d
# the gate resistors beyond the off-node resistors: the switches' nodes xa, xb (on the tank through the
# units) stay short, the gate nets gi (behind 10 kohm) run the longer way
set d {}
foreach un $units { lassign $un b i; lappend d [res rg_${b}$i $S(bp_rg_l) g_$b gi_$b] }
row bp_rg $d
dict with S(drv_w) {}
set d [list [tap tbd] [cap cvmp $S(bp_vm) VMP VSS]]
if {[llength $S(bp_vl)]} { lappend d [cap cvlp [dict get $S(bp_vl) cvl] VLP VSS] }
foreach {b n} $S(bp_bits) {
    set in [string toupper $b]
    lappend d [pmos p1_$b $p1 0.13 1 g_$b $in VDD VDD] [nmos n1_$b $n1_bp 0.13 1 g_$b $in VSS] \
              [pmos p2_$b $p2 0.13 1 bx_$b g_$b VMP VMP] [nmos n2_$b $n2 0.13 1 bx_$b g_$b $bp_on]
}
lappend d [tap tbd2]
row bp_drv $d

# secondary bank: the capacitors across the switches, switches, gate and off-node resistors, drivers
set units {}
foreach {b n} [upbits $S(bs_bits)] { for {set i 0} {$i < $n} {incr i} { lappend units [list $b $i] } }
set d {}
foreach un $units { lassign $un b i; lappend d [cap cs_${b}$i $S(bs_cs) n_${b}a n_${b}b] }
# rows of Cs as the gate units' rows: the largest bit first, each row its smaller bits at the left
foreach c [chunks [lreverse $d] $S(bs_row)] { row bs_cs[llength $ROWS] [lreverse $c] }
set d [list [tap tss] [nmos bsdl $S(bs_sw_w) $S(bs_sw_l) 2 VSS VSS VSS]]
foreach un $units {
    lassign $un b i
    lappend d [swvias [nmos sn_${b}$i $S(bs_sw_w) $S(bs_sw_l) $S(bs_sw_nf) n_${b}a gi_$b n_${b}b]]
}
lappend d [nmos bsdr $S(bs_sw_w) $S(bs_sw_l) 2 VSS VSS VSS] [tap tss2]
row bs_sw $d
if {[llength $S(bs_vl)]} {
    dict with S(bs_vl) {}
    set d [list [res svm1 $S(bs_rvm_l) VDD VMS] [res svm2 $rvm2 VMS VLS] [res svl $rvl VLS VSS]]
    set bs_on VLS
} else {
    set d [list [res svm1 $S(bs_rvm_l) VDD VMS] [res svm2 $S(bs_rvm_l) VMS VSS]]
    set bs_on VSS
}
foreach un $units {
    lassign $un b i
    # na, nb at the end that faces the switches: the bottom when the bank stands above the tank
    if {$S(bs_top)} {
        lappend d [res rna_${b}$i $S(bs_rn_l) bn_$b n_${b}a] [res rnb_${b}$i $S(bs_rn_l) bn_$b n_${b}b]
    } else {
        lappend d [res rna_${b}$i $S(bs_rn_l) n_${b}a bn_$b] [res rnb_${b}$i $S(bs_rn_l) n_${b}b bn_$b]
    }
}
row bs_rn $d
# as in the primary bank: na, nb at the resistors' ends nearest the switches, the gate resistors beyond
set d {}
foreach un $units { lassign $un b i; lappend d [res rgs_${b}$i $S(bs_rg_l) g_$b gi_$b] }
row bs_rg $d
set d [list [tap tsd] [cap cvms $S(bs_vm) VMS VSS]]
if {[llength $S(bs_vl)]} { lappend d [cap cvls $cvl VLS VSS] }
foreach {b n} $S(bs_bits) {
    set in [string toupper $b]
    lappend d [pmos p1_$b $p1 0.13 1 g_$b $in VDD VDD] [nmos n1_$b $n1_bs 0.13 1 g_$b $in VSS] \
              [pmos p2_$b $p2 0.13 1 bn_$b g_$b VMS VMS] [nmos n2_$b $n2 0.13 1 bn_$b g_$b $bs_on]
}
lappend d [tap tsd2]
row bs_drv $d

# tail: mirror units about the diode, dummies at the ends; MCC's units; EN buffers and the bias resistors
set d [list [tap tt] [nmos mtdl $S(mt_w) $S(mt_l) 2 VSS VSS VSS]]
for {set i 0} {$i < $S(mt_units)} {incr i} {
    if {$i == $S(mt_units) / 2} { lappend d [nmos md $S(md_w) $S(md_l) 1 IBIAS IBIAS VSS] }
    lappend d [nmos mt$i $S(mt_w) $S(mt_l) $S(mt_nf) ND NG VSS]
}
lappend d [nmos mtdr $S(mt_w) $S(mt_l) 2 VSS VSS VSS] [tap tt2]
row tail $d
set d [list [tap tm]]
for {set i 0} {$i < $S(mcc_units)} {incr i} { lappend d [nmos mcc$i $S(mcc_w) $S(mcc_l) $S(mcc_nf) ENB3 NG ENB3] }
lappend d [tap tm2]
row mcc $d
set d [list [tap te]]
foreach {inst ty w nf dn gn sn} $S(en_devs) {
    if {$ty eq "n"} { lappend d [nmos $inst $w 0.13 $nf $dn $gn $sn] } else { lappend d [pmos $inst $w 0.13 $nf $dn $gn $sn $sn] }
}
lappend d [res rn $S(rn_l) IBIAS NB]
# RF: segments in series, IBIAS - rf_1 - ... - NG
for {set i 0} {$i < $S(rf_seg)} {incr i} {
    set a [expr {$i == 0 ? "IBIAS" : "rf_$i"}]; set b [expr {$i == $S(rf_seg) - 1 ? "NG" : "rf_[expr {$i + 1}]"}]
    lappend d [res rf$i $S(rf_l) $a $b rhigh]
}
row en $d
set d {}
for {set i 0} {$i < $S(cn_n)} {incr i} { lappend d [cap cn$i $S(cn_w) NB VSS] }
row tailc $d
set d {}
for {set i 0} {$i < $S(cf_n)} {incr i} { lappend d [cap cf$i $S(cf_w) NG VSS] }
foreach c [chunks $d $S(cf_row)] { row cf[llength $ROWS] $c }

# the secondary bank above the tank: its rows in reverse order (drivers at the top, Cs next to the DA units)
if {$S(bs_top)} {
    set top {}; set rest {}
    foreach r $ROWS { if {[string match bs_* [lindex $r 0]]} { set top [linsert $top 0 $r] } else { lappend rest $r } }
    set ROWS [concat $top $rest]
}
# groups: the primary bank's resistors and drivers above the drain array, in reverse order (drivers at
# the top)
if {$S(plan) eq "groups"} {
    set top {}; set rest {}
    foreach r $ROWS { if {[string match bp_* [lindex $r 0]]} { set top [linsert $top 0 $r] } else { lappend rest $r } }
    set ROWS [concat $top $rest]
}

# ---------------------------------------------------------------- drawing helpers
# every coordinate on the 5 nm grid, centres first, so that a width never rounds below its value
proc snap {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [snap $v] }
# the box in um (Magic reports its internal 5 nm units; its micron report rounds to 10 nm)
proc bv {} { lmap v [box values] {expr {$v * 0.005}} }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc box2 {layer x y a b} {
    set x [snap $x]; set y [snap $y]; set a [expr {$a / 2.0}]; set b [expr {$b / 2.0}]
    rect $layer [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}
proc sq {layer x y a} { box2 $layer $x $y $a $a }
# Via(n) from Metal(n) to Metal(n+1) at x y, with pads long enough for the least metal area
proc via {n x y {a 0}} {
    global S
    set p [expr {max($S(pad), $a + 0.1)}]
    box2 metal$n $x $y $p [expr {max($p, 0.5)}]; box2 metal[expr {$n+1}] $x $y $p [expr {max($p, 0.5)}]
    sq via$n $x $y [expr {max($S(via), $a)}]
}
proc stack {from to x y} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }
# TopMetal1 down to Metal5 (TopVia1)
proc via5 {x y} { sq metal6 $x $y 1.64; sq metal5 $x $y 0.82; sq via5 $x $y 0.62 }
# Metal2 down to a substrate contact (VSS) at x y
proc subtie {x y} { sq via1 $x $y 0.28; sq metal1 $x $y 0.5; sq psubdiffcont $x $y 0.36; sq psubdiff $x $y 0.8 }
proc trkw {net} {
    global S
    if {[dict exists $S(wide_trk) $net]} { return [dict get $S(wide_trk) $net] }
    # the banks' inner nodes carry no current along their tracks (a bit's units are alike): narrow
    expr {[abside $net] ne "" ? $S(ab_trk_w) : $S(trk_w)}
}

# generate a device with its lower left at x y; return its cell and box
proc gen {inst gen par x y} {
    set p {m 1}
    if {[string match *mos $gen]} {
        # gates joined on Metal1 at the top (unless a unit asks for the bottom), where the gate's Via1
        # goes; no guard ring: the rows carry their own substrate taps, and each PMOS its own n-well tie
        set p [dict merge $p {guard 0 topc 1 botc 0 conn_gates 1 viagate 0}]
    }
    set p [dict merge $p $par]
    if {$gen in {rppd rhigh}} { dict set p bar 0; dict set p guard 0 }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$gen $inst {*}$p
    dict lappend ::INSTS $::RNAME $inst
    select cell $inst
    return [list [instance list celldef $inst] {*}[bv]]
}
proc labelpos {cell name} {
    global TOP
    load $cell
    select top cell
    lassign [bv] cx1 cy1
    if {[catch {findlabel $name}]} { load $TOP; error "no label $name in $cell" }
    lassign [bv] lx1 ly1 lx2 ly2
    load $TOP
    # a label's box may span one internal unit: take its lower left corner
    return [list [expr {$lx1 - $cx1}] [expr {$ly1 - $cy1}]]
}

# ---------------------------------------------------------------- place the rows
set TOP core
load $TOP
units internal
set ::TERMS {}      ;# {net x y kind row}: kind up, down (stub to a track), band LAYER, gstrap
set ::CAPS {}       ;# {net x1 y1 x2 y2 row instance}: plates under a tank net's strap
set ::EXTB {}       ;# {x1 y1 x2 y2 row}: EXTBlock over each rppd and rhigh
set ::NSD {}        ;# {x1 y1 x2 y2 row}: nSD over each rhigh body
set ::BANDS {}      ;# {net layer y h row}
set ::GSTRAP {}     ;# row -> net -> y
set ::ROWINFO {}    ;# {row ytop_channel ybot_channel x_end}
set ::SLOTX {}      ;# row -> x of each device's slot (rows aligned on another take its slots)
set ::ROWEND {}     ;# row -> x at its end
# a row's nets on the channel above (up) and below (dn); a row with upto sends its up nets to the channel
# below the row above it, and its capacitors' bottom plates up
proc classify {devs opts} {
    set bands [expr {[dict exists $opts bands] ? [dict get $opts bands] : {}}]
    set bandnets [lmap {n o l} $bands {set n}]
    set gstr [dict keys [expr {[dict exists $opts gstraps] ? [dict get $opts gstraps] : {}}]]
    set strap [expr {[dict exists $opts strap] ? [dict get $opts strap] : ""}]
    set upto [dict exists $opts upto]
    set up {}; set dn {}
    foreach dv $devs {
        lassign $dv inst gen par tm
        foreach {t net} $tm {
            if {$net eq $strap && $t eq "C1"} continue
            if {$gen eq "cap_cmim" && [dict get $tm C1] eq "VSS" && [dict get $tm C2] eq "VSS"} continue
            if {$net in $bandnets && $t in {D S}} continue
            if {$net in $gstr && $t eq "G"} continue
            if {$t in {G R1 C1} || ($t eq "C2" && $upto) || ($t in {D S} && [splitsd $par] eq $t)} {
                lappend up $net
            } else { lappend dn $net }
        }
        # an NMOS row gets substrate taps (VSS) below it
        if {[string match *nmos $gen]} { lappend dn VSS }
    }
    list $up $dn
}
set X0 0.0
set y 0.0
set ri -1
foreach r $ROWS {
    incr ri
    lassign $r rname devs opts
    set ::RNAME $rname
    set bands [expr {[dict exists $opts bands] ? [dict get $opts bands] : {}}]
    set bandnets [lmap {n o l} $bands {set n}]
    set gsd [expr {[dict exists $opts gstraps] ? [dict get $opts gstraps] : {}}]
    set gstr [dict keys $gsd]
    set strap [expr {[dict exists $opts strap] ? [dict get $opts strap] : ""}]
    lassign [classify $devs $opts] up dn
    set upto [dict exists $opts upto]
    if {$upto} { set up {}; set prow [lindex $ROWS $ri-1 0] }
    # the next row's up nets, if it sends them here
    lassign [lindex $ROWS $ri+1] - ndevs nopts
    if {[dict exists $nopts upto]} { set dn [concat $dn [lindex [classify $ndevs $nopts] 0]] }
    set up [aborder $up]; set dn [aborder $dn]
    # channel above: tracks from the row upward, then the gate straps
    set hA 1.0
    foreach {n g} $up { set hA [expr {$hA + $g + [trkw $n] + $S(pitch_gap)}] }
    foreach {n side} $gsd { if {$side eq "up"} { set hA [expr {$hA + $S(gstrap_h) + $S(gstrap_gap)}] } }
    set ytop [snap [expr {$y - $hA}]]
    # a row of bands is aligned on its centre line, any other on its top
    set x $X0
    set lasttap -1e9
    set terms {}
    dict set ::INSTS $rname {}
    set ybot $ytop
    set yc {}
    set di -1
    set align [expr {[dict exists $opts align] ? [dict get $opts align] : ""}]
    foreach dv $devs {
        lassign $dv inst gen par tm
        incr di
        # an aligned row's devices start at the other row's slots, moved by alignoff (a switch clear of
        # the capacitors' bottom-plate stubs at the slots' left ends)
        if {$align ne ""} { set x [expr {[lindex [dict get $::SLOTX $align] $di] + ([dict exists $opts alignoff] ? [dict get $opts alignoff] : 0.0)}] }
        dict lappend ::SLOTX $rname $x
        if {$gen eq "gap"} { set x [expr {$x + [dict get $par w]}]; continue }
        if {$gen eq "tap"} {
            set cx [expr {$x + 0.5}]; set cy [expr {$ytop - 0.6}]
            sq psubdiff $cx $cy 0.8; sq psubdiffcont $cx $cy 0.36
            sq metal1 $cx $cy 0.5; sq via1 $cx $cy 0.28; sq metal2 $cx $cy 0.38
            lappend terms [list VSS $cx $cy down]
            set x [expr {$x + 1.0 + $S(gap)}]
            set ybot [expr {min($ybot, $ytop - 1.2)}]
            set lasttap $cx
            continue
        }
        if {$gen eq "cap_cmim"} {
            # bottom plate: a Metal5 tab on the left with Via4-Via2 down; top plate: a TopMetal1 tab on
            # the right with TopVia1 and Via4-Via2 down, unless the plate sits under a tank net's strap
            set lead 2.2
            lassign [gen $inst $gen $par [expr {$x + $lead}] 0] child ix1 iy1 ix2 iy2
            set h [expr {$iy2 - $iy1}]; set wd [expr {$ix2 - $ix1}]
            set px1 [expr {$x + $lead}]; set px2 [expr {$px1 + $wd}]
            set py1 [snap [expr {$ytop - $h}]]; set py2 $ytop; set pcy [snap [expr {($py1 + $py2) / 2.0}]]
            select cell $inst; move to [um $px1] [um $py1]
            rect metal5 [expr {$x + 0.3}] [expr {$pcy - 0.6}] $px1 [expr {$pcy + 0.6}]
            stack 2 5 [expr {$x + 0.7}] $pcy
            set top [dict get $tm C1]
            # a dummy unit (both plates on VSS) ties each plate to the substrate beside it: no track
            set dummy [expr {$top eq "VSS" && [dict get $tm C2] eq "VSS"}]
            if {$dummy} { subtie [expr {$x + 0.7}] $pcy } else {
                lappend terms [list [dict get $tm C2] [expr {$x + 0.7}] $pcy [expr {$upto ? "up" : "down"}]]
            }
            if {$top eq $strap} {
                lappend ::CAPS [list $top $px1 $py1 $px2 $py2 $rname $inst]
                set x [expr {$px2 + $S(gap)}]
            } else {
                set sx [expr {$px2 + 1.6}]
                rect metal6 [expr {($px1 + $px2) / 2.0}] [expr {$pcy - 0.82}] $sx [expr {$pcy + 0.82}]
                via5 $sx $pcy; stack 2 5 $sx $pcy
                if {$dummy} { subtie $sx $pcy } else { lappend terms [list $top $sx $pcy up] }
                set x [expr {$sx + 0.82 + 2.0}]
            }
            set ybot [expr {min($ybot, $py1)}]
            continue
        }
        if {[string match *nmos $gen] && $x - $lasttap > $S(tap_every)} {
            # substrate tap (VSS) at most tap_every apart along a row of NMOS
            set cx [expr {$x + 0.5}]; set cy [expr {$ytop - 0.6}]
            sq psubdiff $cx $cy 0.8; sq psubdiffcont $cx $cy 0.36
            sq metal1 $cx $cy 0.5; sq via1 $cx $cy 0.28; sq metal2 $cx $cy 0.38
            lappend terms [list VSS $cx $cy down]
            set x [expr {$x + 1.0 + $S(gap)}]
            set lasttap $cx
        }
        if {[string match *pmos $gen]} { set x [expr {$x + $S(ntie)}] }
        lassign [gen $inst $gen $par $x 0] child ix1 iy1 ix2 iy2
        set h [expr {$iy2 - $iy1}]; set wd [expr {$ix2 - $ix1}]
        if {[llength $bands]} {
            if {$yc eq ""} { set yc [snap [expr {$ytop - 7.0}]] }
            set oy [snap [expr {$yc - $h / 2.0}]]
        } else { set oy [snap [expr {$ytop - $h}]] }
        set ox $x
        select cell $inst; move to [um $ox] [um $oy]
        if {$gen in {rppd rhigh}} {
            # EXTBlock (111/0) over the body, as the kit's pSD: Magic leaves it out of the GDS; rhigh
            # also without nSD (7/0), which covers its body as the salicide block does
            set cx [expr {$ox + $wd / 2.0}]; set cy [expr {$oy + $h / 2.0}]
            set hl [expr {[dict get $par l] / 2.0 + 0.61}]
            lappend ::EXTB [list [expr {$cx - 0.43}] [expr {$cy - $hl}] [expr {$cx + 0.43}] [expr {$cy + $hl}] $rname]
            if {$gen eq "rhigh"} {
                set hb [expr {[dict get $par l] / 2.0}]
                lappend ::NSD [list [expr {$cx - 0.45}] [expr {$cy - $hb}] [expr {$cx + 0.45}] [expr {$cy + $hb}] $rname]
            }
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
            set split [splitsd $par]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [dict get $tm [expr {$i % 2 ? "S" : "D"}]]
                set sx [expr {$ox + $x0 + $i * $pitch}]
                set k [lsearch -exact $bands $net]
                if {$k >= 0 && $k % 3 == 0} {
                    lassign [lrange $bands $k [expr {$k + 2}]] - off layer
                    lappend terms [list $net $sx [expr {$yc + $off}] [list band $layer]]
                } elseif {$split ne ""} {
                    # from the strip's via (its end fifth): one terminal's stubs up, the other's down
                    set sgn [expr {($i % 2 ? "S" : "D") eq $split ? 1 : -1}]
                    lappend terms [list $net $sx [expr {$oy + $sy + $sgn * 0.35 * [dict get $par w]}] \
                        [expr {$sgn > 0 ? "up" : "down"}]]
                } else {
                    lappend terms [list $net $sx [expr {$oy + $sy}] down]
                }
            }
            # gate: the gate bar (Metal1, fingers joined, at the top unless the unit asks for the
            # bottom) gets a Via1 just outside its centre line; on a switch with one terminal's stubs up,
            # over a strip of the other (no stub above it)
            lassign [labelpos $child G] gx gy
            if {$split ne ""} { set gx [expr {$x0 + (2 * ($nf / 4) + ($split eq "D")) * $pitch}] }
            set gx [expr {$ox + $gx}]; set gy [expr {$oy + $gy}]
            set sg [expr {[dict exists $par botc] && [dict get $par botc] ? -1 : 1}]
            rect metal1 [expr {$gx - 0.2}] [expr {$gy - $sg * 0.04}] [expr {$gx + 0.2}] [expr {$gy + $sg * 0.40}]
            set vy [expr {$gy + $sg * 0.18}]
            sq via1 $gx $vy 0.2; sq metal2 $gx $vy 0.3
            set gn [dict get $tm G]
            lappend terms [list $gn $gx $vy [expr {$gn in $gstr ? "gstrap" : ($sg > 0 ? "up" : "down")}]]
            if {[dict exists $tm B]} {
                # n-well tie: the device's n-well widened to the left over an N+ tap
                rect nwell [expr {$ox - $S(ntie)}] $oy [expr {$ox + 0.3}] [expr {$oy + $h}]
                set rx [snap [expr {$ox - $S(ntie) / 2.0}]]; set ry [snap [expr {$oy + $h / 2.0}]]
                sq nsubdiff $rx $ry 0.6; sq nsubdiffcont $rx $ry 0.36
                sq metal1 $rx $ry 0.5; sq via1 $rx $ry 0.28; sq metal2 $rx $ry 0.38
                lappend terms [list [dict get $tm B] $rx $ry down]
            }
        }
        set x [expr {$x + $wd + $S(gap) + ([string match *pmos $gen] ? 1.0 : 0) + ([string match *hv* $gen] ? 1.0 : 0)}]
        if {[string match *pmos $gen]} { set lasttap -1e9 }
        set ybot [expr {min($ybot, $oy)}]
    }
    # tracks: up nets above the row (nearest first), gate straps above them; down nets below
    set ty [expr {$ytop + 1.0}]
    foreach {n g} $up {
        set w [trkw $n]
        set ty [expr {$ty + $g}]
        dict set ::TRK $rname up $n [expr {$ty + $w / 2.0}]
        set ty [expr {$ty + $w + $S(pitch_gap)}]
    }
    foreach {n side} $gsd {
        if {$side ne "up"} continue
        dict set ::GSTRAP $rname $n [expr {$ty + $S(gstrap_gap) / 2.0 + $S(gstrap_h) / 2.0}]
        set ty [expr {$ty + $S(gstrap_h) + $S(gstrap_gap)}]
    }
    set ty [expr {$ybot - 1.0}]
    foreach {n g} $dn {
        set w [trkw $n]
        set ty [expr {$ty - $g}]
        dict set ::TRK $rname dn $n [expr {$ty - $w / 2.0}]
        set ty [expr {$ty - $w - $S(pitch_gap)}]
    }
    foreach {n side} $gsd {
        if {$side ne "dn"} continue
        dict set ::GSTRAP $rname $n [expr {$ty - $S(gstrap_gap) / 2.0 - $S(gstrap_h) / 2.0}]
        set ty [expr {$ty - $S(gstrap_h) - $S(gstrap_gap)}]
    }
    foreach {n off layer} $bands { lappend ::BANDS [list $n $layer [expr {$yc + $off}] $rname $yc] }
    # a row with upto: its up terminals on the tracks below the row above (the row they are drawn
    # in stays the terminal's own, for its shift)
    foreach t $terms {
        if {$upto && [lindex $t 3] eq "up"} {
            lappend ::TERMS [list {*}[lrange $t 0 2] down $rname $prow]
        } else { lappend ::TERMS [linsert $t end $rname] }
    }
    if {$align ne ""} { set x [dict get $::ROWEND $align] }
    dict set ::ROWEND $rname $x
    set axoff [expr {[dict exists $opts axis] ? [dict get $opts axis] : ($strap eq "" ? 0.0 : [lindex [dict get $S(bar) $strap] 0])}]
    lappend ::ROWINFO [list $rname $y $ty $x $axoff [expr {$strap ne "" || [llength $bands] || $align ne ""}]]
    set y [expr {$ty - $S(row_gap)}]
}

# ---------------------------------------------------------------- centre the rows on one axis
# (a row of a tank net's units on that net's bar; a row wider than the tank's from the left edge)
set wmax 0.0
# the axis from the tank's rows alone: wider rows stay at the left edge, next to the spines, so that the
# tank rows' inner nets (the bank units' bottom plates) run short tracks to them
foreach ri $::ROWINFO { if {[lindex $ri 5]} { set wmax [expr {max($wmax, [lindex $ri 3] - $X0 + 2.0 * abs([lindex $ri 4]))}] } }
set XMID [expr {$X0 + $wmax / 2.0}]
set SHIFT {}
foreach ri $::ROWINFO {
    lassign $ri rname ya yb xe off
    set dx [expr {max(0.0, round(($XMID + $off - ($X0 + $xe) / 2.0) / 0.01) * 0.01)}]
    dict set SHIFT $rname $dx
    if {$dx > 0} {
        box [um [expr {$X0 - 0.5}]] [um [expr {$yb - 0.5}]] [um [expr {$xe + 5.0}]] [um [expr {$ya + 0.5}]]
        select area
        foreach inst [dict get $::INSTS $rname] { select more cell $inst }
        move e [um $dx]
    }
}
proc sx {x rname} { expr {$x + [dict get $::SHIFT $rname]} }

# ---------------------------------------------------------------- stubs, tracks and spines
set h [expr {$S(stub_w) / 2.0}]
set span {}          ;# {net row dir} -> {xmin xmax}
set padx {}          ;# {row dir net} -> Via2 pads on that track
set bandx {}         ;# {net row} -> {xmin xmax}
foreach t $::TERMS {
    lassign $t net x ty kind rname trow
    set x [sx $x $rname]
    if {$trow eq ""} { set trow $rname }
    if {[lindex $kind 0] eq "band"} {
        # a strip onto its band: Via2 (and up to TopVia1 for a TopMetal1 band)
        if {[lindex $kind 1] eq "metal6"} { stack 2 5 $x $ty; via5 $x $ty } else { stack 2 4 $x $ty }
        set key [list $net $rname]
    } elseif {$kind eq "gstrap"} {
        set ty2 [dict get $::GSTRAP $rname $net]
        rect metal2 [expr {$x - $h}] $ty [expr {$x + $h}] $ty2
        stack 2 5 $x $ty2; via5 $x $ty2
        set key [list $net $rname]
    } else {
        set ty2 [dict get $::TRK $trow [expr {$kind eq "up" ? "up" : "dn"}] $net]
        rect metal2 [expr {$x - $h}] [expr {min($ty, $ty2)}] [expr {$x + $h}] [expr {max($ty, $ty2)}]
        via 2 $x $ty2
        dict lappend padx [list $trow $kind $net] [list $x $ty2]
        set key [list $net $trow $kind]
    }
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set span $key [list $x $x] }
}
# pads of one track closer than their spacing allows: joined
dict for {k pl} $padx {
    set pl [lsort -real -index 0 $pl]
    foreach p1 [lrange $pl 0 end-1] p2 [lrange $pl 1 end] {
        lassign $p1 x1 y1; lassign $p2 x2
        if {$x2 - $x1 < 0.8} {
            rect metal2 $x1 [expr {$y1 - 0.25}] $x2 [expr {$y1 + 0.25}]
            rect metal3 $x1 [expr {$y1 - 0.25}] $x2 [expr {$y1 + 0.25}]
        }
    }
}
# spines: nets on more than one track, and ports (the tank nets and T have their own wiring)
set ntr {}
dict for {key v} $span { if {[llength $key] == 3} { dict lappend ntr [lindex $key 0] $key } }
set spined {}
dict for {net keys} $ntr {
    if {$net in $WIDE || $net eq "T"} continue
    if {[llength $keys] > 1 || $net in $PORTS} { lappend spined $net }
}
set SPX {}
set xs [expr {$X0 - 3.0}]
# from the rows outward: the banks' side-a inner nodes, then side b (S(ab_gap) between), then the others
set sa {}; set sb {}; set so {}
foreach n [lsort $spined] { switch -- [abside $n] { a { lappend sa $n } b { lappend sb $n } default { lappend so $n } } }
set sord {}
foreach n $sa { lappend sord $n 0.0 }
foreach n $sb { lappend sord $n [expr {$n eq [lindex $sb 0] && [llength $sa] ? $S(ab_gap) : 0.0}] }
foreach n $so { lappend sord $n 0.0 }
foreach {net g} $sord {
    set w [trkw $net]
    set xs [expr {$xs - $g - $w / 2.0}]
    dict set SPX $net $xs
    set xs [expr {$xs - $w / 2.0 - $S(spine_gap)}]
}
set ty_of {}
dict for {key v} $span {
    if {[llength $key] != 3} continue
    lassign $key net rname dir
    lassign $v a b
    set ty [dict get $::TRK $rname [expr {$dir eq "up" ? "up" : "dn"}] $net]
    set w [trkw $net]
    if {$net in $spined} {
        set a [dict get $SPX $net]
        via 3 $a $ty [expr {$w - 0.1}]
        dict lappend ty_of $net $ty
    }
    rect metal3 [expr {$a - $w / 2.0}] [expr {$ty - $w / 2.0}] [expr {$b + max(0.2, $w / 2.0)}] [expr {$ty + $w / 2.0}]
}
foreach net $spined {
    set x [dict get $SPX $net]; set w [trkw $net]
    set ys [dict get $ty_of $net]
    set a [tcl::mathfunc::min {*}$ys]; set b [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - $w / 2.0}] [expr {$a - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$b + $w / 2.0}]
    dict set PORTXY $net [list $x [expr {($a + $b) / 2.0}] metal4]
}

# route inductance and resistance (PR5; the formulas are stated where they are written out)
proc lstraight {l w t} {
    if {$l <= 0} { return 0.0 }
    set l [expr {$l * 1e-6}]; set wt [expr {($w + $t) * 1e-6}]
    expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.5 + $wt / (3.0 * $l))}
}
# the worst route of a net with its port at y = ym: {L R lb ls ws} by inductance, then by resistance
proc route {net ym} {
    global S BARX BARW FAR FARU HALF rhits
    set xc [dict get $BARX $net]; set bwn [dict get $BARW $net]
    set bl {0 0 0 0 0 -}; set br {0 0 0 0 0 -}
    foreach hit [dict get $rhits $net] {
        lassign $hit cy hh x1 x2
        set lb [expr {abs($cy - $ym)}]
        set ls [expr {[dict exists $FAR $net $cy] ? [dict get $FAR $net $cy] : max($xc - $x1, $x2 - $xc)}]
        set ws [expr {2.0 * $hh}]; set wf 0.0
        foreach d {up dn} { if {[dict exists $HALF $net $cy $d]} { set wf [expr {$wf + [dict get $HALF $net $cy $d]}] } }
        if {$net in $S(tm2)} {
            # TopMetal1 and TopMetal2 together: sheets in parallel, one conductor of both thicknesses
            set rs [expr {1.0 / (1.0 / $S(rs_m6) + 1.0 / $S(rs_m7))}]; set ts [expr {$S(t_m6) + $S(t_m7)}]
        } else { set rs $S(rs_m6); set ts $S(t_m6) }
        # the fill beside a strap is TopMetal1 alone
        set R [expr {$S(rs_m7) * $lb / $bwn + $ls / ($ws / $rs + $wf / $S(rs_m6))}]
        set ws [expr {$ws + $wf}]
        set L [expr {[lstraight $lb $bwn $S(t_m7)] + [lstraight $ls $ws $ts]}]
        set u [expr {[dict exists $FARU $net $cy] ? [dict get $FARU $net $cy] : "the strap's end"}]
        if {$L > [lindex $bl 0]} { set bl [list $L $R $lb $ls $ws $u] }
        if {$R > [lindex $br 1]} { set br [list $L $R $lb $ls $ws $u] }
    }
    list $bl $br
}
# ---------------------------------------------------------------- tank nets: straps, bands, bars
# TopMetal2 bar of each tank net, at the centre of its units (the capacitor plates under its straps)
set hits {}         ;# net -> {y half-height x1 x2} of each strap or band the bar must take
set FAR {}          ;# net -> y -> distance from the bar's centre line to the farthest unit on that strap
set FARU {}         ;# net -> y -> that unit
set SROWS {}        ;# net -> {y half-height x1 x2} of each strap over units
set HALF {}         ;# net -> y -> up|dn -> half of the sheet's fill beside that strap
foreach net $WIDE {
    lassign [dict get $S(bar) $net] off w
    dict set BARX $net [expr {$XMID + $off}]
    dict set BARW $net $w
}
foreach net $WIDE {
    set rows {}
    foreach c $::CAPS {
        lassign $c n x1 y1 x2 y2 rname inst
        if {$n eq $net} { dict lappend rows $rname [list [sx $x1 $rname] $y1 [sx $x2 $rname] $y2 $inst] }
    }
    set allx {}
    dict for {rname plates} $rows {
        set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
        foreach p $plates {
            lassign $p a b c d
            set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
            set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
        }
        set cy [expr {($y1 + $y2) / 2.0}]
        set hh [expr {min($S(strap_max), max($S(strap_min), $y2 - $y1 - 1.2)) / 2.0}]
        rect metal6 [expr {$x1 + 0.6}] [expr {$cy - $hh}] [expr {$x2 - 0.6}] [expr {$cy + $hh}]
        if {$net in $S(tm2)} {
            rect metal7 [expr {$x1 + 0.6}] [expr {$cy - $hh}] [expr {$x2 - 0.6}] [expr {$cy + $hh}]
            rect via6 [expr {$x1 + 1.1}] [expr {$cy - $hh + 0.5}] [expr {$x2 - 1.1}] [expr {$cy + $hh - 0.5}]
        }
        dict lappend hits $net [list $cy $hh [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]]
        # the row's farthest unit from the bar: its plate's centre
        set far 0.0
        foreach p $plates {
            lassign $p a - c - inst
            set dd [expr {abs(($a + $c) / 2.0 - [dict get $BARX $net])}]
            if {$dd > $far} { set far $dd; dict set FARU $net $cy "capacitor $inst (row $rname)" }
        }
        dict set FAR $net $cy $far
        dict lappend SROWS $net [list $cy $hh [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]]
    }
}
# a sheet net: the gaps between its rows' straps filled with TopMetal1 over the x range the two rows
# share, so that its straps are one sheet; each row's conductor is then its strap and half of each fill
# beside it. TopMetal2 stays on the straps: a sheet of it 30 um wide would need slits (Slt.c.TM2).
foreach net $S(sheet) {
    set rl [lsort -real -index 0 [dict get $SROWS $net]]
    foreach r1 [lrange $rl 0 end-1] r2 [lrange $rl 1 end] {
        lassign $r1 c1 h1 a1 b1; lassign $r2 c2 h2 a2 b2
        set ya [expr {$c1 + $h1}]; set yb [expr {$c2 - $h2}]
        set xa [expr {max($a1, $a2)}]; set xb [expr {min($b1, $b2)}]
        if {$yb <= $ya || $xb - $xa < 4.0} continue
        rect metal6 $xa [expr {$ya - 0.1}] $xb [expr {$yb + 0.1}]
        dict set HALF $net $c1 up [expr {($yb - $ya) / 2.0}]
        dict set HALF $net $c2 dn [expr {($yb - $ya) / 2.0}]
    }
}
# bands of the gm row (DA, DB on TopMetal1, T on Metal4) and its gate straps: across the row's
# strips, and out to the bars
foreach b $::BANDS {
    lassign $b net layer y rname yc
    lassign [dict get $span [list $net $rname]] a c
    if {$net in $WIDE} {
        set a [expr {min($a, [dict get $BARX $net] - [dict get $BARW $net] / 2.0)}]
        set c [expr {max($c, [dict get $BARX $net] + [dict get $BARW $net] / 2.0)}]
    }
    set hh [expr {($layer eq "metal6" ? $S(band_h) : $S(tband_h)) / 2.0}]
    if {$layer eq "metal6" && [dict exists $::GSTRAP $rname]} {
        # a drain band on TopMetal: from the row's centre line (TopMetal2 spacing to the other band) out
        # over the channel to TopMetal2's spacing from the gate strap on that side
        set gs [dict get $::GSTRAP $rname]
        set sgn [expr {$y > $yc ? 1 : -1}]
        set edge [expr {$sgn * 1e9}]
        dict for {gn gy} $gs {
            set e [expr {$gy - $sgn * ($S(gstrap_h) / 2.0 + 2.1)}]
            if {($gy - $yc) * $sgn > 0 && ($e - $yc) * $sgn < ($edge - $yc) * $sgn} { set edge $e }
        }
        if {abs($edge) < 1e8} {
            set y1 [expr {$yc + $sgn * 1.05}]
            set y [expr {($y1 + $edge) / 2.0}]; set hh [expr {abs($edge - $y1) / 2.0}]
        }
    }
    rect $layer [expr {$a - 1.0}] [expr {$y - $hh}] [expr {$c + 1.0}] [expr {$y + $hh}]
    if {$net in $S(tm2) || $net in $S(tm2band)} {
        rect metal7 [expr {$a - 1.0}] [expr {$y - $hh}] [expr {$c + 1.0}] [expr {$y + $hh}]
        rect via6 [expr {$a - 0.5}] [expr {$y - $hh + 0.35}] [expr {$c + 0.5}] [expr {$y + $hh - 0.35}]
    }
    if {$net in $WIDE} {
        dict lappend hits $net [list $y $hh [expr {$a - 1.0}] [expr {$c + 1.0}]]
        lassign [dict get $span [list $net $rname]] sa sc
        dict set FAR $net $y [expr {max(abs($sa - [dict get $BARX $net]), abs($sc - [dict get $BARX $net]))}]
        dict set FARU $net $y "the $rname row's farthest $net finger"
    }
    if {$net eq "T"} { dict set PORTXY T [list [expr {($a + $c) / 2.0}] $y metal4] }
}
dict for {rname gs} $::GSTRAP {
    dict for {net y} $gs {
        lassign [dict get $span [list $net $rname]] a c
        set a [expr {min($a, [dict get $BARX $net] - [dict get $BARW $net] / 2.0)}]
        set c [expr {max($c, [dict get $BARX $net] + [dict get $BARW $net] / 2.0)}]
        set hh [expr {$S(gstrap_h) / 2.0}]
        rect metal6 [expr {$a - 1.0}] [expr {$y - $hh}] [expr {$c + 1.0}] [expr {$y + $hh}]
        dict lappend hits $net [list $y $hh [expr {$a - 1.0}] [expr {$c + 1.0}]]
        lassign [dict get $span [list $net $rname]] sa sc
        dict set FAR $net $y [expr {max(abs($sa - [dict get $BARX $net]), abs($sc - [dict get $BARX $net]))}]
        dict set FARU $net $y "the $rname row's farthest $net finger"
    }
}
# the routes run to the units (the lengthening below carries the fixed capacitor's current alone)
set rhits $hits
# a tank net on a Metal3 track (the fixed capacitor's bottom plate, DB): past the track's end it climbs
# to TopMetal1, which runs down to the nearest band or strap of its net, lengthened to meet it
dict for {key v} $span {
    if {[llength $key] != 3} continue
    lassign $key net rname dir
    if {$net ni $WIDE} continue
    set ty [dict get $::TRK $rname [expr {$dir eq "up" ? "up" : "dn"}] $net]
    lassign $v a b
    set xf [expr {$b + 3.0}]
    set w [trkw $net]
    rect metal3 [expr {$a - $w / 2.0}] [expr {$ty - $w / 2.0}] $xf [expr {$ty + $w / 2.0}]
    # down on Metal5 first, clear of the strap over the row above
    set sy [expr {$ty + ($dir eq "up" ? 2.2 : -2.2)}]
    stack 3 5 $xf $ty; rect metal5 [expr {$xf - 0.41}] $ty [expr {$xf + 0.41}] $sy; via5 $xf $sy
    set ty $sy
    set best ""
    foreach hit [dict get $hits $net] {
        lassign $hit cy hh x1 x2
        if {($cy - $ty) * ($dir eq "up" ? 1 : -1) < 0} continue
        if {$best eq "" || abs($cy - $ty) < abs([lindex $best 0] - $ty)} { set best $hit }
    }
    lassign $best cy hh x1 x2
    rect metal6 [expr {$xf - 1.0}] $ty [expr {$xf + 1.0}] $cy
    rect metal6 $x2 [expr {$cy - $hh}] [expr {$xf + 1.0}] [expr {$cy + $hh}]
    set i [lsearch -exact [dict get $hits $net] $best]
    dict set hits $net [lreplace [dict get $hits $net] $i $i [list $cy $hh $x1 [expr {$xf + 1.0}]]]
}
foreach net $WIDE {
    set xc [dict get $BARX $net]
    set bw [expr {[dict get $BARW $net] / 2.0}]
    set ys {}
    foreach hit [dict get $hits $net] {
        lassign $hit cy hh x1 x2 kind
        lappend ys [expr {$cy - $hh}] [expr {$cy + $hh}]
        if {$kind eq "track"} continue
        # TopVia2 where the bar crosses its own strap or band (1.9 um at least)
        rect via6 [expr {$xc - $bw + 0.5}] [expr {$cy - max($hh - 0.05, 0.95)}] [expr {$xc + $bw - 0.5}] [expr {$cy + max($hh - 0.05, 0.95)}]
    }
    set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
    rect metal7 [expr {$xc - $bw}] $ya [expr {$xc + $bw}] $yb
    # the port where the worst route (by inductance) is least
    set best ""
    for {set ym $ya} {$ym <= $yb} {set ym [expr {$ym + 0.5}]} {
        set L [lindex [route $net $ym] 0 0]
        if {$best eq "" || $L < [lindex $best 1]} { set best [list $ym $L] }
    }
    dict set PORTXY $net [list $xc [snap [lindex $best 0]] metal7]
}

# ports in the subcircuit's order, labelled on their metal in the top cell
set i 1
foreach p $PORTS {
    if {![dict exists $PORTXY $p]} { puts "core.tcl: port $p has no net in the layout"; continue }
    lassign [dict get $PORTXY $p] px py layer
    box [um [expr {$px - 0.1}]] [um [expr {$py - 0.1}]] [um [expr {$px + 0.1}]] [um [expr {$py + 0.1}]]
    label $p c $layer
    port make $i
    port use [expr {$p eq "VDD" ? "power" : ($p eq "VSS" ? "ground" : "signal")}]
    incr i
}

# ---------------------------------------------------------------- route parasitics (PR5)
# Straight conductor (Grover): L = 2e-7 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] H (l, w, t in m);
# R = Rs l / w. A side's route runs from its port along its bar (the bar's width) to a strap or band,
# then along that strap or band to the centre of its farthest unit (a capacitor plate's centre, or the
# farthest finger strip of the gm row); on a sheet net that strap's conductor is the strap and half of
# the fill on each side. The worst of these is written (parts in series, no mutual term).
set out [open cells/core_routes.sp w]
puts $out "* core_routes: inductance and resistance of the DA, DB, GA, GB routes between the transformer"
puts $out "* terminals and the drawn core's farthest unit. Generated by layout/core.tcl from the drawn geometry"
puts $out "* (make layout); not edited by hand. Each side: its TopMetal2 bar from the port to a strap or band,"
puts $out "* then along that to the centre of its farthest unit (a capacitor plate, or the gm row's farthest"
puts $out "* finger); the worst such path by inductance gives L, by resistance R. Straight-conductor L (Grover),"
puts $out "* sheet-resistance R; the straps of a net are one sheet, and a strap's conductor is the strap with half of the"
puts $out "* fill to each neighbouring strap."
puts $out "* Pins: the tank side (DA_T DB_T GA_T GB_T), then the core side (DA DB GA GB)."
puts $out ".subckt core_routes DA_T DB_T GA_T GB_T DA DB GA GB"
foreach net $WIDE {
    lassign [dict get $PORTXY $net] - ym
    lassign [route $net $ym] bl br
    set L [lindex $bl 0]; set R [lindex $br 1]
    puts $out [format "* %s: L to the farthest unit by inductance, %s: bar %.1f um (%.0f um wide)," $net [lindex $bl 5] [lindex $bl 2] [dict get $BARW $net]]
    puts $out [format "*   then %.1f um of a %.1f um strap or band" [lindex $bl 3] [lindex $bl 4]]
    puts $out [format "* %s: R to the farthest unit by resistance, %s: bar %.1f um," $net [lindex $br 5] [lindex $br 2]]
    puts $out [format "*   then %.1f um of a %.1f um strap or band" [lindex $br 3] [lindex $br 4]]
    puts $out [format "L%s %s_T %s_M %.3fp" $net $net $net [expr {$L * 1e12}]]
    puts $out [format "R%s %s_M %s %.4f" $net $net $net $R]
    puts [format "core.tcl: route %s L = %.2f pH (bar %.1f um, strap %.1f x %.1f um), R = %.4f ohm (bar %.1f um, strap %.1f x %.1f um)" $net [expr {$L * 1e12}] {*}[lrange $bl 2 4] $R {*}[lrange $br 2 4]]
}
puts $out ".ends core_routes"
close $out

# ---------------------------------------------------------------- EXTBlock
# Magic writes rppd and rhigh without EXTBlock (111/0), rhigh without nSD (7/0): the rectangles go into
# a small GDS a layer, read back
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
file mkdir build/gds build/mag
gds readonly true
foreach {lst cname layer} {EXTB core_extblock 111 NSD core_nsd 7} {
    set eb {}
    foreach e [set ::$lst] {
        lassign $e x1 y1 x2 y2 rname
        lappend eb [list [sx $x1 $rname] $y1 [sx $x2 $rname] $y2]
    }
    if {![llength $eb]} continue
    gds_rects build/gds/$cname.gds $cname $layer 0 $eb
    gds read build/gds/$cname.gds
    load $TOP
    box 0 0 0 0
    getcell $cname child 0 0 parent 0 0
}

# ---------------------------------------------------------------- write
select top cell
puts "core.tcl: [llength $::TERMS] terminals, [llength $spined] spines, size [lmap v [box size] {expr {$v * 0.005}}] um"
cd build/mag
writeall force
cd ../..
gds write build/gds/core.gds
puts "core.tcl: written build/gds/core.gds and cells/core_routes.sp"
quit -noprompt

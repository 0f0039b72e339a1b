# core.tcl: draws `core` (cells/core.sp) once, as an RF layout, from the IHP SG13G2 kit's Magic device
# generators, and writes build/gds/core.gds and the routes' ladder cells/core_routes.sp.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# (make layout), from the project's root.
#
# Floorplan (x = 0 is the axis; y grows upward; um). The gm pair on the axis, fingers vertical, A B B A
# units of ten fingers with a dummy at each end, even pitch: its drains' via columns in the upper half of
# the fingers, up to TopMetal1 islands; DA's islands joined by a TopMetal2 band that turns up as DA's bar,
# DB's on TopMetal1 to DB's bar; its sources (T) in the lower half, down a T slab. The tail right under
# it: the EN switch ME (T up, ND down), the mirror MT (ND up, VSS down; units with a tap between them)
# with MD between two dummies on MT's centroid, its source on its own (Kelvin) line to the VSS port; T,
# ND and VSS are slabs (Metal3 to TopMetal1) with a via column on every strip. Above the gm pair the
# primary bank: rows of unit columns (DA MIM, switch, DB MIM; bias and gate resistors beside as rppd
# segments in series), each bit on a common centroid, rows alternating so that a strap (TopMetal1 over
# the plates, TopMetal2 over it) serves two rows; DA's and DB's bars cross the rows; the drains' ground
# capacitors and ground units in two columns at the left, on their own return VSSC. The secondary bank
# likewise at the right, centred in height on the gm pair's gate straps, so that GA's strap over its
# bottom row and GB's strap under that row lie equally near the ports (short trunks both). Straps reach
# strap_in into their rows, only as far as the MIMs' top plates need (design failures 121). Drivers,
# rails and dividers beside each bank; the tail's bias (MCC, RF, RN, CN) under the mirror, CF apart at the bottom.
# Every size and count is in the table below; every coordinate follows from it.
#
# Figures of this drawing (make layout with the units' bias resistors in rhigh; computed from the drawn
# geometry with the kit's typical sheet and via resistances, not from an RC extraction):
#   area 445 x 501 um (0.223 mm2, signoff's core.area_um2 2.230e5; 558 x 501 um with the bias
#     resistors in rppd, 96 um a resistor in three or four segments)
#   tail path wiring (T to the VSS port through ME and MT) 0.61 ohm (ME's via columns 0.39, MT's 0.13,
#     slabs 0.08): budget 1 ohm
#   bank unit wiring beyond its switch's contacts and Via1: 2.20 ohm a primary unit (a bit of n units
#     2.20/n) against Ron 10.5/n, 16.5 ohm a fine unit against 80/n: 21% each, budget 10% (missed)
#   trunks (port to the nearest strap of its net, TopMetal2, no via): DA 1.0 pH 0.004 ohm, DB 22.2 pH
#     0.043 ohm (missed: DB's first strap is a row above DA's), GA 7.5 pH 0.033 ohm, GB 7.5 pH 0.033
#     ohm (budget 10 pH, 0.05 ohm); the return VSSC to VSS 6.7 pH 0.199 ohm
#   wiring capacitance (signoff extract signoff/core_c.toml core, capacitors summed a net): DA 209 fF
#     (87 to VSS, 35 to T, 28 to DB, 14 to GA), DB 248 fF (86 to VSS, 34 to T, 20 to GB), GA 139 fF
#     (80 to VSS, 19 to GB), GB 147 fF (75 to VSS); with the rppd bias resistors (their columns 8.4 um
#     wider a primary unit) DA 234, DB 268, GA 166, GB 181 fF (design failures 145)
#   current (process specification 2.15, 85 C): T, ND, VSS 13 mA DC: worst via ME's ND strips' Via2 to
#     Via4, 0.81 mA a strip on 10 cuts, 0.08 mA a cut (0.4); worst track a strip's own Metal1 and Metal2
#     (ME), at most half its 0.81 mA, 0.41 mA against 0.66; slabs 5.6 um of TopMetal1 and more (84 mA).
#     Drains: 1.3 mA peak a strip (10 a side), Via2 0.16 mA a cut (8 a column), TopVia1 0.43 mA (1.4).
#     Tank bars TopMetal2 9.84 um (157 mA), straps 5.2 um and more of TopMetal1 and TopMetal2 (161 mA),
#     against about 76 mA peak of the bank's current at lo 00; GA/GB bars
#     6 um (96 mA) against about 23 mA; the gm pair's gate straps (Metal3 to Metal5, 3 um, 18 mA)
#     against about 17 mA peak, 12 mA rms; a primary unit's switch 4.1 mA peak on 15 Via2 cuts a side,
#     0.27 mA a cut. VDD carries the drivers' and rails' microamps.
# ---------------------------------------------------------------- sizes (um) and counts
# gm pair (cells/gm_pair.sp): fingers a side, finger width and length, fingers a unit (A B B A units)
set S(gm_nf) 24;    set S(gm_w) 10;   set S(gm_l) 0.6;  set S(gm_u) 12; set S(gm_ctap) 0.6
set S(gm_in) 1.8   ;# drains' via columns from yc + gm_in up, T's from yc - gm_in down (the islands' gap to the T slab)
# tail (cells/tail.sp): MT fingers, finger width, length, fingers a unit; MD; ME fingers, width, length
set S(mt_nf) 90;    set S(mt_w) 10;   set S(mt_l) 1;    set S(mt_u) 9
set S(md_w) 4.3;    set S(md_l) 1
set S(me_nf) 32;    set S(me_w) 10;   set S(me_l) 0.13
set S(mcc_nf) 22;   set S(mcc_w) 10;  set S(mcc_l) 1
set S(rf_l) 34;     set S(rf_b) 9;    set S(rn_l) 19;   set S(cn_w) 25.5; set S(cn_n) 2
set S(cf_w) 30;     set S(cf_n) 48;   set S(cf_cols) 8
# EN buffers: total widths (I2N 2 fingers, I2P 4, I3N 4, I3P 2)
set S(i1n_w) 2;     set S(i1p_w) 4;   set S(i2n_w) 12;  set S(i2p_w) 24;  set S(i3n_w) 20; set S(i3p_w) 8
# primary bank (cells/bank_pri.sp): units a bit; the unit's MIM side, switch (finger width, fingers,
# length), bias resistors' lengths; the ground units (n a side, MIM, hv switch, resistors); the fixed
# ground MIM (units a side, side); rails and drivers
set S(bp_bits) {band 5 c3 8 c2 4 c1 2 c0 1}
set S(bp_cw) 10.1;  set S(bp_sw_w) 7.5;  set S(bp_sw_nf) 8;  set S(bp_sw_l) 0.13
set S(bp_rg_l) 19.2; set S(bp_rx_l) 20
set S(bg_n) 2;      set S(bg_cw) 10;    set S(bg_sw_w) 10;  set S(bg_sw_nf) 24; set S(bg_sw_l) 0.6
set S(bg_rg_l) 19.2; set S(bg_rx_l) 20
set S(bf_n) 2;      set S(bf_cw) 14.6
set S(bp_rvm1_l) 77; set S(bp_rvm2_l) 61.6; set S(bp_rvl_l) 15.4; set S(bp_cvm) 18.3; set S(bp_cvl) 18.3
set S(drv_p1) 2;    set S(drv_n1) 1;    set S(drv_p2) 2;    set S(drv_n2) 1   ;# both banks' drivers
# secondary bank (cells/bank_sec.sp): units a bit, Ca, Cs, switch (finger width, fingers, length),
# resistors, rails; units a row of its array
set S(bs_bits) {f3 8 f2 4 f1 2 f0 1}
set S(bs_ca) 2.9;   set S(bs_cs) 2.31;  set S(bs_sw_w) 4;  set S(bs_sw_nf) 2;  set S(bs_sw_l) 0.13
set S(bs_rg_l) 20;  set S(bs_rx_l) 20
set S(bs_rvm1_l) 77; set S(bs_rvm2_l) 51; set S(bs_rvl_l) 25.8; set S(bs_cvm) 10; set S(bs_cvl) 10
set S(bs_cols) 5
set S(strap_in) 1.0                    ;# how far a strap reaches into its rows over the MIMs' plates
set S(fbar_w) 6.0                      ;# GA's and GB's TopMetal2 bars (trunks)
set S(fbar_gap) 5.0                    ;# between the two bars (their coupling counts twice in DM)
set S(bp_cols) 5                       ;# floating units a row of the array (rows: units / cols)
# resistors: segments (w 0.5) at this pitch, none longer than the column allows. The units' 50k-class
# bias resistors (bp_rx_l, bg_rx_l, bs_rx_l, bs_rg_l) are rhigh, one or two segments; the 10k gate
# resistors (bp_rg_l, bg_rg_l) are rppd
set S(r_pitch) 2.1
# wiring: gap between units of a row (lv, hv), gap between rows, the slabs' via columns' margin
set S(gstrap) 3.0;  set S(gap_lv) 3.6;  set S(gap_hv) 2.6; set S(row_gap) 4.0

set PORTS {VDD VSS IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T VSSC}

# ---------------------------------------------------------------- drawing helpers
# every coordinate on the 5 nm grid
proc snap {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [snap $v] }
proc bv {} { lmap v [box values] {expr {$v * 0.005}} }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc box2 {layer x y a b} { rect $layer [expr {$x - $a / 2.0}] [expr {$y - $b / 2.0}] [expr {$x + $a / 2.0}] [expr {$y + $b / 2.0}] }
# a column of vias from Metal(from) up to Metal(to) at x over y1..y2 on a strip: Via2 to Via4 0.2 um wide,
# TopVia1 0.62 (the metals are the slabs' or the strip's); arrays of cuts follow from the areas
proc vcol {from to x y1 y2} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y1 + 0.42}] [expr {$x + 0.31}] [expr {$y2 - 0.42}]
        } else {
            rect via$n [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            if {$n == 1} { rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}] }
            rect metal[expr {$n + 1}] [expr {$x - 0.1}] [expr {$y1 - 0.06}] [expr {$x + 0.1}] [expr {$y2 + 0.06}]
        }
    }
}
# a slab: the same rectangle on Metal(from) to Metal(to) (metal6 = TopMetal1, metal7 = TopMetal2)
proc slab {from to x1 y1 x2 y2} { for {set n $from} {$n <= $to} {incr n} { rect metal$n $x1 $y1 $x2 $y2 } }
# a via stack at a point, pads on every metal (a gate's or a small terminal's)
proc vstack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 5} { box2 metal5 $x $y 0.82 0.82; box2 via5 $x $y 0.62 0.62; box2 metal6 $x $y 1.64 1.64; continue }
        box2 metal$n $x $y 0.38 0.5; box2 metal[expr {$n + 1}] $x $y 0.38 0.5; box2 via$n $x $y 0.2 0.2
    }
}
# substrate tap (VSS through the substrate) with Metal1, at x y, w by h
proc ptap {x y w h} {
    box2 psubdiff $x $y $w $h
    set n [expr {int(($h - 0.44) / 0.72) + 1}]
    for {set i 0} {$i < $n} {incr i} { box2 psubdiffcont $x [expr {$y + ($i - ($n - 1) / 2.0) * 0.72}] 0.36 0.36 }
    box2 metal1 $x $y [expr {max(0.5, $w - 0.3)}] [expr {$h - 0.1}]
}

# an n-well tie on the left of PMOS d (n-well over it), its contact at height ry, taken by a Metal2
# stub to the track at y = ytrack
proc ntie {d ry ytrack} {
    set x1 [dict get $d x1]
    rect nwell [expr {$x1 - 2.0}] [dict get $d y1] [expr {$x1 + 0.3}] [dict get $d y2]
    set rx [expr {$x1 - 1.0}]
    box2 nsubdiff $rx $ry 0.6 0.6; box2 nsubdiffcont $rx $ry 0.36 0.36
    box2 metal1 $rx $ry 0.5 0.5; box2 via1 $rx $ry 0.28 0.28; box2 metal2 $rx $ry 0.38 0.5
    term2 $rx $ry $ytrack
}

# generate a device with its lower left at x y; its cell name and box
proc gen {inst gen par x y} {
    set p {m 1}
    if {[string match *mos $gen]} { set p [dict merge $p {guard 0 topc 1 botc 0 conn_gates 1 viagate 0}] }
    set p [dict merge $p $par]
    if {$gen in {rppd rhigh}} { dict set p bar 0; dict set p guard 0 }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$gen $inst {*}$p
    select cell $inst
    move to [um $x] [um $y]
    return [list [instance list celldef $inst] {*}[bv]]
}
proc labelpos {cell name} {
    global TOP
    load $cell
    select top cell
    lassign [bv] cx1 cy1
    if {[catch {findlabel $name}]} { load $TOP; error "no label $name in $cell" }
    lassign [bv] lx1 ly1
    load $TOP
    return [list [expr {$lx1 - $cx1}] [expr {$ly1 - $cy1}]]
}
# a MOS unit centred at xc, with its diffusion's centre line at yc: {strip x list} and geometry
#   D: strips 0 2 4 ...; S: strips 1 3 ...; the gate bar (Metal1) on top (or bottom with botc 1)
proc mos {inst gen w l nf xc yc {par {}}} {
    set pitch [expr {$l + 0.38}]
    set wc [expr {$nf * $pitch + ([string match *hv* $gen] ? 0.84 : 0.54)}]
    lassign [gen $inst $gen [dict merge [list w $w l $l nf $nf] $par] [expr {$xc - $wc / 2.0}] [expr {$yc - $w / 2.0 - 0.5}]] cell x1 y1 x2 y2
    lassign [labelpos $cell [expr {$nf == 1 ? "D" : "D0"}]] lx ly
    set dy [expr {$yc - ($y1 + $ly)}]
    if {abs($dy) > 0.001} { select cell $inst; move to [um $x1] [um [expr {$y1 + $dy}]]; set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}] }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [snap [expr {$x1 + $lx + $i * $pitch}]] }
    lassign [labelpos $cell G] gx gy
    dict create strips $xs yc $yc w $w gy [expr {$y1 + $gy}] x1 $x1 x2 $x2 y1 $y1 y2 $y2 pitch $pitch
}
proc strips {d parity} {
    set o {}
    set i 0
    foreach x [dict get $d strips] { if {$i % 2 == $parity} { lappend o $x }; incr i }
    return $o
}
# via columns on a device's D (0) or S (1) strips over its upper (up) or lower (dn) half, up to Metal(to)
proc half {d parity side to {in 0.9}} {
    set yc [dict get $d yc]; set h [expr {[dict get $d w] / 2.0 - 0.12}]
    lassign [expr {$side eq "up" ? [list [expr {$yc + $in}] [expr {$yc + $h}]] : [list [expr {$yc - $h}] [expr {$yc - $in}]]}] y1 y2
    foreach x [strips $d $parity] { vcol 2 $to $x $y1 $y2 }
    list $y1 $y2
}
# the gate bar (Metal1, on top): widened upward, with Via1 along it to a Metal2 bar; returns its y
proc gatebar {d {extend 0}} {
    set gy [dict get $d gy]
    set s [expr {$gy > [dict get $d yc] ? 1 : -1}]
    set xs [dict get $d strips]
    set a [expr {[lindex $xs 0] - 0.2 - $extend}]; set b [expr {[lindex $xs end] + 0.2 + $extend}]
    rect metal1 $a [expr {$gy - $s * 0.08}] $b [expr {$gy + $s * 0.52}]
    rect via1 [expr {[lindex $xs 0] + 0.1}] [expr {$gy + $s * 0.12}] [expr {[lindex $xs end] - 0.1}] [expr {$gy + $s * 0.32}]
    rect metal2 $a [expr {$gy + $s * 0.06}] $b [expr {$gy + $s * 0.38}]
    expr {$gy + $s * 0.22}
}
# a dummy unit: every terminal on VSS (Metal1 over it, a substrate tap beside it on side -1 or +1)
proc dummy {d side {off 0.9}} {
    rect metal1 [dict get $d x1] [expr {[dict get $d yc] - [dict get $d w] / 2.0 + 0.1}] [dict get $d x2] [expr {[dict get $d gy] + 0.08}]
    set xt [expr {$side < 0 ? [dict get $d x1] - $off : [dict get $d x2] + $off}]
    ptap $xt [dict get $d yc] 1.0 [dict get $d w]
    rect metal1 [expr {min($xt, [dict get $d x1] + 0.2)}] [expr {[dict get $d yc] - 1}] [expr {max($xt, [dict get $d x2] - 0.2)}] [expr {[dict get $d yc] + 1}]
}

set TOP core
load $TOP
units internal
set PORTXY {}

# ---------------------------------------------------------------- the gm pair
# units A B B A ..., a dummy of 2 fingers at each end; even pitch; A = M1 (drain DA, gate GA), B = M2
set nu [expr {2 * $S(gm_nf) / $S(gm_u)}]
set gp [expr {$S(gm_l) + 0.38}]
set uw [expr {$S(gm_u) * $gp + 0.84}]
set up [expr {$uw + $S(gap_hv)}]
set GM {}
# a substrate tie on the axis between the middle units (LU.b: N+ active within 20 um of a tie), which
# widens the middle gap by gm_ctap
set x0 [expr {-($nu - 1) / 2.0 * $up - $S(gm_ctap) / 2.0}]
for {set i 0} {$i < $nu} {incr i} {
    set s [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    set xi [expr {$x0 + $i * $up + ($i >= $nu / 2 ? $S(gm_ctap) : 0.0)}]
    dict set GM $i [mos gm$i sg13_hv_nmos $S(gm_w) $S(gm_l) $S(gm_u) $xi 0.0]
    dict set GMS $i $s
}
ptap 0.0 [dict get $GM 0 yc] 1.0 [dict get $GM 0 w]
set dw [expr {2 * $gp + 0.84}]
foreach k {l r} sgn {-1 1} {
    set xd [expr {$sgn * (($nu - 1) / 2.0 * $up + $S(gm_ctap) / 2.0 + $uw / 2.0 + $S(gap_hv) + $dw / 2.0)}]
    dummy [mos gmd$k sg13_hv_nmos $S(gm_w) $S(gm_l) 2 $xd 0.0] $sgn 1.4
}
set gmx1 [expr {$x0 - $up / 2.0 - $dw}]; set gmx2 [expr {-$gmx1}]
# drains (S strips) up to TopMetal1 islands over the upper halves; T (D strips) down over the lower halves
set isl {}
dict for {i d} $GM {
    lassign [half $d 1 up 6 $S(gm_in)] ya yb
    set xs [dict get $d strips]
    set a [expr {[lindex $xs 1] - 1.0}]; set b [expr {[lindex $xs end-1] + 1.0}]
    slab 3 6 $a $ya $b $yb
    dict set isl $i [list $a $b]
    dict set GMY $i [list $ya $yb]
    lassign [half $d 0 dn 6 $S(gm_in)] ta tb
}
# the T slab (Metal3 to TopMetal1) over the lower halves
set tx1 [expr {[lindex [dict get $GM 0 strips] 0] - 1.0}]; set tx2 [expr {-$tx1}]
# ---------------------------------------------------------------- the tail: ME, then MT with MD
set yme [expr {-$S(gm_w) - 1.6 - $S(row_gap) - $S(me_w) / 2.0}]
set ME [mos me sg13_lv_nmos $S(me_w) $S(me_l) $S(me_nf) 0.0 $yme]
lassign [half $ME 0 up 6] ea eb
lassign [half $ME 1 dn 6] na nb
slab 3 6 $tx1 $ea $tx2 $tb
set yenb [gatebar $ME 3.0]
# MT in units of mt_u fingers, the middle slot holding MD between two dummy fingers of MD's size
set mtn [expr {$S(mt_nf) / $S(mt_u)}]
set mp [expr {$S(mt_l) + 0.38}]
set muw [expr {$S(mt_u) * $mp + 0.54}]
set mup [expr {$muw + $S(gap_lv)}]
set mdw [expr {$mp + 0.54}]
set slot [expr {3 * $mdw + 2 * $S(gap_lv)}]
set ymt [expr {$yme - $S(me_w) - 1.6 - $S(row_gap)}]
set MT {}
for {set i 0} {$i < $mtn} {incr i} {
    set k [expr {$i - $mtn / 2.0 + 0.5}]
    set xc [expr {$k * $mup + ($k > 0 ? 1 : -1) * ($slot + $S(gap_lv)) / 2.0}]
    set d [mos mt$i sg13_lv_nmos $S(mt_w) $S(mt_l) $S(mt_u) $xc $ymt]
    dict set MT $i $d
    lassign [half $d 0 up 6] ma mb
    lassign [half $d 1 dn 6] va vb
    set yng [gatebar $d 0.4]
    # a substrate tap in the gap beyond the unit (LU.b: an NMOS within 20 um of a tap)
    foreach sgn {-1 1} {
        set xt [expr {$xc + $sgn * ($muw + $S(gap_lv)) / 2.0}]
        ptap $xt $ymt 0.8 $S(mt_w)
        vcol 1 3 $xt [expr {$ymt - $S(mt_w) / 2.0 + 0.3}] [expr {$ymt - 0.9}]
    }
}
set mx2 [expr {[lindex [dict get $MT [expr {$mtn - 1}] strips] end] + 1.0}]; set mx1 [expr {-$mx2}]
slab 3 6 $mx1 $ma $mx2 $mb
slab 3 6 $mx1 $va $mx2 $vb
# NG: one Metal2 line over the gate bars
rect metal2 $mx1 [expr {$yng - 0.16}] $mx2 [expr {$yng + 0.16}]
# MD and its dummies (MD's drain and gate joined on Metal1: IBIAS)
set ydm [expr {$ymt - ($S(mt_w) - $S(md_w)) / 2.0}]
set MD [mos md sg13_lv_nmos $S(md_w) $S(md_l) 1 0.0 $ymt]
foreach k {l r} sgn {-1 1} { dummy [mos mdd$k sg13_lv_nmos $S(md_w) $S(md_l) 1 [expr {$sgn * ($mdw + $S(gap_lv))}] $ymt] $sgn }
set mdx [dict get $MD strips]
rect metal1 [expr {[lindex $mdx 0] - 0.13}] [expr {$ymt + $S(md_w) / 2.0 - 0.3}] [expr {[lindex $mdx 0] + 0.13}] [expr {[dict get $MD gy] + 0.08}]
rect metal1 [expr {[lindex $mdx 0] - 0.13}] [expr {[dict get $MD gy] - 0.08}] [expr {[lindex $mdx 1] - 0.2}] [expr {[dict get $MD gy] + 0.08}]
# ND: ME's lower half to MT's upper halves, one slab; VSS: MT's lower halves joined below the row
slab 3 6 [expr {[lindex [dict get $ME strips] 0] - 1.0}] $mb [expr {[lindex [dict get $ME strips] end] + 1.0}] $nb
slab 3 6 $mx1 $mb $mx2 [expr {$mb + 2.0}]
set yvss [expr {$ymt - $S(mt_w) / 2.0 - 3.5}]
slab 3 6 $mx1 [expr {$yvss - 2.0}] $mx2 $va
# MD's drain (IBIAS) and Kelvin source (VSS) down on Metal2 under the VSS slab
foreach x $mdx { rect metal2 [expr {$x - 0.1}] [expr {$yvss - 4.0}] [expr {$x + 0.1}] $ymt }
rect metal2 [expr {[lindex $mdx 1] - 0.1}] [expr {$yvss - 2.75}] [expr {[lindex $mdx 1] + 0.1}] $ymt
# the Kelvin line meets the VSS slab at the port, the slab's lower edge on the axis
vstack 2 6 [lindex $mdx 1] [expr {$yvss - 2.0}]
rect metal7 -5.0 [expr {$yvss - 1.9}] 5.0 [expr {$va - 0.1}]
rect via6 -4.4 [expr {$yvss - 1.3}] 4.4 [expr {$va - 1.0}]
dict set PORTXY VSS [list 0.0 [expr {$yvss - 1.0}] metal7]
dict set PORTXY IBIAS [list [lindex $mdx 0] [expr {$yvss - 3.9}] metal2]
dict set PORTXY T [list 0.0 [expr {($ea + $tb) / 2.0}] metal6]

# ---------------------------------------------------------------- the gm pair's gates and drains
# gates: each unit's bar on Metal2; GB's strap (Metal3 to Metal5) above the row, GA's above it (GA's
# port the upper, as GA's first strap in the secondary bank is the upper); Metal2 risers from the bars,
# Via2 and Via3 at the straps
set ygb 0.0
dict for {i d} $GM { set ygb [gatebar $d 0.2] }
set yga [expr {$ygb + 1.0 + $S(gstrap) / 2.0}]
set ygg [expr {$yga + $S(gstrap) + 1.0}]
foreach net {GA GB} y [list $ygg $yga] sgn {1 1} {
    set xs {}
    dict for {i d} $GM { if {[dict get $GMS $i] eq [string index $net 1]} { lappend xs [expr {([dict get $d x1] + [dict get $d x2]) / 2.0}] } }
    foreach x $xs {
        rect metal2 [expr {$x - 0.6}] $ygb [expr {$x + 0.6}] [expr {$y + $S(gstrap) / 2.0}]
        rect via2 [expr {$x - 0.45}] [expr {$y - $S(gstrap) / 2.0 + 0.1}] [expr {$x + 0.45}] [expr {$y + $S(gstrap) / 2.0 - 0.1}]
    }
    set a [expr {$sgn < 0 ? $gmx1 - 2.0 : [tcl::mathfunc::min {*}$xs] - 1.0}]
    set b [expr {$sgn < 0 ? [tcl::mathfunc::max {*}$xs] + 1.0 : $gmx2 + 2.0}]
    slab 3 5 $a [expr {$y - $S(gstrap) / 2.0}] $b [expr {$y + $S(gstrap) / 2.0}]
    rect via3 [expr {$a + 0.2}] [expr {$y - $S(gstrap) / 2.0 + 0.1}] [expr {$b - 0.2}] [expr {$y + $S(gstrap) / 2.0 - 0.1}]
    rect via4 [expr {$a + 0.2}] [expr {$y - $S(gstrap) / 2.0 + 0.1}] [expr {$b - 0.2}] [expr {$y + $S(gstrap) / 2.0 - 0.1}]
    dict set PORTXY $net [list [expr {$sgn < 0 ? $a + 0.5 : $b - 0.5}] $y metal4]
}
# drains: DA's islands (A units) joined by a TopMetal2 band over the row, which turns up at the left as
# DA's bar; DB's islands (B units) joined on TopMetal1, up past DA's band and right to DB's bar
set iy1 [lindex [dict get $GMY 0] 0]; set iy2 [lindex [dict get $GMY 0] 1]
set aA {}; set aB {}
dict for {i d} $GM { lappend a[dict get $GMS $i] {*}[dict get $isl $i] }
set xbar [expr {([lindex $aA 0] + [lindex $aA 1]) / 2.0}]
set wbar [expr {[lindex $aA 1] - [lindex $aA 0]}]
set ydb [expr {$iy2 + 2.1}]
set ytop [expr {$ydb + $S(gstrap) * 2 + 4.0}]
rect metal7 [tcl::mathfunc::min {*}$aA] $iy1 [tcl::mathfunc::max {*}$aA] $iy2
foreach {a b} $aA { rect via6 [expr {$a + 0.1}] [expr {$iy1 + 0.1}] [expr {$b - 0.1}] [expr {$iy2 - 0.1}] }
rect metal7 [expr {$xbar - $wbar / 2.0}] $iy1 [expr {$xbar + $wbar / 2.0}] $ytop
set b1 [tcl::mathfunc::min {*}$aB]
rect metal6 $b1 $iy1 [tcl::mathfunc::max {*}$aB] [expr {$ydb + 4.0}]
rect metal6 $b1 $ydb [expr {-$xbar + $wbar / 2.0}] [expr {$ydb + 4.0}]
rect metal7 [expr {-$xbar - $wbar / 2.0}] $ydb [expr {-$xbar + $wbar / 2.0}] $ytop
rect via6 [expr {-$xbar - $wbar / 2.0 + 0.1}] [expr {$ydb + 0.1}] [expr {-$xbar + $wbar / 2.0 - 0.1}] [expr {$ydb + 3.9}]
dict set PORTXY DA [list $xbar [expr {$ytop - 1.0}] metal7]
dict set PORTXY DB [list [expr {-$xbar}] [expr {$ytop - 1.0}] metal7]

# ---------------------------------------------------------------- the primary bank
# Each unit a column, u measured from its DA end: DA MIM, switch (its drains' fifth toward the DA MIM,
# up to that MIM's bottom plate on Metal5; its sources' fifth toward the DB MIM), DB MIM. Its bias and
# gate resistors beside it as segments in series (rppd); their far ends (the bit's BX and G) at the DB
# end, where the bits' lines run on Metal3 under the DB strap. Rows of units alternate (DA at the top,
# then at the bottom), so that each strap (TopMetal1 over the MIMs' top plates, TopMetal2 over the
# strap) is shared by two rows. DA's and DB's TopMetal2 bars (from the gm pair) cross the rows.
set cwp [expr {$S(bp_cw) + 1.2}]
set bgw [expr {$S(bg_sw_nf) * ($S(bg_sw_l) + 0.38) + 0.84}]
set fwp [expr {$S(bf_cw) + 1.2}]
set H [expr {max(2 * $cwp + 2.8 + $S(bp_sw_w) + 0.6, 2 * ($S(bg_cw) + 1.2) + 2.8 + $S(bg_sw_w) + 0.6, 2 * $fwp + 3.0)}]
set lmax [expr {$H - 2.0}]
proc nseg {l parity} {
    set n [expr {int(ceil($l / $::lmax))}]
    if {$n % 2 != $parity} { incr n }
    return $n
}
# u (from the column's DA end) to y, in the current column (C(y0) its bottom, C(flip) 1 when DA is at the bottom)
proc Y {u} { expr {$::C(flip) ? $::C(y0) + $u : $::C(y0) + $::H - $u} }
proc yr {u1 u2} { set a [Y $u1]; set b [Y $u2]; list [expr {min($a, $b)}] [expr {max($a, $b)}] }
set EXTB {}
# nSD over each rhigh body (the units' bias resistors and the tail's RF), placed with EXTBlock at the end
set NSD {}
# a resistor (rppd or rhigh) of length l in n segments from x0 (pitch r_pitch), centred at u = uc; its
# first end (net a) toward DA (dir -1) or DB (+1); returns {x u} of its a end and of its b end
proc rchain {name type l n x0 uc dir} {
    set ls [expr {$l / double($n)}]
    set hp [expr {$ls / 2.0 + 0.24}]
    set yc [Y $uc]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$x0 + $k * $::S(r_pitch)}]
        gen ${name}_$k $type [list w 0.5 l $ls] [expr {$x - 0.25}] [expr {$yc - $ls / 2.0 - 0.43}]
        lappend ::EXTB [list [expr {$x - 0.43}] [expr {$yc - $ls / 2.0 - 0.61}] [expr {$x + 0.43}] [expr {$yc + $ls / 2.0 + 0.61}]]
        # Magic writes rhigh without nSD (7/0) over its body: the rectangle goes in at the end (as the tail's RF)
        if {$type eq "rhigh"} { lappend ::NSD [list [expr {$x - 0.45}] [expr {$yc - $ls / 2.0}] [expr {$x + 0.45}] [expr {$yc + $ls / 2.0}]] }
        # Metal2 on both ends' Via1 pads (the generator's alone are under M2.d's least area)
        foreach sg {-1 1} { box2 metal2 $x [expr {$yc + $sg * $hp}] 0.36 0.5 }
        if {$k < $n - 1} {
            # joined to the next segment at this one's far end
            set uj [expr {$uc + (($k % 2) ? 1 : -1) * $dir * $hp}]
            set yj [Y $uj]
            rect metal1 [expr {$x - 0.23}] [expr {$yj - 0.145}] [expr {$x + $::S(r_pitch) + 0.23}] [expr {$yj + 0.145}]
        }
    }
    set ub [expr {$uc + (($n % 2) ? -$dir : $dir) * $hp}]
    list [list $x0 [expr {$uc + $dir * $hp}]] [list [expr {$x0 + ($n - 1) * $::S(r_pitch)}] $ub]
}
# a MIM of side w centred at x, u
proc mim {name w x u} {
    set c [expr {$w + 1.2}]
    gen $name cap_cmim [list w $w l $w] [expr {$x - $c / 2.0}] [expr {[Y $u] - $c / 2.0}]
}
# a resistor end {x u} on Metal2 down to a line at absolute y (Via2 onto the line's Metal3)
proc toline {end yl} {
    lassign $end x u
    set y [Y $u]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yl) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yl) + 0.15}]
    box2 via2 $x $yl 0.2 0.2
}
# a resistor end {x u} up to Metal5 and across to x2 on Metal5 (an inner node to its MIM's bottom plate)
proc toplate {end x2} {
    lassign $end x u
    set y [Y $u]
    vstack 2 5 $x $y
    rect metal5 [expr {min($x, $x2)}] [expr {$y - 0.25}] [expr {max($x, $x2)}] [expr {$y + 0.25}]
}
# a switch's terminal fifth (drains toward DA: parity 0, or sources toward DB: 1), Via2 on its strips, a
# Metal3 to Metal5 bar, Metal5 on to the MIM's plate at u = up
proc swnode {d parity uf1 uf2 up} {
    set xs [dict get $d strips]
    foreach x [strips $d $parity] { vcol 2 3 $x {*}[yr $uf1 $uf2] }
    lassign [yr $uf1 $uf2] y1 y2
    set a [expr {[lindex $xs 0] - 0.3}]; set b [expr {[lindex $xs end] + 0.3}]
    slab 3 5 $a [expr {$y1 - 0.1}] $b [expr {$y2 + 0.1}]
    rect via3 [expr {$a + 0.15}] $y1 [expr {$b - 0.15}] $y2
    rect via4 [expr {$a + 0.15}] $y1 [expr {$b - 0.15}] $y2
    lassign [yr $uf1 $up] y1 y2
    rect metal5 $a $y1 $b $y2
}
# a floating unit (bank_pri_unit) of bit b, its column's left edge at x; lines: net -> y; returns its width
proc fu {name b x lines} {
    global S H cwp C
    set ux [expr {$x + $cwp / 2.0}]
    set w $S(bp_sw_w)
    mim ${name}_ca $S(bp_cw) $ux [expr {$cwp / 2.0}]
    mim ${name}_cb $S(bp_cw) $ux [expr {$H - $cwp / 2.0}]
    set us [expr {$cwp + 1.4 + $w / 2.0}]
    set par [list viadrn [lindex {-20 +20} $C(flip)] viasrc [lindex {+20 -20} $C(flip)] topc $C(flip) botc [expr {!$C(flip)}]]
    set d [mos ${name}_sw sg13_lv_nmos $w $S(bp_sw_l) $S(bp_sw_nf) $ux [Y $us] $par]
    swnode $d 0 [expr {$us - $w / 2.0 + 0.15}] [expr {$us - 0.3 * $w - 0.1}] [expr {$cwp - 0.6}]
    swnode $d 1 [expr {$us + 0.3 * $w + 0.1}] [expr {$us + $w / 2.0 - 0.15}] [expr {$H - $cwp + 0.6}]
    set yg [gatebar $d 1.0]
    # a substrate tap beside the switch (LU.b)
    ptap [expr {$x + 1.0}] [Y $us] 0.8 $w
    # resistors: RA (XA to BX, odd segments), RB (XB to BX, even), RG (G to GI, at the DB end)
    set x0 [expr {$x + $cwp + 1.6}]
    set na [nseg $S(bp_rx_l) 1]; set nb [nseg $S(bp_rx_l) 0]
    lassign [rchain ${name}_ra rhigh $S(bp_rx_l) $na $x0 [expr {$H / 2.0}] -1] ea eb
    toplate $ea [expr {$ux + $cwp / 2.0 - 0.6}]; toline $eb [dict get $lines bx_$b]
    set x1 [expr {$x0 + $na * $S(r_pitch)}]
    # RB's XB end where the 96 um rppd had it, over the DB MIM's plate (its joint clear of the gate bar)
    lassign [rchain ${name}_rb rhigh $S(bp_rx_l) $nb $x1 [expr {$H / 2.0 + 7.0}] 1] ea eb
    toplate $ea [expr {$ux + $cwp / 2.0 - 0.6}]; toline $eb [dict get $lines bx_$b]
    set x2 [expr {$x1 + $nb * $S(r_pitch)}]
    set hp [expr {$S(bp_rg_l) / 2.0 + 0.24}]
    lassign [rchain ${name}_rg rppd $S(bp_rg_l) 1 $x2 [expr {$H - 0.74 - $hp}] 1] ea eb
    toline $ea [dict get $lines g_$b]
    # GI: from RG's inner end along Metal2 to the switch's gate bar
    lassign $eb gx gu
    set gy [Y $gu]
    rect metal2 [expr {$gx - 0.1}] [expr {min($gy, $yg) - 0.16}] [expr {$gx + 0.1}] [expr {max($gy, $yg) + 0.16}]
    rect metal2 [expr {[lindex [dict get $d strips] end]}] [expr {$yg - 0.16}] [expr {$gx + 0.1}] [expr {$yg + 0.16}]
    expr {$x2 + $S(r_pitch) - 0.5 - $x}
}
# the ground units a side pair (two bank_gnd_units, one a drain): DA MIM, the two hv switches side by
# side (A's drains toward the DA MIM, B's toward the DB MIM, both sources on VSSC, joined by Metal3 in
# the gap between them), DB MIM; resistors beside; returns its width. vssc: x to take VSSC on to (Metal3)
proc gu {name x lines vssc} {
    global S H C bgw
    set gcw [expr {$S(bg_cw) + 1.2}]
    set ux [expr {$x + $bgw + 1.3}]
    set w $S(bg_sw_w)
    mim ${name}_ca $S(bg_cw) $ux [expr {$gcw / 2.0}]
    mim ${name}_cb $S(bg_cw) $ux [expr {$H - $gcw / 2.0}]
    set us [expr {$gcw + 1.4 + $w / 2.0}]
    set ua1 [expr {$us - $w / 2.0 + 0.12}]; set ua2 [expr {$us - 0.9}]
    set ub1 [expr {$us + 0.9}]; set ub2 [expr {$us + $w / 2.0 - 0.12}]
    foreach k {a b} sg {-1 1} {
        # A: gate bar toward DA, B: toward DB
        set tc [expr {$k eq "a" ? !$C(flip) : $C(flip)}]
        set d [mos ${name}_s$k sg13_hv_nmos $w $S(bg_sw_l) $S(bg_sw_nf) [expr {$ux + $sg * ($bgw / 2.0 + 1.3)}] [Y $us] [list topc $tc botc [expr {!$tc}]]]
        set xs [dict get $d strips]
        set xa [expr {[lindex $xs 0] - 0.3}]; set xb [expr {[lindex $xs end] + 0.3}]
        # drains (X) to their MIM's plate on Metal5; sources (VSSC) on Metal3 toward the gap
        if {$k eq "a"} { set ux1 $ua1; set ux2 $ua2; set uv1 $ub1; set uv2 $ub2; set up [expr {$gcw - 0.6}] } else {
            set ux1 $ub1; set ux2 $ub2; set uv1 $ua1; set uv2 $ua2; set up [expr {$H - $gcw + 0.6}] }
        foreach xx [strips $d 0] { vcol 2 5 $xx {*}[yr $ux1 $ux2] }
        lassign [yr $ux1 $ux2] y1 y2
        slab 3 5 $xa $y1 $xb $y2
        lassign [yr $ux1 $up] y1 y2
        rect metal5 $xa $y1 $xb $y2
        foreach xx [strips $d 1] { vcol 2 3 $xx {*}[yr $uv1 $uv2] }
        lassign [yr $uv1 $uv2] y1 y2
        rect metal3 [expr {$k eq "a" ? $xa : $ux - 0.7}] $y1 [expr {$k eq "a" ? $ux + 0.7 : $xb}] $y2
        set yg [gatebar $d 0.5]
        dict set G $k [list $yg [lindex $xs end]]
        # a substrate tap beyond the switch's outer end as well as the one in the gap (LU.b: each part
        # of the 24 um of N+ active within 20 um of a tie), 0.33 um outside its thick oxide (TGO.b 0.27)
        ptap [expr {$k eq "a" ? [dict get $d x1] - 0.9 : [dict get $d x2] + 0.9}] [Y $us] 0.6 $w
    }
    ptap $ux [Y $us] 0.6 $w
    # VSSC: the gap's Metal3 joins both sources; A's out to the left on Metal3
    lassign [yr $ua1 $ub2] y1 y2
    rect metal3 [expr {$ux - 0.7}] $y1 [expr {$ux + 0.7}] $y2
    lassign [yr $ub1 $ub2] y1 y2
    rect metal3 $vssc $y1 [expr {$x + 1.0}] $y2
    # resistors: RX A (odd), RX B (even), RG A, RG B
    set x0 [expr {$x + 2 * $bgw + 2.6 + 1.6}]
    set na [nseg $S(bg_rx_l) 1]; set nb [nseg $S(bg_rx_l) 0]
    lassign [rchain ${name}_rxa rhigh $S(bg_rx_l) $na $x0 [expr {$H / 2.0}] -1] ea eb
    toplate $ea [expr {$ux + $gcw / 2.0 - 0.6}]; toline $eb [dict get $lines bxg_band]
    set x1 [expr {$x0 + $na * $S(r_pitch)}]
    # RX B's X end over the DB MIM's plate, its joint clear of the gate bars' Metal2 runs
    lassign [rchain ${name}_rxb rhigh $S(bg_rx_l) $nb $x1 [expr {$H / 2.0 + 7.0}] 1] ea eb
    toplate $ea [expr {$ux + $gcw / 2.0 - 0.6}]; toline $eb [dict get $lines bxg_band]
    set x2 [expr {$x1 + $nb * $S(r_pitch)}]
    set hp [expr {$S(bg_rg_l) / 2.0 + 0.24}]
    foreach k {a b} {
        lassign [rchain ${name}_rg$k rppd $S(bg_rg_l) 1 $x2 [expr {$H - 0.74 - $hp}] 1] ea eb
        toline $ea [dict get $lines g_band]
        lassign $eb gx gu; set gy [Y $gu]
        lassign [dict get $G $k] yg xe
        rect metal2 [expr {$gx - 0.1}] [expr {min($gy, $yg) - 0.16}] [expr {$gx + 0.1}] [expr {max($gy, $yg) + 0.16}]
        rect metal2 $xe [expr {$yg - 0.16}] [expr {$gx + 0.1}] [expr {$yg + 0.16}]
        set x2 [expr {$x2 + $S(r_pitch)}]
    }
    expr {$x2 - 0.5 - $x}
}
# a fixed ground column: XCGA toward DA, XCGB toward DB, their bottom plates joined on Metal5 (VSSC),
# which goes on to the left to xv; returns its width
proc fx {name x xv} {
    global S H fwp
    set ux [expr {$x + $fwp / 2.0}]
    mim ${name}_a $S(bf_cw) $ux [expr {$fwp / 2.0}]
    mim ${name}_b $S(bf_cw) $ux [expr {$H - $fwp / 2.0}]
    lassign [yr [expr {$fwp - 1.0}] [expr {$H - $fwp + 1.0}]] y1 y2
    rect metal5 [expr {$ux - $fwp / 2.0 + 0.6}] $y1 [expr {$ux + $fwp / 2.0 - 0.6}] $y2
    lassign [yr [expr {$fwp + 0.2}] [expr {$H - $fwp - 0.2}]] y1 y2
    rect metal5 $xv $y1 $ux $y2
    expr {$fwp}
}

# the array: rows of floating units on a common centroid (pairs point-mirrored about the array's centre,
# the bits with an odd count on the two middle slots), the fixed and ground columns at the left of the
# two middle rows
set bits {}; set nfu 0
foreach {b n} $S(bp_bits) { lappend bits $b; incr nfu $n }
set ncol $S(bp_cols); set nrow [expr {($nfu + $ncol - 1) / $ncol}]
set slots {}
for {set r 0} {$r < $nrow} {incr r} { for {set c 0} {$c < $ncol} {incr c} {
    lappend slots [list [expr {hypot($r - ($nrow - 1) / 2.0, ($c - ($ncol - 1) / 2.0) * 0.8)}] $r $c]
} }
set left {}; set odd {}
foreach {b n} $S(bp_bits) { dict set left $b [expr {$n / 2}]; if {$n % 2} { lappend odd $b } }
set GRID {}
foreach sl [lsort -real -index 0 $slots] {
    lassign $sl - r c
    if {[dict exists $GRID "$r $c"]} continue
    set r2 [expr {$nrow - 1 - $r}]; set c2 [expr {$ncol - 1 - $c}]
    if {[llength $odd] >= 2} {
        dict set GRID "$r $c" [lindex $odd 0]; dict set GRID "$r2 $c2" [lindex $odd 1]; set odd [lrange $odd 2 end]; continue
    }
    set pick ""
    foreach b $bits { if {[dict get $left $b] > 0 && ($pick eq "" || [dict get $left $b] > [dict get $left $pick])} { set pick $b } }
    if {$pick eq ""} { if {[llength $odd]} { dict set GRID "$r $c" [lindex $odd 0]; set odd [lrange $odd 1 end] }; continue }
    dict incr left $pick -1
    dict set GRID "$r $c" $pick; dict set GRID "$r2 $c2" $pick
}
set na [nseg $S(bp_rx_l) 1]; set nb [nseg $S(bp_rx_l) 0]
set wfu [expr {$cwp + 1.6 + ($na + $nb + 1) * $S(r_pitch) + 1.0}]
set nag [nseg $S(bg_rx_l) 1]; set nbg [nseg $S(bg_rx_l) 0]
set wgu [expr {2 * $bgw + 4.2 + ($nag + $nbg + 2) * $S(r_pitch) + 1.0}]
set wfx [expr {$fwp + 2.0}]
set lnets {g_band bx_band bxg_band}
foreach b [lrange $bits 1 end] { lappend lnets g_$b bx_$b }
set gl [expr {0.9 + 0.6 * [llength $lnets] + 0.3}]
set gda 3.2
set xa0 [expr {-$ncol * $wfu / 2.0}]; set xa1 [expr {-$xa0}]
set xl [expr {$xa0 - $S(bg_n) / 2 * 0 - $wgu - $wfx}]
set ya0 [expr {$ytop + 2.0}]
set ROWY {}
set y [expr {$ya0 + 3.0}]
for {set r [expr {$nrow - 1}]} {$r >= 0} {incr r -1} {
    dict set ROWY $r $y
    set y [expr {$y + $H + (($r % 2) ? $gl : $gda)}]
}
set LINES {}
for {set r 0} {$r < $nrow} {incr r 2} {
    set yb [expr {[dict get $ROWY [expr {$r + 1}]] + $H}]
    set j 0
    foreach n $lnets {
        set yl [expr {$yb + 0.9 + 0.6 * $j}]
        dict set LINES $r $n $yl; dict set LINES [expr {$r + 1}] $n $yl
        rect metal3 [expr {$xl - 30.0}] [expr {$yl - 0.15}] $xa1 [expr {$yl + 0.15}]
        incr j
    }
}
set ng 0; set nf 0
for {set r 0} {$r < $nrow} {incr r} {
    set C(flip) [expr {$r % 2}]; set C(y0) [dict get $ROWY $r]
    for {set c 0} {$c < $ncol} {incr c} {
        if {![dict exists $GRID "$r $c"]} continue
        fu u${r}_$c [dict get $GRID "$r $c"] [expr {$xa0 + $c * $wfu + ($r % 2) * $S(r_pitch) / 2.0}] [dict get $LINES $r]
    }
    if {$r == $nrow / 2 - 1 || $r == $nrow / 2} {
        set xf [expr {$xa0 - $wgu - $wfx}]
        fx fx$r $xf [expr {$xf - 4.0}]
        gu gu$r [expr {$xa0 - $wgu}] [dict get $LINES $r] [expr {$xf + $fwp / 2.0 - 3.5}]
        # VSSC: the ground units' Metal3 onto the fixed column's Metal5
        lassign [yr [expr {$S(bg_cw) + 1.2 + 1.4 + $S(bg_sw_w) / 2.0 + 0.9}] [expr {$H - $fwp + 0.9}]] y1 y2
        if {$y2 > $y1 + 0.6} {
            rect metal4 [expr {$xf + $fwp / 2.0 - 3.0}] $y1 [expr {$xf + $fwp / 2.0 + 3.0}] $y2
            rect via3 [expr {$xf + $fwp / 2.0 - 2.8}] [expr {$y1 + 0.1}] [expr {$xf + $fwp / 2.0 + 2.8}] [expr {$y2 - 0.1}]
            rect via4 [expr {$xf + $fwp / 2.0 - 2.8}] [expr {$y1 + 0.1}] [expr {$xf + $fwp / 2.0 + 2.8}] [expr {$y2 - 0.1}]
        }
        lappend VSSCY [Y [expr {$H / 2.0}]]
    }
}
# straps: TopMetal1 over the MIMs' top plates and the gap, TopMetal2 over it (but where the other net's
# bar crosses), TopVia2 in the gap
set xsl [expr {$xa0 - $wgu - $wfx}]
set wb2 [expr {$wbar / 2.0}]
set bars [list DA $xbar DB [expr {-$xbar}]]
set ys {}
for {set r 0} {$r <= $nrow} {incr r} {
    if {$r == 0} { set y1 [expr {[dict get $ROWY 0] + $H}]; set y2 [expr {$y1 + 3.0}] } elseif {$r == $nrow} {
        set y2 [dict get $ROWY [expr {$nrow - 1}]]; set y1 [expr {$y2 - 3.0}] } else {
        set y1 [expr {[dict get $ROWY $r] + $H}]; set y2 [dict get $ROWY [expr {$r - 1}]] }
    set net [expr {$r % 2 ? "DB" : "DA"}]
    set other [expr {$net eq "DA" ? "DB" : "DA"}]
    set x1 [expr {($r == $nrow / 2) ? $xsl : $xa0}]
    if {$r == $nrow / 2 - 1 || $r == $nrow / 2 + 1} { set x1 $xsl }
    rect metal6 $x1 [expr {$y1 - $S(strap_in)}] $xa1 [expr {$y2 + $S(strap_in)}]
    set xo [dict get $bars $other]
    rect metal7 $x1 [expr {$y1 - $S(strap_in)}] [expr {$xo - $wb2 - 2.2}] [expr {$y2 + $S(strap_in)}]
    rect metal7 [expr {$xo + $wb2 + 2.2}] [expr {$y1 - $S(strap_in)}] $xa1 [expr {$y2 + $S(strap_in)}]
    foreach {xa xb} [list [expr {$x1 + 1.0}] [expr {$xo - $wb2 - 3.2}] [expr {$xo + $wb2 + 3.2}] [expr {$xa1 - 1.0}]] {
        rect via6 $xa [expr {$y1 + 0.3}] $xb [expr {$y2 - 0.3}]
    }
    lappend ys $y2
}
set yatop [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]
foreach {net xb} $bars { rect metal7 [expr {$xb - $wb2}] $ytop [expr {$xb + $wb2}] $yatop }
# VSSC's port: the fixed columns' Metal5 up to TopMetal2 at the array's left edge
set xv [expr {$xsl - 4.0}]
lassign [lsort -real $VSSCY] yv1 yv2
dict set PORTXY VSSC [list [expr {$xsl - 4.0}] [expr {($yv1 + $yv2) / 2.0}] metal5]
rect metal5 [expr {$xsl - 7.5}] [expr {$yv1 - 1.0}] [expr {$xsl + 0.5}] [expr {$yv2 + 1.0}]
foreach yv [list $yv1 $yv2] { rect metal5 [expr {$xv - 1.5}] [expr {$yv - $H / 2.0 + $fwp - 1.0}] [expr {$xsl + 1.0}] [expr {$yv + $H / 2.0 - $fwp + 1.0}] }
# ---------------------------------------------------------------- bank drivers (both banks)
# One row a bit, lower left at x y: N1 N2 [N3] P1 P2 [P3] (w from the table, L 0.13, one finger);
# tracks (Metal3) below the row for the strips and ties: VSS VDD VM VL g bx [bxg]; above it for the
# gates: in g. Returns {x_end {net y ...}}: the tracks' right ends go on to the spines.
proc term2 {x y yt} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    box2 via2 $x $yt 0.2 0.2
}
proc drv {tag in g bx vm vl x y {bxg {}}} {
    global S
    set tn [list VSS VDD $vm $vl $g $bx]
    if {$bxg ne ""} { lappend tn $bxg }
    set ty {}; set k 0
    foreach n $tn { dict set ty $n [expr {$y + 0.45 + 0.6 * $k}]; incr k }
    set yb [expr {$y + 0.45 + 0.6 * $k + 1.0}]
    set devs [list n1 n $S(drv_n1) $g $in VSS {} n2 n $S(drv_n2) $bx $g $vl {} p1 p $S(drv_p1) $g $in VDD VDD p2 p $S(drv_p2) $bx $g $vm $vm]
    if {$bxg ne ""} { set devs [linsert $devs 14 n3 n $S(drv_n1) $bxg $g VSS {}]; lappend devs p3 p $S(drv_p1) $bxg $g VDD VDD }
    set xx [expr {$x + 0.5}]
    set gts {}; set top 0
    foreach {k ty_ w dn gn sn bn} $devs {
        if {$ty_ eq "p"} { set xx [expr {$xx + 3.2}] }
        set d [mos ${tag}_$k [expr {$ty_ eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}] $w 0.13 1 [expr {$xx + 0.6}] [expr {$yb + $w / 2.0}]]
        lassign [dict get $d strips] xd xs
        set ye [expr {$yb + 0.2}]
        term2 $xd $ye [dict get $ty $dn]; term2 $xs $ye [dict get $ty $sn]
        set yg [gatebar $d 0.0]
        lappend gts [list [expr {($xd + $xs) / 2.0}] $yg $gn]
        set top [expr {max($top, $yg)}]
        if {$bn ne ""} {
            ntie $d [expr {$yb + $w / 2.0}] [dict get $ty $bn]
        } elseif {$ty_ eq "n"} {
            ptap [expr {[dict get $d x2] + 0.7}] [expr {$yb + $w / 2.0}] 0.6 [expr {max($w, 0.6)}]
        }
        set xx [expr {[dict get $d x2] + 1.6}]
    }
    set ya [expr {$top + 1.0}]
    dict set ty $in.g [expr {$ya}]; dict set ty $g.g [expr {$ya + 0.6}]
    foreach gt $gts {
        lassign $gt gx gy gn
        set yt [dict get $ty $gn.g]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$yt + 0.15}]
        box2 via2 $gx $yt 0.2 0.2
    }
    foreach {n yt} $ty { rect metal3 [expr {$n in [list VSS VDD $vm $vl] ? $x - 4.6 : $x}] [expr {$yt - 0.15}] $xx [expr {$yt + 0.15}] }
    list $xx $ty [expr {$ya + 1.2}]
}
# the primary bank's bit lines: a Metal4 spine a net at the array's left, on both bundles of lines;
# its drivers in a column left of the spines (band's row with the ground units' driver), the rails VDD,
# VSS, VM, VL on Metal4 left of them, the divider and the rails' MIMs beyond
proc spines {nets x0 ys} {
    set sx {}; set k 0
    foreach n $nets {
        set x [expr {$x0 - 0.8 * $k}]
        set y1 [tcl::mathfunc::min {*}[dict get $ys $n]]; set y2 [tcl::mathfunc::max {*}[dict get $ys $n]]
        rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
        foreach y [dict get $ys $n] { box2 via3 $x $y 0.2 0.2 }
        dict set sx $n $x; incr k
    }
    return $sx
}
proc rails {nets x0 y1 y2} {
    set rx {}; set k 0
    foreach n $nets { set x [expr {$x0 - 1.2 * $k}]; rect metal4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2; dict set rx $n $x; incr k }
    return $rx
}
# a rail divider: resistors {name l a b} vertical at x, x - pitch ..., bottoms at y; ends on Metal3 to
# the rails (Via3), MIMs {name w top} below them
proc divider {res caps x y rx} {
    set ymin $y
    foreach r $res {
        lassign $r name l a b
        gen $name rppd [list w 0.5 l $l] [expr {$x - 0.25}] [expr {$y - $l - 0.86}]
        set yc [expr {$y - $l / 2.0 - 0.43}]
        lappend ::EXTB [list [expr {$x - 0.43}] [expr {$yc - $l / 2.0 - 0.61}] [expr {$x + 0.43}] [expr {$yc + $l / 2.0 + 0.61}]]
        foreach n [list $a $b] sg {1 -1} {
            set ye [expr {$yc + $sg * ($l / 2.0 + 0.24)}]
            box2 metal2 $x $ye 0.36 0.5
            set xr [dict get $rx $n]
            rect metal2 [expr {min($x, $xr) - 0.2}] [expr {$ye - 0.15}] [expr {max($x, $xr) + 0.2}] [expr {$ye + 0.15}]
            vstack 2 4 $xr $ye
        }
        set ymin [expr {min($ymin, $y - $l - 1.0)}]
        set x [expr {$x - $::S(r_pitch)}]
        set y [expr {$y - 1.5}]
    }
    set x [expr {$x - 2.0}]
    set yc [expr {$ymin - 3.0}]
    foreach c $caps {
        lassign $c name w top
        set cw [expr {$w + 1.2}]
        gen $name cap_cmim [list w $w l $w] [expr {$x - $cw}] [expr {$yc - $cw}]
        # top plate: TopMetal1 -> TopVia1 -> Metal5 -> down to Metal3 -> rail; bottom plate (VSS) likewise
        set cx [expr {$x - $cw / 2.0}]; set cy [expr {$yc - $cw / 2.0}]
        foreach n [list $top VSS] sg {1 -1} {
            set px [expr {$cx + $sg * ($cw / 2.0 + 1.5)}]
            if {$n eq $top} {
                rect metal6 $cx [expr {$cy - 0.82}] $px [expr {$cy + 0.82}]
                vstack 3 6 $px $cy
            } else {
                rect metal5 $px [expr {$cy - 0.5}] $cx [expr {$cy + 0.5}]
                vstack 3 5 $px $cy
            }
            set xr [dict get $rx $n]
            rect metal3 [expr {min($px, $xr) - 0.2}] [expr {$cy - 0.25 + $sg * 1.5}] [expr {max($px, $xr) + 0.2}] [expr {$cy + 0.25 + $sg * 1.5}]
            rect metal3 [expr {$px - 0.19}] [expr {$cy - 0.25}] [expr {$px + 0.19}] [expr {$cy + 0.25 + $sg * 1.5}]
            box2 via3 $xr [expr {$cy + $sg * 1.5}] 0.2 0.2
        }
        set yc [expr {$yc - $cw - 6.0}]
    }
}
set bys {}
foreach r {0 2} { foreach n $lnets { dict lappend bys $n [dict get $LINES $r $n] } }
set xsp [expr {$xsl - 8.0}]
set ydr [expr {[dict get $LINES 2 [lindex $lnets end]] + 4.0}]
set xdr [expr {$xsp - 0.8 * [llength $lnets] - 34.0}]
set y $ydr
set DRV {}
foreach {b n} $S(bp_bits) {
    lassign [drv bp$b [string toupper $b] g_$b bx_$b VMP VLP $xdr $y [expr {$b eq "band" ? "bxg_band" : ""}]] xe ty yn
    foreach nn [concat g_$b bx_$b [expr {$b eq "band" ? "bxg_band" : ""}]] {
        dict lappend bys $nn [dict get $ty $nn]
        rect metal3 $xe [expr {[dict get $ty $nn] - 0.15}] [expr {$xsp + 0.3}] [expr {[dict get $ty $nn] + 0.15}]
    }
    dict lappend bys g_$b [dict get $ty g_$b.g]
    rect metal3 $xe [expr {[dict get $ty g_$b.g] - 0.15}] [expr {$xsp + 0.3}] [expr {[dict get $ty g_$b.g] + 0.15}]
    dict set DRV $b $ty
    dict set PORTXY [string toupper $b] [list [expr {$xdr + 0.2}] [dict get $ty [string toupper $b].g] metal3]
    set y $yn
}
spines $lnets $xsp $bys
set yrb [expr {$ydr - 12.0 - max($S(bp_rvm1_l), $S(bp_rvm2_l), $S(bp_rvl_l)) - 2.0 * (max($S(bp_cvm), $S(bp_cvl)) + 7.2)}]
set RX [rails {VSS VDD VMP VLP} [expr {$xdr - 0.6}] $yrb [expr {$y + 1.0}]]
dict for {b ty} $DRV { foreach n {VSS VDD VMP VLP} { box2 via3 [dict get $RX $n] [dict get $ty $n] 0.2 0.2 } }
# VSS: the rail on to the tail's VSS slab (Metal4, 2 um); VDD's port at its rail's foot
set xr [dict get $RX VSS]
rect metal4 [expr {$xr - 0.4}] [expr {$yvss - 1.5}] [expr {$xr + 1.0}] [expr {$yrb + 1.0}]
rect metal4 [expr {$xr - 0.4}] [expr {$yvss - 1.5}] [expr {$mx1 + 5.0}] [expr {$yvss + 0.5}]
dict set PORTXY VDD [list [dict get $RX VDD] [expr {$yrb + 1.0}] metal4]
divider [list [list rvm1 $S(bp_rvm1_l) VDD VMP] [list rvm2 $S(bp_rvm2_l) VMP VLP] [list rvl $S(bp_rvl_l) VLP VSS]] \
    [list [list cvm $S(bp_cvm) VMP] [list cvl $S(bp_cvl) VLP]] [expr {$xdr - 6.0}] [expr {$ydr - 3.0}] $RX

# ---------------------------------------------------------------- the tail's bias: MCC, RF, RN, CN, CF, EN buffers
# below the VSS slab: MCC on the axis (its strips all ENB3, its gate NG); RF (rhigh, b bends drawn as b + 1
# straight segments in series, design failures 39) and RN right of the mirror; NG down the right side
set ymc [expr {$yvss - 9.0 - $S(mcc_w) / 2.0}]
set MCC [mos mcc sg13_lv_nmos $S(mcc_w) $S(mcc_l) $S(mcc_nf) 0.0 $ymc]
set xs [dict get $MCC strips]
foreach x $xs { vcol 2 3 $x [expr {$ymc - $S(mcc_w) / 2.0 + 0.3}] [expr {$ymc - 0.5}] }
rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ymc - $S(mcc_w) / 2.0 + 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ymc - 0.4}]
foreach sg {-1 1} { ptap [expr {$sg * ([lindex $xs end] + 1.5)}] $ymc 0.8 $S(mcc_w) }
set ymg [gatebar $MCC 0.4]
# NG: the mirror's gate line out to the right, down past the row to MCC's gate and on to RF and CF
set xng [expr {$mx2 + 3.0}]
rect metal2 [expr {$mx2 - 1.0}] [expr {$yng - 0.16}] [expr {$xng + 0.2}] [expr {$yng + 0.16}]
set ycf [expr {min($ymc - $S(mcc_w) / 2.0 - 8.0, $yvss - 12.0 - max($S(rf_l), $S(cn_n) * ($S(cn_w) + 3.2)))}]
rect metal2 [expr {$xng - 0.2}] [expr {$ycf - 2.0}] [expr {$xng + 0.2}] [expr {$yng + 0.16}]
rect metal2 [lindex $xs end] [expr {$ymg - 0.16}] [expr {$xng + 0.2}] [expr {$ymg + 0.16}]
# RF: segments right of the NG line, IBIAS at the first one's top, NG at the last one's
set nrf [expr {$S(rf_b) + 1}]
set yrt [expr {$yvss - 6.0}]
set xr0 [expr {$xng + 3.0}]
for {set k 0} {$k < $nrf} {incr k} {
    set x [expr {$xr0 + $k * $S(r_pitch)}]
    gen rf$k rhigh [list w 0.5 l $S(rf_l)] [expr {$x - 0.25}] [expr {$yrt - $S(rf_l) - 0.86}]
    set yc [expr {$yrt - $S(rf_l) / 2.0 - 0.43}]
    lappend EXTB [list [expr {$x - 0.43}] [expr {$yc - $S(rf_l) / 2.0 - 0.61}] [expr {$x + 0.43}] [expr {$yc + $S(rf_l) / 2.0 + 0.61}]]
    lappend NSD [list [expr {$x - 0.45}] [expr {$yc - $S(rf_l) / 2.0}] [expr {$x + 0.45}] [expr {$yc + $S(rf_l) / 2.0}]]
    foreach sg {-1 1} { box2 metal2 $x [expr {$yc + $sg * ($S(rf_l) / 2.0 + 0.24)}] 0.36 0.5 }
    if {$k < $nrf - 1} {
        set yj [expr {$yc + (($k % 2) ? 1 : -1) * ($S(rf_l) / 2.0 + 0.24)}]
        rect metal1 [expr {$x - 0.23}] [expr {$yj - 0.145}] [expr {$x + $S(r_pitch) + 0.23}] [expr {$yj + 0.145}]
    }
}
set yrtop [expr {$yrt - 0.19}]
set xrl [expr {$xr0 + ($nrf - 1) * $S(r_pitch)}]
# IBIAS: MD's line over to RF's first segment and RN; NG from RF's last segment back to the NG line
rect metal2 [expr {[lindex $mdx 0] - 0.1}] [expr {$yvss - 4.66}] [expr {[lindex $mdx 0] + 0.1}] [expr {$yvss - 3.9}]
rect metal2 [expr {[lindex $mdx 0] - 0.1}] [expr {$yvss - 4.66}] [expr {$xng - 1.0}] [expr {$yvss - 4.34}]
vstack 2 3 [expr {$xng - 1.0}] [expr {$yvss - 4.5}]
rect metal3 [expr {$xng - 1.2}] [expr {$yvss - 4.7}] [expr {$xr0 + 0.2}] [expr {$yvss - 4.3}]
vstack 2 3 $xr0 [expr {$yvss - 4.5}]
rect metal2 [expr {$xr0 - 0.1}] [expr {$yvss - 4.6}] [expr {$xr0 + 0.1}] $yrtop
set ynr [expr {$yrtop + 0.45}]
rect metal2 [expr {$xrl - 0.1}] $yrtop [expr {$xrl + 0.1}] [expr {$ynr + 0.16}]
vstack 2 3 $xrl $ynr
rect metal3 [expr {$xng - 0.2}] [expr {$ynr - 0.2}] [expr {$xrl + 0.2}] [expr {$ynr + 0.2}]
vstack 2 3 $xng $ynr
# RN (IBIAS to NB) and CN (NB to VSS) right of RF
set xrn [expr {$xrl + 3.0}]
gen rn rppd [list w 0.5 l $S(rn_l)] [expr {$xrn - 0.25}] [expr {$yrt - $S(rn_l) - 0.86}]
set yc [expr {$yrt - $S(rn_l) / 2.0 - 0.43}]
lappend EXTB [list [expr {$xrn - 0.43}] [expr {$yc - $S(rn_l) / 2.0 - 0.61}] [expr {$xrn + 0.43}] [expr {$yc + $S(rn_l) / 2.0 + 0.61}]]
foreach sg {-1 1} { box2 metal2 $xrn [expr {$yc + $sg * ($S(rn_l) / 2.0 + 0.24)}] 0.36 0.5 }
rect metal3 [expr {$xr0 - 0.2}] [expr {$yvss - 4.7}] [expr {$xrn + 0.2}] [expr {$yvss - 4.3}]
vstack 2 3 $xrn [expr {$yvss - 4.5}]
rect metal2 [expr {$xrn - 0.1}] [expr {$yvss - 4.6}] [expr {$xrn + 0.1}] $yrtop
set ynb [expr {$yc - $S(rn_l) / 2.0 - 0.24}]
set cnw [expr {$S(cn_w) + 1.2}]
for {set k 0} {$k < $S(cn_n)} {incr k} {
    set cx [expr {$xrn + 4.0 + $cnw / 2.0}]; set cy [expr {$yrt - $cnw / 2.0 - $k * ($cnw + 2.0)}]
    gen cn$k cap_cmim [list w $S(cn_w) l $S(cn_w)] [expr {$cx - $cnw / 2.0}] [expr {$cy - $cnw / 2.0}]
}
# CN's top plates (NB) joined on TopMetal1 at the left, down to RN's foot; bottom plates (VSS) on Metal5
set cx [expr {$xrn + 4.0 + $cnw / 2.0}]
set cyb [expr {$yrt - $cnw / 2.0 - ($S(cn_n) - 1) * ($cnw + 2.0)}]
rect metal6 [expr {$cx - 6.0}] $cyb [expr {$cx + 6.0}] [expr {$yrt - $cnw / 2.0}]
rect metal5 [expr {$cx + $cnw / 2.0 - 3.0}] [expr {$cyb - 2.0}] [expr {$cx + $cnw / 2.0 + 3.0}] [expr {$yrt - 1.0}]
set xnb [expr {$xrn + 2.0}]
vstack 2 6 $xnb $ynb
rect metal2 [expr {$xrn - 0.1}] [expr {$ynb - 0.15}] $xnb [expr {$ynb + 0.15}]
rect metal6 [expr {$xnb - 0.82}] [expr {$ynb - 0.82}] $cx [expr {$ynb + 0.82}]
# CN's VSS: its bottom plates' Metal5 up and over to the VSS slab
rect metal5 [expr {$mx2 - 3.0}] [expr {$yvss - 1.8}] [expr {$cx + $cnw / 2.0 + 3.0}] [expr {$yvss - 0.2}]
rect metal5 [expr {$cx + $cnw / 2.0 - 3.0}] [expr {$yvss - 1.8}] [expr {$cx + $cnw / 2.0 + 3.0}] [expr {$yrt - 1.0}]
dict set PORTXY NB [list $cx [expr {$yrt - $cnw / 2.0}] metal6]
# CF: units in rows under everything; top plates (NG) on TopMetal1 strips a row, joined at the right to
# the NG line; bottom plates (VSS) on Metal5 bridges, joined to the VSS slab by a Metal5 strap at the left
set cfw [expr {$S(cf_w) + 1.2}]; set cfp [expr {$cfw + 2.0}]
set ncf $S(cf_cols); set nrw [expr {($S(cf_n) + $ncf - 1) / $ncf}]
set cfx0 [expr {-($ncf * $cfp - 2.0) / 2.0}]
set k 0
for {set r 0} {$r < $nrw} {incr r} {
    set cy [expr {$ycf - $cfw / 2.0 - $r * $cfp}]
    for {set c 0} {$c < $ncf && $k < $S(cf_n)} {incr c; incr k} {
        gen cf$k cap_cmim [list w $S(cf_w) l $S(cf_w)] [expr {$cfx0 + $c * $cfp}] [expr {$cy - $cfw / 2.0}]
        if {$c > 0} { rect metal5 [expr {$cfx0 + $c * $cfp - 2.2}] [expr {$cy - 3.0}] [expr {$cfx0 + $c * $cfp + 0.2}] [expr {$cy + 3.0}] }
    }
    rect metal6 $cfx0 [expr {$cy - 5.0}] [expr {$cfx0 + $ncf * $cfp + 2.0}] [expr {$cy + 5.0}]
    if {$r > 0} { rect metal5 [expr {$cfx0 + 2.0}] [expr {$cy + $cfw / 2.0 - 0.2}] [expr {$cfx0 + 8.0}] [expr {$cy + $cfp - $cfw / 2.0 + 0.2}] }
}
set cfx1 [expr {$cfx0 + $ncf * $cfp}]
set cfyb [expr {$ycf - $cfw / 2.0 - ($nrw - 1) * $cfp}]
rect metal6 $cfx1 [expr {$cfyb - 5.0}] [expr {$cfx1 + 4.0}] [expr {$ycf - $cfw / 2.0 + 5.0}]
rect metal2 [expr {$xng - 0.2}] [expr {$ycf - 2.0}] [expr {$cfx1 + 2.0}] [expr {$ycf - 1.6}]
vstack 2 6 [expr {$cfx1 + 2.0}] [expr {$ycf - 1.8}]
rect metal6 [expr {$cfx1 + 1.0}] [expr {$ycf - 2.5}] [expr {$cfx1 + 4.0}] [expr {$ycf - $cfw / 2.0 + 5.0}]
# CF's VSS: Metal5 from its top-left unit up to the VSS route (Metal4) at yvss
set xcv [expr {$cfx0 + 4.0}]
rect metal5 [expr {$xcv - 2.0}] [expr {$ycf - 3.0}] [expr {$xcv + 2.0}] [expr {$yvss + 0.3}]
rect via4 [expr {$xcv - 1.8}] [expr {$yvss - 1.3}] [expr {$xcv + 1.8}] [expr {$yvss + 0.3}]
# EN buffers, left of the mirror: a row of {name type finger-width fingers D G S B}, tracks (Metal3) below
# for the strips and ties, above for the gates
proc brow {devs below above x y} {
    set ty {}; set k 0
    foreach n $below { dict set ty $n [expr {$y + 0.45 + 0.6 * $k}]; incr k }
    set yb [expr {$y + 0.45 + 0.6 * $k + 1.0}]
    set xx [expr {$x + 0.5}]; set top 0; set gts {}
    foreach {name ty_ w nf dn gn sn bn} $devs {
        if {$ty_ eq "p"} { set xx [expr {$xx + 3.2}] }
        set wc [expr {$nf * 0.51 + 0.54}]
        set d [mos $name [expr {$ty_ eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}] $w 0.13 $nf [expr {$xx + $wc / 2.0}] [expr {$yb + $w / 2.0}]]
        set i 0
        foreach xs [dict get $d strips] { term2 $xs [expr {$yb + 0.2}] [dict get $ty [expr {$i % 2 ? $sn : $dn}]]; incr i }
        set yg [gatebar $d 0.0]
        set xs [dict get $d strips]
        lappend gts [list [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $yg $gn]
        set top [expr {max($top, $yg)}]
        if {$bn ne ""} {
            ntie $d [expr {$yb + $w / 2.0}] [dict get $ty $bn]
        } else { ptap [expr {[dict get $d x2] + 0.7}] [expr {$yb + $w / 2.0}] 0.6 $w }
        set xx [expr {[dict get $d x2] + 1.6}]
    }
    set k 0
    foreach n $above { dict set ty $n.g [expr {$top + 1.0 + 0.6 * $k}]; incr k }
    foreach gt $gts {
        lassign $gt gx gy gn
        set yt [dict get $ty $gn.g]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$yt + 0.15}]
        box2 via2 $gx $yt 0.2 0.2
    }
    foreach {n yt} $ty { rect metal3 $x [expr {$yt - 0.15}] $xx [expr {$yt + 0.15}] }
    list $xx $ty
}
set xb0 [expr {$mx1 - 60.0}]
lassign [brow [list i1n n $S(i1n_w) 1 ENB1 EN VSS {} i2n n [expr {$S(i2n_w) / 2.0}] 2 ENB2 ENB1 VSS {} \
    i3n n [expr {$S(i3n_w) / 4.0}] 4 ENB3 EN VSS {} i1p p $S(i1p_w) 1 ENB1 EN VDD VDD \
    i2p p [expr {$S(i2p_w) / 4.0}] 4 ENB2 ENB1 VDD VDD i3p p [expr {$S(i3p_w) / 2.0}] 2 ENB3 EN VDD VDD] \
    {VSS VDD ENB1 ENB2 ENB3} {EN ENB1} $xb0 [expr {$ymt - 8.0}]] xbe bty
# ENB1: its drains' track and its gates' track joined at the row's end (Metal4)
set yb1 [dict get $bty ENB1]; set yg1 [dict get $bty ENB1.g]
rect metal3 [expr {$xbe - 0.4}] [expr {$yb1 - 0.15}] [expr {$xbe + 1.0}] [expr {$yb1 + 0.15}]
rect metal3 [expr {$xbe - 0.4}] [expr {$yg1 - 0.15}] [expr {$xbe + 1.0}] [expr {$yg1 + 0.15}]
box2 via3 [expr {$xbe + 0.8}] $yb1 0.2 0.2; box2 via3 [expr {$xbe + 0.8}] $yg1 0.2 0.2
rect metal4 [expr {$xbe + 0.6}] [expr {$yb1 - 0.2}] [expr {$xbe + 1.0}] [expr {$yg1 + 0.2}]
# ENB2 up to ME's gate bar (Metal2), ENB3 down to MCC's strips (Metal3)
set y2 [dict get $bty ENB2]
rect metal3 $xbe [expr {$y2 - 0.15}] [expr {$xbe + 3.3}] [expr {$y2 + 0.15}]
box2 via2 [expr {$xbe + 3.0}] $y2 0.2 0.2
rect metal2 [expr {$xbe + 2.9}] [expr {$y2 - 0.15}] [expr {$xbe + 3.1}] [expr {$yenb + 0.16}]
rect metal2 [expr {$xbe + 2.9}] [expr {$yenb - 0.16}] [expr {[lindex [dict get $ME strips] 0] - 1.0}] [expr {$yenb + 0.16}]
set y3 [dict get $bty ENB3]
rect metal3 $xbe [expr {$y3 - 0.15}] [expr {$xbe + 5.0}] [expr {$y3 + 0.15}]
rect metal3 [expr {$xbe + 4.7}] [expr {$ymc - 2.7}] [expr {$xbe + 5.0}] [expr {$y3 + 0.15}]
rect metal3 [expr {$xbe + 4.7}] [expr {$ymc - 2.7}] [expr {[lindex [dict get $MCC strips] 0]}] [expr {$ymc - 2.3}]
dict set PORTXY EN [list [expr {$xb0 + 0.2}] [dict get $bty EN.g] metal3]
# VDD and VSS: the tracks out to the primary bank's VDD rail and the VSS route (Metal4)
foreach n {VDD VSS} {
    set xr [expr {$n eq "VSS" ? [dict get $RX VSS] + 0.3 : [dict get $RX VDD]}]
    rect metal3 [expr {$xr - 0.3}] [expr {[dict get $bty $n] - 0.15}] $xb0 [expr {[dict get $bty $n] + 0.15}]
    box2 via3 $xr [dict get $bty $n] 0.2 0.2
}
set xr [dict get $RX VDD]
rect metal4 [expr {$xr - 0.4}] [expr {$ymt - 10.0}] [expr {$xr + 0.4}] $yrb

# ---------------------------------------------------------------- the secondary (gate) bank
# As the primary bank, right of it: each unit a column, u from its GA end: GA's MIM Ca, the switch with
# Cs beside it (na toward GA, nb toward GB on Metal5), GB's Ca; resistors beside; rows alternate; GA's
# and GB's TopMetal2 bars at the array's left, fed by the gm pair's gate straps
proc ccgrid {bitcounts nrow ncol} {
    set bits {}; foreach {b n} $bitcounts { lappend bits $b }
    set slots {}
    for {set r 0} {$r < $nrow} {incr r} { for {set c 0} {$c < $ncol} {incr c} {
        lappend slots [list [expr {hypot($r - ($nrow - 1) / 2.0, ($c - ($ncol - 1) / 2.0) * 0.8)}] $r $c]
    } }
    set left {}; set odd {}
    foreach {b n} $bitcounts { dict set left $b [expr {$n / 2}]; if {$n % 2} { lappend odd $b } }
    set grid {}
    foreach sl [lsort -real -index 0 $slots] {
        lassign $sl - r c
        if {[dict exists $grid "$r $c"]} continue
        set r2 [expr {$nrow - 1 - $r}]; set c2 [expr {$ncol - 1 - $c}]
        if {$r == $r2 && $c == $c2} { if {[llength $odd]} { dict set grid "$r $c" [lindex $odd 0]; set odd [lrange $odd 1 end] }; continue }
        if {[llength $odd] >= 2} { dict set grid "$r $c" [lindex $odd 0]; dict set grid "$r2 $c2" [lindex $odd 1]; set odd [lrange $odd 2 end]; continue }
        set pick ""
        foreach b $bits { if {[dict get $left $b] > 0 && ($pick eq "" || [dict get $left $b] > [dict get $left $pick])} { set pick $b } }
        if {$pick eq ""} { if {[llength $odd]} { dict set grid "$r $c" [lindex $odd 0]; set odd [lrange $odd 1 end] }; continue }
        dict incr left $pick -1
        dict set grid "$r $c" $pick; dict set grid "$r2 $c2" $pick
    }
    return $grid
}
set cas [expr {$S(bs_ca) + 1.2}]; set css [expr {$S(bs_cs) + 1.2}]
set swsw [expr {$S(bs_sw_nf) * 0.51 + 0.54}]
set cws [expr {max($cas, 1.6 + $swsw + 1.0 + $css)}]
proc su {name b x lines} {
    global S H C cas css swsw cws
    set ux [expr {$x + $cws / 2.0}]
    set w $S(bs_sw_w)
    mim ${name}_ca $S(bs_ca) $ux [expr {$cas / 2.0}]
    mim ${name}_cb $S(bs_ca) $ux [expr {$H - $cas / 2.0}]
    set us [expr {$H / 2.0}]
    set xsw [expr {$x + 1.6 + $swsw / 2.0}]
    set par [list viadrn [lindex {-20 +20} $C(flip)] viasrc [lindex {+20 -20} $C(flip)] topc $C(flip) botc [expr {!$C(flip)}]]
    set d [mos ${name}_sw sg13_lv_nmos $w $S(bs_sw_l) $S(bs_sw_nf) $xsw [Y $us] $par]
    swnode $d 0 [expr {$us - $w / 2.0 + 0.15}] [expr {$us - 0.3 * $w - 0.05}] [expr {$cas - 0.6}]
    swnode $d 1 [expr {$us + 0.3 * $w + 0.05}] [expr {$us + $w / 2.0 - 0.15}] [expr {$H - $cas + 0.6}]
    set yg [gatebar $d 0.3]
    ptap [expr {$x + 0.6}] [Y $us] 0.6 $w
    # Cs beside the switch: bottom plate (nb) onto nb's Metal5, top plate (na) on TopMetal1 to na's Metal5
    set xc [expr {$x + 1.6 + $swsw + 1.0 + $css / 2.0}]
    mim ${name}_cs $S(bs_cs) $xc $us
    set xs [dict get $d strips]
    lassign [yr [expr {$us + 0.3 * $w}] [expr {$us + $css / 2.0 - 0.2}]] y1 y2
    rect metal5 [expr {[lindex $xs end] + 0.3}] $y1 $xc $y2
    set yv [Y [expr {$us - $w / 2.0 - 1.6}]]
    box2 metal5 $xsw $yv 0.82 0.82; box2 via5 $xsw $yv 0.62 0.62
    rect metal6 [expr {$xsw - 0.82}] [expr {min($yv, [Y $us]) - 0.82}] [expr {$xc + 0.5}] [expr {max($yv, [Y $us]) + 0.82}]
    set x0 [expr {$x + $cws + 1.6}]
    set na [nseg $S(bs_rx_l) 1]; set nb [nseg $S(bs_rx_l) 0]; set ng [nseg $S(bs_rg_l) 0]
    # RA's NA end over Ca's small plate at the column's DA end, where the 96 um rppd had it
    lassign [rchain ${name}_ra rhigh $S(bs_rx_l) $na $x0 [expr {1.9 + $S(bs_rx_l) / double($na) / 2.0}] -1] ea eb
    toplate $ea [expr {$ux + $cas / 2.0 - 0.6}]; toline $eb [dict get $lines bn_$b]
    set x1 [expr {$x0 + $na * $S(r_pitch)}]
    lassign [rchain ${name}_rb rhigh $S(bs_rx_l) $nb $x1 [expr {$H / 2.0}] 1] ea eb
    toplate $ea [expr {$ux + $cas / 2.0 - 0.6}]; toline $eb [dict get $lines bn_$b]
    lassign [yr [lindex $ea 1] [expr {$H - $cas + 1.0}]] y1 y2
    rect metal5 [expr {$ux + $cas / 2.0 - 1.1}] [expr {$y1 - 0.25}] [expr {$ux + $cas / 2.0 - 0.6}] [expr {$y2 + 0.25}]
    set x2 [expr {$x1 + $nb * $S(r_pitch)}]
    lassign [rchain ${name}_rg rhigh $S(bs_rg_l) $ng $x2 [expr {$H / 2.0 + 1.0}] 1] ea eb
    toline $ea [dict get $lines g_$b]
    lassign $eb gx gu
    set gx [expr {$x2 + ($ng - 1) * $S(r_pitch)}]
    set gy [Y $gu]
    rect metal2 [expr {$gx - 0.1}] [expr {min($gy, $yg) - 0.16}] [expr {$gx + 0.1}] [expr {max($gy, $yg) + 0.16}]
    rect metal2 [lindex $xs end] [expr {$yg - 0.16}] [expr {$gx + 0.1}] [expr {$yg + 0.16}]
}
set fbits {}; set nsu 0
foreach {b n} $S(bs_bits) { lappend fbits $b; incr nsu $n }
set fcol $S(bs_cols); set frow [expr {($nsu + $fcol - 1) / $fcol}]
set FGRID [ccgrid $S(bs_bits) $frow $fcol]
set nas [nseg $S(bs_rx_l) 1]; set nbs [nseg $S(bs_rx_l) 0]; set ngs [nseg $S(bs_rg_l) 0]
set wsu [expr {$cws + 1.6 + ($nas + $nbs + $ngs) * $S(r_pitch) + 1.0}]
set flnets {}
foreach b $fbits { lappend flnets g_$b bn_$b }
set gls [expr {0.9 + 0.6 * [llength $flnets] + 0.3}]
# bars: GA's and GB's TopMetal2 at the array's left; the array right of the mirror, centred in height on
# the gm pair's gate straps
set wgb $S(fbar_w)
# GA's bar just right of the primary array (the gm pair's gate straps reach it over the shortest run)
set xgab [expr {max($xa1, $gmx2) + 4.0 + $wgb / 2.0}]; set xgbb [expr {$xgab + $wgb + $S(fbar_gap)}]
set xf0 [expr {$xgbb + $wgb / 2.0 + 4.0}]; set xf1 [expr {$xf0 + $fcol * $wsu}]
# the array centred on the gm pair's gate straps: GA's strap above the bottom row, GB's strap under it,
# their centres equally far above and below the middle of the two straps (short trunks both)
set FROWY {}
set y [expr {($yga + $ygg) / 2.0 - ($H + $gda / 2.0 - $gls / 2.0) / 2.0}]
for {set r [expr {$frow - 1}]} {$r >= 0} {incr r -1} {
    dict set FROWY $r $y
    set y [expr {$y + $H + (($r % 2) ? $gls : $gda)}]
}
# lines: between rows 0 and 1, 2 and 3 ...; an odd last row's under it
set FLINES {}
for {set r 0} {$r < $frow} {incr r 2} {
    if {$r + 1 < $frow} { set yb [expr {[dict get $FROWY [expr {$r + 1}]] + $H}] } else { set yb [expr {[dict get $FROWY $r] - $gls}] }
    set j 0
    foreach n $flnets {
        set yl [expr {$yb + 0.9 + 0.6 * $j}]
        dict set FLINES $r $n $yl; if {$r + 1 < $frow} { dict set FLINES [expr {$r + 1}] $n $yl }
        rect metal3 $xf0 [expr {$yl - 0.15}] [expr {$xf1 + 20.0}] [expr {$yl + 0.15}]
        incr j
    }
}
for {set r 0} {$r < $frow} {incr r} {
    set C(flip) [expr {$r % 2}]; set C(y0) [dict get $FROWY $r]
    for {set c 0} {$c < $fcol} {incr c} {
        if {![dict exists $FGRID "$r $c"]} continue
        su s${r}_$c [dict get $FGRID "$r $c"] [expr {$xf0 + $c * $wsu + ($r % 2) * $S(r_pitch) / 2.0}] [dict get $FLINES $r]
    }
}
set fbars [list GA $xgab GB $xgbb]
set ys {}; set FSTRAPY {}
for {set r 0} {$r <= $frow} {incr r} {
    if {$r == 0} { set y1 [expr {[dict get $FROWY 0] + $H}]; set y2 [expr {$y1 + 3.0}] } elseif {$r == $frow} {
        set y2 [dict get $FROWY [expr {$frow - 1}]]; set y1 [expr {$y2 - ($frow % 2 ? $gls : 3.0)}] } else {
        set y1 [expr {[dict get $FROWY $r] + $H}]; set y2 [dict get $FROWY [expr {$r - 1}]] }
    set net [expr {$r % 2 ? "GB" : "GA"}]
    set xo [dict get $fbars [expr {$net eq "GA" ? "GB" : "GA"}]]
    set xme [dict get $fbars $net]
    set x1 [expr {$xme - $wgb / 2.0}]
    rect metal6 $x1 [expr {$y1 - $S(strap_in)}] $xf1 [expr {$y2 + $S(strap_in)}]
    if {$net eq "GB"} {
        rect metal7 $x1 [expr {$y1 - $S(strap_in)}] $xf1 [expr {$y2 + $S(strap_in)}]
        rect via6 [expr {$x1 + 0.5}] [expr {$y1 + 0.3}] [expr {$xf1 - 1.0}] [expr {$y2 - 0.3}]
    } else {
        rect metal7 $x1 [expr {$y1 - $S(strap_in)}] [expr {$xo - $wgb / 2.0 - 2.2}] [expr {$y2 + $S(strap_in)}]
        rect metal7 [expr {$xo + $wgb / 2.0 + 2.2}] [expr {$y1 - $S(strap_in)}] $xf1 [expr {$y2 + $S(strap_in)}]
        rect via6 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$xo - $wgb / 2.0 - 2.5}] [expr {$y2 - 0.3}]
        rect via6 [expr {$xo + $wgb / 2.0 + 2.5}] [expr {$y1 + 0.3}] [expr {$xf1 - 1.0}] [expr {$y2 - 0.3}]
    }
    lappend ys [expr {$y1 - $S(strap_in)}] [expr {$y2 + $S(strap_in)}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {![dict exists $FSTRAPY $net] || abs($yc - $yga) < abs([dict get $FSTRAPY $net] - $yga)} { dict set FSTRAPY $net $yc }
}
# the bars from the gm pair's gate straps (Metal3, Metal4, out to the bars) to the top strap
set fyt [tcl::mathfunc::max {*}$ys]; set fyb [tcl::mathfunc::min {*}$ys]
foreach net {GA GB} yg [list $ygg $yga] {
    set xb [dict get $fbars $net]
    rect metal7 [expr {$xb - $wgb / 2.0}] $fyb [expr {$xb + $wgb / 2.0}] $fyt
    slab 3 5 $gmx2 [expr {$yg - $S(gstrap) / 2.0}] [expr {$xb + 1.0}] [expr {$yg + $S(gstrap) / 2.0}]
    rect via3 [expr {$xb - 1.0}] [expr {$yg - $S(gstrap) / 2.0 + 0.1}] [expr {$xb + 0.8}] [expr {$yg + $S(gstrap) / 2.0 - 0.1}]
    box2 metal5 $xb $yg 1.9 [expr {$S(gstrap)}]
    rect via4 [expr {$xb - 0.8}] [expr {$yg - $S(gstrap) / 2.0 + 0.1}] [expr {$xb + 0.8}] [expr {$yg + $S(gstrap) / 2.0 - 0.1}]
    box2 via5 $xb $yg 0.62 0.62
    box2 metal6 $xb $yg 2.6 2.6
    box2 via6 $xb $yg 2.0 2.0
    dict set PORTXY $net [list $xb $yg metal7]
}
# bits' spines right of the array, drivers right of them, rails beyond
set fbys {}
foreach {r nets} $FLINES { foreach n $flnets { dict lappend fbys $n [dict get $nets $n] } }
set xfs [expr {$xf1 + 4.0 + 0.8 * [llength $flnets]}]
set y [expr {[dict get $FROWY [expr {$frow - 1}]] + 4.0}]
set ydf $y
set FDRV {}
foreach {b n} $S(bs_bits) {
    lassign [drv bs$b [string toupper $b] g_$b bn_$b VMS VLS [expr {$xfs + 2.0}] $y] xe ty yn
    foreach nn [list g_$b bn_$b g_$b.g] {
        set n0 [lindex [split $nn .] 0]
        dict lappend fbys $n0 [dict get $ty $nn]
        rect metal3 [expr {$xfs - 0.8 * [llength $flnets]}] [expr {[dict get $ty $nn] - 0.15}] [expr {$xfs + 2.0}] [expr {[dict get $ty $nn] + 0.15}]
    }
    dict set FDRV $b [list $ty $xe]
    dict set PORTXY [string toupper $b] [list [expr {$xfs + 2.2}] [dict get $ty [string toupper $b].g] metal3]
    set y $yn
}
spines $flnets $xfs $fbys
set xfe 0
dict for {b v} $FDRV { set xfe [expr {max($xfe, [lindex $v 1])}] }
set yfb [expr {min($ymt - 16.0, $ydf - 12.0 - max($S(bs_rvm1_l), $S(bs_rvm2_l), $S(bs_rvl_l)) - 2.0 * (max($S(bs_cvm), $S(bs_cvl)) + 7.2))}]
set FRX [rails {VLS VMS VDD VSS} [expr {$xfe + 5.2}] $yfb [expr {$y + 1.0}]]
dict for {b v} $FDRV {
    lassign $v ty xe
    foreach n {VSS VDD VMS VLS} {
        rect metal3 $xe [expr {[dict get $ty $n] - 0.15}] [expr {[dict get $FRX $n] + 0.3}] [expr {[dict get $ty $n] + 0.15}]
        box2 via3 [dict get $FRX $n] [dict get $ty $n] 0.2 0.2
    }
}
divider [list [list svm1 $S(bs_rvm1_l) VDD VMS] [list svm2 $S(bs_rvm2_l) VMS VLS] [list svl $S(bs_rvl_l) VLS VSS]] \
    [list [list cvms $S(bs_cvm) VMS] [list cvls $S(bs_cvl) VLS]] [expr {$xfe - 1.0}] [expr {$ydf - 3.0}] $FRX
# VDD: a TopMetal2 line under the core from the primary bank's VDD rail to this one; VSS: Metal5 from CN's
set yvd [expr {$ymt - 14.0}]
rect metal4 [expr {[dict get $RX VDD] - 0.4}] [expr {$yvd - 1.0}] [expr {[dict get $RX VDD] + 0.4}] [expr {$ymt - 9.0}]
rect metal7 [expr {[dict get $RX VDD] - 2.0}] [expr {$yvd - 1.0}] [expr {[dict get $FRX VDD] + 2.0}] [expr {$yvd + 1.0}]
foreach xv [list [dict get $RX VDD] [dict get $FRX VDD]] {
    box2 metal5 $xv $yvd 0.82 2.0; box2 via4 $xv $yvd 0.2 1.6; box2 via5 $xv $yvd 0.62 1.6; box2 metal6 $xv $yvd 1.64 2.0
    box2 via6 $xv $yvd 1.9 1.9; box2 metal6 $xv $yvd 2.6 2.6
}
rect metal5 [expr {$cx + $cnw / 2.0}] [expr {$yvss - 1.8}] [expr {[dict get $FRX VSS] + 0.5}] [expr {$yvss - 0.2}]
rect via4 [expr {[dict get $FRX VSS] - 0.3}] [expr {$yvss - 1.6}] [expr {[dict get $FRX VSS] + 0.3}] [expr {$yvss - 0.4}]

# ---------------------------------------------------------------- the routes' ladder and the figures
# Straight conductor (Grover): L = 2e-7 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] H (l, w, t in m);
# R = Rs l / w (typical sheets of the kit's extraction rules: Metal5 0.088, TopMetal2 0.011 ohm/sq) and
# 9 / 2.2 / 1.1 ohm a Via1-4 / TopVia1 / TopVia2 cut. A trunk runs from its port (the transformer's
# terminal) along its TopMetal2 bar to the centre of the first strap of its net, where the array
# branches; the trunks have no via (bar and straps are one TopMetal2). The return: VSSC's Metal5 from the
# fixed columns to its port, two branches in parallel.
proc lg {l w t} {
    if {$l <= 0} { return 0.0 }
    set l [expr {$l * 1e-6}]; set wt [expr {($w + $t) * 1e-6}]
    expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.5 + $wt / (3.0 * $l))}
}
proc cuts {len p s} { expr {max(1, int(($len - $s) / $p) + 1)} }
proc firststrap {rowy nrow net0} {
    # the centre of the lowest strap of net0 (straps r = 0 .. nrow from the top; DA/GA on even r)
    for {set r $nrow} {$r >= 0} {incr r -1} {
        if {($r % 2 ? "B" : "A") ne [string index $net0 1]} continue
        if {$r == $nrow} { return [expr {[dict get $rowy [expr {$nrow - 1}]] - 1.5}] }
        if {$r == 0} { return [expr {[dict get $rowy 0] + $::H + 1.5}] }
        return [expr {([dict get $rowy $r] + $::H + [dict get $rowy [expr {$r - 1}]]) / 2.0}]
    }
}
set TRUNK {}
foreach net {DA DB} {
    lassign [dict get $PORTXY $net] px py
    set l [expr {[firststrap $ROWY $nrow $net] - $py}]
    dict set TRUNK $net [list $l $wbar [lg $l $wbar 3.0] [expr {0.011 * $l / $wbar}]]
}
foreach net {GA GB} {
    lassign [dict get $PORTXY $net] px py
    set l [expr {abs([dict get $FSTRAPY $net] - $py)}]
    dict set TRUNK $net [list $l $wgb [lg $l $wgb 3.0] [expr {0.011 * $l / $wgb}]]
}
# the return: each fixed column's plate centre to the port (along its Metal5, then the vertical strip)
set lh [expr {$fwp / 2.0 + 4.0}]; set wh [expr {$H - 2.0 * $fwp + 2.0}]
set lv [expr {($yv2 - $yv1) / 2.0}]; set wv 7.5
set Lret [expr {([lg $lh $wh 0.5] + [lg $lv $wv 0.5]) / 2.0}]
set Rret [expr {0.088 * ($lh / $wh + $lv / $wv) / 2.0}]
# the tail path: T's via columns (gm lower halves), ME's two halves, MT's two halves: each strip's Via2,
# Via3, Via4 columns and TopVia1 column in series, the strips in parallel; the slabs (TopMetal1 with
# Metal3 to Metal5) over their lengths
proc stackr {d parity} {
    set len [expr {[dict get $d w] / 2.0 - 1.02}]
    set n [llength [strips $d $parity]]
    set r [expr {3 * 9.0 / [cuts $len 0.41 0.19] + 2.2 / [cuts [expr {$len - 0.84}] 0.84 0.42]}]
    list [expr {$r / $n}] $n [cuts $len 0.41 0.19] [cuts [expr {$len - 0.84}] 0.84 0.42]
}
set rs_slab [expr {1.0 / (1.0 / 0.018 + 3.0 / 0.088)}]
set Rme [expr {[lindex [stackr $ME 0] 0] + [lindex [stackr $ME 1] 0]}]
set nmt [expr {$mtn * [llength [strips [dict get $MT 0] 0]]}]
set rmt1 [expr {[lindex [stackr [dict get $MT 0] 0] 0] / $mtn}]; set rmt2 [expr {[lindex [stackr [dict get $MT 0] 1] 0] / $mtn}]
set Rsl [expr {$rs_slab * (($tb - $ea) / (2.0 * $tx2) + ($na - $mb) / 19.0 + 2.0 * $mx2 / 3.0 / ($mb + 2.0 - $ma) / 4.0 + 2.0 * $mx2 / 3.0 / ($va - $yvss + 2.0) / 4.0)}]
set Rtail [expr {$Rme + $rmt1 + $rmt2 + $Rsl}]
# a bank unit's wiring beyond its switch's contacts and Via1: Via2 on its terminal's strips, the Via3
# and Via4 arrays of the bar, the Metal5 tab to its MIM, both sides
proc unitr {w nf wv lta ltb} {
    set nv [expr {($nf / 2 + 1) * [cuts [expr {0.2 * $w - 0.25}] 0.41 0.19]}]
    set nb [expr {[cuts [expr {$nf * 0.51 + 0.3}] 0.41 0.19] * [cuts [expr {0.2 * $w}] 0.41 0.19]}]
    expr {2.0 * (9.0 / $nv + 2.0 * 9.0 / $nb) + 0.088 * ($lta + $ltb) / $wv}
}
set wsw [expr {$S(bp_sw_nf) * 0.51 + 0.6}]
set Rpu [unitr $S(bp_sw_w) $S(bp_sw_nf) $wsw [expr {$cwp + 1.4 + 0.2 * $S(bp_sw_w) - $cwp + 0.6}] [expr {$H - $cwp + 0.6 - ($cwp + 1.4 + 0.8 * $S(bp_sw_w))}]]
set Rsu [unitr $S(bs_sw_w) $S(bs_sw_nf) [expr {$S(bs_sw_nf) * 0.51 + 0.6}] [expr {$H / 2.0 - $cas}] [expr {$H / 2.0 - $cas}]]
set out [open cells/core_routes.sp w]
puts $out "* core_routes: the routes' ladder between the transformer terminals and the drawn core (TR2), and the"
puts $out "* return of the drains' ground capacitors. Generated by layout/core.tcl from the drawn geometry (make"
puts $out "* layout); not edited by hand. A trunk a tank net, from its port along its TopMetal2 bar to the first"
puts $out "* strap of its net, where its array branches (straight-conductor L, sheet R; no via on the trunk); the"
puts $out "* array's own distribution is in the extraction. VSSC: the ground capacitors' Metal5 return to VSS."
puts $out "* Pins: the tank side (DA_T DB_T GA_T GB_T), the core side (DA DB GA GB), VSS and the core's VSSC."
puts $out ".subckt core_routes DA_T DB_T GA_T GB_T DA DB GA GB VSS VSSC"
dict for {net v} $TRUNK {
    lassign $v l w L R
    puts $out [format "* %s: %.1f um of a %.2f um TopMetal2 bar" $net $l $w]
    puts $out [format "L%s %s_T %s_M %.3fp" $net $net $net [expr {$L * 1e12}]]
    puts $out [format "R%s %s_M %s %.4f" $net $net $net $R]
    puts [format "core.tcl: trunk %s %.1f um x %.2f um: L = %.2f pH, R = %.4f ohm" $net $l $w [expr {$L * 1e12}] $R]
}
puts $out [format "* return: %.1f um of %.1f um Metal5 and %.1f um of %.1f um Metal5, two branches" $lh $wh $lv $wv]
puts $out [format "LRET VSSC VSSC_M %.3fp" [expr {$Lret * 1e12}]]
puts $out [format "RRET VSSC_M VSS %.4f" $Rret]
puts $out ".ends core_routes"
close $out
puts [format "core.tcl: return VSSC: L = %.2f pH, R = %.4f ohm" [expr {$Lret * 1e12}] $Rret]
puts [format "core.tcl: tail path wiring %.3f ohm (ME stacks %.3f, MT stacks %.3f, slabs %.3f)" $Rtail $Rme [expr {$rmt1 + $rmt2}] $Rsl]
puts [format "core.tcl: ME strip stack %s, MT %s (ohm a side, strips, Via2-4 cuts, TopVia1 cuts a strip)" [stackr $ME 0] [stackr [dict get $MT 0] 0]]
puts [format "core.tcl: primary unit wiring %.2f ohm (bit of n units: /n), fine unit %.2f ohm" $Rpu $Rsu]

# ---------------------------------------------------------------- labels and write
set i 1
foreach p $PORTS {
    if {![dict exists $PORTXY $p]} { puts "core.tcl: port $p not drawn yet"; continue }
    lassign [dict get $PORTXY $p] px py layer
    box [um [expr {$px - 0.1}]] [um [expr {$py - 0.1}]] [um [expr {$px + 0.1}]] [um [expr {$py + 0.1}]]
    label $p c $layer
    port make $i
    port use [expr {$p eq "VDD" ? "power" : ($p eq "VSS" ? "ground" : "signal")}]
    incr i
}
# ---------------------------------------------------------------- EXTBlock
# Magic writes rppd and rhigh without EXTBlock (111/0) (design failures 31), rhigh also without nSD
# (7/0): the rectangles go into a small GDS a layer, read back with 'gds readonly true' and placed in
# the top cell
proc gds_rec {f type data} { puts -nonewline $f [binary format SS [expr {4 + [string length $data]}] $type]$data }
proc gds_rects {file name layer rects} {
    if {[string length $name] % 2} { append name "\0" }
    set f [open $file wb]
    set now [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    gds_rec $f 0x0002 [binary format S 600]; gds_rec $f 0x0102 $now; gds_rec $f 0x0206 $name
    gds_rec $f 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]
    gds_rec $f 0x0502 $now; gds_rec $f 0x0606 $name
    foreach r $rects {
        lassign [lmap v $r {expr {5 * round($v * 200.0)}}] x1 y1 x2 y2
        gds_rec $f 0x0800 ""; gds_rec $f 0x0D02 [binary format S $layer]; gds_rec $f 0x0E02 [binary format S 0]
        gds_rec $f 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_rec $f 0x1100 ""
    }
    gds_rec $f 0x0700 ""; gds_rec $f 0x0400 ""
    close $f
}
file mkdir build/gds build/mag
gds readonly true
foreach {lst cname layer} {EXTB core_extb 111 NSD core_nsd 7} {
    if {![llength [set ::$lst]]} continue
    gds_rects build/gds/$cname.gds $cname $layer [set ::$lst]
    gds read build/gds/$cname.gds
    load $TOP
    box 0 0 0 0
    getcell $cname child 0 0 parent 0 0
}
select top cell
puts "core.tcl: size [lmap v [box size] {expr {$v * 0.005}}] um"
cd build/mag
writeall force
cd ../..
gds write build/gds/core.gds
puts "core.tcl: written build/gds/core.gds"
quit -noprompt

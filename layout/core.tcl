# core.tcl: draws `core` (cells/core.sp) once, as an RF layout, from the IHP SG13G2 kit's Magic device
# generators, and writes build/gds/core.gds and the routes' ladder cells/core_routes.sp.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# (make layout), from the project's root.
#
# Floorplan (x = 0 is the axis; y grows upward; um):
#   the gm pair on the axis, fingers vertical, A B B A units with a dummy at each end; its drains'
#   via stacks in the upper half of the fingers, up to TopMetal1 islands and TopMetal2 bars, toward the
#   transformer ports above; its sources (T) in the lower half, down to a T slab
#   the tail right under it: the EN switch ME (T in its upper half, ND in its lower half), then the
#   mirror MT (ND up, VSS down) with the diode MD on MT's centroid between two dummy fingers;
#   T, ND and VSS are slabs of Metal3 to TopMetal1 over the fingers' halves, via columns on every strip
# Every size and count is in the table below; every coordinate follows from it.
#
# Figures (written by the run; see the report lines "core.tcl:" in build/core_layout.log)

# ---------------------------------------------------------------- sizes (um) and counts
# gm pair (cells/gm_pair.sp): fingers a side, finger width and length, fingers a unit (A B B A units)
set S(gm_nf) 20;    set S(gm_w) 10;   set S(gm_l) 0.6;  set S(gm_u) 10
# tail (cells/tail.sp): MT fingers, finger width, length, fingers a unit; MD; ME fingers, width, length
set S(mt_nf) 110;   set S(mt_w) 10;   set S(mt_l) 1;    set S(mt_u) 11
set S(md_w) 4;      set S(md_l) 1
set S(me_nf) 32;    set S(me_w) 10;   set S(me_l) 0.13
# wiring: gap between units of a row (lv, hv), gap between rows, the slabs' via columns' margin
set S(gstrap) 2.5;  set S(gap_lv) 3.6;  set S(gap_hv) 2.6; set S(row_gap) 4.0

set PORTS {VDD VSS IBIAS EN NB BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T}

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
proc half {d parity side to} {
    set yc [dict get $d yc]; set h [expr {[dict get $d w] / 2.0 - 0.12}]
    lassign [expr {$side eq "up" ? [list [expr {$yc + 0.9}] [expr {$yc + $h}]] : [list [expr {$yc - $h}] [expr {$yc - 0.9}]]}] y1 y2
    foreach x [strips $d $parity] { vcol 2 $to $x $y1 $y2 }
    list $y1 $y2
}
# the gate bar (Metal1, on top): widened upward, with Via1 along it to a Metal2 bar; returns its y
proc gatebar {d {extend 0}} {
    set gy [dict get $d gy]
    set xs [dict get $d strips]
    set a [expr {[lindex $xs 0] - 0.2 - $extend}]; set b [expr {[lindex $xs end] + 0.2 + $extend}]
    rect metal1 $a [expr {$gy - 0.08}] $b [expr {$gy + 0.52}]
    rect via1 [expr {[lindex $xs 0] + 0.1}] [expr {$gy + 0.12}] [expr {[lindex $xs end] - 0.1}] [expr {$gy + 0.32}]
    rect metal2 $a [expr {$gy + 0.06}] $b [expr {$gy + 0.38}]
    expr {$gy + 0.22}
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
set x0 [expr {-($nu - 1) / 2.0 * $up}]
for {set i 0} {$i < $nu} {incr i} {
    set s [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    dict set GM $i [mos gm$i sg13_hv_nmos $S(gm_w) $S(gm_l) $S(gm_u) [expr {$x0 + $i * $up}] 0.0]
    dict set GMS $i $s
}
set dw [expr {2 * $gp + 0.84}]
foreach k {l r} sgn {-1 1} {
    set xd [expr {$sgn * (($nu - 1) / 2.0 * $up + $uw / 2.0 + $S(gap_hv) + $dw / 2.0)}]
    dummy [mos gmd$k sg13_hv_nmos $S(gm_w) $S(gm_l) 2 $xd 0.0] $sgn 1.4
}
set gmx1 [expr {$x0 - $up / 2.0 - $dw}]; set gmx2 [expr {-$gmx1}]
# drains (S strips) up to TopMetal1 islands over the upper halves; T (D strips) down over the lower halves
set isl {}
dict for {i d} $GM {
    lassign [half $d 1 up 6] ya yb
    set xs [dict get $d strips]
    set a [expr {[lindex $xs 1] - 1.0}]; set b [expr {[lindex $xs end-1] + 1.0}]
    slab 3 6 $a $ya $b $yb
    dict set isl $i [list $a $b]
    dict set GMY $i [list $ya $yb]
    lassign [half $d 0 dn 6] ta tb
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
# gates: each unit's bar on Metal2; GA's strap (Metal3, Metal4) above the row to the left, GB's above it
# to the right; Metal2 risers from the bars, Via2 and Via3 at the straps
set ygb 0.0
dict for {i d} $GM { set ygb [gatebar $d 0.2] }
set yga [expr {$ygb + 1.0 + $S(gstrap) / 2.0}]
set ygg [expr {$yga + $S(gstrap) + 1.0}]
foreach net {GA GB} y [list $yga $ygg] sgn {-1 1} {
    set xs {}
    dict for {i d} $GM { if {[dict get $GMS $i] eq [string index $net 1]} { lappend xs [expr {([dict get $d x1] + [dict get $d x2]) / 2.0}] } }
    foreach x $xs {
        rect metal2 [expr {$x - 0.6}] $ygb [expr {$x + 0.6}] [expr {$y + $S(gstrap) / 2.0}]
        rect via2 [expr {$x - 0.45}] [expr {$y - $S(gstrap) / 2.0 + 0.1}] [expr {$x + 0.45}] [expr {$y + $S(gstrap) / 2.0 - 0.1}]
    }
    set a [expr {$sgn < 0 ? $gmx1 - 2.0 : [tcl::mathfunc::min {*}$xs] - 1.0}]
    set b [expr {$sgn < 0 ? [tcl::mathfunc::max {*}$xs] + 1.0 : $gmx2 + 2.0}]
    slab 3 4 $a [expr {$y - $S(gstrap) / 2.0}] $b [expr {$y + $S(gstrap) / 2.0}]
    rect via3 [expr {$a + 0.2}] [expr {$y - $S(gstrap) / 2.0 + 0.1}] [expr {$b - 0.2}] [expr {$y + $S(gstrap) / 2.0 - 0.1}]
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
file mkdir build/gds build/mag
select top cell
puts "core.tcl: size [lmap v [box size] {expr {$v * 0.005}}] um"
cd build/mag
writeall force
cd ../..
gds write build/gds/core.gds
puts "core.tcl: written build/gds/core.gds"
quit -noprompt

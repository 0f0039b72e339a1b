* mc_ac: the mismatch bench of the tuning overlap and the start-up loop gain (architecture, "Benches and
* rows", Mismatch). Run 30 times at typ by the rows overlap_mc_lo, overlap_mc_hi, loopgain_mc_lo and
* loopgain_mc_hi (samples = 30, fixed seeds), each run one mismatch draw.
* At the EN operating point (en_ac = 1) of each coarse code c = 0 to 15 at the fine code's ends (F = 0
* and F = 15), both ranges: an AC current into DA alone, and the lowest peak of the DM impedance
* |v(DA) - v(DB)| is that code's resonance (64 sweeps of 3.0 to 4.9 GHz, 5 MHz a point, the peak
* refined by a parabola). The post script benches/mc_ac_post.tcl gives the fine cover over all 15
* coarse steps of each range from these resonances, and the DM loop gain at the EN operating point
* (Middlebrook's double injection, as the tune benches) at the end codes 00 and FF of both ranges.
* The AC resonance sits 2 to 4% above the running carrier (tune benches' mode_err_pct), and its fine
* cover reads above the transient's (hi, typ: 1.91 over all 15 steps against 1.76 at step 0 to 1 from
* tune_hi at 2 ps, same cells): the row sees the spread that mismatch adds, while the corners' figure
* stays the tune benches' transient one. Measured (signoff sim, 2 samples, typ): overlap 1.796/1.797
* (lo) and 1.911/1.913 (hi), loop gain 2.74/2.78 (lo) and 2.89/2.92 (hi).
* Runs: 64 AC sweeps of 381 points and 8 of 261 points (the loop gains, 1 to 20 GHz, as the tune
* benches), one ngspice thread.
.param band=0 code=0
.include benches/dut.sp
* the default sparse solver, as the transient benches (KLU found a wrong EN operating point at
* slow_cold with the drain split's cells: design failures 93)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam en_ac=1
foreach b 0 1
  alterparam band=$b
  foreach c 0 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255
    alterparam code=$c
    reset
    save v(xdut.da) v(xdut.db)
    alter iaca acmag = 1
    ac lin 381 3.0e9 4.9e9
    wrdata res_{$b}_$c v(xdut.da) v(xdut.db)
    destroy all
    alter iaca acmag = 0
  end
  foreach c 0 255
    alterparam code=$c
    reset
    save v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt) i(v.xdut.vpra) i(v.xdut.vprb)
    alter @v.xdut.vpra[acmag] = 1
    alter @v.xdut.vprb[acmag] = 1
    alter @v.xdut.vprb[acphase] = 180
    ac dec 200 1e9 20e9
    wrdata lgdv_{$b}_$c v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)
    destroy all
    alter @v.xdut.vpra[acmag] = 0
    alter @v.xdut.vprb[acmag] = 0
    alter @v.xdut.vprb[acphase] = 0
    alter iina acmag = 1
    alter iinb acmag = 1
    alter iinb acphase = 180
    ac dec 200 1e9 20e9
    wrdata lgdi_{$b}_$c i(v.xdut.vpra) i(v.xdut.vprb)
    destroy all
    alter iina acmag = 0
    alter iinb acmag = 0
    alter iinb acphase = 0
  end
end
.endc
.end

* tune: the control part shared by tune_lo and tune_hi (each deck sets band and .includes this).
* For each of the 11 codes, a transient from the EN-low operating point (EN up at 1 ns, seeded
* thermal-level kick), at 2 ps: the fine-cover codes run 28 ns and keep 18 to 28 ns for their
* frequency; 00, 88 and FF run 45 ns and keep 25 to 45 ns for frequency and spectrum. Start-up takes
* about 12 ns (startup bench). Each code starts afresh: a code reached from another code while
* running is not settled for tens of ns (a unit switched off recovers its off-node bias through its bias resistor, 65 kohm at typ).
* Time step (FC8), measured at hi FF, typ (cells of 2026-12-21 01:10, the 45 ns run, 25 to 45 ns):
*   1 ps 4.365435 GHz (217 s), 1.5 ps 4.365171 (138 s), 2 ps 4.365031 (-0.009%, 133 s), 4 ps 4.355961
*   (-0.217%, 51 s). Every code runs at 2 ps: one step for all, since the fine cover is a ratio of
*   differences of about 40 MHz between codes, which a 0.2% (9 MHz) error at some codes and not at
*   others spoils: with 00 at 2 ps and 0F, 10 at 4 ps, hi typ read fine_cover_c0 2.016, all at 2 ps 1.759.
* At 00 and FF the same runs give the divider's figures: the LO outputs and the buffer's clock over
* 25 to 45 ns (file lo_C).
* At 00, 88 and FF, after the transients: AC at the EN operating point of that code with a current
* into DA (DM and CM impedance), and the DM and CM loop gains by Middlebrook's double injection at the
* loop probes, and the secondaries' own resonance with the primaries opened and the drains at AC ground.
* KLU: on the extracted core the power bench's first 12 ns take 16.2 s with KLU, 20.4 s with the
* default sparse solver (the schematic 13.5 s). The phase-noise chain keeps the sparse solver: its
* snapshot reload crashed under KLU.
* Solver: the default sparse one, not KLU. With the drain split's cells (24 gm fingers, the hv ground
* units) KLU left the EN-low operating point unsolved at slow_cold, 1.14 V (gmin and source stepping
* failed, "Transient op failed" at every code of tune_lo), and the EN operating point at a wrong state
* (T 0.341 V, NG 0.26 V); the sparse solver converges by gmin stepping (design failures 93).
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach c 0 15 16 112 127 128 136 224 239 240 255
  alterparam code=$c
  alterparam en_ac=0
  reset
  save v(xdut.da) v(xdut.db) v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
  if $c = 0 or $c = 136 or $c = 255
    tran 2p 45n 25n
  else
    tran 2p 28n 18n
  end
  linearize v(xdut.da) v(xdut.db) v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
  wrdata tr_$c v(xdut.da) v(xdut.db)
  if $c = 0 or $c = 255
    wrdata lo_$c v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
  end
  destroy all
end
foreach c 0 136 255
  alterparam code=$c
  alterparam en_ac=1
  reset
  save all
  alter iaca acmag = 1
  ac dec 200 1e9 20e9
  wrdata ac_$c v(xdut.da) v(xdut.db)
  destroy all
  alter iaca acmag = 0
  * DM loop gain: voltage injection, then current injection, in antiphase on the two sides
  alter @v.xdut.vpra[acmag] = 1
  alter @v.xdut.vprb[acmag] = 1
  alter @v.xdut.vprb[acphase] = 180
  ac dec 200 1e9 20e9
  wrdata lgdv_$c v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)
  destroy all
  alter @v.xdut.vprb[acphase] = 0
  ac dec 200 1e9 20e9
  wrdata lgcv_$c v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)
  destroy all
  alter @v.xdut.vpra[acmag] = 0
  alter @v.xdut.vprb[acmag] = 0
  alter iina acmag = 1
  alter iinb acmag = 1
  alter iinb acphase = 180
  ac dec 200 1e9 20e9
  wrdata lgdi_$c i(v.xdut.vpra) i(v.xdut.vprb)
  destroy all
  alter iinb acphase = 0
  ac dec 200 1e9 20e9
  wrdata lgci_$c i(v.xdut.vpra) i(v.xdut.vprb)
  destroy all
  * the secondaries' own resonance (DR5), Ls with all gate-side C: primaries opened (their series R
  * made 1e12 ohm), drains held at AC ground (their winding capacitors made 1 F, which leaves the
  * operating point alone), DM current into the gates
  alter iinb acphase = 180
  alter @r.xdut.xtank.rpa[resistance] = 1e12
  alter @r.xdut.xtank.rpb[resistance] = 1e12
  alter @c.xdut.xtank.cwpa[capacitance] = 1
  alter @c.xdut.xtank.cwpb[capacitance] = 1
  ac dec 200 1e9 20e9
  wrdata sec_$c v(xdut.ga) v(xdut.gb)
  destroy all
  alter iina acmag = 0
  alter iinb acmag = 0
  alter iinb acphase = 0
end
.endc

* tune: the control part shared by tune_lo and tune_hi (each deck sets band and .includes this).
* For each of the 11 codes, a transient from the EN-low operating point (EN up at 1 ns, seeded
* thermal-level kick): the fine-cover codes run 28 ns and keep 18 to 28 ns for their frequency; 00, 88
* and FF run 45 ns and keep 25 to 45 ns for frequency and spectrum. Start-up takes about 12 ns
* (startup bench). Each code starts afresh: a code reached from another code while running is not
* settled for tens of ns (a unit switched off recovers its off-node bias through 50 kohm; design run
* at typ, hi FF: 4.452 GHz 22 ns after the switch, 4.380 GHz from a fresh start, steady to 100 ns).
* At 00, 88 and FF, after the transients: AC at the EN operating point of that code with a current
* into DA (DM and CM impedance), and the DM and CM loop gains by Middlebrook's double injection at the
* loop probes.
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
  save v(xdut.da) v(xdut.db)
  if $c = 0 or $c = 136 or $c = 255
    tran 4p 45n 25n
  else
    tran 4p 28n 18n
  end
  linearize v(xdut.da) v(xdut.db)
  wrdata tr_$c v(xdut.da) v(xdut.db)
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
end
.endc

* mc_startup: the mismatch bench of start-up (architecture, "Benches and rows", Mismatch). Run 30 times
* at slow_cold by the row startup_mc (samples = 30, fixed seeds), each run one mismatch draw.
* As the startup bench, but short: from the EN-low operating point, EN up at 1 ns, the seeded
* thermal-level kick (benches/dut.sp), 40 ns at lo 00, the slower of the startup bench's two codes
* (first cut's cells, slow_cold: 11.1 ns against 6.8 at hi FF in the startup bench, and 9.7 to 10.3 ns
* against 5.3 to 5.8 in two samples of an earlier version of this bench that ran both). Post script benches/mc_startup_post.tcl:
* t90_ns from EN to the first cycle at 90% of the amplitude of the last 20 cycles (35 to 40 ns; the
* startup bench, 262 ns, finds 90% at about 11 ns at slow_cold); lo_div, the carrier over the I output's
* frequency over 25 to 40 ns (2 where the divider divides), and ck_pp_v, the buffer's clock, least
* peak-to-peak of a carrier cycle over the same window (the divider's margin under mismatch).
* Runs: 1 transient of 40 ns, one ngspice thread.
.param band=0 code=0
.include benches/dut.sp
* The default sparse solver, not KLU: with the drain split's cells KLU left the EN-low operating point
* unsolved at slow_cold or settled on a wrong one (design failures 93), and this bench's hi FF run at
* slow_cold on the drawn core ran over 23 minutes without ending under KLU (the lo 00 run: 7 minutes).
* KLU was about 20% faster where it worked (the power bench's first 12 ns: 16.2 s against 20.4 s).
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam band=0
alterparam code=0
reset
save v(xdut.da) v(xdut.db) v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
tran 4p 40n
linearize v(xdut.da) v(xdut.db) v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
wrdata su_lo_0 v(xdut.da) v(xdut.db)
wrdata lo_lo_0 v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)
.endc
.end

* startup: from the EN-low operating point, EN up at 1 ns, a seeded thermal-level kick (benches/dut.sp),
* 262 ns of transient at the end codes lo 00 and hi FF (row startup at slow_cold and fast_hot).
* Post script benches/startup_post.tcl: t90_ns, from EN to the first cycle whose amplitude reaches 90%
* of the settled one (the last 20 cycles), worst of the two codes; settle_err_pct, the change of the
* 20-cycle amplitude over the last 200 ns (settled: under 0.1%, DR7), worst of the two.
* Runs: 2 transients of 262 ns, one ngspice thread. Measured cost (signoff run of 2026-12-20, eight
* runs side by side on 8 cores): about 700 s a corner at ngspice's default reltol (1e-3); at reltol
* 1e-4, about 1040 s (fast_hot) and 1270 s (slow_cold) with four runs and other work on the 8 cores.
* reltol 1e-4: at 1e-3 the integration error of the tail device's gate current (mA of displacement
* current at 2 f0 through its gate-drain capacitance) leaves about 2 uA of DC onto the filtered gate NG,
* whose only DC path is 1 Mohm: NG ramped 0.028 mV/ns and the amplitude 0.6% per 100 ns (slow_cold,
* lo 00; settle_err 1.19%). The ramp follows the step and the tolerance, not the circuit (tail alone,
* T driven at 6.5 GHz, slow_cold: 0.015, 0.0035, 0.021 mV/ns at 4, 2, 1 ps and reltol 1e-3; 0.0032,
* 0.0020, 0.0004 at reltol 1e-4).
.param band=0 code=0
.include benches/dut.sp
* The default sparse solver, not KLU: with the drain split's cells KLU left the EN-low operating point
* unsolved at slow_cold or settled on a wrong one (design failures 93), and this bench's hi FF run at
* slow_cold on the drawn core ran over 23 minutes without ending under KLU (the lo 00 run: 7 minutes).
* KLU was about 20% faster where it worked (the power bench's first 12 ns: 16.2 s against 20.4 s).
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam band=0
alterparam code=0
reset
save v(xdut.da) v(xdut.db)
tran 4p 262n
linearize v(xdut.da) v(xdut.db)
wrdata su_lo_0 v(xdut.da) v(xdut.db)
destroy all
alterparam band=1
alterparam code=255
reset
save v(xdut.da) v(xdut.db)
tran 4p 262n
linearize v(xdut.da) v(xdut.db)
wrdata su_hi_255 v(xdut.da) v(xdut.db)
.endc
.end

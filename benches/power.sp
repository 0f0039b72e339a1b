* power: the whole IP from VDD (iref included), enabled and settled, high range, code 0xFF (row power,
* typ). EN up at 1 ns from the EN-low operating point; 60 ns. Post script benches/power_post.tcl:
* p_mw, the supply current's mean over 40 to 60 ns times VDD, printed only if the tank swings
* (v(DA) peak-to-peak above 0.4 V: a stopped oscillator gives no figure); lo_div, the carrier's
* frequency over the I output's over the same window (the divider divides: 2), both frequencies from
* rising zero crossings as every other bench measures them (bench::freq).
* Runs: 1 transient of 60 ns, one ngspice thread. Measured cost (signoff run of 2026-12-20): 86 s.
.param band=1 code=255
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
save v(xdut.da) v(xdut.db) v(loip) v(loin) i(vdd) v(vdd)
tran 4p 60n 40n
linearize v(xdut.da) v(xdut.db) v(loip) v(loin) i(vdd) v(vdd)
wrdata power v(xdut.da) v(xdut.db) v(loip) v(loin) i(vdd) v(vdd)
.endc
.end

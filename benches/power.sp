* power: the whole IP from VDD (iref included), enabled and settled, high range, code 0xFF (row power,
* typ). EN up at 1 ns from the EN-low operating point; 60 ns. Post script benches/power_post.tcl:
* p_mw, the supply current's mean over 40 to 60 ns times VDD, printed only if the tank swings
* (v(DA) peak-to-peak above 0.4 V: a stopped oscillator gives no figure); lo_div, the carrier's
* frequency over the I output's over the same window (the divider divides: 2), both frequencies from
* rising zero crossings as every other bench measures them (bench::freq).
* Runs: 1 transient of 60 ns, one ngspice thread. Measured cost (signoff run of 2026-12-20): 86 s.
.param band=1 code=255
.include benches/dut.sp
* KLU: on the extracted core the power bench's first 12 ns take 16.2 s with KLU, 20.4 s with the
* default sparse solver (the schematic 13.5 s). The phase-noise chain keeps the sparse solver: its
* snapshot reload crashed under KLU.
.options method=gear klu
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

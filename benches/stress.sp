* stress: peak voltages on the gm pair at 1.26 V (rows vgd_pk, vdg_pk, vgs_pk, run at vdd = 1.26 V at
* every corner), from the EN-low operating point through EN and 60 ns of oscillation, at the end
* codes of both ranges (lo 00, lo FF, hi 00, hi FF). Also the design figures sw_pk_v (bank switches)
* and lv_pk_v (every sg13_lv device), and lv_jfwd_v (largest junction forward bias on any lv device).
* Post script benches/stress_post.tcl reads the four raw files.
* Runs: 4 transients of 60 ns, one ngspice thread, and the peak scan of every device. Measured cost
* (signoff run of 2026-12-20, eight runs side by side on 8 cores): 400 to 590 s a corner.
.param band=0 code=0
.include benches/dut.sp
* KLU: with the extracted core's wiring capacitances the default sparse solver spent 40 s factoring
* where KLU spends 1.9 (power bench, 12 ns: 60 s in all against 16 s; the schematic 13.5 s)
.options method=gear klu
.control
set num_threads=1
set filetype=binary
alterparam band=0
alterparam code=0
reset
save all
tran 4p 60n
write stress_lo_0.raw
destroy all
alterparam code=255
reset
save all
tran 4p 60n
write stress_lo_255.raw
destroy all
alterparam band=1
alterparam code=0
reset
save all
tran 4p 60n
write stress_hi_0.raw
destroy all
alterparam code=255
reset
save all
tran 4p 60n
write stress_hi_255.raw
.endc
.end

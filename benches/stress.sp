* stress: peak voltages on the gm pair at 1.26 V (rows vgd_pk, vdg_pk, vgs_pk, run at vdd = 1.26 V at
* every corner), from the EN-low operating point through EN and 60 ns of oscillation, at the end
* codes of both ranges (lo 00, lo FF, hi 00, hi FF) and at the codes of largest swing (FC6): lo E0
* and hi 80. The first cut's review read 27 mV more VDG at hi 80 and lo C3 than at the end codes (ss,
* 1.26 V, -40 C); `make stress-scan` scans every coarse code at both fine ends. The scan on the cells
* of 2026-12-21 (slow_cold, 1.26 V, 40 ns, schematic) found the largest VDG at lo E0 (3.0565 V; C0
* 3.0553, D0 3.0533) and hi 80 (3.0567 V), where this bench had read lo C3 at 3.0523 V and hi 80 at
* 3.0577 V (sim stress, slow_cold): lo E0 took lo C3's place. With the drain split's cells (2026-12-22,
* slow_cold, 1.26 V, schematic) the scan finds the end code FF largest in both ranges: lo FF 2.9205 V
* (EF 2.8871, F0 2.8680), hi FF 3.1661 V (EF 3.1417, DF 3.1126); lo E0 and hi 80 stay as the FC6 codes.
* Also the design figures sw_pk_v (bank switches), lv_pk_v (every sg13_lv device) and lv_jfwd_v
* (largest junction forward bias on any lv device). Post script benches/stress_post.tcl reads the raw files.
* Runs: 6 transients of 60 ns, one ngspice thread, and the peak scan of every device.
.param band=0 code=0
.include benches/dut.sp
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
set filetype=binary
alterparam band=0
foreach c 0 255 224
  alterparam code=$c
  reset
  save all
  tran 4p 60n
  write stress_lo_{$c}.raw
  destroy all
end
alterparam band=1
foreach c 0 255 128
  alterparam code=$c
  reset
  save all
  tran 4p 60n
  write stress_hi_{$c}.raw
  destroy all
end
.endc
.end

* tune_hi: the high range at the end, mid and coarse-step codes (architecture, "Benches and rows").
* Figures (post script benches/tune_post.tcl): f_00_ghz, f_ff_ghz, fine_cover, other_tone_dbc,
* mode_err_pct, and the design figures loopgain_en, cm_peak_ratio, cm_loopgain, mode2_ratio.
* Runs: 11 transients (8 of 28 ns, 3 of 45 ns) and 12 AC sweeps, one ngspice thread. Measured cost
* (signoff run of 2026-12-20, eight runs side by side on 8 cores): 440 to 550 s a corner.
.param band=1 code=255
.include benches/dut.sp
.include benches/tune.inc
.end

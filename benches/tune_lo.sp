* tune_lo: the low range at the end, mid and coarse-step codes (architecture, "Benches and rows").
* Figures (post script benches/tune_post.tcl): f_00_ghz, f_ff_ghz, fine_cover, other_tone_dbc,
* mode_err_pct, and the design figures loopgain_en, cm_peak_ratio, cm_loopgain, mode2_ratio.
* Runs: 11 transients of 60 ns and 12 AC sweeps, one ngspice thread.
.param band=0 code=0
.include benches/dut.sp
.include benches/tune.inc
.end

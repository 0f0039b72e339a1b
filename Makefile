# bhandclip: make targets. Every target runs from the project's root; runs go under build/.
#   make tune  [RANGE=lo] [CODE=0x5A] [CORNER=typ]  one code at one corner: frequency, swings,
#                                                     peak voltages of every device and the worst by type
#                                                     (60 ns at the benches' 2 ps step)
# tune, isf, pn, tempcheck and stress-scan simulate the sign-off's netlist (the merged extraction of the
# core with its routes, made first if missing) and name it in their first line; NETLIST=schematic
# simulates the cells' schematics instead (RV8).
#   make isf   [RANGE=hi] [CODE=0xFF] [CORNER=tt]    impulse sensitivity function, charges injected at
#                                                     all 32 phases (the pn benches inject at 16, see
#                                                     scripts/pn_chain.tcl)
#   make pn    [RANGE=hi] [CODE=0xFF] [CORNER=typ]   phase noise at 100 kHz, 1 MHz, 3 MHz (an estimate)
#   make push  [RANGE=hi] [CODE=0xFF] [CORNER=typ]  frequency pushing of the largest low-frequency source
#                                                     against the chain's share (after make pn)
#   make tempcheck [RANGE=hi] [CODE=0xFF] [CORNER=typ]  the chain's temperature check alone
#   make fom   [CORNER=typ]                          FoM at the end codes of both ranges and its spread
#                                                     (four phase-noise chains, about 70 core-minutes)
#   make stress-scan [RANGE=lo] [CORNER=slow_cold] [VDD=1.26] [JOBS=4]
#                                                    peak gm stress at every coarse code, both fine ends
#   make test                                        tcltests, then the sign-off (make signoff)
#   make signoff                                     draws the core, then signoff run of the core alone
#                                                     (signoff/core.toml) beside that of the DCO
#   make ctrl-sim                                    the control logic's bench (rtl/dco_ctrl.sv) in Verilator
#                                                     and Icarus, and against the model where it exists:
#                                                     failures (scripts/ctrl_sim.tcl)
#   make ctrl-flow                                   the control logic through ORFS on ihp-sg13g2 to GDS: setup
#                                                     and hold slack, DRC (scripts/ctrl_flow.tcl, 3 to 6 min)
#   make datasheet [JOBS=2] [PN_CODES="hi 0xFF"]   the datasheet's runs, then its plots (both below)
#   make datasheet-runs [JOBS=2] [PN_CODES=...] [DS_ONLY="push startup standby pn fcode"]
#                                                    scripts/ds_runs.tcl: CSVs under build/datasheet/
#                                                     (the chains at the four end codes: about 4 x 1500
#                                                     core-seconds; PN_CODES for fewer)
#   make datasheet-plots                             scripts/ds_plot.py: docs/img/*.png from those CSVs
#                                                     (matplotlib in a venv under build/); the plot of
#                                                     frequency against code is left out, with a note,
#                                                     until the model's tables exist
#   make datasheet-fcode                             that plot alone: fails without build/model/*/table.csv
# RANGE: lo hi. CODE: 0x00 to 0xFF. CORNER: typ slow_cold slow_hot fast_cold fast_hot, or tt ss ff
# (that process at 1.20 V, 27 C).
#   make model [CORNER=typ]                          the real-number model: its fit at the corner
#                                                     (scripts/model_fit.tcl: AC runs at the EN op and
#                                                     the transients at 0x44; writes model/params_<corner>.svh),
#                                                     then its tests in Icarus and Verilator (jitter, bad
#                                                     input) and its table, build/model/<corner>/table.csv
#   make layout                                      draw the core (layout/core.tcl): build/gds/core.gds,
#                                                     cells/core_routes.sp, docs/core_layout.png
#   make drc | lvs | pex                              the core's KLayout DRC, LVS (Magic and netgen),
#                                                     extraction with wire resistance, through signoff
#                                                     (signoff/core.toml); pex also writes the merged
#                                                     C-only netlist the benches simulate (make extracted)

RANGE ?= lo
CODE ?= 0x5A
CORNER ?= typ
# the netlist of make tune, isf, pn, tempcheck and stress-scan (RV8): signoff (the cells as the
# sign-off simulates them: the merged extraction of the core with the routes), schematic or extracted
NETLIST ?= signoff
# the merged extraction, made first where the netlist needs it
NETDEP = $(if $(filter schematic,$(NETLIST)),,build/extracted/core_merged.spice)
TCLSH ?= tclsh
export PDK ?= ihp-sg13g2

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: tune isf pn push tempcheck fom stress-scan test tcltest signoff signoff-core signoff-dco layout drc lvs pex extracted model ctrl-sim ctrl-flow \
	datasheet datasheet-runs datasheet-plots datasheet-fcode

tune: $(NETDEP)
	$(TCLSH) scripts/tune.tcl --netlist $(NETLIST) $(RANGE) $(CODE) $(CORNER)

isf: RANGE = hi
isf: CODE = 0xFF
isf: CORNER = tt
isf: $(NETDEP)
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER) --isf-only 1 --phase-step 1 --netlist $(NETLIST)

pn: RANGE = hi
pn: CODE = 0xFF
pn: $(NETDEP)
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER) --netlist $(NETLIST)

stress-scan: CORNER = slow_cold
stress-scan: $(NETDEP)
	$(TCLSH) scripts/stress_scan.tcl --netlist $(NETLIST) $(RANGE) $(CORNER) $(or $(VDD),1.26) $(or $(JOBS),4)

push: RANGE = hi
push: CODE = 0xFF
push:
	$(TCLSH) scripts/push.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER)

tempcheck: RANGE = hi
tempcheck: CODE = 0xFF
tempcheck: $(NETDEP)
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER) --temp-check-only 1 --netlist $(NETLIST)

fom:
	$(TCLSH) scripts/fom.tcl --corner $(CORNER)

tcltest:
	$(TCLSH) tests/all.tcl

# The sign-off: the core alone (its DRC, LVS, extraction and rows), then the DCO, whose benches
# simulate the core's merged extraction. The core is drawn and extracted afresh first.
signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) -j2 --output-sync=target signoff-core signoff-dco

# the core alone (DRC, LVS, the extraction with wire resistance and its rows) beside the DCO: the
# core's RC benches took about 25 minutes of their own on the drawn core (core_bitq the longest), which
# beside the DCO's rows add no wall time of their own
signoff-core:
	signoff run signoff/core.toml

signoff-dco:
	$(MAKE) extracted
	signoff run signoff/bhandclip.toml

# The tcltests (one ngspice at a time, about 8 minutes) run beside the sign-off rather than before it,
# so that they take no time of their own from CI's budget; each target's output is printed whole when
# it ends, and either one failing fails the test.
test:
	$(MAKE) -j2 --output-sync=target tcltest signoff

layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_layout.log 2>&1
	@grep "^core.tcl:" build/core_layout.log
	@grep -q "^core.tcl: written" build/core_layout.log || (tail -20 build/core_layout.log; exit 1)
	$(PYTHON_EXE) layout/core_png.py build/gds/core.gds docs/core_layout.png

build/gds/core.gds:
	$(MAKE) layout

drc: build/gds/core.gds
	signoff run signoff/core.toml --only drc

lvs: build/gds/core.gds
	signoff run signoff/core.toml --only lvs

pex: build/gds/core.gds
	signoff run signoff/core.toml --only pex
	$(MAKE) extracted

# the netlist that the DCO's benches, the model's fit and the datasheet's runs simulate (made once
# for those that need it; make extracted makes it afresh):
build/extracted/core_merged.spice:
	$(MAKE) extracted

# the netlist that the DCO's benches simulate: signoff's capacitance-only extraction of the core
# (signoff/core_c.toml; signoff/core.toml extracts with wire resistance for the core's own rows) with
# its parallel fingers merged (layout/pex_merge.tcl)
extracted: build/gds/core.gds
	signoff extract signoff/core_c.toml core
	$(TCLSH) layout/pex_merge.tcl build/extracted/core.spice build/extracted/core_merged.spice

ctrl-sim:
	$(TCLSH) scripts/ctrl_sim.tcl

ctrl-flow:
	$(TCLSH) scripts/ctrl_flow.tcl

# CORNER: one of the locked corners (the fit needs the corner's phase-noise figures)
model: build/extracted/core_merged.spice
	$(TCLSH) scripts/model_fit.tcl --corner $(CORNER)
	$(TCLSH) tests/model/run.tcl --corner $(CORNER)

# ---- the datasheet (docs/datasheet.md) ----
# runs: scripts/ds_runs.tcl, at most JOBS workers at once (each one ngspice, one thread)
DS_RUNS = $(TCLSH) scripts/ds_runs.tcl --jobs $(or $(JOBS),2) $(if $(PN_CODES),--pn-codes "$(PN_CODES)")
# plots: matplotlib in a venv under build/ (PYTHON_EXE's venv module; the package from PyPI)
DS_VENV = build/venv
DS_PY = $(DS_VENV)/bin/python

datasheet:
	$(MAKE) datasheet-runs
	$(MAKE) datasheet-plots

datasheet-runs: build/extracted/core_merged.spice
	$(DS_RUNS) $(if $(DS_ONLY),--only "$(DS_ONLY)")

$(DS_PY):
	$(PYTHON_EXE) -m venv $(DS_VENV)
	$(DS_PY) -m pip install --quiet matplotlib

datasheet-plots: $(DS_PY)
	$(DS_PY) scripts/ds_plot.py

datasheet-fcode: $(DS_PY)
	$(DS_RUNS) --only fcode
	$(DS_PY) scripts/ds_plot.py --only f_code

# bhandclip: make targets. Every target runs from the project's root; runs go under build/.
#   make tune  [RANGE=lo] [CODE=0x5A] [CORNER=typ]  one code at one corner: frequency, swings,
#                                                     peak voltages of every device and the worst by type
#   make isf   [RANGE=hi] [CODE=0xFF] [CORNER=tt]    impulse sensitivity function at 32 phases
#   make pn    [RANGE=hi] [CODE=0xFF] [CORNER=typ]   phase noise at 100 kHz, 1 MHz, 3 MHz (an estimate)
#   make push  [RANGE=hi] [CODE=0xFF] [CORNER=typ]  frequency pushing of the largest low-frequency source
#                                                     against the chain's share (after make pn)
#   make tempcheck [RANGE=hi] [CODE=0xFF] [CORNER=typ]  the chain's temperature check alone
#   make fom   [CORNER=typ]                          FoM at the end codes of both ranges and its spread
#                                                     (four phase-noise chains, about 70 core-minutes)
#   make test                                        tcltests, then signoff run (the sign-off)
#   make signoff                                     signoff run alone
# RANGE: lo hi. CODE: 0x00 to 0xFF. CORNER: typ slow_cold slow_hot fast_cold fast_hot, or tt ss ff
# (that process at 1.20 V, 27 C). Not built yet: layout lvs pex (issue 2), model (issue 3).

RANGE ?= lo
CODE ?= 0x5A
CORNER ?= typ
TCLSH ?= tclsh
export PDK ?= ihp-sg13g2

.PHONY: tune isf pn push tempcheck fom test tcltest signoff layout lvs pex model

tune:
	$(TCLSH) scripts/tune.tcl $(RANGE) $(CODE) $(CORNER)

isf: RANGE = hi
isf: CODE = 0xFF
isf: CORNER = tt
isf:
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER) --isf-only 1

pn: RANGE = hi
pn: CODE = 0xFF
pn:
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER)

push: RANGE = hi
push: CODE = 0xFF
push:
	$(TCLSH) scripts/push.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER)

tempcheck: RANGE = hi
tempcheck: CODE = 0xFF
tempcheck:
	$(TCLSH) scripts/pn_chain.tcl --range $(RANGE) --code $(CODE) --corner $(CORNER) --temp-check-only 1

fom:
	$(TCLSH) scripts/fom.tcl --corner $(CORNER)

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/bhandclip.toml

test: tcltest signoff

layout lvs pex model:
	@echo "make $@: not built yet (layout, lvs and pex come with issue 2, model with issue 3; see signoff/pending)" >&2
	@exit 1

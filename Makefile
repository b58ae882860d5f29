# DIALOOP make targets

CONFIG  := signoff/dialoop.toml
LIMITS  := signoff/dialoop.limits.toml
CORNER  ?= tt
VDD_tt  := 1.2
VDD_ss  := 1.08
VDD_ff  := 1.32
TEMP_tt := 27
TEMP_ss := 0
TEMP_ff := 70
VDD     ?= $(VDD_$(CORNER))
TEMP    ?= $(TEMP_$(CORNER))

.PHONY: tran startup tone spectrum blocks core sndr datasheet test unit pending signoff

# whole modulator at both DC inputs, one corner
tran:
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) tran -j 2 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at vin_fs=0.5,-0.5

# power-up, and a -6.02 dBFS tone
startup tone:
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) $@ -j 1 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

# Transistor spectrum and its floor at one corner, outside CI: a -6.02 dBFS
# tone over 64 + 4096 clocks, then the ideal discrete-time loop's figures.
# The transistor run takes about 35 minutes at tt on one core.
spectrum:
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) spectrum spectrum_floor -j 2 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)
	@echo "discrete-time reference, power mean over 64 tone phases:"
	@tclsh scripts/spectrum.tcl reference -phases 64

blocks core sndr datasheet:
	@echo "make $@: not built yet" >&2; exit 1

# tcltest cases, the open items, then the whole sign-off
test: unit pending signoff

unit:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending

# every configuration in signoff/, each whole
signoff:
	@status=0; for config in $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

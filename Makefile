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
JOBS    ?= 8

.PHONY: tran startup blocks core sndr datasheet test unit signoff pending

# whole modulator at both DC inputs, one corner
tran:
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) tran -j 2 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at vin_fs=0.5,-0.5

startup:
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) startup -j 1 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

blocks core sndr datasheet:
	@echo "make $@: not built yet" >&2; exit 1

# tcltest cases, then the whole sign-off
test: unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"; cat signoff/pending

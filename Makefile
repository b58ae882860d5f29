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

# Every leaf layout script runs through this one Magic command, in batch
# with the kit's start-up file.
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= python3
export PDK_ROOT FLOW_HOME
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES  := integ1_rc ota1 cmfb1
LAYOUTS := $(LEAVES:%=build/layout/%.gds)

.PHONY: tran startup tone spectrum crossings layout pictures blocks core sndr linearity twotone datasheet test unit pending signoff

# whole modulator at both DC inputs, one corner
tran: $(LAYOUTS)
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) tran -j 2 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at vin_fs=0.5,-0.5

# power-up, and a -6.02 dBFS tone
startup tone: $(LAYOUTS)
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) $@ -j 1 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0

# drawn leaves; the benches simulate what is extracted from them
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p build/layout/$*
	@rm -f $@
	cd build/layout/$* && LAYOUT_GDS=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/$< </dev/null >magic.log 2>&1 \
	    || { tail -n 20 magic.log >&2; exit 1; }
	@test -s $@

# integ1 reads the leaves' GDS as they are
build/layout/integ1.gds: $(LAYOUTS)

# pictures of the leaves and the core for the documents, 1000 x 520 pixels
# unless the cell has its own size
pictures: $(LEAVES:%=doc/layout/%.png) doc/layout/integ1.png

PICTURE_cmfb1 := 560 600

doc/layout/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ $(PICTURE_$*)

# the drawn core, then its DRC, LVS and extracted rows
core: $(LAYOUTS) build/layout/integ1.gds
	signoff run signoff/core.toml

# sinc3 decimator: the Icarus testbench, then the stock flow timed at the
# slow and fast corners (about 3 minutes on 2 cores)
.PHONY: decim
decim:
	signoff sim $(CONFIG) decim_tb decim_flow -j 1

# Transistor spectrum and its floor at one corner, outside CI: a -6.02 dBFS
# tone over 64 + 4096 clocks, then the ideal discrete-time loop's figures.
# The transistor run takes about two hours on one core. Each corner has
# its own run folder, so corners can run side by side.
spectrum: $(LAYOUTS)
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	signoff sim $(CONFIG) spectrum spectrum_floor -j 2 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) \
	    --out build/signoff/spectrum_$(CORNER)_$(VDD)_$(TEMP)
	@echo "discrete-time reference, power mean over 64 tone phases:"
	@tclsh scripts/spectrum.tcl reference -phases 64

# Each block's shortest bench, the start-up and the DC transient at the
# crossings of the specification's ranges, outside CI: slow and hot at both
# supplies, fast and hot or cold at low supply, and the passives against the
# transistors. Each crossing has its own run folder under build/crossings/.
JOBS       ?= 4
CROSSINGS  := ss_hot:ss:70:1.08,1.32 ff_hot_low:ff:70:1.08 ff_cold_low:ff:0:1.08 \
              ss_bcs:ss_bcs:0,70:1.08 ff_wcs:ff_wcs:70:1.32
BLOCK_BENCHES := ota1_ac ota1_swing ota2_ac cm_loop cm_op noise comparator dac

crossings: $(LAYOUTS)
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); out=build/crossings/$$1; \
	    at="--corner $$2 --at temp=$$3 --at vdd=$$4 -j $(JOBS)"; \
	    signoff sim benches/crossings.toml $(BLOCK_BENCHES) $$at --samples 0 --out $$out/blocks; \
	    signoff sim benches/crossings.toml tran $$at --at vin_fs=0.5,-0.5 --out $$out/tran; \
	    signoff sim benches/crossings.toml startup $$at --samples 0 --out $$out/startup; \
	done 2>&1 | tee build/crossings/crossings.log

# Block benches at one corner, at its own supply and temperature, and the
# model's parameter file from them (about 75 s on one core at ss)
BLOCKS_RUN = build/blocks/$(CORNER)/spec/blocks/$(CORNER)

blocks: $(LAYOUTS)
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	@test "$(VDD)" = "$(VDD_$(CORNER))" -a "$(TEMP)" = "$(TEMP_$(CORNER))" || \
	    { echo "make blocks: runs at the corner's own $(VDD_$(CORNER)) V and $(TEMP_$(CORNER)) C" >&2; exit 1; }
	signoff sim $(CONFIG) blocks --corner $(CORNER) --out build/blocks/$(CORNER)
	@grep ' = ' $(BLOCKS_RUN)/command.log
	@echo "parameter file: $(BLOCKS_RUN)/parameters.txt"

# The datasheet, from the last signoff run of each configuration (make test
# writes them; from a clean clone this target runs both first, which takes
# the time of CI) and the long runs recorded in doc/records/
PLOT := tclsh scripts/plot.tcl
DATASHEET_PLOTS := doc/datasheet/spectrum.png doc/datasheet/sndr_level.png doc/datasheet/linearity.png

datasheet: build/signoff/dialoop/report.json build/signoff/core/report.json $(DATASHEET_PLOTS)
	tclsh scripts/datasheet.tcl doc/datasheet.md

build/signoff/%/report.json: | $(LAYOUTS) build/layout/integ1.gds
	signoff run signoff/$*.toml

doc/datasheet/spectrum.png: doc/records/sndr_ss_sndr_spectrum.txt scripts/plot.tcl scripts/lib/plot.tcl
	@mkdir -p $(@D)
	$(PLOT) $< $@ -title "Spectrum of a -6.02 dBFS tone, 64k points (model, ss)" \
	    -xlabel "Frequency (Hz)" -ylabel "Level (dBFS)" -xlog 1 -yrange "-160 0"

doc/datasheet/sndr_level.png: doc/records/sndr_ss_sndr_sweep.txt scripts/plot.tcl scripts/lib/plot.tcl
	@mkdir -p $(@D)
	$(PLOT) $< $@ -title "SNDR against input level (model, ss)" \
	    -xlabel "Input level (dBFS)" -ylabel "SNDR (dB)"

doc/datasheet/linearity.png: doc/records/linearity_ss_linearity.txt scripts/plot.tcl scripts/lib/plot.tcl
	@mkdir -p $(@D)
	$(PLOT) $< $@ -column 3 -title "Ones-density error against DC input (model, ss)" \
	    -xlabel "DC input (of full scale)" -ylabel "Density error (%FS)"

# The model at one corner on this corner's block parameters, outside CI:
# SNDR and DR with the noise injected, the DC linearity sweep, and two tones
# near the band edge. Each has its own run folder under build/model/, and
# its figures and tables are recorded in doc/records/, failures too.
TABLES_sndr      := sndr_sweep.txt sndr_spectrum.txt
TABLES_linearity := linearity.txt
TABLES_twotone   :=

sndr linearity twotone: $(LAYOUTS)
	@tclsh scripts/conditions.tcl $(LIMITS) "$(CORNER)" "$(VDD)" "$(TEMP)"
	@out=build/model/$@_$(CORNER)_$(VDD)_$(TEMP); \
	signoff sim $(CONFIG) $@ -j 1 --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --out $$out; \
	status=$$?; \
	if [ $@ = sndr ] && [ $$status = 0 ]; then \
	    for bits in $$out/spec/sndr/*/model/sndr.bits; do \
	        tclsh scripts/spectrum.tcl table $$bits $$(dirname $$bits)/sndr_spectrum.txt || status=1; \
	    done; \
	fi; \
	tclsh scripts/record.tcl $@_$(CORNER) $$status $$out model \
	    "make $@ CORNER=$(CORNER) VDD=$(VDD) TEMP=$(TEMP)" $(TABLES_$@)

# tcltest cases, the open items, then the whole sign-off
test: unit pending signoff

unit:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending

# every configuration in signoff/, each whole
signoff: $(LAYOUTS) build/layout/integ1.gds
	@status=0; for config in $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# recorded long runs are made by their own targets, never as a side effect
doc/records/%.txt:
	@echo "make: $@ is not recorded yet; make sndr, make linearity or make twotone (CORNER=ss) records it" >&2; exit 1

# ---------------------------------------------------------------------------
# Makefile  murtrack build, benches and sign-off
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON   ?= python3
PYKLAYOUT ?= $(or $(PYTHON_EXE),python3)
SIGNOFF  ?= signoff
CONFIG   := signoff/murtrack.toml
CORE_CONFIG := signoff/mt_core.toml
BUILD    := build
CELLS    := mt_gm mt_dac mt_peak mt_erramp mt_comp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
COSIM    := $(BUILD)/rtl/mt_cal_cosim.vvp
CORNERS  := tt,ss_cold,ss_hot,ff_cold

.PHONY: all netlists rtl test typ corners mc mismatch model logic range ratio plots check pending clean \
        layout lvsview extract core picture flow

all: netlists rtl extract

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem comments out the top .subckt; the sed restores it for plain decks.
# Runs stay serial, since xschem runs started together can exit early.
$(BUILD)/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/xschem/raw $(BUILD)/home/.xschem
	rm -f $(BUILD)/xschem/raw/$*.spice
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(BUILD)/xschem/raw) -N $*.spice $<
	test -s $(BUILD)/xschem/raw/$*.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(BUILD)/xschem/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

.NOTPARALLEL: netlists

rtl: $(COSIM)

$(COSIM): rtl/mt_cal.sv benches/mt_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s mt_cal_cosim -o $@ benches/mt_cal_cosim.sv rtl/mt_cal.sv

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := $(BUILD)/layout/mt_core.gds
LVSVIEW  := $(BUILD)/lvs/mt_core.spice
CORE_EXT := $(BUILD)/extracted/mt_core_reduced.spice

layout: $(CORE_GDS)

$(CORE_GDS): layout/mt_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mt_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@

# LVS view: the core's levels without the estimated wire loads Cw_*, which
# section 2 keeps in simulation. Its levels get names of their own, so that a
# run holding both this view and section 2 has one definition of each.
lvsview: $(LVSVIEW)

$(LVSVIEW): spice/mt_core.spice spice/mt_section.spice spice/mt_replica.spice $(BUILD)/xschem/mt_gm.spice
	@mkdir -p $(dir $@)
	cat $^ | sed -e '/^[Cc][Ww]_/d' -e 's/\<mt_section\>/mt_core_section/g' \
	    -e 's/\<mt_replica\>/mt_core_replica/g' -e 's/\<mt_gm\>/mt_core_gm/g' > $@
	! grep -qi '^cw_' $@

# Extracted core for the system runs: Magic's netlist with each transistor's
# fingers merged and the smallest couplings grounded (layout/reduce_core.py).
extract: $(CORE_EXT)

$(CORE_EXT): $(CORE_GDS) $(LVSVIEW) layout/reduce_core.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml mt_core
	$(PYTHON) layout/reduce_core.py $(BUILD)/extracted/mt_core.spice $@

core: layout lvsview
	$(SIGNOFF) run $(CORE_CONFIG)
	@cat $(BUILD)/signoff/mt_core/spec/table.md

picture: doc/mt_core.png

doc/mt_core.png: layout/plot.py $(CORE_GDS)
	$(PYKLAYOUT) layout/plot.py $(CORE_GDS) $@

# ---------------------------------------------------------------------------
# Design runs
# ---------------------------------------------------------------------------
typ: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0

corners: all
	$(SIGNOFF) sim $(CONFIG) system startup cmfb --corner $(CORNERS) --samples 0

# make mc MC_CORNER=ss_hot SAMPLES=30 writes the longer record doc/mc_ss_hot.rst;
# JOBS limits the cores, the run folder is build/signoff/mc_CORNER. A sample
# that misses a row stays in the record as a listed miss.
MC_CORNER ?= tt
SAMPLES   ?= 10
JOBS      ?= 8
mc: all
	$(SIGNOFF) sim $(CONFIG) system --corner $(MC_CORNER) --samples $(SAMPLES) \
	    -j $(JOBS) --out $(BUILD)/signoff/mc_$(MC_CORNER) \
	    || echo "mc: signoff sim exited non-zero; the record lists each miss"
	$(PYTHON) benches/mc_record.py $(BUILD)/signoff/mc_$(MC_CORNER) $(MC_CORNER) > $(BUILD)/mc_$(MC_CORNER).rst
	mv $(BUILD)/mc_$(MC_CORNER).rst doc/mc_$(MC_CORNER).rst

# make mismatch runs the mismatch record of whole calibrations,
# signoff/murtrack_mismatch.toml (50 samples at tt, 30 at ff_cold, about 45
# minutes on 8 cores, outside CI), and writes doc/mismatch_tt.rst and
# doc/mismatch_ff_cold.rst. Its rows stay in signoff/pending while a sample
# misses, so a miss is printed and ends nothing.
MISMATCH_CONFIG := signoff/murtrack_mismatch.toml
SCHEMATIC_CORE  := $(BUILD)/schematic/mt_core.spice

# the core's schematic with its estimated wire loads, its levels renamed as in
# the LVS view, so that a run holding it and section 2 has one of each
$(SCHEMATIC_CORE): spice/mt_core.spice spice/mt_section.spice spice/mt_replica.spice $(BUILD)/xschem/mt_gm.spice
	@mkdir -p $(dir $@)
	cat $^ | sed -e 's/\<mt_section\>/mt_core_section/g' \
	    -e 's/\<mt_replica\>/mt_core_replica/g' -e 's/\<mt_gm\>/mt_core_gm/g' > $@

mismatch: all $(SCHEMATIC_CORE)
	$(SIGNOFF) run $(MISMATCH_CONFIG) -j $(JOBS) \
	    || echo "mismatch: signoff run exited non-zero; the records list each miss"
	for corner in tt ff_cold; do \
	    $(PYTHON) benches/mc_record.py $(BUILD)/signoff/murtrack_mismatch $$corner \
	        --name mismatch_$$corner --command "make mismatch" --schematic-core \
	        > $(BUILD)/mismatch_$$corner.rst || exit 1; \
	    mv $(BUILD)/mismatch_$$corner.rst doc/mismatch_$$corner.rst; \
	done

# the model bench at tt: yield of 1,000 dies, and the model's centre against
# the transistors' after one replica-side calibration
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(BUILD)/signoff/model_tt

# Icarus bench of mt_cal, and its reset test on the RTL and on the netlist of
# the flow's synthesis; needs no SPICE netlist
logic:
	$(SIGNOFF) sim $(CONFIG) logic

range: all
	$(PYTHON) benches/range.py

ratio: all
	$(PYTHON) benches/ratio.py

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------
# The plots of existing run folders; the sources name them for the captions,
# e.g. make plots SYSTEM_RUN=/elsewhere/spec/system SYSTEM_SOURCE="run of 7e2f171".
SYSTEM_RUN      ?= $(BUILD)/signoff/murtrack/spec/system
PASSBAND_RUNS   ?= $(addprefix $(SYSTEM_RUN)/,tt ss_cold ss_hot ff_cold)
CALIBRATION_RUN ?= $(SYSTEM_RUN)/tt
MODEL_RUN       ?= $(BUILD)/signoff/murtrack/spec/model/tt
TREE             = run folders of this tree, plotted at commit $(shell git describe --always --dirty 2>/dev/null)
SYSTEM_SOURCE   ?= system bench, $(TREE)
MODEL_SOURCE    ?= model bench, $(TREE)
plots:
	$(PYTHON) benches/plots.py passband doc/passband.png $(PASSBAND_RUNS) --source "$(SYSTEM_SOURCE)"
	$(PYTHON) benches/plots.py calibration doc/calibration.png $(CALIBRATION_RUN) --source "$(SYSTEM_SOURCE)"
	$(PYTHON) benches/plots.py histogram doc/model_histogram.png $(MODEL_RUN) --source "$(MODEL_SOURCE)"

# ---------------------------------------------------------------------------
# Calibration logic flow
# ---------------------------------------------------------------------------
# OpenROAD flow of mt_cal at the slow and fast corners; NUM_CORES limits it.
flow:
	sh flow/run.sh $(BUILD)/flow

# ---------------------------------------------------------------------------
# Test command
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, the drawn core's in the background, its
# report printed after the filter's; the check fails if either does.
check: all test
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) > $(BUILD)/mt_core.signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat $(BUILD)/mt_core.signoff.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

clean:
	rm -rf $(BUILD)

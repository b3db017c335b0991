# ---------------------------------------------------------------------------
# Makefile  build, test and run the wake-up channel
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

export PDK_ROOT PDK

CELLS    := gt_bias gt_amp gt_tgate gt_envdet gt_comp gt_clkgen
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlists rtl test channel carrier-phase offset-corners fp-mismatch speed-check crossings clean

all: netlists rtl

# ---------------------------------------------------------------- netlists
# xschem needs ~/.xschem to exist, and an in-memory undo buffer when several
# instances start at once, or it can exit with no netlist.

netlists: $(NETLISTS) build/netlist/gt_biquad.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# The core of signoff/biquad.toml with the cells that it instantiates. The
# estimated wire loads (cparasitic) are left out, because the core is drawn
# and its extraction carries the wiring.
build/netlist/gt_biquad.spice: spice/gt_biquad.spice build/netlist/gt_amp.spice build/netlist/gt_tgate.spice
	@mkdir -p $(@D)
	cat $^ | grep -v cparasitic > $@

# ---------------------------------------------------------------- logic

rtl: build/rtl/gt_wake_counter.vvp

build/rtl/gt_wake_counter.vvp: rtl/gt_wake_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- channel
# Both targets go on to their summary when a row fails, and then return the
# simulation's status.

CHANNEL_RUN := build/signoff/channel.sim.wake_fp/spec/wake_fp/tt
PHASE_OUT   := build/signoff/carrier_phase
PHASES      := 0,90,180,270

channel: netlists rtl extraction
	@mkdir -p doc
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	signoff sim signoff/channel.toml wake_fp --corner tt; status=$$?; \
	grep -h -E '^(wake_cycles|idd_ua) +=|^wake never rose' $(CHANNEL_RUN)/run.log; \
	$(PYTHON) -B benches/plot_channel.py $(CHANNEL_RUN)/channel.txt doc/channel_tt.png || exit 1; \
	exit $$status

carrier-phase: netlists rtl extraction
	@mkdir -p doc
	signoff sim -j 4 --out $(PHASE_OUT) signoff/channel.toml wake_fp --corner tt \
	    --at carrier_phase_deg=$(PHASES); status=$$?; \
	table=$$(for run in $(PHASE_OUT)/spec/wake_fp/tt_*; do \
	    phase=$$(sed -n 's/^\.param carrier_phase_deg=//p' $$run/run.sp | tail -1); \
	    cycles=$$(sed -n 's/^wake_cycles = //p' $$run/run.log); \
	    printf '%-10s %s\n' "$$phase" "$${cycles:-none}"; \
	done | sort -n); \
	worst=$$(echo "$$table" | awk '{ value = ($$2 == "none") ? 1e9 : $$2 } \
	    NR == 1 || value > latest { latest = value; line = $$1 " deg, wake_cycles " $$2 } \
	    END { print "worst      " line }'); \
	{ echo "# carrier_phase.txt  wake_fp at tt against the carrier phase"; \
	  echo "# written by 'make carrier-phase'; the worst phase wakes last"; \
	  printf '%-10s %s\n' phase_deg wake_cycles; \
	  echo "$$table"; echo "$$worst"; } > doc/carrier_phase.txt; \
	cat doc/carrier_phase.txt; \
	exit $$status

# ---------------------------------------------------------------- mismatch and crossings
# Runs outside CI, recorded in doc/corners.rst. offset-corners takes the 30
# offset samples to the other two corners, on the extraction and on the
# schematic, fp-mismatch prints fp and Q over ten seeds at tt, speed-check
# runs the whole-channel decks at the corners of their rows without their
# speed settings, and crossings runs each block's shortest bench at the four
# crossed corners of signoff/crossings.toml once, without mismatch.

MISMATCH_OUT  := build/signoff/mismatch
CROSSED       := ss_hot,ff_cold,ss_bcs,ff_wcs
CROSS_BENCHES := bias_start amp_loop clkgen envdet comp_offset offset

offset-corners: netlists rtl extraction
	@mkdir -p $(MISMATCH_OUT)
	status=0; for configuration in channel schematic; do \
	    signoff sim -j 4 --out $(MISMATCH_OUT)/offset_$$configuration signoff/$$configuration.toml offset \
	        --corner slow_cold,fast_hot --samples 30 > $(MISMATCH_OUT)/offset_$$configuration.log || status=1; \
	    cat $(MISMATCH_OUT)/offset_$$configuration.log; \
	done; exit $$status

fp-mismatch: netlists rtl extraction
	@mkdir -p $(MISMATCH_OUT)
	signoff sim -j 4 --out $(MISMATCH_OUT)/ringdown signoff/channel.toml ringdown \
	    --corner tt --samples 10 > $(MISMATCH_OUT)/ringdown.log; \
	status=$$?; cat $(MISMATCH_OUT)/ringdown.log; exit $$status

# The whole-channel runs without their speed settings, to compare with CI.
speed-check: netlists rtl extraction
	@mkdir -p $(MISMATCH_OUT)
	signoff sim -j 4 --out $(MISMATCH_OUT)/speed signoff/channel.toml \
	    wake_fp wake_low wake_high rearm --at step_limit=5n --at xspice_trtol=7 \
	    > $(MISMATCH_OUT)/speed.log; \
	status=$$?; cat $(MISMATCH_OUT)/speed.log; exit $$status

crossings: netlists rtl extraction
	@mkdir -p $(MISMATCH_OUT)
	signoff sim -j 4 --samples 0 --out $(MISMATCH_OUT)/crossings signoff/crossings.toml \
	    $(CROSS_BENCHES) --corner $(CROSSED) > $(MISMATCH_OUT)/crossings.log; \
	status=$$?; cat $(MISMATCH_OUT)/crossings.log; exit $$status

# ---------------------------------------------------------------- tests

test: all layout extraction
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/gds/gt_biquad.gds gt_biquad
	signoff run signoff/biquad.toml
	signoff run signoff/channel.toml
	signoff run signoff/schematic.toml
	@echo "open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- layout
# Magic draws the core from layout/gt_biquad.tcl, which adds the rppd
# EXTBlock layer with KLayout's Python module and takes gt_amp.gds out of the
# core's GDS. The targets are removed first, because Magic can stop on an
# error with an exit status of 0.

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := build/gds/gt_amp.gds build/gds/gt_biquad.gds

export PYTHON_EXE

.PHONY: layout layout-picture extraction

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/gt_biquad.tcl
	@mkdir -p build/gds
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gt_biquad.tcl </dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "Magic wrote no $$gds"; exit 1; }; done

# the picture in doc/, written from the built core
layout-picture: build/gds/gt_biquad.gds
	$(PYTHON_EXE) layout/picture.py build/gds/gt_biquad.gds doc/layout_biquad.png

# ---------------------------------------------------------------- extraction
# signoff extract writes Magic's flat netlist of the core, with each finger
# its own transistor. With merged set empty it skips the check of the
# configuration's own netlist, which is not written yet. merge_fingers.py joins
# the fingers that share every net and size into one instance with m and
# names each device after its nets. Both configurations simulate that
# netlist, and noise.sp reads the device names.

EXTRACTED := build/extracted/gt_biquad_merged.spice
DEVICES   := build/extracted/gt_biquad_devices.control

extraction: $(EXTRACTED)

$(EXTRACTED) $(DEVICES) &: build/gds/gt_biquad.gds build/netlist/gt_biquad.spice layout/merge_fingers.py
	signoff extract -D merged= signoff/biquad.toml gt_biquad
	$(PYTHON) layout/merge_fingers.py build/extracted/gt_biquad.spice $(EXTRACTED) $(DEVICES)

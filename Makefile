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

.PHONY: all netlists rtl test channel carrier-phase clean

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

# the core of signoff/biquad.toml, with the cells that it instantiates
build/netlist/gt_biquad.spice: spice/gt_biquad.spice build/netlist/gt_amp.spice build/netlist/gt_tgate.spice
	@mkdir -p $(@D)
	cat $^ > $@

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

channel: netlists rtl
	@mkdir -p doc
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	signoff sim signoff/channel.toml wake_fp --corner tt; status=$$?; \
	grep -h -E '^(wake_cycles|idd_ua) +=|^wake never rose' $(CHANNEL_RUN)/run.log; \
	$(PYTHON) -B benches/plot_channel.py $(CHANNEL_RUN)/channel.txt doc/channel_tt.png || exit 1; \
	exit $$status

carrier-phase: netlists rtl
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

# ---------------------------------------------------------------- tests

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/biquad.toml
	signoff run signoff/channel.toml
	@echo "open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

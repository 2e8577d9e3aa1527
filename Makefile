# Argel: build, benches and checks. Every bench runs through signoff (signoff help spec).
#   make ramp                  the whole circuit converts the 256-step ramp at tt; prints the codes
#   make bench BENCH=flash CORNER=slow   one bench at one corner (prints all its figures)
#   make check                 the measurement code's tests
#   make trim-mismatch         the seven comparators trimmed on 80 mismatched dies, and the summary (outside CI)
#   make centre                each comparator's code 0 in the untrimmed window at slow (outside CI)
#   make reach CORNER=fast     every comparator's trim reach, short block runs (the m150 fault's own test)
#   make logic                 the trim search's bench on the model and its reset test (Icarus)
#   make flow                  the trim search through the kit's OpenROAD flow (build/flow)
#   make model-step            cmp_p100's 16-code curve as the model holds it (the model fault's own test)
#   make crossings             each block's shortest bench and flash at the corner crossings (outside CI)
#   make supply-table          a code fused at 1.2 V 27 C, every threshold over supply and temperature (D5, outside CI)
#   make noise                 the outer comparator's input-referred noise, an estimate from .noise (outside CI)
#   make resolve-od            the outer comparator's resolve time against overdrive at slow, and its plot (outside CI)
#   make layout                the seven comparators' GDS (build/gds/cmp_*.gds) from layout/comparator.py
#   make test                  what CI runs: the tests, the layout, then `signoff run` on every configuration
CONFIG  ?= signoff/argel.toml
BENCH   ?= flash
CORNER  ?= tt
# The project's Python packages (requirements.txt: numpy, pytest) live in a virtual environment in
# build/venv, made on first use by any target that needs it; its bin comes first on PATH, so the
# command benches that signoff starts (python3 benches/...) run in it too.
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON  ?= $(VENV)/bin/python3
# the EDA tools' Python, with the klayout module (the machine's $PYTHON_EXE), and the IHP SG13G2
# kit ($PDK_ROOT/ihp-sg13g2): the same defaults as .ci/run, exported to signoff, the benches and
# the layout script
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT PYTHON_EXE
# a missing kit stops the layout (and every target that needs it) with one line
KIT_CHECK = $(if $(wildcard $(PDK_ROOT)/ihp-sg13g2),,$(error no IHP SG13G2 kit at PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/ihp-sg13g2 is missing))

.PHONY: benches ramp bench check test signoff pending crossings trim-mismatch layout model-step logic flow venv
# the virtual environment, made when it is missing (remove build/venv after changing requirements.txt)
venv: $(VENV)/.installed
$(VENV)/.installed:
	@echo "== making the virtual environment $(VENV) (requirements.txt)"
	@python3 -m venv $(VENV)
	@$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	@touch $@

# signoff sim exits 1 while rows have no value; show_ramp.py accepts that only for rows on
# signoff/pending, and fails on no or a garbled flash.json, a missed row or a failed run.
ramp: venv extracted
	@rm -f build/signoff/argel.sim.flash/spec/flash/tt/flash.json build/signoff/ramp.log build/signoff/ramp.exit
	@mkdir -p build/signoff
	@echo "== signoff sim flash at tt: the seven block runs (16 codes each), the model and the trim search,"
	@echo "   then the whole circuit converts the 256-step ramp (about 9 CPU-minutes, 3 minutes of wall"
	@echo "   on 8 cores); signoff prints nothing until the bench ends"
	{ signoff sim $(CONFIG) flash --corner tt; echo $$? > build/signoff/ramp.exit; } 2>&1 | tee build/signoff/ramp.log
	$(PYTHON) benches/show_ramp.py build/signoff/argel.sim.flash/spec/flash/tt/flash.json \
	  --signoff-log build/signoff/ramp.log --signoff-exit "$$(cat build/signoff/ramp.exit)"

# the plain decks' copy of the sibling replicas, from the comparators' netlists: the outer
# comparator's (outer_block.inc)
benches:
	$(PYTHON) benches/argelsim.py siblings 6 > benches/siblings_p150.inc

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

check: venv
	$(PYTHON) -m pytest -q tests

# signoff runs up to -j benches, corners and samples at once; flash and drift start up to a quarter
# of the cores' ngspice workers each (benches/argelsim.py, corner_workers), so that with its three
# corners and drift beside it the run holds no more ngspice processes than cores (design review F6):
# -j = cores - 4 x (workers - 1), at least 1 (8 cores: 2 workers, 4 jobs; 2 cores: 1 worker, 2 jobs)
NPROC        := $(shell nproc 2>/dev/null || echo 1)
SIGNOFF_JOBS ?= $(shell n=$(NPROC); w=$$((n / 4)); [ $$w -ge 1 ] || w=1; j=$$((n - 4 * (w - 1))); [ $$j -ge 1 ] || j=1; echo $$j)
signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; signoff run -j $(SIGNOFF_JOBS) $$c; done

pending:
	@echo "== signoff/pending (open items: unmet rows, parts not built yet)"; cat signoff/pending

test: venv check extracted signoff pending

# The corner crossings (specification, "The check": before the corners count as closed), outside CI:
# each block's shortest bench (the comparators: reach; the SR latch, clock driver and encoder: their
# benches; the whole converter: power, one transient) and flash, at each crossing
CROSSINGS ?= slow_passives_fast fast_lowv fast_passives_slow
CROSS_BENCHES ?= reach sr_latch_tb clkdrv_tb ones7_tb power flash
crossings: extracted
	@for c in $(CROSSINGS); do signoff sim signoff/crossings/argel_crossings.toml $(CROSS_BENCHES) --corner $$c --out build/signoff/cross_$$c; done

# The seven comparators trimmed on 40 fixed-seed mismatched dies at slow and 40 at fast, outside
# CI (signoff/trim_mismatch/argel_trim_mismatch.toml): one sample is one die, whose seven block
# runs take disjoint parts of its seed's draw and whose model the trim search runs on
# (benches/trim_mismatch.py); then each corner's summary (benches/trim_summary.py: each
# comparator's worst trimmed error, the codes used, the least code margin, the worst die).
# About 4 CPU-minutes a die, 330 for the 80 (doc/notes/trim_mismatch.md). TRIM_JOBS dies run at
# once, each with TRIM_WORKERS ngspice processes: at most TRIM_JOBS x TRIM_WORKERS at a time.
# TRIM_SAMPLES=N runs N dies a corner in place of the rows' 40 (a trial).
TRIM_JOBS    ?= 1
TRIM_WORKERS ?= 2
TRIM_CORNERS ?= slow fast
TRIM_SAMPLES ?=
trim-mismatch: extracted
	@fail=0; for c in $(TRIM_CORNERS); do \
	  signoff sim signoff/trim_mismatch/argel_trim_mismatch.toml trim_mismatch --corner $$c \
	    -j $(TRIM_JOBS) -D workers=$(TRIM_WORKERS) $(if $(TRIM_SAMPLES),--samples $(TRIM_SAMPLES)) \
	    --out build/signoff/trim_mismatch_$$c || fail=1; done; \
	for c in $(TRIM_CORNERS); do \
	  $(PYTHON) benches/trim_summary.py build/signoff/trim_mismatch_$$c --corner $$c \
	    --dies $(or $(TRIM_SAMPLES),40) || fail=1; done; \
	exit $$fail

# Every comparator's trim reach from fourteen short block runs at one corner (make reach
# CORNER=fast): the own test of the planted fault cmp_m150_bank_gate; CI's row trim_reach reads
# the same margin off flash (signoff/reach/argel_reach.toml)
.PHONY: reach
reach: extracted
	signoff sim signoff/reach/argel_reach.toml reach --corner $(CORNER)

# Where each comparator's code 0 sits in the untrimmed window at slow, -40 and 105 C (fourteen
# block runs, about 2 CPU-minutes; outside CI): the pairs' sizing step (benches/centre.py)
.PHONY: centre
centre: extracted
	signoff sim signoff/centre/argel_centre.toml centre --corner slow --out build/signoff/centre_slow

# The seven comparators' layouts (layout/comparator.py, one cell a run from its own device table,
# the kit's PCells through KLayout's Python); the GDS go under build/gds/ and are never committed
COMPARATORS = cmp_m150 cmp_m100 cmp_m50 cmp_z0 cmp_p50 cmp_p100 cmp_p150
layout:
	@$(KIT_CHECK)
	@test -x "$(PYTHON_EXE)" || { echo "PYTHON_EXE=$(PYTHON_EXE): no such program (the EDA tools' Python with the klayout module)"; exit 1; }
	@for c in $(COMPARATORS); do $(PYTHON_EXE) layout/comparator.py $$c build/gds/$$c.gds || exit 1; done

# The comparators' extractions as the benches simulate them: signoff's (Magic) in
# build/extracted/, then each with its parallel fingers merged and its wiring capacitors on the
# capacitance corner into build/merged/ (the configurations' `extracted`; layout/merge_fingers.py);
# then the matched lines' wiring (meas/wiring.py), which fails when O1 and O2 differ by more than
# 0.05 fF in total or in their coupling to CLK
.PHONY: extracted
extracted: venv layout
	@echo "== drawing the seven comparators (layout/comparator.py) and extracting them (signoff extract, Magic)"
	@mkdir -p build/merged
	@signoff extract signoff/common/comparators_magic.toml > build/merged/extract.log 2>&1 \
	  || { cat build/merged/extract.log; exit 1; }
	@for c in $(COMPARATORS); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice || exit 1; done
	@$(PYTHON) -m meas.wiring $(COMPARATORS:%=build/extracted/%.spice)

# One comparator's trim curve as the model holds it (a block run of cmp_p100, a partial model): the
# own test of the planted fault tests/faults/cmp_p100_bank_weight.patch; exits non-zero when a
# step row of signoff/model_step/argel_model_step.toml is missed (under a minute of CPU)
model-step: extracted
	signoff sim signoff/model_step/argel_model_step.toml model_step --corner tt

# The trim search's self-checking bench on the model, and its reset test (no corner)
logic:
	signoff sim $(CONFIG) logic --corner tt

# The datasheet's measurements that need no model, outside CI; doc/datasheet.md names each run.
.PHONY: supply-table noise resolve-od
# D5: at tt, trimmed at 1.2 V and 27 C (16-code block runs, the code nearest the ideal), then every
# threshold at its fused code at 1.08 / 1.32 V and -40 / 105 C and the four corners of both (block
# runs, three ngspice workers; about 9 CPU-minutes); prints the table (mV from ideal), then
# doc/plots/supply_tt.png (needs matplotlib, doc/plots/requirements.txt)
supply-table: extracted
	signoff sim signoff/supply/argel_supply.toml supply --corner tt --out build/signoff/supply_tt
	@grep '^#' build/signoff/supply_tt/spec/supply/tt/command.log
	$(PYTHON) doc/plots/supply.py build/signoff/supply_tt/spec/supply/tt/supply.json doc/plots/supply_tt.png

# The outer comparator (extracted) frozen in its integration phase: .noise, integrated over the
# integration window and referred to the input (benches/noise.sp, noise_post.py); under a minute
noise: extracted
	@set -e; for c in tt slow fast; do signoff sim signoff/noise/argel_noise.toml noise --corner $$c --out build/signoff/noise_$$c; done

# The outer comparator's resolve time at overdrives of 0.5 to 20 mV at slow (benches/resolve_od.sp,
# about 1.5 CPU-minutes), then doc/plots/resolve_od_slow.png (needs matplotlib, doc/plots/requirements.txt)
resolve-od: extracted
	signoff sim signoff/resolve_od/argel_resolve_od.toml resolve_od --corner slow --out build/signoff/resolve_od_slow
	$(PYTHON) doc/plots/resolve_od.py build/signoff/resolve_od_slow/spec/resolve_od/slow/post.log doc/plots/resolve_od_slow.png

# The trim search through the kit's OpenROAD flow (ihp-sg13g2) in build/flow: prints
# route_violations, setup_slack_ns and hold_slack_ns (about 4 CPU-minutes, NUM_CORES=2)
flow:
	$(PYTHON) flow/run.py build/flow

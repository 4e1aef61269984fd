# metxpll: one Makefile drives it all. Run from the project's root.
#   make loop    the main job: the whole transistor loop at the typical corner, printing its figures
#   make test    the tests: unit tests of the measurement code, then the whole sign-off, then the
#                list of open items
#   make model   the model bench at the typical corner: every lock point's bandwidth and phase
#                margin, the cold-start lock time and the jitter budget
#   make layout  the drawn blocks pll_pfdcp and pll_vco: build/gds/pll_pfdcp.gds and pll_vco.gds from
#                layout/pll_pfdcp.py and layout/pll_vco.py (every bench of metxpll.toml simulates
#                their extractions, so the targets below make them first)
#   make loop-sweep  the loop bench (the transistor loop from the preset in the band the logic's
#                search finds, released in phase, then a reference phase step) at every N from 16
#                to 22 at the five corners of the sign-off (tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot); writes
#                docs/loop-sweep.md (a long run: JOBS=8 by default)
#   make trim-rule  the loop-gain trim rule's constants re-derived from model bench runs at the
#                five corners and their four drift partners (scripts/trim_rule.py --write;
#                TRIM_RUNS="DIR ..." on runs made)
#   make divtiming  pll_div's moduli counted and its P register's window (benches/divtiming.py)
#                at the five corners, two at once (no row: figures for pll_div's header)
#   make flow    the logic pll_ctrl through the OpenROAD flow on sky130hd (flow/run.sh): routed
#                layout, slack at the slow and fast corners, route DRC and antenna reports, all
#                under build/flow; make flow-plot draws docs/plots/pll_ctrl_routed.png from it, and
#                make gatesim runs the logic bench's cases on its routed netlist
# Both install what they need first (make setup).

CONFIG   := signoff/metxpll.toml
PYTHON   ?= python3
STAMP    := build/.setup

.PHONY: divtiming trim-rule setup layout layout-plot flow flow-plot gatesim loop ring pfdcp pfdsign pumpsweep vco-factor lpf-leak dtc model loop-sweep standins unit signoff pending test table datasheet plots phase-noise-plot clean

setup: $(STAMP)
$(STAMP): scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

# The drawn blocks' GDS (never committed), and their pictures for the docs (committed).
GDS := build/gds/pll_pfdcp.gds build/gds/pll_vco.gds
layout: setup $(GDS)
build/gds/pll_pfdcp.gds: layout/pll_pfdcp.py layout/strips.py
	$(PYTHON) layout/pll_pfdcp.py $@
build/gds/pll_vco.gds: layout/pll_vco.py layout/strips.py
	$(PYTHON) layout/pll_vco.py $@
layout-plot: setup
	$(PYTHON) layout/pll_pfdcp.py build/gds/pll_pfdcp.gds docs/plots/pll_pfdcp_layout.png
	$(PYTHON) layout/pll_vco.py build/gds/pll_vco.gds docs/plots/pll_vco_layout.png

# The logic's OpenROAD flow (flow/run.sh, from the RTL; every output under build/flow, never
# committed). flow-plot and gatesim use its last run, and run it first when there is none or the
# RTL or the flow's files are newer. gatesim: the logic bench's cases and the reset test in Icarus
# on the routed netlist 6_final.v with the kit's cell models (scripts/gatesim.py, into build/gatesim).
FLOW_DONE := build/flow/.done
FLOW_GDS  := build/flow/results/sky130hd/pll_ctrl/base/6_final.gds
flow:
	bash flow/run.sh && touch $(FLOW_DONE)
$(FLOW_DONE): flow/run.sh flow/config.mk flow/pll_ctrl.sdc flow/fastroute.tcl flow/sta.tcl $(wildcard logic/*.sv)
	bash flow/run.sh && touch $@
flow-plot: setup $(FLOW_DONE)
	$(PYTHON) scripts/plot_routed.py $(FLOW_GDS) docs/plots/pll_ctrl_routed.png
gatesim: $(FLOW_DONE)
	$(PYTHON) scripts/gatesim.py

# make logic-power: the routed logic's power in lock at 50 MHz on the platform's typical Liberty
# (tt, 25 C, 1.8 V): flow/power_vcd.py writes a VCD of a locked stretch of the logic bench's cold
# start on the routed netlist 6_final.v, then flow/power.tcl runs OpenROAD's report_power on
# 6_final.odb with the flow's 6_final.spef and that activity (build/flow/power/power.rpt).
# ACTIVITY=X sets a global activity of X instead of the VCD's (set_power_activity -global).
.PHONY: logic-power
logic-power: $(FLOW_DONE)
	$(PYTHON) flow/power_vcd.py
	POWER_ACTIVITY=$(ACTIVITY) openroad -no_init -threads 1 -exit flow/power.tcl

# One bench at one corner, while designing (not a sign-off).
loop: layout
	signoff sim $(CONFIG) loop --corner tt
ring: layout
	signoff sim signoff/pll_vco.toml ring --corner tt
pfdcp: layout
	signoff sim $(CONFIG) pfdcp --corner tt --at vc=0.9
pfdsign: layout
	signoff sim $(CONFIG) pfdsign --corner tt
model: layout
	signoff sim $(CONFIG) model --corner tt

# The loop-gain trim rule re-derived on the present blocks, in one command: the model bench at
# each corner of the sign-off and at each drift partner (scripts/trim_partners.toml: the same
# process, supply and passives at the other end of the temperature range, on build/trim/partners.toml,
# the sign-off's configuration with those corners added), one after another, into build/trim/C
# (TRIM_RUNS="DIR ..." takes runs already made instead; each folder is emptied first, so that no
# earlier run's file is read, and signoff's verdict on the model bench's rows is the sign-off's,
# not this target's), then scripts/trim_rule.py --write on them (logic/pll_ctrl_trim.sv's
# constants, the module's comment naming TRIM_SOURCE) and its table of every band and N into
# build/trim/table.txt; then `python3 scripts/trim_rule.py --check DIR ...` on the same runs.
TRIM_CORNERS  ?= tt ss_rc_low ff_rc_high ss_cold ff_hot
TRIM_PARTNERS ?= ss_cold_rc_low ss_hot_rc_high ff_cold_rc_low ff_hot_rc_high
TRIM_OUT      := build/trim
TRIM_RUNS     ?=
TRIM_SOURCE   ?= the blocks of commit $(shell git rev-parse --short HEAD)
trim-rule: layout
	@runs="$(TRIM_RUNS)"; \
	if [ -z "$$runs" ]; then \
	  mkdir -p $(TRIM_OUT); \
	  { echo 'include = "$(CONFIG)"'; cat scripts/trim_partners.toml; } > $(TRIM_OUT)/partners.toml; \
	  for c in $(TRIM_CORNERS) $(TRIM_PARTNERS); do \
	    cfg=$(CONFIG); case " $(TRIM_PARTNERS) " in *" $$c "*) cfg=$(TRIM_OUT)/partners.toml;; esac; \
	    rm -rf $(TRIM_OUT)/$$c; \
	    signoff sim $$cfg model --corner $$c --out $(TRIM_OUT)/$$c || \
	      echo "trim-rule: signoff sim exited non-zero at $$c (rows not met or not measured, such as the pending fractional rows, are the sign-off's to judge; the script fails below if the run wrote no lock points or parameter file)"; \
	    runs="$$runs $(TRIM_OUT)/$$c"; \
	  done; \
	fi; \
	mkdir -p $(TRIM_OUT); \
	$(PYTHON) scripts/trim_rule.py --write --source "$(TRIM_SOURCE)" --table $(TRIM_OUT)/table.txt $$runs

# The loop bench at every N at each corner of the sign-off (tt ss_rc_low ff_rc_high ss_cold ff_hot, the locked
# limits' list): the whole transistor loop from its preset in the band the logic's search finds,
# released in phase, locked over cycles 75 to 125, then a 2 ns phase step and 50 cycles of its
# response, and the model from the release and from the step; every run lands in build/sweep/
# (emptied first, so that the report holds this sweep's runs only), and the report lists each
# result, failures too, and each corner not run. 35 runs of some 12 to 20 CPU-minutes each.
# One point: make loop-sweep SWEEP_CORNERS=ss_cold SWEEP_N=16
JOBS          ?= 8
SWEEP_N       ?= 16,17,18,19,20,21,22
SWEEP_CORNERS ?= tt ss_rc_low ff_rc_high ss_cold ff_hot
SWEEP_OUT     := build/sweep
loop-sweep: layout
	rm -rf $(SWEEP_OUT) && mkdir -p $(SWEEP_OUT)
	for corner in $(SWEEP_CORNERS); do \
	  echo "signoff sim $(CONFIG) loop --corner $$corner --at n=$(SWEEP_N) -j $(JOBS)" > $(SWEEP_OUT)/loop_$$corner.cmd; \
	  signoff sim $(CONFIG) loop --corner $$corner --at n=$(SWEEP_N) -j $(JOBS) \
	    --out $(SWEEP_OUT)/loop_$$corner > $(SWEEP_OUT)/loop_$$corner.log 2>&1; \
	done; true
	$(PYTHON) scripts/loop_sweep.py $(SWEEP_OUT) docs/loop-sweep.md

# The pump's charge a cycle against offset, -160..+160 ps and over the whole period (steady
# offsets to +-18 ns) at 0.3, 0.9, 1.5 V, and its mean at +-2, +-5, +-10 % frequency error at
# 0.9 V against the model's prediction, at the five corners of the sign-off (a design sweep, not a
# sign-off: some 10 CPU-minutes a corner), and its plots docs/plots/pump_charge_CORNER.png and
# docs/plots/pump_charge_period_CORNER.png for PLOT_CORNERS (tt and the two slow corners, where
# one side of the pump is weakest at the ends of the control range).
PUMP_CORNERS ?= tt ss_rc_low ff_rc_high ss_cold ff_hot
PLOT_CORNERS ?= tt ss_rc_low ss_cold
pumpsweep: layout
	signoff sim $(CONFIG) pumpsweep --corner $(shell echo $(PUMP_CORNERS) | tr ' ' ,) -j 3
	$(PYTHON) scripts/plot_pumpsweep.py $(PLOT_CORNERS)

# pll_vco's extraction factor: the ring bench on its schematic (a configuration generated under
# build/ from signoff/pll_vco.toml with the layout key emptied) and on its extraction
# (signoff/pll_vco.toml) at the five corners (a design sweep, not a sign-off: some 30 CPU-minutes
# each), then docs/vco-extraction.md from the two, the five corners side by side
# (scripts/vco_factor.py: f(extracted) / f(schematic) at every band and control voltage).
vco-factor: layout
	mkdir -p build/vco_factor
	sed 's|^layout = "build/gds/pll_vco.gds"|layout = ""|' signoff/pll_vco.toml > build/vco_factor/schematic.toml
	signoff sim build/vco_factor/schematic.toml ring --corner tt,ss,ff,ss_cold,ff_hot --out build/vco_factor/schematic
	signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot --out build/vco_factor/extracted
	$(PYTHON) scripts/vco_factor.py build/vco_factor/schematic build/vco_factor/extracted docs/vco-extraction.md --run "make vco-factor (signoff sim ... ring at the five corners, schematic and extraction)"

# The leak of pll_lpf's switched-out units with their inner nodes 0 to 0.5 V below ground, at the
# five corners (a design sweep, not a sign-off: a second a corner; benches/lpfleak.py).
lpf-leak: setup
	signoff sim $(CONFIG) lpfleak --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot -j 5

# pll_div's moduli and its P window (benches/divtiming.py) at the five corners, two at once.
divtiming: layout
	signoff sim $(CONFIG) divtiming --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot -j 2

# The loop bench on the behavioural stand-ins of benches/standins.spice (a design aid, not a sign-off).
standins: setup
	bash scripts/standin_loop.sh

unit: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off: the three configurations side by side, so that no core idles while one of
# them has work left; the drawn blocks' output goes to build/signoff-NAME.log and is printed when
# metxpll's run ends. The last line of each is its verdict (only SIGNOFF PASS is signed off). All
# run even when one fails; make fails if any does. The drawn blocks' configurations run at the
# lowest scheduling priority (nice 19): metxpll's runs, eight at once on eight cores with the five
# loop runs first, set the run's length, and the drawn blocks' short runs take only the cores that
# those leave (the rest of metxpll's spec stage and its fault stage), where before they shared the
# cores with the loop runs from the start (their patience in signoff/pll_pfdcp.toml and
# signoff/pll_vco.toml lets a run wait for a core).
DRAWN_CONFIGS := pll_pfdcp pll_vco
signoff: layout
	status=0; pids=""; \
	for c in $(DRAWN_CONFIGS); do \
	  nice -n 19 signoff run signoff/$$c.toml > build/signoff-$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(DRAWN_CONFIGS); do echo "==== signoff run signoff/$$c.toml"; cat build/signoff-$$c.log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'

test: unit signoff pending

# The README's table of results, from the last sign-off run's spec/table.md.
table:
	$(PYTHON) scripts/readme_table.py

# docs/datasheet.md, from the last sign-off runs of both configurations (build/signoff/) and
# scripts/datasheet_template.md; RUN names the run in its text.
# (RUN reaches the scripts through the environment, never through the recipe's text, so that no
# character of it is read by the shell)
RUN ?= make signoff in this checkout
export RUN
datasheet: setup
	$(PYTHON) scripts/datasheet.py --run "$$RUN"

# Plots for the docs, from the last runs' outputs.
plots: setup
	$(PYTHON) scripts/plots.py

# docs/plots/phase_noise_tt.png from the last tt run's jitter budget CSV (see budget/plot_phase_noise.py).
phase-noise-plot: setup
	$(PYTHON) budget/plot_phase_noise.py --corner tt

clean:
	rm -rf build

# The reference path's DTC, pll_dtc, at the five corners (benches/dtc.py: the delay at every code,
# INL and DNL, the sampler's decision point, supply sensitivity, power and the jitter estimate),
# two corners at a time; each corner's table is build/dtc/spec/dtc/CORNER/dtc_table.txt.
dtc: setup
	signoff sim $(CONFIG) dtc --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot -j 2 --out build/dtc

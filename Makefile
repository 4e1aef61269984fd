# metxpll: one Makefile drives it all. Run from the project's root.
#   make loop    the main job: the whole transistor loop at the typical corner, printing its figures
#   make test    the tests: unit tests of the measurement code, then the whole sign-off, then the
#                list of open items
# Both install what they need first (make setup).

CONFIG   := signoff/metxpll.toml
PYTHON   ?= python3
STAMP    := build/.setup

.PHONY: setup loop ring pfdcp pumpsweep standins unit signoff pending test table plots phase-noise-plot clean

setup: $(STAMP)
$(STAMP): scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

# One bench at one corner, while designing (not a sign-off).
loop: setup
	signoff sim $(CONFIG) loop --corner tt
ring: setup
	signoff sim $(CONFIG) ring --corner tt
pfdcp: setup
	signoff sim $(CONFIG) pfdcp --corner tt --at vc=0.9

# The pump's charge against offset, -50..+50 ps at 0.3, 0.9, 1.5 V, at tt, ss and ff (a design
# sweep, not a sign-off), and its plots docs/plots/pump_charge_{tt,ss,ff}.png.
pumpsweep: setup
	signoff sim $(CONFIG) pumpsweep --corner tt,ss,ff -j 2
	$(PYTHON) scripts/plot_pumpsweep.py tt ss ff

# The loop bench on the behavioural stand-ins of benches/standins.spice (a design aid, not a sign-off).
standins: setup
	bash scripts/standin_loop.sh

unit: setup
	$(PYTHON) -m pytest -q tests

# The whole sign-off; its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: setup
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'

test: unit signoff pending

# The README's table of results, from the last sign-off run's spec/table.md.
table:
	$(PYTHON) scripts/readme_table.py

# Plots for the docs, from the last runs' outputs.
plots: setup
	$(PYTHON) scripts/plots.py

# docs/plots/phase_noise_tt.png from the last tt run's jitter budget CSV (see budget/plot_phase_noise.py).
phase-noise-plot: setup
	$(PYTHON) budget/plot_phase_noise.py --corner tt

clean:
	rm -rf build

# kainic VCO

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/vco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/vco_cal_cosim.so
RTL := rtl/vco_cal_cosim.sv rtl/vco_cal.sv
PACKAGES := numpy scipy pytest matplotlib
TOOLS := ngspice verilator iverilog vvp openroad sta signoff
TYPICAL := build/typical
SIGNOFF_JOBS ?= 12
DRAWN := vco_nic vco_pair vco_tank vco_mirror vco_core
EXTRACTED := vco_nic vco_core vco_mirror

.PHONY: all setup cosim layout extract picture plots model-table typical crossings test signoff check clean

all: cosim

# Tools and Python packages
# The simulators and signoff come with the machine; the Python packages are
# installed here when they are missing, so a fresh clone needs no other step.
setup:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "setup: missing tool $$tool"; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || { \
	  echo "setup: installing $(PACKAGES) for $(PYTHON)"; \
	  PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q $(PACKAGES); }
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib"
	@echo "setup: tools and Python packages are in place"

# Search logic as a d_cosim library
# vlnggen names its output after a .v file, and these sources are .sv, so the
# library comes out as .so and is renamed here.
cosim: $(COSIM)

$(COSIM): $(RTL) | setup
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module vco_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	mv build/cosim/.so $@

# Layout of the core
# Magic's generators draw the kit devices into build/layout/devices, and the
# project's klayout.db script places and wires them into build/gds.
# LVS compares a drawn cell with its schematic less the estimated wire
# loads, which extraction replaces.
layout: setup
	$(PYTHON) layout/draw.py
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  echo "layout: schematic of $$cell less its wire loads"; \
	  grep -v '^cw_' cells/$$cell.spice > build/layout/$$cell.spice; \
	done

# Extraction of the drawn cells that the configurations name by extracted
# Magic extracts each with parallel fingers merged, one device with M = n
# for n equal fingers, into build/extracted. signoff judges that netlist
# against its own extraction, and the benches simulate it.
extract: layout
	$(PYTHON) scripts/extract.py $(EXTRACTED)

# Pictures of the drawn unit and core for doc/
# The klayout module comes from the tools' Python, which has no matplotlib.
picture: layout
	@for cell in vco_nic vco_core; do \
	  PYTHONPATH=$$($(PYTHON_EXE) -c "import klayout, os; print(os.path.dirname(os.path.dirname(klayout.__file__)))") \
	    $(PYTHON) layout/render.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet plots from the last sign-off run
# The tuning curves, frequency against code and the loop's vtune step come
# from build/signoff/vco, so run make signoff first.
plots: setup
	$(PYTHON) scripts/plots.py build/signoff/vco doc

# Model frequency table of the logic bench
# Name the run that made build/signoff/vco, for the table's first line:
# make model-table RUN="clean-clone run of abc1234".
model-table: setup
	@test -n "$(RUN)" || { echo "model-table: name the run, RUN=..."; exit 1; }
	$(PYTHON) scripts/model_table.py build/signoff/vco "$(RUN)"

# VCO at typical: tuning curve and calibrated codes
# signoff sim exits 1 while a row is missed, which must not stop the printout.
# A run that failed, or a row left without its figure, still fails the target.
typical: setup extract
	@mkdir -p build
	@echo "typical: band bench at tt, two code sweeps in parallel, several minutes"
	@start=$$(date +%s); \
	signoff sim $(CONFIG) band --corner tt --samples 0 --out $(TYPICAL) > $(TYPICAL).log 2>&1; \
	status=$$?; \
	cat $(TYPICAL)/spec/band/tt/command.log 2>/dev/null; \
	grep -E "^(band |row )" $(TYPICAL).log; \
	elapsed=$$(( $$(date +%s) - start )); \
	echo "typical: took $$((elapsed / 60)) min $$((elapsed % 60)) s"; \
	if [ $$status -gt 1 ] || grep -q "not measured" $(TYPICAL).log || ! grep -q "^row " $(TYPICAL).log; then \
	  tail -n 5 $(TYPICAL).log; \
	  echo "typical: the band bench failed, see $(TYPICAL).log"; exit 1; \
	fi

# Crossings of the ranges, outside CI
# Each block's benches run once at every crossing corner of
# crossings/crossings.toml, and the tables go to doc/crossings.md.
crossings: setup cosim extract
	$(PYTHON) scripts/crossings.py

# Project tests
test: setup
	$(PYTHON) -m pytest -v tests

# Whole sign-off run of every configuration
# The configurations run side by side, since the drawn cells' checks are
# single-threaded and short beside the VCO's benches; each log is printed
# whole once its run ends, in the order of CONFIGS. signoff starts its runs
# in the order of the rows, which puts the whole-circuit chip and alc benches
# after the sweeps; with more jobs than cores they start at once, and the
# CPU-bound run no longer ends on their tail.
signoff: setup cosim layout extract
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/logs/$$name.log build/logs/$$name.status; \
	  echo "signoff run $$config, log in build/logs/$$name.log"; \
	  ( signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1; code=$$?; echo $$code > build/logs/$$name.status; \
	    echo "signoff run $$config ended: $$(tail -n 1 build/logs/$$name.log)" ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build

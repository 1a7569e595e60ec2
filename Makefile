# kainic VCO

PYTHON ?= python3
CONFIG := signoff/vco.toml
COSIM := build/cosim/vco_cal_cosim.so
RTL := rtl/vco_cal_cosim.sv rtl/vco_cal.sv

.PHONY: all cosim typical test signoff check clean

all: cosim

# Search logic as a d_cosim library
# vlnggen names its output after a .v file, and these sources are .sv, so the
# library comes out as .so and is renamed here.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module vco_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	mv build/cosim/.so $@

# VCO at typical: tuning curve and calibrated code
typical: cosim
	signoff sim $(CONFIG) band --corner tt
	cat build/signoff/vco.sim.band/spec/band/tt/post.log

# Project tests
test:
	$(PYTHON) -m pytest -v tests

# Whole sign-off run
signoff: cosim
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build

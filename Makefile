# Phenda build and checks

COSIM := build/cosim/phenda_cal_cosim.so
RTL := rtl/phenda_cal_cosim.v rtl/phenda_cal.sv
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim layout plot test signoff clean

all: cosim layout

cosim: $(COSIM)

# Build the Verilator library for d_cosim
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	test -f $@

# Draw the sampler every time, because the script takes seconds
layout:
	$(KLAYOUT) -r layout/phenda_sampler.py
	test -f build/gds/phenda_sampler.gds

plot: layout
	$(KLAYOUT) -r layout/plot.py

test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off on every configuration
signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

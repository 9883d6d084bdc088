# Phenda build and checks

COSIM := build/cosim/phenda_cal_cosim.so
RTL := rtl/phenda_cal_cosim.v rtl/phenda_cal.sv
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all cosim test signoff clean

all: cosim

cosim: $(COSIM)

# Build the Verilator library for d_cosim
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	test -f $@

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

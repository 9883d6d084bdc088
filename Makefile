# Phenda build and checks

COSIM := build/cosim/phenda_cal_cosim.so
RTL := rtl/phenda_cal_cosim.v rtl/phenda_cal.sv
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
GATES := build/logic/gates/phenda_cal_gates.v
CELL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# The kit's PCell library writes preprocessed modules under TMPDIR by fixed names, so each tree
# keeps its own, or two layout builds at once remove each other's files.
KLAYOUT_TMP := $(CURDIR)/build/tmp/klayout
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim layout plot plots test logic-gates signoff clean requirements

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

# Draw the datasheet plots from the figures of a signoff run
RUN ?= build/signoff/phenda
plots: requirements
	$(PYTHON) doc/plots.py $(RUN)

# Install the pinned Python packages once per build folder
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: requirements
	$(PYTHON) -m pytest -q tests

# Map the calibration logic onto the kit's cells
# The Liberty is read first as cell boxes, so that the clock gates stay the kit's sg13g2_lgcp_1.
$(GATES): rtl/phenda_cal.sv
	mkdir -p $(dir $@)
	yosys -q -l $(dir $@)synth.log -p "read_liberty -lib $(CELL_LIBERTY); read_verilog -sv rtl/phenda_cal.sv; \
		synth -top phenda_cal -flatten; \
		dfflibmap -liberty $(CELL_LIBERTY); abc -liberty $(CELL_LIBERTY); opt_clean -purge; \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; stat -liberty $(CELL_LIBERTY); \
		write_verilog -noattr -noexpr $@"
	test -f $@

# Print the figures of the logic benches on the gate netlist, without delays
logic-gates: $(GATES)
	$(PYTHON) benches/logic.py logic --gates $(GATES)
	$(PYTHON) benches/logic.py reset --gates $(GATES)

# Run the whole sign-off on every configuration at once. phenda.toml runs twice as many jobs as
# there are cores, because signoff gives each of its four faults a quarter of them and the DAC
# fault reruns 40 trim_yield samples. The window and sampler configurations take four and two,
# and fill the cores that the fault phase leaves idle. The logs are printed once every run ends.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_CONFIG_JOBS := $(shell expr 2 \* $$(nproc))

signoff: requirements all
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in phenda) cores="-j $(MAIN_CONFIG_JOBS)";; phenda_windows) cores="-j 4";; *) cores="-j 2";; esac; \
		echo "signoff run $$config $$cores"; \
		( begin=$$(date +%s); signoff run $$config $$cores; done_status=$$?; \
		  echo "signoff run $$config took $$(($$(date +%s) - begin)) s"; exit $$done_status ) \
		  > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build

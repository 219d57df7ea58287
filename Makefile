# logic builds and benches

BUILD := build/logic
RTL   := rtl/channel_logic.sv
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: all setup cosim logic-bench flow channel test signoff undershoot-mismatch leakage-sweep power-up crossings model-plots datasheet-plots

all: cosim layout

# Python packages for the benches' measurements and the tests
setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# whole channel at typical, with its figures
channel: setup cosim layout
	signoff sim signoff/channel.toml channel --corner tt

test: setup
	python3 -m pytest -q tests

# every configuration, every corner
signoff: cosim layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# d_cosim image for ngspice
cosim: $(BUILD)/channel_logic.vvp

$(BUILD)/channel_logic.vvp: $(RTL) rtl/channel_logic_cosim.sv
	mkdir -p $(BUILD)
	iverilog $(IVERILOG_FLAGS) -s channel_logic_cosim -o $@ $^

# Icarus bench, prints failures = N
logic-bench:
	mkdir -p $(BUILD)
	iverilog $(IVERILOG_FLAGS) -s channel_logic_tb -o $(BUILD)/channel_logic_tb.vvp $(RTL) tb/channel_logic_tb.sv
	vvp -n $(BUILD)/channel_logic_tb.vvp > $(BUILD)/logic_bench.log; status=$$?; \
	cat $(BUILD)/logic_bench.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9]' $(BUILD)/logic_bench.log

# logic through ORFS, timed at slow and fast; prints route_violations, setup_slack_ns, hold_slack_ns
flow:
	bash flow/run.sh

# charge amplifier layout, build/layout/csa.gds, and its picture for the README
.PHONY: layout
# The kit's PCell library writes its generated code to a fixed file name in TMPDIR, so each build
# runs KLayout with a temporary directory of its own, and two builds at once keep their files.
layout:
	mkdir -p build/layout
	scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa.py && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py; \
	status=$$?; rm -rf $$scratch; exit $$status

# recorded run outside CI, result in the undershoot page
undershoot-mismatch: setup cosim layout
	signoff sim signoff/channel.toml pulse --corner ss_cold --samples 20 --out build/undershoot_mismatch

# baseline against strip leakage at each corner, a recorded run outside CI, result in the leakage page
leakage-sweep: layout
	status=0; for corner in tt ss_cold ss_hot ff_hot; do \
	signoff sim benches/leakage.toml leakage --corner $$corner --out build/leakage/$$corner || status=1; \
	done; exit $$status

# power-up with 1 nA and a trim search at every corner, a recorded run outside CI, result in the datasheet
power-up: layout cosim
	status=0; for corner in tt ss_cold ss_hot ff_hot; do \
	signoff sim benches/power_up.toml power_up --corner $$corner -j 1 --out build/power_up/$$corner || status=1; \
	done; exit $$status

# model bench at each corner, one at a time, then the model's plots in doc/plots from those runs
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-plots: setup layout
	status=0; for corner in $(MODEL_CORNERS); do \
	signoff sim signoff/channel.toml model --corner $$corner --out build/model/$$corner || status=1; \
	done; python3 -m model.plots build/model doc/plots || status=1; exit $$status

# crossed corners of benches/crossings.toml, each block's shortest bench, run once outside CI;
# two simulations at a time, result in the crossings page
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := loop stability startup kick headroom release
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).txt))
# the two diagnostic benches at the locked corners, for comparison
CROSSING_RUNS += $(foreach corner,tt ss_cold ss_hot ff_hot,$(foreach bench,headroom release,build/crossings/$(corner)/$(bench).txt))

crossings: cosim layout
	rm -rf build/crossings
	$(MAKE) -k -j 2 --output-sync=target $(CROSSING_RUNS); status=$$?; \
	grep -h '^row ' build/crossings/*/*.txt; exit $$status

# release runs at both temperatures of the startup row
build/crossings/%/release.txt:
	mkdir -p $(@D)
	signoff sim benches/crossings.toml release --corner $* --at temp=-40,85 -j 1 --out build/crossings/$*/release > $@.part 2>&1; \
	status=$$?; cat $@.part; mv $@.part $@; exit $$status

build/crossings/%.txt:
	mkdir -p $(@D)
	signoff sim benches/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; cat $@.part; mv $@.part $@; exit $$status

# shaped pulses and nonlinearity of the datasheet, from the linearity run of the last signoff run at tt
LINEARITY_RUN ?= build/signoff/channel/spec/linearity/tt
datasheet-plots: setup
	python3 benches/datasheet_plots.py $(LINEARITY_RUN) doc/plots

PYTHON ?= python3
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout rules test pytest signoff ramp-slow clean

# PRODUCTION TRIM AT TYPICAL
all: rtl
	signoff sim --out build/trim signoff/anntrim.toml chip --corner tt
	@grep -h -E '^(injected_mv|untrimmed_mv|code|residual_mv) =' build/trim/spec/chip/tt/command.log

rtl: build/sequencer.spice build/sequencer_pins.vvp

build:
	mkdir -p build

# RTL FOR D_COSIM
build/sequencer_pins.vvp: rtl/sequencer.sv benches/sequencer_pins.sv | build
	iverilog -g2012 -o $@ $^

# GATE-LEVEL NETLIST
build/sequencer.json: rtl/sequencer.sv | build
	TMPDIR=/tmp yosys -q -l build/yosys.log -p "read_liberty -lib $(STDCELL_LIB); \
	  read_slang -D SYNTHESIS $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; \
	  stat -liberty $(STDCELL_LIB); write_json $@"

build/sequencer.spice: build/sequencer.json anntrim/netlist.py
	$(PYTHON) -m anntrim.netlist $< $@

# DRAWN INPUT STAGE
layout: build/layout/input_stage.gds

# The kit's PCell loader writes its preprocessed modules under TMPDIR by a fixed name, so
# two KLayout runs at once (a fault build beside another) need a folder each.
build/layout/input_stage.gds: layout/input_stage.py | build
	mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# LATCH-UP AND WIDE-METAL RULES
rules: layout
	$(PYTHON) -m anntrim.layout_rules build/layout/input_stage.gds

test: pytest rules signoff

pytest: rtl layout
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed once all
# have ended; any verdict but PASS or OPEN fails the target.
signoff: rtl layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# RUNS OUTSIDE CI
.PHONY: crossings mismatch thresholds plots

crossings: rtl layout
	$(PYTHON) -m anntrim.crossings crossings $(CROSSINGS_ARGS)

mismatch: rtl layout
	$(PYTHON) -m anntrim.crossings mismatch $(MISMATCH_ARGS)

thresholds: rtl layout
	$(PYTHON) -m anntrim.crossings thresholds $(THRESHOLDS_ARGS)

# SLOW SUPPLY RAMPS WITH THE RTL SEQUENCER, OUTSIDE CI
ramp-slow: rtl
	signoff sim --out build/ramp_slow benches/ramp_slow.toml ramp_slow --corner tt,ss_cold

# DATASHEET PLOTS, OUTSIDE CI
# The model bench runs last, so that the other plots are drawn even when it fails.
plots: rtl layout
	signoff sim -j 2 --out build/plots/offset benches/plots.toml plot_offset --corner tt --at temp=-40,27,85
	signoff sim -j 2 --out build/plots/loop benches/plots.toml plot_loop --corner tt
	signoff sim -j 2 --out build/plots/wake benches/plots.toml plot_wake --corner tt
	signoff sim -j 2 --out build/plots/noise benches/plots.toml plot_noise --corner tt
	$(PYTHON) -m anntrim.plots build/plots doc/plots offset loop wake noise layout
	signoff sim -j 2 --out build/plots/model benches/plots.toml model --corner tt
	$(PYTHON) -m anntrim.plots build/plots doc/plots yield

clean:
	rm -rf build

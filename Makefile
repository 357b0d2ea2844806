PYTHON ?= python3
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test pytest signoff clean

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
	TMPDIR=/tmp yosys -q -l build/yosys.log -p "read_slang $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; \
	  stat -liberty $(STDCELL_LIB); write_json $@"

build/sequencer.spice: build/sequencer.json anntrim/netlist.py
	$(PYTHON) -m anntrim.netlist $< $@

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

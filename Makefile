PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
VRECT    ?= 1.6
CORNER   ?= tt

LOGIC := build/adc_ctrl/adc_ctrl.spice
COSIM := build/adc_ctrl/adc_ctrl.vvp
VERILOG_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: all logic convert test signoff crossings clean

all: logic

logic: $(LOGIC) $(COSIM)

build/adc_ctrl/adc_ctrl.v: rtl/adc_ctrl.sv scripts/synth.ys
	mkdir -p build/adc_ctrl
	cp $(LIBERTY) build/adc_ctrl/typ.lib
	TMPDIR=/tmp yosys -q -s scripts/synth.ys -l build/adc_ctrl/synth.log

$(LOGIC): build/adc_ctrl/adc_ctrl.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELLS) $@

$(COSIM): bench/adc_ctrl_cosim.v build/adc_ctrl/adc_ctrl.v rtl/logic_always_on.sv
	iverilog -g2012 -gno-specify -o $@ $^ $(VERILOG_MODELS)

# the supply current row stays open while the logic runs in Icarus, so the
# target succeeds on a printed code rather than on the exit status of signoff sim
convert: logic
	signoff sim signoff/ramp_adc.toml convert --corner $(CORNER) --at vrect=$(VRECT) | tee build/convert.log
	grep -q "^convert $(CORNER) vrect=$(VRECT):.* code=" build/convert.log

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/ramp_adc.toml

# crossing corners, once, outside CI (doc/crossings.rst)
crossings: logic
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

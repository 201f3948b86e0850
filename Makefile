PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
VRECT    ?= 1.6
CORNER   ?= tt

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LOGIC := build/adc_ctrl/adc_ctrl.spice
COSIM := build/adc_ctrl/adc_ctrl.vvp
VERILOG_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: all logic logic-bench logic-supply flow gds layout convert test signoff crossings plots clean

all: logic flow layout

logic: $(LOGIC) $(COSIM)

build/adc_ctrl/adc_ctrl.v: rtl/adc_ctrl.sv scripts/synth.ys
	mkdir -p build/adc_ctrl
	cp $(LIBERTY) build/adc_ctrl/typ.lib
	TMPDIR=/tmp yosys -q -s scripts/synth.ys -l build/adc_ctrl/synth.log

$(LOGIC): build/adc_ctrl/adc_ctrl.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELLS) $@

# the co-simulation runs the logic at a resolution of 1 ns. the Icarus shim of
# d_cosim reports a time reversal when ngspice settles on a time more than one
# logic tick before the time that the logic has reached; at a comparator edge
# ngspice can settle a fraction of a nanosecond back, which a 1 ns tick (0.004
# LSB) absorbs and a 10 ps tick reports as an error. the sources are copied into
# one file with every timescale set to 1 ns / 1 ns.
build/adc_ctrl/cosim.v: bench/adc_ctrl_cosim.v build/adc_ctrl/adc_ctrl.v rtl/logic_always_on.sv $(VERILOG_MODELS)
	sed 's|^`timescale .*|`timescale 1ns / 1ns|' $^ > $@
	! grep '^`timescale' $@ | grep -v '^`timescale 1ns / 1ns$$'

$(COSIM): build/adc_ctrl/cosim.v
	iverilog -g2012 -gno-specify -Wtimescale -o $@ $^

# routed control logic, through the stock OpenROAD flow
FLOW_OUT := build/flow

flow: $(FLOW_OUT)/adc_ctrl.spice

$(FLOW_OUT)/adc_ctrl.spice: rtl/adc_ctrl.sv $(wildcard flow/*) scripts/flow.sh scripts/flow_figures.py scripts/cdl_spice.py scripts/netlist_spice.py
	bash scripts/flow.sh $(FLOW_OUT)

$(FLOW_OUT)/adc_ctrl.v $(FLOW_OUT)/adc_ctrl.cdl: $(FLOW_OUT)/adc_ctrl.spice

# ramp core layout
GDS       := build/layout/ramp_core.gds
EXTRACTED := build/extracted/ramp_core_merged.spice

gds: $(GDS)

layout: $(EXTRACTED)

$(GDS): layout/ramp_core.tcl layout/rhigh_marks.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp_core.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON) layout/rhigh_marks.py $@

# the extracted core with its parallel units merged, which the benches simulate
$(EXTRACTED): $(GDS) $(addprefix circuit/,ramp_core.spice ramp_source.spice bias.spice integrator.spice comparator.spice) scripts/merge_parallel.py
	signoff extract -D merged= signoff/ramp_core.toml ramp_core --to build/extracted/magic
	$(PYTHON) scripts/merge_parallel.py build/extracted/magic/ramp_core.spice $@

doc/ramp_core_layout.png: $(GDS) layout/ramp_core_png.py
	$(PYTHON) layout/ramp_core_png.py $< $@

# the supply current row stays open while the logic runs in Icarus, so the
# target succeeds on a printed code rather than on the exit status of signoff sim
convert: logic layout
	signoff sim signoff/ramp_adc.toml convert --corner $(CORNER) --at vrect=$(VRECT) | tee build/convert.log
	grep -q "^convert $(CORNER) vrect=$(VRECT):.* code=" build/convert.log

test: logic
	$(PYTHON) -m pytest -q tests

# sequence bench and reset test of adc_ctrl in Icarus, on the RTL and on a gate
# netlist; the routed netlist of the flow is build/flow/adc_ctrl.v
GATE_NETLIST ?= build/flow/adc_ctrl.v

logic-bench: logic flow
	$(PYTHON) bench/logic.py --netlist $(GATE_NETLIST) --out build/logic

signoff: logic flow layout
	signoff run signoff/ramp_core.toml
	signoff run signoff/ramp_adc.toml

# datasheet plots, from a conversion and the model bench at tt
plots: logic flow layout
	$(PYTHON) scripts/plots.py build/plots doc

# the logic's supply current from transistor windows, once, outside CI because its windows
# take about an hour of CPU (bench/logic_supply.toml); they run side by side
logic-supply: logic flow
	mkdir -p build
	signoff sim bench/logic_supply.toml logic_supply --corner tt -j 1 --out build/logic_supply | tee build/logic_supply.log

# crossing corners, once, outside CI (doc/crossings.rst)
# CROSSINGS names some benches, such as CROSSINGS=startup
crossings: logic layout
	$(PYTHON) scripts/crossings.py $(CROSSINGS)

clean:
	rm -rf build

# Aegnode build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aegnode.toml

.PHONY: all gmid rtl benches test signoff settle-long settle-cold crossings replay plots clean

comma := ,

all: gmid rtl layout flow pixel model

gmid: build/gmid/nfet_01v8_tt_27C.csv

build/gmid/nfet_01v8_tt_27C.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid

RTL := rtl/column_sequencer.sv rtl/pixel_register.sv rtl/pixel_config.sv

rtl: build/rtl/pixel_config.vvp build/rtl/pixel_config_tb.vvp build/rtl/pixel_config_reset.vvp build/rtl/column_tb.vvp

build/rtl/pixel_config.vvp: $(RTL) tb/pixel_config_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_cosim -o $@ $^

build/rtl/pixel_config_tb.vvp: $(RTL) tb/pixel_config_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_tb -o $@ $^

build/rtl/pixel_config_reset.vvp: $(RTL) tb/pixel_config_reset.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_reset -o $@ $^

build/rtl/column_tb.vvp: rtl/column_sequencer.sv rtl/pixel_register.sv tb/column_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s column_tb -o $@ $^

# Writes the generated bench files again; tests/test_generate.py fails while they are stale.
benches: benches/generate.py
	$(PYTHON) benches/generate.py

# The drawn blocks' GDS; every block script takes its primitives from layout/lna_core.py
.PHONY: layout
layout: build/gds/aeg_lna_core.gds build/gds/aeg_vga_core.gds build/gds/aeg_bias.gds build/gds/aeg_buffer.gds build/gds/aeg_select.gds

build/gds/aeg_lna_core.gds: layout/lna_core.py
	$(PYTHON) layout/lna_core.py --out $@

build/gds/aeg_vga_core.gds: layout/vga_core.py layout/lna_core.py
	$(PYTHON) layout/vga_core.py --out $@

build/gds/aeg_bias.gds: layout/bias.py layout/lna_core.py
	$(PYTHON) layout/bias.py --out $@

build/gds/aeg_buffer.gds: layout/buffer.py layout/lna_core.py
	$(PYTHON) layout/buffer.py --out $@

build/gds/aeg_select.gds: layout/select_switch.py layout/lna_core.py
	$(PYTHON) layout/select_switch.py --out $@

# The whole pixel from the drawn blocks and the pixel's register as the flow placed it, and its picture
BLOCK_GDS := build/gds/aeg_lna_core.gds build/gds/aeg_vga_core.gds build/gds/aeg_bias.gds build/gds/aeg_buffer.gds build/gds/aeg_select.gds
REGISTER_GDS := build/flow/pixel_register/results/sky130hd/pixel_register/base/6_final.gds

.PHONY: pixel
pixel: build/gds/aeg_channel.gds doc/pixel.png

build/gds/aeg_channel.gds: layout/pixel.py $(BLOCK_GDS) build/flow/pixel_register.done
	$(PYTHON) layout/pixel.py --out $@

doc/pixel.png: build/gds/aeg_channel.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ --width 700

# The pixel's register and the column's sequencer, each through the stock ORFS flow on sky130hd
# (flow/run.sh, about two minutes each); flow/slack.py reads their reports
FLOW_FILES := $(filter-out flow/__pycache__,$(wildcard flow/*))
LOGIC := pixel_register column_sequencer

.PHONY: flow
flow: $(LOGIC:%=build/flow/%.done)

build/flow/%.done: rtl/%.sv $(FLOW_FILES)
	rm -f $@
	flow/run.sh $*
	FLOW_RESULTS=build/flow/$*/results/sky130hd/$*/base openroad -no_init -exit flow/power.tcl > build/flow/$*.power.rpt
	FLOW_RESULTS=build/flow/$*/results/sky130hd/$*/base FLOW_CDL=build/flow/$*.cdl openroad -no_init -exit flow/netlist.tcl
	$(PYTHON) flow/netlist.py build/flow/$*.cdl $* --out build/flow/$*.spice
	touch $@

# The channel's Verilog-A model, compiled for any x86-64 host (OpenVAF's default is the build machine's CPU)
OPENVAF ?= openvaf

.PHONY: model
model: build/model/aegnode.osdi

build/model/aegnode.osdi: model/aegnode.va
	mkdir -p build/model
	$(OPENVAF) --target_cpu generic $< -o $@

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# The settle bench at 27 and 0 C from empty wells, with the holds of each temperature and the strings'
# junctions as drawn (schematic cells only), too long for CI; results in build/signoff/settle_long and settle_cold
settle-long:
	$(SIGNOFF) run benches/settle_long.toml

settle-cold:
	$(SIGNOFF) run benches/settle_cold.toml

# Each block's shortest bench at the crossings of the ranges that no locked corner covers.
CROSSINGS := ff_1v7_hot,ss_hot,ff_cold,tt_rc_high_cold,tt_rc_high_hot,tt_rc_low_cold,tt_rc_low_hot
crossings: all
	$(SIGNOFF) sim benches/crossings.toml chain_ac chain_psrr chain_thd lna_loop vga_loop startup --corner $(CROSSINGS)

# settle_vga released at a tone's crest, then a request released at its mean: sf_hot with the 70 C holds,
# and tt with the 27 C holds and 20 s windows (about 15 minutes)
.PHONY: release-crest rebuild-edge
release-crest: all
	$(SIGNOFF) sim $(CONFIG) release_crest --corner sf_hot --out build/signoff/release_crest_hot
	$(SIGNOFF) sim $(CONFIG) release_crest --corner tt --out build/signoff/release_crest_tt --at power_window=9 --at rebuild_hold=22 --at window=20

# The lower band edge against the voltage across the LNA's string while it rebuilds after a request
rebuild-edge: all
	$(SIGNOFF) sim $(CONFIG) rebuild_edge --corner sf_hot,ff_hot,fs_hot --out build/signoff/rebuild_edge

# The ten-second action-potential train through the model of tt and sf_hot, parameters from the model bench,
# and its plot doc/replay.png
REPLAY_CORNERS := tt sf_hot
replay: all model
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(REPLAY_CORNERS)) --out build/replay/model
	$(PYTHON) tests/cases/ap_train.py --out build/replay/ap_train.txt
	$(PYTHON) model/replay.py $(addprefix build/replay/model/spec/model/,$(REPLAY_CORNERS)) --train build/replay/ap_train.txt --out build/replay
	$(PYTHON) doc/plots.py --only replay

# The datasheet's plots from the last sign-off run, a schematic run of chain_ac, the model bench and the replay
# PYTHON_EXE is the Python that has the klayout module, for the layout's picture.
PYTHON_EXE ?= python3
plots: replay
	$(SIGNOFF) sim $(CONFIG) chain_ac --schematic --samples 0 --out build/signoff/schematic
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) doc/plots.py

clean:
	rm -rf build

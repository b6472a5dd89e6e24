# Aegnode build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aegnode.toml

.PHONY: all gmid rtl benches test signoff settle-long settle-cold crossings clean

all: gmid rtl layout

gmid: build/gmid/nfet_01v8_tt_27C.csv

build/gmid/nfet_01v8_tt_27C.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid

rtl: build/rtl/pixel_config.vvp build/rtl/pixel_config_tb.vvp build/rtl/pixel_config_reset.vvp

build/rtl/pixel_config.vvp: rtl/pixel_config.sv tb/pixel_config_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_cosim -o $@ $^

build/rtl/pixel_config_tb.vvp: rtl/pixel_config.sv tb/pixel_config_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_tb -o $@ $^

build/rtl/pixel_config_reset.vvp: rtl/pixel_config.sv tb/pixel_config_reset.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pixel_config_reset -o $@ $^

# Writes the generated bench files again; tests/test_generate.py fails while they are stale.
benches: benches/generate.py
	$(PYTHON) benches/generate.py

# The LNA core's GDS and its picture; PYTHON_EXE is the Python that has the klayout module.
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/gds/aeg_lna_core.gds doc/lna_core.png

build/gds/aeg_lna_core.gds: layout/lna_core.py
	$(PYTHON) layout/lna_core.py --out $@

doc/lna_core.png: build/gds/aeg_lna_core.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# The settle bench at 27 and 0 C, too long for CI, from empty wells with the holds of each temperature
settle-long: all
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --out build/signoff/settle_long --at window=100 --at well_start=0 --at power_hold=25 --at rebuild_hold=22

settle-cold: all
	$(SIGNOFF) sim $(CONFIG) settle --corner ss_cold --out build/signoff/settle_cold --at window=1800 --at well_start=0 --at power_hold=29 --at rebuild_hold=28

# Each block's shortest bench at the crossings of the ranges that no locked corner covers.
CROSSINGS := ff_1v7_hot,ss_hot,ff_cold,tt_rc_high_cold,tt_rc_high_hot,tt_rc_low_cold,tt_rc_low_hot
crossings: all
	$(SIGNOFF) sim benches/crossings.toml chain_ac chain_psrr chain_thd lna_loop vga_loop startup --corner $(CROSSINGS)

clean:
	rm -rf build

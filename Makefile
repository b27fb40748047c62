SIGNOFF ?= signoff
CONFIG := signoff/field_ear.toml
JOBS ?= $(shell nproc)
IVERILOG ?= iverilog

RTL := rtl/dwa.sv rtl/dwa_cosim.sv

.PHONY: all rtl gmid test signoff clean crossings layout layout-plot

all: rtl gmid layout

# DWA for ngspice's d_cosim
rtl: build/rtl/dwa.vvp

build/rtl/dwa.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

# drawn first integrator
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl

layout-plot: build/layout/int1.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/int1.gds doc/int1_layout.png

gmid:
	$(SIGNOFF) sim $(CONFIG) gmid --corner tt,ss_cold,ff_hot -j $(JOBS)

test:
	python3 -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# crossings of supply, temperature and passives, outside CI
crossings:
	$(SIGNOFF) run signoff/crossings/crossings.toml -j 3

clean:
	rm -rf build

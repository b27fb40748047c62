SIGNOFF ?= signoff
CONFIG := signoff/field_ear.toml
JOBS ?= $(shell nproc)
IVERILOG ?= iverilog

RTL := rtl/dwa.sv rtl/dwa_cosim.sv

.PHONY: all rtl gmid test model signoff clean crossings layout layout-plot fft-long sweep-amplitude plots

all: rtl gmid layout

# DWA for ngspice's d_cosim and as kit cells
rtl: build/rtl/dwa.vvp build/rtl/dwa_cells.spice

build/rtl/dwa.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

# DWA as kit cells for the power bench, with the kit's cell netlist named where it lies
build/rtl/dwa_cells.spice: rtl/dwa.sv tools/dwa_cells.py
	mkdir -p build/rtl
	python3 tools/dwa_cells.py $@
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > build/rtl/sc_hd.spice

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

# MAIN JOB
# The model bench at tt: its three mismatch draws, each with its SNDR, DWA gain and budget
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model -j 3 || [ $$? -eq 1 ]
	python3 -m model.long check build/model 3
	python3 -m model.long report build/model

signoff: all
	$(SIGNOFF) run $(CONFIG)

# crossings of supply, temperature and passives, outside CI
crossings:
	$(SIGNOFF) run signoff/crossings/crossings.toml -j 3

# LONG MODEL RECORDS
# The model bench measures each corner's parameters in its three mismatch draws, then the
# loop runs longer than CI allows. Results, failures too, go to doc/long_records/.
# signoff exits 1 where a figure misses its limit, which is still recorded, and also where a run
# gave no figure, which the check fails on.
build/long/model: $(wildcard model/*.py)
	rm -rf $@
	mkdir -p build/long
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $@ -j $(JOBS) > build/long/model.log 2>&1 || [ $$? -eq 1 ]
	python3 -m model.long check $@ 9

fft-long: build/long/model
	python3 -m model.long fft build/long/model doc/long_records/fft_long.txt

sweep-amplitude: build/long/model
	python3 -m model.long sweep build/long/model doc/long_records/sweep_amplitude.txt

# DATASHEET PLOTS
# matplotlib is needed here only, not by CI.
plots: build/long/model
	$(SIGNOFF) sim $(CONFIG) int1_settle --corner ss_cold --out build/plots/settle
	python3 doc/plots.py settle build/plots/settle/spec/int1_settle/ss_cold doc/settle.png
	python3 doc/plots.py spectrum $$(python3 -m model.long worst build/long/model) doc/spectrum.png

clean:
	rm -rf build

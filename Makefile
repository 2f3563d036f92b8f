PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2                        # simulations at once in the sweep targets
CONFIG := signoff/azocaldac.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# The testbenches simulate the drawn blocks, so their devices are named as in the merged extractions
DRAWN := cell_array caldac_array
SIMULATED := $(filter-out $(DRAWN:%=build/netlist/%.spice),$(NETLISTS)) $(DRAWN:%=build/merged/%.spice) $(wildcard spice/*.spice)
# The loads' testbench holds no HV device, so it needs no bulk lines
DECKS := $(filter-out rload,$(basename $(notdir $(wildcard benches/*.sp))))
BULK := $(DECKS:%=build/bulk/%.cir)
RTL := $(filter-out rtl/azocaldac_cosim.sv,$(wildcard rtl/*.sv)) rtl/azocaldac_cosim.sv

.PHONY: all packages build netlist bulk rtl stimulus test dac step spectrum spectrum-sweep model signoff sweep-offset sweep-pretrim sweep-model crossings write-vdig box box-step supply-step clean

all: build

build: packages netlist bulk rtl stimulus

# PYTHON PACKAGES
# A fresh machine has neither scipy nor pytest, so every target installs them first
packages: build/packages.stamp

build/packages.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.py
	$(PYTHON) scripts/netlist.py $*

# HV BULK NETWORKS OFF
bulk: $(BULK)

build/bulk/%.cir: benches/%.sp $(SIMULATED) scripts/bulk_off.py
	$(PYTHON) scripts/bulk_off.py $< $(SIMULATED) -o $@

# The own testbenches of the array and the CALDAC run on signoff's RC
# extraction, unit by unit, whose devices are named as in the
# capacitance-only extraction before merging.
$(DRAWN:%=build/bulk/%.cir): build/bulk/%.cir: benches/%.sp build/extracted/%.spice scripts/bulk_off.py
	$(PYTHON) scripts/bulk_off.py $< build/extracted/$*.spice -o $@

# LOGIC
rtl: build/rtl/azocaldac_cosim.vvp

build/rtl/azocaldac_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s azocaldac_cosim $(RTL)

# stock OpenROAD flow of the logic, with its slack, violations and power
.PHONY: flow

flow:
	$(PYTHON) scripts/flow.py

# STIMULUS
stimulus:
	mkdir -p build/stimulus
	$(PYTHON) -m azocaldac.stimulus build/stimulus
	$(PYTHON) -m azocaldac.spectrum build/stimulus
	for file in dac_data.spice dac_save.cir dac_cells.cir dac_loads.cir spectrum_data.spice; do cmp build/stimulus/$$file benches/$$file || exit 1; done

# LAYOUT
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

build: layout

layout: $(DRAWN:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# capacitance only, from a configuration that only this Makefile reads
$(DRAWN:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml $*

# More MOS devices than these, or a resistor, fails the build: the array's
# 42 as in its schematic, and the CALDAC's 14 bit devices with two groups of
# shorted dummies.
MOS_cell_array := 42
MOS_caldac_array := 16

build/merged/%.spice: build/extracted/%.spice scripts/merge_units.py
	$(PYTHON) scripts/merge_units.py $< $@ --mos $(MOS_$*)

# LOADS
# Magic writes the rppd bodies without EXTBlock, so it is added to the GDS.
# The extraction is the one that the whole-circuit runs simulate, which the
# probe test reads.
layout: build/extracted/rload.spice

build/layout/rload.gds: layout/rload.tcl scripts/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rload.tcl </dev/null
	$(PYTHON) scripts/extblock.py $@

build/extracted/rload.spice: build/layout/rload.gds build/netlist/rload.spice
	$(SIGNOFF) extract $(CONFIG) rload

# DATASHEET PLOTS
# from the runs at tt, seed 1, of the last sign-off
RUNS ?= build/signoff/azocaldac/spec

.PHONY: plots
plots:
	$(PYTHON) scripts/plot_datasheet.py --dac $(RUNS)/dac/tt_sample_1 --model $(RUNS)/model/tt_sample_1

layout-plot: $(DRAWN:%=doc/plots/%_layout.png) build/layout/rload.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py build/layout/rload.gds doc/plots/rload_layout.png --width 900 --height 420

doc/plots/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

# pre-trim INL and DNL of the drawn placement under 1% gradients and a 1% bowl
.PHONY: gradient
gradient: packages
	$(PYTHON) scripts/gradient.py layout/cell_array.tcl

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
dac: build
	$(SIGNOFF) sim $(CONFIG) dac --corner tt

# full-scale step of the analog top level without the logic
step: build
	$(SIGNOFF) sim $(CONFIG) step --corner tt

# static levels and a tone near fs/3 of the analog top level without the logic
spectrum: build
	$(SIGNOFF) sim $(CONFIG) spectrum --corner tt

# block decks at two mismatch samples, each followed by the model over 1,000 samples
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

signoff: build
	$(SIGNOFF) run $(CONFIG)

# LONG SWEEPS
sweep-offset: build
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 20 | tee build/sweep-offset.txt

sweep-pretrim: build
	$(SIGNOFF) sim signoff/cell_array.toml array --corner tt --samples 20 | tee build/sweep-pretrim.txt

# The model testbench at every corner over 20 mismatch samples, each run's verdict and figures
# in a table. It fails if a run fails or the offset deck needed gmin or source stepping.
sweep-model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --samples 20 -j 2 --out build/sweep-model > build/sweep-model.log 2>&1; \
	  $(PYTHON) scripts/model_sweep.py build/sweep-model/spec/model --corners tt,slow,fast --samples 20 \
	  > build/sweep-model.txt; status=$$?; cat build/sweep-model.txt; exit $$status

# The spectrum testbench at five tones from about 1 MHz to near Nyquist, two
# runs at a time, with the table in build/spectrum-sweep.txt and the
# datasheet's plot of the spurs against frequency
SPECTRUM_TONES := 5,27,53,83,113

spectrum-sweep: build
	$(SIGNOFF) sim $(CONFIG) spectrum --corner tt --at tone_bin=$(SPECTRUM_TONES) -j 2 \
	  --out build/spectrum-sweep > build/spectrum-sweep.log 2>&1; \
	  $(PYTHON) scripts/spectrum_sweep.py build/spectrum-sweep/spec/spectrum --tones $(SPECTRUM_TONES) \
	  --plot doc/plots/dynamic_spur.png > build/spectrum-sweep.txt; status=$$?; cat build/spectrum-sweep.txt; exit $$status

# Each block's shortest testbench at the crossings of the specification's
# ranges, run once before the corners count as closed.
CROSSINGS := $(foreach point,ss_cold_high ff_hot_low ss_passive_bcs ff_passive_wcs,$(point)_vdig_low $(point)_vdig_high)
CROSSING_BENCHES := array comparator switch step

crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	cat $^

# one testbench a job, because runs of one testbench share a folder
build/crossings/%.txt: build
	mkdir -p build/crossings
	rm -f $@.part
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml $* --corner $$corner --samples 2 >> $@.part 2>&1 \
	    || echo "$* $$corner: FAILED" >> $@.part; \
	done
	mv $@.part $@

# Lowest vdig at which every driver writes, over the write row's 20 samples at
# both of its corners
write-vdig: build
	$(PYTHON) scripts/write_vdig.py | tee build/write-vdig.txt

# The switch and write testbenches at every extreme of the specification's box,
# two samples each, with a summary in build/box/summary.md
box: build
	$(PYTHON) scripts/box.py

# The step testbench at the same extremes without mismatch, at the low logic
# supply, for the rail's droop, the clock feedthrough and the settling
box-step: build
	$(PYTHON) scripts/box.py --bench step --samples 0 --vdig 1.08 --out build/box-step -j $(JOBS)

# A held code against 50 mV steps of vdd at tt and slow, without mismatch, for
# the datasheet
supply-step: build
	$(SIGNOFF) sim benches/characterization.toml supply --corner tt,slow --samples 0 -j $(JOBS) \
	  --out build/supply-step > build/supply-step.txt 2>&1; status=$$?; cat build/supply-step.txt; exit $$status

clean:
	rm -rf build

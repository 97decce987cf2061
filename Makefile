# spuatt: build, benches, tests

CELLS    := spuatt_core spuatt_taps spuatt_ea spuatt_sf spuatt_bias spuatt_ref
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
PYTHON_EXE ?= python3
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png model gain gainmap twotone summary datasheet test crossings op clean

all: netlists layout model gain

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo where several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# the drawn core: Magic runs the layout script in build/layout and writes the GDS there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/spuatt_core.gds

build/layout/spuatt_core.gds: layout/spuatt_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/spuatt_core.tcl \
	    > spuatt_core.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS; see build/layout/spuatt_core.log"; exit 1; }

# picture of the drawn core for the docs (committed; written here only)
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py --gds build/layout/spuatt_core.gds --png doc/spuatt_core.png

# Verilog-A model, compiled for ngspice
model: build/model/spuatt.osdi

build/model/spuatt.osdi: model/spuatt.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# the gain rows run at both temperature ends, so signoff sim writes one folder for each
GAIN_RUNS := build/signoff/spuatt.sim.gain/spec/gain

gain: netlists layout
	signoff sim signoff/spuatt.toml gain --corner tt --samples 0
	@logs=$$(ls $(GAIN_RUNS)/*/run.log 2>/dev/null); \
	  [ -n "$$logs" ] || { echo "signoff sim wrote no run.log under $(GAIN_RUNS)"; exit 1; }; \
	  for log in $$logs; do \
	    echo "$$log"; grep -E '^(vg|gain_db|error_db) ' $$log || { echo "no figures in $$log"; exit 1; }; \
	  done

# model records, written to doc/results/ with what missed or failed; neither runs in CI. The
# temperatures between -40 and 125 C check the laws that each run fits over those two and 27 C.
GAINMAP_TEMPS := -40,-10,27,60,90,125
GAINMAP_JOBS  ?= 2

gainmap: netlists layout model
	rm -rf build/gainmap
	for corner in tt ss ff fs; do \
	  signoff sim signoff/spuatt.toml model --corner $$corner --at temp=$(GAINMAP_TEMPS) -j $(GAINMAP_JOBS) \
	    --out build/gainmap/$$corner > build/gainmap.$$corner.log 2>&1; \
	done
	$(PYTHON) tools/model_results.py gainmap --runs build/gainmap --temps=$(GAINMAP_TEMPS) --out doc/results

twotone: netlists layout model
	rm -rf build/twotone
	-signoff sim signoff/spuatt.toml twotone --corner tt --out build/twotone
	$(PYTHON) tools/model_results.py twotone --run build/twotone/spec/twotone/tt --out doc/results

# results table of the README, from the last signoff run
summary:
	$(PYTHON) tools/results_table.py --readme

# datasheet: the noise and sensitivity benches at every corner and the ripple sweep, then the
# tables and plots from those runs and from the last sign-off runs under SIGNOFF_BUILD. Not part
# of CI. With make -j3 at most three runs go at once, each on one core.
SIGNOFF_BUILD     ?= build/signoff
DATASHEET_FLAGS   ?=
DATASHEET_BENCHES := noise sensitivity
DATASHEET_RUNS    := $(foreach bench,$(DATASHEET_BENCHES),$(foreach corner,tt ss ff fs,$(bench)_$(corner)))

# Ripple sweep, one 10 mV sine on vdd a run at ss, -40 C. Keep every frequency a whole number of
# MHz and no multiple of 5: the 1 us window then holds whole periods, and no spur lands on a
# harmonic of the 5 MHz tone.
DATASHEET_RIPPLE_MHZ := 1 2 3 4 6 7 12 23 47 83 123 148 177 223 263 298
# 0.25 ns gives the post its 8 points a period up to the 303 MHz sideband
DATASHEET_RIPPLE_STEP := 2.5e-10
DATASHEET_RIPPLE_RUNS := $(DATASHEET_RIPPLE_MHZ:%=datasheet-ripple_%)

.PHONY: $(DATASHEET_RUNS:%=datasheet-%) $(DATASHEET_RIPPLE_RUNS)

datasheet: $(DATASHEET_RUNS:%=datasheet-%) $(DATASHEET_RIPPLE_RUNS) layout
	$(PYTHON) tools/datasheet.py $(SIGNOFF_BUILD) --runs build/datasheet --ripple-mhz $(DATASHEET_RIPPLE_MHZ) \
	    --klayout-python $(PYTHON_EXE) $(DATASHEET_FLAGS)

# tt also at its own 27 C, the other corners at both temperature ends only
DATASHEET_TEMPS    := -40,125
DATASHEET_TEMPS_tt := -40,27,125

$(DATASHEET_RUNS:%=datasheet-%): datasheet-%: netlists layout
	signoff sim signoff/spuatt.toml $(word 1,$(subst _, ,$*)) --corner $(word 2,$(subst _, ,$*)) \
	    --at temp=$(or $(DATASHEET_TEMPS_$(word 2,$(subst _, ,$*))),$(DATASHEET_TEMPS)) -j 1 --out build/datasheet/$*

# signoff sim exits 1 where a spur misses the row's limit, which the sweep must plot, not stop on;
# a run that wrote no figures still stops tools/datasheet.py
$(DATASHEET_RIPPLE_RUNS): datasheet-ripple_%: netlists layout
	-signoff sim signoff/spuatt.toml ripple --corner ss --at temp=-40 --at vripple=0.01 --at fripple=$*000000 \
	    --at fripple2=0 --at fripple3=0 --at fripple4=0 --at tstep=$(DATASHEET_RIPPLE_STEP) -j 1 --out build/datasheet/ripple_$*

test:
	$(PYTHON) -m pytest -q tests

# Crossings that no locked corner reaches, each PROCESS:RC:TEMP:VDD with RC for both R and C.
# Neither target below runs in CI.
CROSSINGS        := ss:low:125:1.62 ff:high:-40:1.62 ss:high:-40:1.98
CROSSING_BENCHES := gain core_dc taps_dc ea_loop sf_ac bias_dc ref_dc

# corners: tt (the deck copied), then the CROSSINGS
crossings: netlists
	$(PYTHON) tools/crossings.py --crossings $(CROSSINGS) --benches $(CROSSING_BENCHES)

# corners: tt ss ff fs at -40 and 125 C, then the CROSSINGS
op: netlists
	$(PYTHON) tools/operating_points.py --corners tt,ss,ff,fs --temps=-40,125 --crossings $(CROSSINGS)

clean:
	rm -rf build

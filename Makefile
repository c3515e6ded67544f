PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := int1 int2 cmp clkgen bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS := $(wildcard signoff/*.toml)

VIN ?= 0.0
CORNER ?= tt_3v3_27c

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CROSSINGS := ss_3v6_m40c ff_3v0_105c ss_bcs_3v0_105c ff_wcs_3v6_m40c
CROSSING_BENCHES := clkgen_phases cmp_decide bias_op int1_step ota1_dc ota2_loop startup
CROSSING_INPUTS := -0.35 0.7

comma := ,
RANGE_CORNERS := tt_3v3_27c,ss_3v0_105c,ss_3v0_m40c,ff_3v6_m40c,$(subst $() ,$(comma),$(CROSSINGS))
RANGE_INPUTS := -0.8,-0.7,-0.6,-0.5,-0.4,-0.3,-0.2,-0.1,0.0,0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8
RANGE_JOBS ?= 8

.PHONY: all netlists layout extracted layout-png plots model-long datasheet run test check crossings range clean

all: netlists

netlists: $(NETLISTS) build/netlist/int1_schematic.spice

# the noise row is taken on the schematic of int1, which the models configuration
# hides behind the drawn int1, so the noise bench instantiates it under its own name
build/netlist/int1_schematic.spice: build/netlist/int1.spice
	sed 's/^\.subckt int1 /.subckt int1_schematic /' $< > $@
	grep -q '^\.subckt int1_schematic ' $@

# xschem exits 0 even when it writes nothing, so the port check reads the result
build/netlist/%.spice: xschem/%.sch $(SOURCES) scripts/ports.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd xschem && XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -q -x -n -s \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	tclsh scripts/ports.tcl $* $@

# magic exits 0 after a script error, so the target checks for the GDS
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1 </dev/null
	@grep 'bounding box' build/layout/int1.log
	@test -s $@ || { tail -n 20 build/layout/int1.log; exit 1; }

# the modulator benches simulate the extracted int1 with its parallel pieces merged
extracted: build/extracted/int1_merged.spice

build/extracted/int1_merged.spice: build/layout/int1.gds build/netlist/int1.spice scripts/merge_parallel.tcl
	signoff extract signoff/int1.toml int1
	tclsh scripts/merge_parallel.tcl build/extracted/int1.spice $@

layout-png: doc/int1_layout.png

doc/int1_layout.png: build/layout/int1.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# machines keep nothing installed by hand, so gnuplot comes from apt on first use
plots:
	@command -v gnuplot > /dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; } || \
	  { echo "plots: gnuplot-nox could not be installed" >&2; exit 1; }
	tclsh scripts/plots.tcl build/signoff/mahsigma doc

run: netlists
	signoff sim crossings/crossings.toml mod_dc --corner $(CORNER) --at vin=$(VIN)

test:
	tclsh tests/all.tcl

check: netlists layout extracted test
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# one run at a time; a failing run is logged and the next one goes on
crossings: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench at $$corner"; \
	    /usr/bin/time -f "cpu %U s, wall %e s" signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/signoff/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.log 2>&1; \
	    cat build/crossings/$${bench}_$$corner.log; \
	  done; \
	  for vin in $(CROSSING_INPUTS); do \
	    echo "mod_dc at $$corner, vin = $$vin"; \
	    /usr/bin/time -f "cpu %U s, wall %e s" signoff sim crossings/crossings.toml mod_dc --corner $$corner --at vin=$$vin --samples 0 -j 1 \
	      --out build/signoff/crossings/mod_dc_$${vin}_$$corner > build/crossings/mod_dc_$${vin}_$$corner.log 2>&1; \
	    cat build/crossings/mod_dc_$${vin}_$$corner.log; \
	  done; \
	done

# mod_dc over the whole input range at the corners and the crossings, outside CI; a run that
# stops is kept as a row of the table, so signoff's own exit status is not the result
range: netlists extracted
	@mkdir -p build
	-signoff sim crossings/crossings.toml mod_dc --corner $(RANGE_CORNERS) --at vin=$(RANGE_INPUTS) \
	  --samples 0 -j $(RANGE_JOBS) --out build/signoff/range > build/range.log 2>&1
	tclsh scripts/range.tcl build/signoff/range/spec/mod_dc > build/range.rst
	cat build/range.rst

# records too long for CI, on the model with the parameters that the last sign-off run kept
model-long:
	tclsh scripts/model_long.tcl build/signoff/mahsigma build/model_long

# the datasheet's table of rows, from the last sign-off run of each configuration
datasheet:
	tclsh scripts/datasheet.tcl doc/datasheet_rows.rst signoff/mahsigma.limits.toml signoff/mahsigma.toml \
	  signoff/int1.toml -- build/signoff/mahsigma build/signoff/int1

clean:
	rm -rf build

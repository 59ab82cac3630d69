SHELL := bash
TCLSH ?= tclsh
KLAYOUT ?= klayout
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZING := designs/lna/sizing.tcl
NETLIST := cells/lna_core.spice benches/sizing.sp
GDS := build/gds/lna_core.gds
PICTURE := doc/lna_core.png

.PHONY: all setup netlist layout picture tables charts check-tables benchmark-tables readme-chart size check-size check-zin signoff parasitics test clean

all: setup tables charts check-tables size netlist layout check-size check-zin signoff

# SET-UP
# Each target that runs a tool waits for it (order-only), so that a
# fresh machine gets the project's Debian packages before anything runs.
# It installs only what its probes find missing.
setup:
	bin/setup

netlist: $(NETLIST)

$(NETLIST) &: $(SIZING) signoff/lna.limits.toml bin/artery-match $(wildcard tcl/artery/*.tcl) | setup
	$(TCLSH) bin/artery-match netlist --sizing $(SIZING)

layout: $(GDS)

LAYOUT_SOURCES := $(addprefix layout/,lna_core.py drawing.py blocks.py rf.py bias.py channels.py capacitors.py sizing_reader.py)

$(GDS): $(SIZING) cells/lna_core.spice $(LAYOUT_SOURCES) signoff/lna.limits.toml bin/artery-match $(wildcard tcl/artery/*.tcl) | setup
	mkdir -p build/gds
	$(KLAYOUT) -zz -rd sizing=$(SIZING) -rd netlist=cells/lna_core.spice -rd output=$(GDS) -r layout/lna_core.py
	test -s $(GDS)

picture: $(PICTURE)

$(PICTURE): $(GDS) layout/picture.py | setup
	$(KLAYOUT) -zz -rd gds=$(GDS) -rd output=$(PICTURE) -r layout/picture.py
	test -s $(PICTURE)

# GM/ID TABLES
# Build output under tables/, never committed. The worker count defaults
# to what nproc gives.
tables: | setup
	$(TCLSH) bin/artery-match gmid --device all --corner all

charts: | setup
	$(TCLSH) bin/artery-match gmid chart --corner tt --vds 0.3 --vsb 0

# The README's chart, committed, from tables built here
README_CHART := doc/sg13_lv_nmos_tt_gmid_ft.png

readme-chart: charts
	cp tables/charts/sg13_lv_nmos_tt_gmid_ft.png $(README_CHART)

# SECOND SIMULATION OF THE TABLES
# At M1's operating point in the op bench on the schematic at each corner's
# own supply (VGS, VDS and VSB of designs/lna/parasitics.tcl), at a long
# nmos in strong inversion, and at a pmos of the bias's length.
M1_POINTS := tt:0.5377:0.2945:0.0009 ss_hot:0.5689:0.2533:0.0010 ff_cold:0.5121:0.3348:0.0008

check-tables: | setup
	set -e; for point in $(M1_POINTS); do \
	    set -- $$(echo $$point | tr : ' '); \
	    $(TCLSH) bin/artery-match gmid check --device sg13_lv_nmos --corner $$1 --l 0.13 \
	        --vgs $$2 --vds $$3 --vsb $$4 --work build/gmid-check/m1-$$1; \
	done
	$(TCLSH) bin/artery-match gmid check --device sg13_lv_nmos --corner tt --l 2 --vds 0.6 --vsb 0 --vgs 0.8 \
	    --work build/gmid-check/long
	$(TCLSH) bin/artery-match gmid check --device sg13_lv_pmos --corner ss_hot --l 1 --vds 0.6 --vsb 0 --vgs 0.8 \
	    --work build/gmid-check/pmos

# Both builds run back to back, so that the ratio compares like with like.
# Each last line reads "... N points in T s on W workers".
benchmark-tables: | setup
	rm -rf build/benchmark
	mkdir -p build/benchmark
	$(TCLSH) bin/artery-match gmid --device all --corner all --workers 1 \
	    --tables build/benchmark/one --work build/benchmark/work-one | tail -1 | tee build/benchmark/one.txt
	$(TCLSH) bin/artery-match gmid --device all --corner all \
	    --tables build/benchmark/all --work build/benchmark/work-all | tail -1 | tee build/benchmark/all.txt
	for table in build/benchmark/one/*.csv; do \
	    cmp <(tail -n +2 $$table) <(tail -n +2 build/benchmark/all/$$(basename $$table)) || exit 1; done
	awk '/points in/ { for (i = 1; i <= NF; i++) { if ($$i == "points") p = $$(i-1); if ($$i == "s") t = $$(i-1); if ($$i == "workers") w = $$(i-1) } \
	    printf "%s workers: %.1f s, %.0f points per second per core\n", w, t, p / t / w; times[NR] = t } \
	    END { printf "speed-up with all workers: %.2f\n", times[1] / times[2] }' build/benchmark/one.txt build/benchmark/all.txt

# SIZE STEP
# The built sizing from the design inputs, the committed parasitics and the
# tables built here. It is never a prerequisite of the netlist, so that a
# planted fault's sizing is built as it stands. The operating points and
# predictions go to build/size for the checks below.
SIZE_INPUTS := designs/lna/inputs.tcl

size: | setup
	$(TCLSH) bin/artery-match size --inputs $(SIZE_INPUTS) --out $(SIZING) \
	    --points build/size/operating_point.csv --predictions build/size/predictions.csv

# T3: the size step's voltages against the op bench of the built sizing
# on the schematic, at each corner's own supply
check-size: netlist | setup
	@test -f build/size/operating_point.csv || { echo "error: build/size/operating_point.csv is missing; run make size first" >&2; exit 1; }
	rm -rf build/size/op-*
	set -e; pairs=; while read corner vdd; do \
	    signoff sim signoff/lna.toml op --corner $$corner --at vdd=$$vdd --schematic --samples 0 -j 1 \
	        --out build/size/op-$$corner > build/size/op-$$corner.txt; \
	    pairs="$$pairs $$corner:build/size/op-$$corner/spec/op/$${corner}_vdd_$$vdd/run.log"; \
	done < <($(TCLSH) bin/artery-match parasitics supplies); \
	$(TCLSH) bin/artery-match size check --points build/size/operating_point.csv $$pairs

# The step's predicted Zin and S21 against a schematic sparam run of the
# built cut at tt, at the centre and at the upper band edge
check-zin: netlist | setup
	@test -f build/size/predictions.csv || { echo "error: build/size/predictions.csv is missing; run make size first" >&2; exit 1; }
	rm -rf build/size/sparam-tt
	signoff sim signoff/lna.toml sparam --corner tt --schematic --samples 0 -j 1 \
	    --out build/size/sparam-tt > build/size/sparam-tt.txt
	$(TCLSH) bin/artery-match size compare --corner tt --frequency 1.99e9 build/size/sparam-tt/spec/sparam/tt/sparam.txt
	$(TCLSH) bin/artery-match size compare --corner tt --frequency 2.2e9 build/size/sparam-tt/spec/sparam/tt/sparam.txt

signoff: netlist layout | setup
	signoff run signoff/lna.toml

# PARASITICS
# The wiring, the extracted M1 and the operating points of both views for
# the size step, from the netlist of the last signoff run. The op bench runs
# at each corner's own supply, as `parasitics supplies` reads it from the
# specification, one view and corner after another.
EXTRACTED := build/signoff/lna/netlists/lna_core.spice
PARASITICS := designs/lna/parasitics.tcl

parasitics: | setup
	@test -f $(EXTRACTED) || { echo "error: $(EXTRACTED) is missing; run make signoff first, whose extraction it is" >&2; exit 1; }
	rm -rf build/parasitics
	mkdir -p build/parasitics
	set -eo pipefail; $(TCLSH) bin/artery-match parasitics supplies | while read corner vdd; do \
	    for view in schematic layout; do \
	        flag=$$([ $$view = schematic ] && echo --schematic || true); \
	        echo "op bench, $$view at $$corner and $$vdd V"; \
	        signoff sim signoff/lna.toml op --corner $$corner --at vdd=$$vdd --samples 0 -j 1 $$flag \
	            --out build/parasitics/sim_$${view}_$$corner > build/parasitics/sim_$${view}_$$corner.txt; \
	        cp build/parasitics/sim_$${view}_$$corner/spec/op/$${corner}_vdd_$$vdd/run.log build/parasitics/op_$${view}_$$corner.log; \
	    done; \
	done
	$(TCLSH) bin/artery-match parasitics --netlist $(EXTRACTED) --logs build/parasitics --work build/parasitics --out $(PARASITICS)

test: | setup
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build tables

TCLSH ?= tclsh
KLAYOUT ?= klayout
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZING := designs/lna/sizing.tcl
NETLIST := cells/lna_core.spice benches/sizing.sp
GDS := build/gds/lna_core.gds
PICTURE := doc/lna_core.png

.PHONY: all netlist layout picture signoff test clean

all: netlist layout signoff

netlist: $(NETLIST)

$(NETLIST) &: $(SIZING) bin/artery-match $(wildcard tcl/artery/*.tcl)
	$(TCLSH) bin/artery-match netlist --sizing $(SIZING)

layout: $(GDS)

LAYOUT_SOURCES := $(addprefix layout/,lna_core.py drawing.py blocks.py rf.py bias.py channels.py capacitors.py sizing_reader.py)

$(GDS): $(SIZING) cells/lna_core.spice $(LAYOUT_SOURCES) tcl/artery/sizing.tcl
	mkdir -p build/gds
	$(KLAYOUT) -zz -rd sizing=$(SIZING) -rd netlist=cells/lna_core.spice -rd output=$(GDS) -r layout/lna_core.py
	test -s $(GDS)

picture: $(PICTURE)

$(PICTURE): $(GDS) layout/picture.py
	$(KLAYOUT) -zz -rd gds=$(GDS) -rd output=$(PICTURE) -r layout/picture.py
	test -s $(PICTURE)

signoff: netlist layout
	signoff run signoff/lna.toml

test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build

# bedrockdeskew: build, benches and sign-off
TCLSH ?= tclsh
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all lock select power behavioural logic logic-synth flow gds layout unit test signoff plots clean

all: test

# closed loop on transistors at 533 MHz, typical corner
lock:
	CORNER=$(CORNER) $(TCLSH) benches/loop.tcl

# open-loop delay curve and loop selection, one corner
select:
	CORNER=$(CORNER) $(TCLSH) benches/select.tcl

# whole core locked at 600 MHz, typical corner, at three codes: 32, 0 and the last loop-2 code
power:
	CORNER=$(CORNER) $(TCLSH) benches/power.tcl

# behavioural loop
behavioural:
	$(TCLSH) model/run.tcl --freq 533e6

# controller: synthesis check, Icarus reset and port benches, Verilator bench around the loop model
logic:
	$(TCLSH) benches/logic.tcl

# controller read and synthesised as the flow reads it, latches refused
logic-synth:
	yosys -q -p "read_slang rtl/*.sv; synth -top dll_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*; tee -o /dev/stdout stat"

# controller through the OpenROAD flow, slow and fast corners, into run/flow/
flow:
	$(TCLSH) benches/flow.tcl

# the drawn vcdl from the kit's PCells, into build/gds/
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vcdl.py

# the drawn vcdl, Magic's extraction of it and the reduced netlist that the benches simulate;
# with the extracted key emptied, signoff extract writes Magic's netlist instead of copying the reduced one;
# then every part of its N+ active against the kit's latch-up rule LU.b, which the kit's deck judges by device
layout: gds
	signoff extract -D reduced= signoff/vcdl.toml vcdl
	$(TCLSH) scripts/extraction.tcl build/extracted/vcdl.spice build/vcdl/vcdl.spice
	python3 scripts/latchup.py build/gds/vcdl.gds

unit:
	$(TCLSH) tests/all.tcl

signoff: layout
	signoff run signoff/vcdl.toml
	signoff run signoff/dll.toml

# behavioural loop from source, the layout, the sign-off of each configuration, then the measurement tests;
# any of them failing fails the target
test:
	@status=0; $(TCLSH) model/run.tcl --freq 533e6 || status=1; \
	$(MAKE) layout || status=1; \
	signoff run signoff/vcdl.toml || status=1; \
	signoff run signoff/dll.toml || status=1; \
	$(TCLSH) tests/all.tcl || status=1; exit $$status

plots:
	python3 -m pip install -q matplotlib
	python3 scripts/plots.py

clean:
	rm -rf build run

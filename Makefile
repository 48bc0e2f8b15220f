# bedrockdeskew: build, benches and sign-off
TCLSH ?= tclsh
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all lock select behavioural unit test signoff plots clean

all: test

# closed loop on transistors at 533 MHz, typical corner
lock:
	CORNER=$(CORNER) $(TCLSH) benches/loop.tcl

# open-loop delay curve and loop selection, one corner
select:
	CORNER=$(CORNER) $(TCLSH) benches/select.tcl

# behavioural loop
behavioural:
	$(TCLSH) model/run.tcl

unit:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/dll.toml

# sign-off first, then the measurement tests; either failing fails the target
test:
	@status=0; signoff run signoff/dll.toml || status=1; \
	$(TCLSH) tests/all.tcl || status=1; exit $$status

plots:
	python3 scripts/plots.py

clean:
	rm -rf build run

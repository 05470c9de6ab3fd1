# quotaref: build, simulate and test.
# Netlists of the xschem leaf cells are built here, never committed.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := qr_igen qr_mirror qr_scm qr_pnp qr_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all netlists test pytest signoff main clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder: make it first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "netlist $@ not written"; exit 1; }

clean:
	rm -rf build

# quotaref: build, simulate and test.
# Netlists of the xschem leaf cells are built here, never committed.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := qr_igen qr_mirror qr_scm qr_pnp qr_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
# The configurations: every signoff/*.toml but the locked limits, which quotaref.toml includes.
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pytest signoff main sims clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder: make it first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "netlist $@ not written"; exit 1; }

# The tests (README, "Tests"): netlists from source, pytest, then `signoff run` whole on each
# configuration in signoff/, then the pending list. The exit status is signoff's.
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@st=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || st=$$?; done; \
	  echo "== signoff/pending (rows not met and parts not built yet)"; cat signoff/pending; exit $$st

# The main job (README, "Use"): the whole reference at typical, 3.0 V, 27 C, printing VREF,
# IDD and the generator's current (bench op) and TC (bench tc), on the schematic netlists.
main: netlists
	signoff sim signoff/quotaref.toml op --corner tt --samples 0 --at vdd=3.0 | grep -E "^op tt vdd=3.0:"
	signoff sim signoff/quotaref.toml tc --corner tt | grep -E "^tc tt"

# Every bench at typical (the rows' own supply and load points), while designing.
sims: netlists
	@for b in op tc line psrr startup pm igen_start igen_slow igen_brownout; do \
	  signoff sim signoff/quotaref.toml $$b --corner tt --samples 0 || exit 1; done

clean:
	rm -rf build

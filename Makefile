# ----------------------------------------------------------------------------
# Makefile            nyala-front build, simulation and tests
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/nyala_front.toml
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists
all: netlists

# ---------------------------------------------------------------- netlists --

netlists: $(NETLISTS)

# xschem wants its own HOME folder; runs started together share nothing here.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	  xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# ---------------------------------------------------------------- frontier --

# A sweep of some minutes, kept out of CI.
.PHONY: frontier
frontier: netlists
	tclsh tools/frontier.tcl

# ----------------------------------------------------------------------------
# Makefile            nyala-front build, simulation and tests
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/nyala_front.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
ROW_BENCHES := ac noise p1db psrr power whole cmloop startup trim logic flow
TCL_TESTS  := $(wildcard tests/*.test)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all netlists symbols layout sim test unit signoff pending
all: netlists layout

# ---------------------------------------------------------------- netlists --

netlists: $(NETLISTS)

# xschem wants its own HOME folder; runs started together share nothing here.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	  xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# Symbols are generated and committed, so a netlist never waits for them.
symbols:
	@for cell in $(CELLS); do \
	  tclsh tools/boxsym.tcl xschem/$$cell.sch > xschem/$$cell.sym || exit 1; \
	done

# ------------------------------------------------------------------ layout --

layout: $(LAYOUTS:%=build/layout/%.gds)

# Each script draws one cell in build/layout and writes its GDS there.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1
	@test -s $@ || { echo "no layout in $@ (build/layout/$*.log)"; exit 1; }

# The extracted wiring capacitance of each pair of the core's two halves.
.PHONY: pair-caps
pair-caps: build/xschem/lna_core.spice build/layout/lna_core.gds
	signoff extract signoff/lna_core.toml lna_core
	tclsh tools/pair_caps.tcl build/extracted/lna_core.spice

# --------------------------------------------------------- typical results --

# Every row bench once at tt, mismatch included, then one table of the rows.
sim: netlists layout
	@rm -f build/results_tt.md
	@for bench in $(ROW_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	   echo "|---|---|---|---|---|---|---|---|"; \
	   for bench in $(ROW_BENCHES); do \
	     tail -n +3 build/signoff/nyala_front.sim.$$bench/spec/table.md || exit 1; \
	   done; } > build/results_tt.md
	@echo; echo "Rows at tt, schematic netlists (build/results_tt.md):"; cat build/results_tt.md

# ------------------------------------------------------------------- tests --

unit:
	@for test in $(TCL_TESTS); do tclsh $$test || exit 1; done

# The open items are printed whatever the verdict, then the verdict decides.
signoff: netlists layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; \
	exit $$status

pending:
	@echo; echo "Open items (signoff/pending):"; cat signoff/pending

test: netlists layout unit signoff

# ----------------------------------------------------------------- records --

# Records that CI leaves out, side by side: the low-gain compression and the
# high-gain 100 MHz staircase at the four corners, and the mode change at tt
# and ff_cold. About 35 minutes on 8 cores. Both runs go ahead when one of
# them fails, and the target then fails.
.PHONY: records
records: netlists layout
	@status=0; \
	signoff sim $(CONFIG) p1db_records --corner tt,ss_hot,ss_cold,ff_cold -j 4 --samples 0 \
	  --out build/signoff/records || status=1; \
	signoff sim $(CONFIG) mode --corner tt,ff_cold -j 2 --samples 0 \
	  --out build/signoff/records_mode || status=1; \
	exit $$status

# ---------------------------------------------------------------- frontier --

# A sweep of some minutes, kept out of CI.
.PHONY: frontier
frontier: netlists
	tclsh tools/frontier.tcl

# --------------------------------------------------------------- crossings --

# Each block's shortest benches at the crossings of the ranges, kept out of
# CI. The run writes doc/crossings.rst, failures included.
.PHONY: crossings
crossings: netlists layout
	tclsh tools/crossings.tcl

# ----------------------------------------------------------------- twotone --

# Two tones on the transistors and on the model at tt, ss_hot and ss_cold, kept out
# of CI. The run writes doc/model_compare.rst, failures included, and the
# model's two-tone and multitone spectra in build/model.
.PHONY: twotone
twotone: netlists layout
	tclsh tools/twotone.tcl

# ---------------------------------------------------------------- pictures --

# The committed layout pictures in doc/img, one for each drawn cell.
.PHONY: pictures
pictures: layout
	@for cell in $(LAYOUTS); do \
	  PDK_ROOT=$(PDK_ROOT) klayout -zz -r tools/layout_png.py -rd cell=$$cell || exit 1; \
	done

# ------------------------------------------------------------------- plots --

# The datasheet curves in doc/img, drawn from the output of a run such as
#   signoff sim signoff/nyala_front.toml ac noise p1db psrr --corner tt --out DIR
# and kept out of CI. The two-tone plot needs make twotone first.
PLOTS_RUN ?= build/signoff/nyala_front
.PHONY: plots
plots:
	tclsh tools/plots.tcl $(PLOTS_RUN)

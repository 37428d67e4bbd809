# ---------------------------------------------------------------------------
# Makefile  Amplifier runs at typical, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON       ?= python3
CONFIG       := signoff/lenkor.toml
BENCHES      := sp noise tran power model
DIFF_CONFIG  := signoff/lenkor_diff.toml
DIFF_BENCHES := sp_diff noise_diff tran_diff power_diff

CORES        ?= $(shell nproc)
RECORD       := $(PYTHON) -m lenkor.runner

.PHONY: all check deps layout lef extract views picture plots test signoff p1db p1db_diff crossings ground_return common_mode_return touchstone sizing iip3

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# both amplifiers at typical, nominal sample, each in one call
# The two calls run side by side, because each one's transient bench takes
# minutes while its other benches take seconds. Their logs are printed
# once both have ended.
all: deps layout
	@mkdir -p build
	@echo "signoff sim of both amplifiers, logs in build/all_single.log and build/all_diff.log"
	@signoff sim -j $(CORES) $(CONFIG) $(BENCHES) --corner tt --samples 0 > build/all_single.log 2>&1 & \
	single=$$!; \
	signoff sim -j $(CORES) $(DIFF_CONFIG) $(DIFF_BENCHES) --corner tt --samples 0 > build/all_diff.log 2>&1; \
	status=$$?; \
	wait $$single || status=1; \
	cat build/all_single.log build/all_diff.log; \
	exit $$status

# Records, each written by lenkor/records.py from its calls' run folders
# under build/RECORD, outside CI. The calls of a record share $(CORES) cores.
#   p1db, p1db_diff       compression sweeps at typical
#   crossings             shortest benches once at each crossing of the ranges
#   sizing                differential half's pair count and current at ss_hot and tt
#   ground_return         package returns, every pin together and each pin alone
#   common_mode_return    the same on the differential four-port
#   touchstone            sp bench at each corner, .s2p files into build/touchstone
#   iip3                  two-tone intercept of both amplifiers at each corner
RECORDS := p1db p1db_diff crossings sizing ground_return common_mode_return touchstone iip3

$(RECORDS): deps layout
	$(RECORD) $@ -j $(CORES)

# drawn cores, GDS into build/layout and LEF abstracts into build/lef
CORE_CELLS := lna_core lna_diff_core

layout: $(CORE_CELLS:%=build/layout/%.gds) lef

build/layout/%.gds: layout/%.tcl layout/painters.tcl layout/diffusion_labels.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/$*_raw.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	klayout -b -r layout/diffusion_labels.py -rd source=build/layout/$*_raw.gds -rd target=$@

# Magic makes every GDS text a pin, so lef.tcl keeps the subcircuit's ports
# alone and lef_pins fails on any other pin.
lef: $(CORE_CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/layout/%.gds ip/%.spice layout/lef.tcl lenkor/lef_pins.py
	@mkdir -p build/lef
	@rm -f $@
	LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	$(PYTHON) -m lenkor.lef_pins $@ ip/$*.spice $* || { rm -f $@; exit 1; }

# LVS match and the extracted netlists the tests read
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/lna_diff_core.toml lna_diff_core

# xschem benches of both amplifiers against the sp benches at typical
views: deps extract
	$(PYTHON) -m lenkor.views -j $(CORES)

# pictures of the drawn cores for the documents
picture: layout
	klayout -b -r layout/picture.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
	klayout -b -r layout/picture.py -rd gds=build/layout/lna_diff_core.gds -rd png=doc/lna_diff_core_layout.png

# datasheet plots from the last signoff run of the amplifier
plots: deps
	$(PYTHON) -m lenkor.plots build/signoff/lenkor/spec doc/plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps extract
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: deps layout
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# what CI runs
check: test signoff
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

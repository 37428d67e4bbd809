# ---------------------------------------------------------------------------
# Makefile  Amplifier runs at typical, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON       ?= python3
CONFIG       := signoff/lenkor.toml
BENCHES      := sp noise tran power model
DIFF_CONFIG  := signoff/lenkor_diff.toml
DIFF_BENCHES := sp_diff noise_diff tran_diff power_diff

CROSSINGS_CONFIG := crossings/lenkor_crossings.toml
CROSSINGS_RUNS   := build/crossings
P1DB_RUNS        := build/p1db
TOUCHSTONE_RUNS  := build/touchstone
RETURN_RUNS      := build/ground_return

.PHONY: all check deps layout extract picture plots test signoff p1db p1db_diff crossings ground_return common_mode_return touchstone sizing

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# both amplifiers at typical, nominal sample
all: deps layout
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@for bench in $(DIFF_BENCHES); do \
	    signoff sim $(DIFF_CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# compression sweep at typical, recorded in doc/p1db.rst
# signoff refuses an --out folder holding files it did not write, so the
# log is kept beside the folder during the run and moved in after it.
p1db: deps layout
	@rm -rf $(P1DB_RUNS) $(P1DB_RUNS).log
	@command="signoff sim --out $(P1DB_RUNS) $(CONFIG) p1db --corner tt"; \
	echo "\$$ $$command" > $(P1DB_RUNS).log; \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	$$command >> $(P1DB_RUNS).log 2>&1; \
	status=$$?; \
	mkdir -p $(P1DB_RUNS) && mv $(P1DB_RUNS).log $(P1DB_RUNS)/sim.log; \
	cat $(P1DB_RUNS)/sim.log; \
	$(PYTHON) -m lenkor.p1db_record --runs $(P1DB_RUNS) --log $(P1DB_RUNS)/sim.log \
	    --started $$started --status $$status

P1DB_DIFF_RUNS := build/p1db_diff

# differential compression sweep at typical, recorded in doc/p1db_diff.rst
p1db_diff: deps
	@rm -rf $(P1DB_DIFF_RUNS) && mkdir -p $(dir $(P1DB_DIFF_RUNS))
	@folder=$(P1DB_DIFF_RUNS); \
	command="signoff sim --out $$folder $(DIFF_CONFIG) p1db_diff --corner tt"; \
	$(LOGGED_RUN); \
	$(PYTHON) -m lenkor.p1db_record --config $(DIFF_CONFIG) --bench p1db_diff --runs $$folder \
	    --log $$folder/sim.log --started $$started --status $$status --output doc/p1db_diff.rst

# shortest benches once at each crossing of the ranges, outside CI
crossings: deps layout
	@mkdir -p $(CROSSINGS_RUNS)
	@for corner in $$($(PYTHON) -m lenkor.crossings --list); do \
	    command="signoff sim -j 2 --out $(CROSSINGS_RUNS)/$$corner $(CROSSINGS_CONFIG) sp noise bias --corner $$corner"; \
	    echo "\$$ $$command" > $(CROSSINGS_RUNS)/$$corner.log; \
	    $$command >> $(CROSSINGS_RUNS)/$$corner.log 2>&1; \
	    cat $(CROSSINGS_RUNS)/$$corner.log; \
	done
	$(PYTHON) -m lenkor.crossings $(CROSSINGS_RUNS)

# $command into $folder, with its log, start time and exit status
# signoff refuses an --out folder holding files it did not write, so the
# log waits beside the folder until the run ends.
LOGGED_RUN = echo "\$$ $$command" > $$folder.log; \
    started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
    $$command >> $$folder.log 2>&1; \
    status=$$?; \
    mkdir -p $$folder && mv $$folder.log $$folder/sim.log; \
    echo $$started > $$folder/started; \
    echo $$status > $$folder/status; \
    cat $$folder/sim.log

SIZING_CONFIG := sweeps/lenkor_sizing.toml
SIZING_RUNS   := build/sizing

# differential half's pair count and current at ss_hot, with tt beside it,
# recorded in doc/sizing.rst
sizing: deps
	@rm -rf $(SIZING_RUNS) && mkdir -p $(dir $(SIZING_RUNS))
	@folder=$(SIZING_RUNS); \
	command="signoff sim -j 1 --out $$folder $(SIZING_CONFIG) sizing --corner ss_hot,tt"; \
	$(LOGGED_RUN)
	$(PYTHON) -m lenkor.sizing record $(SIZING_RUNS)

# package ground returns at every corner and each pin alone, recorded in doc/ground_return.rst
# The loop reads its list on standard input, so signoff sim is given /dev/null.
ground_return: deps layout
	@rm -rf $(RETURN_RUNS) && mkdir -p $(RETURN_RUNS)
	@$(PYTHON) -m lenkor.ground_return --list > $(RETURN_RUNS).list
	@while read name corner setting benches; do \
	    folder=$(RETURN_RUNS)/$$name; \
	    mkdir -p $$(dirname $$folder); \
	    command="signoff sim -j 2 --out $$folder $(CONFIG) $$benches --corner $$corner --at $$setting"; \
	    ( $(LOGGED_RUN) ) < /dev/null; \
	done < $(RETURN_RUNS).list
	@rm -f $(RETURN_RUNS).list
	$(PYTHON) -m lenkor.ground_return $(RETURN_RUNS)

COMMON_RETURN_RUNS := build/common_mode_return

# four-port's ground returns at every corner, every pin together and each
# pin alone, recorded in doc/common_mode_return.rst
common_mode_return: deps layout
	@rm -rf $(COMMON_RETURN_RUNS) && mkdir -p $(COMMON_RETURN_RUNS)
	@$(PYTHON) -m lenkor.common_mode_return --list > $(COMMON_RETURN_RUNS).list
	@while read name corner setting benches; do \
	    folder=$(COMMON_RETURN_RUNS)/$$name; \
	    mkdir -p $$(dirname $$folder); \
	    command="signoff sim -j 2 --out $$folder $(DIFF_CONFIG) $$benches --corner $$corner --at $$setting"; \
	    ( $(LOGGED_RUN) ) < /dev/null; \
	done < $(COMMON_RETURN_RUNS).list
	@rm -f $(COMMON_RETURN_RUNS).list
	$(PYTHON) -m lenkor.common_mode_return $(COMMON_RETURN_RUNS)

# sp bench at each corner, Touchstone files into build/touchstone
touchstone: deps layout
	@rm -rf $(TOUCHSTONE_RUNS) && mkdir -p $(TOUCHSTONE_RUNS)/runs
	@for corner in $$($(PYTHON) -m lenkor.touchstone --list); do \
	    folder=$(TOUCHSTONE_RUNS)/runs/$$corner; \
	    command="signoff sim --out $$folder $(CONFIG) sp --corner $$corner"; \
	    $(LOGGED_RUN); \
	done
	$(PYTHON) -m lenkor.touchstone $(TOUCHSTONE_RUNS)

# drawn cores, GDS into build/layout
layout: build/layout/lna_core.gds build/layout/lna_diff_core.gds

build/layout/%.gds: layout/%.tcl layout/painters.tcl layout/diffusion_labels.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/$*_raw.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	klayout -b -r layout/diffusion_labels.py -rd source=build/layout/$*_raw.gds -rd target=$@

# LVS match and the extracted netlists the tests read
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/lna_diff_core.toml lna_diff_core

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

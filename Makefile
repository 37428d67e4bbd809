# ---------------------------------------------------------------------------
# Makefile  Amplifier runs at typical, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lenkor.toml
BENCHES := sp noise tran power

.PHONY: all check deps test signoff p1db

# amplifier at typical, nominal sample
all: deps
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# compression sweep at typical
p1db: deps
	signoff sim $(CONFIG) p1db --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

# what CI runs
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

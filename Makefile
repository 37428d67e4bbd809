# ---------------------------------------------------------------------------
# Makefile  Amplifier runs at typical, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lenkor.toml
BENCHES := sp noise tran power

.PHONY: all check test signoff p1db

# amplifier at typical, nominal sample
all:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# compression sweep at typical
p1db:
	signoff sim $(CONFIG) p1db --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# what CI runs
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# angle-rail build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/angle_rail.toml
BENCHES := supply follow settle swing startup loop

.PHONY: all typical check test signoff pending clean

all: typical

# the whole circuit at the typical corner, one bench at a time
typical:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the test command: pytest, the whole sign-off, then what is still open
check:
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG) ; status=$$? ; \
		echo "signoff/pending:" ; cat signoff/pending ; exit $$status

clean:
	rm -rf build .pytest_cache

PYTHON ?= $(shell command -v python3.11 2>/dev/null || ls /root/.pyenv/versions/3.11*/bin/python3.11 2>/dev/null | head -n 1)
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIGS := prims ldo

.PHONY: all venv build unit rings pending test greatest clean

all: build

$(VENV)/ready: requirements.txt
	@test -n "$(PYTHON)" || { echo "no Python 3.11 found; set PYTHON" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

build: venv
	$(PY) -m cayldo.cells $(BUILD)

unit: build
	$(PY) -m pytest -q tests/unit

# the guard-ring rule deck on every cell of cells.MATCHED; an empty list
# leaves the deck without a file, which fails
MATCHED = $(shell $(PY) -c 'from cayldo import cells; print(*cells.MATCHED)')

rings: build
	$(PY) -m cayldo.checks.guard_ring $(MATCHED:%=$(BUILD)/gds/%.gds)

# the greatest size of every generator, signed off outside CI
GREATEST = $(shell $(PY) -c 'from cayldo import cells; print(*cells.GREATEST)')
GREATEST_MATCHED = $(shell $(PY) -c 'from cayldo import cells; print(*cells.GREATEST_MATCHED)')

greatest: venv
	$(PY) -m cayldo.cells $(BUILD) $(GREATEST)
	@status=0; \
	signoff run signoff/greatest.toml --only drc,lvs,pex || status=1; \
	$(PY) -m cayldo.checks.guard_ring $(GREATEST_MATCHED:%=$(BUILD)/gds/%.gds) || status=1; \
	exit $$status

# the deck and every configuration run even when one fails; the pending list
# follows, and the target fails at the end if any of them failed
test: unit
	@status=0; \
	$(MAKE) --no-print-directory rings || status=1; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

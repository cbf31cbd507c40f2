PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)

.PHONY: all setup tables convert test check signoff pending clean crossed

all: tables

setup:
	@command -v ngspice >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

build/tables/gm_id.csv build/tables/inverter_delay.csv: dowsa/tables.py dowsa/spice.py | setup
	$(PYTHON) -m dowsa.tables build/tables

tables: build/tables/gm_id.csv

# Whole converter on transistors at the typical corner: prints the trims and the three DC codes
convert: setup
	SIGNOFF_DIR=build/convert $(PYTHON) bench/convert.py

# Each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: setup
	$(PYTHON) bench/crossed.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: setup all test pending signoff

clean:
	rm -rf build

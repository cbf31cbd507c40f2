PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)

.PHONY: all setup tables convert test check signoff pending clean crossed layout even-order

all: tables layout

setup:
	@command -v ngspice >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

build/tables/gm_id.csv build/tables/inverter_delay.csv: dowsa/tables.py dowsa/spice.py | setup
	$(PYTHON) -m dowsa.tables build/tables

tables: build/tables/gm_id.csv

# Drawn ring pair, checked by signoff/dowsa_vco_pair.toml
layout: setup
	$(PYTHON) layout/dowsa_vco_pair.py build/layout/dowsa_vco_pair.gds

# Whole converter on transistors at the typical corner, the ring pair extracted: prints the trims and the three DC codes
convert: setup layout
	signoff sim signoff/dowsa.toml convert --corner tt_1v80_27C

# Each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: setup
	$(PYTHON) bench/crossed.py

# Converter at ss from -75 % to +75 % of full scale: codes, even-order part and each ring's advance against the duty
even-order: setup
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_VDDD=1.71 SIGNOFF_TEMP=-40 SIGNOFF_CORNER=ss_1v71_m40C \
	SIGNOFF_DIR=build/even_order/sweep $(PYTHON) bench/even_order.py doc/even_order_ss.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: setup all test pending signoff

clean:
	rm -rf build

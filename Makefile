PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)
# One BLAS thread a process: pytest and the benches already run one process a core
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all setup tables convert test check signoff pending clean crossed layout loads even-order linearity model rtl flow record sweeps datasheet

all: tables layout model rtl

setup:
	@command -v ngspice >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore -r requirements.txt
	@for tool in ngspice iverilog vvp verilator yosys openroad signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

build/tables/gm_id.csv build/tables/inverter_delay.csv: dowsa/tables.py dowsa/spice.py | setup
	$(PYTHON) -m dowsa.tables build/tables

tables: build/tables/gm_id.csv

# Drawn ring pair, checked by signoff/dowsa_vco_pair.toml
layout: setup
	$(PYTHON) layout/dowsa_vco_pair.py build/layout/dowsa_vco_pair.gds

# Each tap's extracted load in both rings, which must match within 0.2 fF at tt
loads: layout
	signoff extract signoff/dowsa_vco_pair.toml > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	$(PYTHON) layout/dowsa_vco_pair.py --loads

# Real-number model of the converter, compiled on its own
model: setup
	mkdir -p build/model
	iverilog -g2012 -o build/model/dowsa_model.vvp model/dowsa_model_run.sv model/dowsa_model.sv model/dowsa_decim_model.sv

# Decimator and calibration: compiled with their bench, linted, and synthesised once to show they hold no latch
rtl: setup
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_decim.vvp -s tb_decim tb/tb_decim.sv rtl/*.sv model/*.sv
	verilator --lint-only -Wall --top-module dowsa_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top dowsa_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*" > build/rtl/synth.log

# The logic through the stock OpenROAD flow, timed at the slow and fast Liberty
flow: setup
	$(PYTHON) flow/run.py

# Records of a whole signoff run for the datasheet: make record RUN=path/to/clean/clone
RUN ?= .
record:
	$(PYTHON) -m dowsa.records $(RUN) doc/records

# The model's SNDR and SFDR against level and tone frequency, from the recorded tt parameters
sweeps: setup
	$(PYTHON) bench/sweeps.py doc/records/figures.csv doc/records

datasheet:
	$(PYTHON) -m dowsa.datasheet

# Whole converter on transistors at the typical corner, the ring pair extracted: prints the trims and the three DC codes.
# Rows that miss are named, and the target fails only when a run fails or a missed row is not on signoff/pending.
CONVERT_LOG := build/signoff/dowsa.sim.convert/spec/convert/tt_1v80_27C/command.log
convert: setup layout
	@rm -f $(CONVERT_LOG)
	@signoff sim signoff/dowsa.toml convert --corner tt_1v80_27C --samples 0 > build/convert.log 2>&1 & pid=$$!; \
	tail -F -n +1 --pid=$$pid $(CONVERT_LOG) 2>/dev/null | grep --line-buffered -E '(started|done)'; \
	wait $$pid; status=$$?; cat build/convert.log; \
	$(PYTHON) bench/convert_summary.py --status $$status build/convert.log $(CONVERT_LOG) signoff/pending

# Each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: setup
	$(PYTHON) bench/crossed.py

# Converter at ss from -75 % to +75 % of full scale: codes, even-order part and each ring's advance against the duty
even-order: setup
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_VDDD=1.71 SIGNOFF_TEMP=-40 SIGNOFF_CORNER=ss_1v71_m40C \
	SIGNOFF_DIR=build/even_order/sweep $(PYTHON) bench/even_order.py doc/even_order_ss.md

# Converter at -75 % to +75 % of full scale at tt, ss and ff, ring phases at the PWM edges against the model; writes doc/linearity.md
linearity: setup layout
	$(PYTHON) bench/linearity.py doc/linearity.md

test: setup
	$(PYTHON) -m pytest -q -n auto tests

signoff: setup
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: setup all loads test pending signoff

clean:
	rm -rf build

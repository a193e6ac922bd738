# vilgate regfile

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 4
CORNER ?= tt

.PHONY: all deps netlist stimulus macro test check clean

all: macro

# tools and packages; the EDA tools come with the machine, Python packages from PyPI
TOOLS := ngspice yosys iverilog vvp openroad magic netgen signoff
deps:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@command -v pip3 >/dev/null || { apt-get update -qq && apt-get install -y -qq python3-pip; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest cocotb

include mk/sequencer.mk

# what the benches include
netlist: sequencer-netlist

# regenerate the committed bench stimulus
stimulus:
	$(PYTHON) -m regfile.stimulus --bench macro
	$(PYTHON) -m regfile.stimulus --bench read
	$(PYTHON) -m regfile.stimulus --bench write

# whole macro at one corner
macro: deps netlist
	$(SIGNOFF) sim signoff/regfile.toml macro --corner $(CORNER)

# measurement and generator tests
test: deps
	$(PYTHON) -m pytest -q tests

# tests, then every configuration in signoff/, then the open items
check: deps netlist test
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Okavi build, tests and sign-off

PYTHON ?= python3
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore
CONFIG := signoff/okavi.toml

.PHONY: all python-deps gmid test signoff sim schematic crossings mismatch clean

all: seq

include rtl/seq.mk

# Python packages that the tests and the measurement scripts import
python-deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PIP) numpy pytest

# gm/ID tables of the kit devices at the typical corner
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# unit tests of the measurement code, and the sequencer's own bench
test: python-deps seq
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory seq-test

# the project's sign-off, every configuration in signoff/
signoff: python-deps seq layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
sim: python-deps seq layout
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# every bench of the models configuration on the schematic core, for the results table
SCHEMATIC_BENCHES := bias lodrv gain twotone compression lo_leak loop top powerdown
schematic: python-deps seq
	@mkdir -p build/schematic
	@for bench in $(SCHEMATIC_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --schematic > build/schematic/$$bench.log 2>&1 || exit 1; \
	  cp build/signoff/okavi.sim.$$bench/spec/values.csv build/schematic/$$bench.csv || exit 1; \
	done
	$(PYTHON) tools/corner_table.py build/schematic/*.csv \
	  --title "Schematic, make schematic ($(shell date -u +%Y-%m-%d))" > build/schematic/table.md
	@cat build/schematic/table.md

# each block's shortest bench at the crossings between the locked corners, outside CI
CROSSING_BENCHES := bias lodrv loop gain twotone compression
# A missed row is recorded in the table and fails the target once every bench has run.
crossings: python-deps seq
	@mkdir -p build/crossings
	@missed=""; for bench in $(CROSSING_BENCHES); do \
	  rm -f build/crossings/$$bench.csv; \
	  signoff sim crossings/okavi_crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1 || missed="$$missed $$bench"; \
	  cp build/signoff/okavi_crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv || exit 1; \
	done; \
	$(PYTHON) tools/corner_table.py build/crossings/*.csv \
	  --title "Schematic, make crossings ($$(date -u +%Y-%m-%d))" > build/crossings/table.md || exit 1; \
	cat build/crossings/table.md; \
	if [ -n "$$missed" ]; then echo "crossings: rows missed in$$missed (see the logs in build/crossings)"; exit 1; fi

# mismatch samples at every locked corner, outside CI: BENCH:SAMPLES
MISMATCH_RUNS := gain:8 twotone:8 loop:8 lo_leak:30
mismatch: python-deps seq layout
	@mkdir -p build/mismatch
	@for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%:*}; samples=$${run##*:}; \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples $$samples \
	      > build/mismatch/$$bench.$$corner.log 2>&1 || exit 1; \
	    cp build/signoff/okavi.sim.$$bench/spec/values.csv build/mismatch/$$bench.$$corner.csv || exit 1; \
	  done; \
	done
	$(PYTHON) tools/corner_table.py build/mismatch/*.csv \
	  --title "make mismatch ($(shell date -u +%Y-%m-%d))" > build/mismatch/table.md
	@cat build/mismatch/table.md
# the drawn converter core, and its picture for the block document
.PHONY: layout layout-png
layout:
	@$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PIP) gdstk==1.0.2
	@mkdir -p build/layout
	$(PYTHON) tools/core_layout.py build/layout/okavi_core.gds

layout-png: layout
	$$PYTHON_EXE tools/layout_png.py build/layout/okavi_core.gds doc/blocks/okavi_core.png

clean:
	rm -rf build

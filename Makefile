# Okavi build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/okavi.toml

.PHONY: all gmid test signoff sim clean

all: seq

include rtl/seq.mk

# gm/ID tables of the kit devices at the typical corner
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# unit tests of the measurement code, and the sequencer's own bench
test: seq
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory seq-test

# the project's sign-off, every configuration in signoff/
signoff: seq
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=gain CORNER=tt
sim: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# the drawn converter core, and its picture for the block document
.PHONY: layout layout-png
layout:
	@python3 -c 'import gdstk' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore gdstk==1.0.2
	@mkdir -p build/layout
	$(PYTHON) tools/core_layout.py build/layout/okavi_core.gds

layout-png: layout
	$$PYTHON_EXE tools/layout_png.py build/layout/okavi_core.gds doc/blocks/okavi_core.png

clean:
	rm -rf build

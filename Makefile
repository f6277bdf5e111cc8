# Okavi build, tests and sign-off

PYTHON ?= python3
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore
CONFIG := signoff/okavi.toml

.PHONY: all python-deps gmid test signoff sim schematic crossings mismatch linearity noise ripple gain-temperature powerup trim-drift datasheet flow clean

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

# the sequencer through the stock OpenROAD flow, with its slack at each corner and its violations
flow:
	bash flow/seq_flow.sh build/flow

# Longer runs outside CI, each written to one table in build/: every bench on the schematic core,
# each block's shortest bench at the crossings, and mismatch samples at every locked corner
TODAY := $(shell date -u +%Y-%m-%d)
SCHEMATIC_BENCHES := bias lodrv gain twotone compression lo_leak loop top powerdown
CROSSING_BENCHES := bias lodrv loop gain twotone compression gain_trim
MISMATCH_RUNS := $(foreach corner,tt ss_cold ff_hot,gain:$(corner):8 twotone:$(corner):8 loop:$(corner):8 lo_leak:$(corner):30)

schematic: python-deps seq
	SIM_OPTIONS=--schematic sh tools/sim_table.sh build/schematic $(CONFIG) \
	  "Schematic, make schematic ($(TODAY))" $(SCHEMATIC_BENCHES)

crossings: python-deps seq
	SIM_OPTIONS="--samples 0" sh tools/sim_table.sh build/crossings crossings/okavi_crossings.toml \
	  "Schematic, make crossings ($(TODAY))" $(CROSSING_BENCHES)

mismatch: python-deps seq layout
	sh tools/sim_table.sh build/mismatch $(CONFIG) \
	  "Extracted core, make mismatch ($(TODAY))" $(MISMATCH_RUNS)

# Linearity records on the Verilog-A model at each locked corner, with the parameters that the
# model bench fits there; a corner whose bench fails is written into the table as failed
LINEARITY_CORNERS := tt ss_cold ff_hot

linearity: python-deps seq layout
	@rm -rf build/linearity && mkdir -p build/linearity
	@for corner in $(LINEARITY_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/linearity/$$corner \
	    > build/linearity/$$corner.log 2>&1 || echo "$$corner: model bench did not pass, see build/linearity/$$corner.log"; \
	done
	$(PYTHON) tools/model_linearity.py build/linearity $(LINEARITY_CORNERS)

# Datasheet runs outside CI: the noise estimate, the supply ripple and the gain over temperature at
# the locked corners, on the extracted core unless SIM_OPTIONS=--schematic, then the plots in doc/datasheet/
DATASHEET_CORNERS := tt,ss_cold,ff_hot
COMMA := ,
GAIN_TEMPERATURE := signoff sim $(CONFIG) gain --corner $(DATASHEET_CORNERS) --at temp=-40,27,85 --samples 0 -j 2 $(SIM_OPTIONS)

noise: python-deps seq layout
	signoff sim $(CONFIG) noise --corner $(DATASHEET_CORNERS) --samples 0 -j 2 $(SIM_OPTIONS) --out build/noise

# sidebands of 20 mV peak at 1 MHz on VDD, with their AM and PM parts
RIPPLE := signoff sim $(CONFIG) ripple --corner $(DATASHEET_CORNERS) --samples 0 -j 2 $(SIM_OPTIONS)

ripple: python-deps seq layout
	$(RIPPLE) --out build/ripple
	$(PYTHON) tools/ripple_table.py build/ripple/spec $(subst $(COMMA), ,$(DATASHEET_CORNERS)) \
	  --command "$(strip $(RIPPLE)) ($(TODAY))" > build/ripple/table.md
	@cat build/ripple/table.md

gain-temperature: python-deps seq layout
	$(GAIN_TEMPERATURE) --out build/gain_temperature/signoff
	$(PYTHON) tools/gain_temperature.py build/gain_temperature/signoff/spec \
	  build/gain_temperature/gain_temperature.csv --command "$(strip $(GAIN_TEMPERATURE))"

# The supply detector alone, power-up of the macro with EN low through the supply ramp and with EN
# tied high, the top bench with the host's bias source starting 1 us after EN (EN at 112 ns) and
# absent, at the locked corners, and every power-up state of the sequencer's flops on the RTL
POWERUP_SIM := signoff sim $(CONFIG) powerup --corner $(DATASHEET_CORNERS) --at en_high=0,1 --samples 0 -j 2
POR_SIM := signoff sim $(CONFIG) por --corner $(DATASHEET_CORNERS) --samples 0 -j 2
IBIAS_SIM := signoff sim $(CONFIG) top_ibias --corner $(DATASHEET_CORNERS) --at ibias_on=1.112e-6 --at ibias=20e-6,0 \
  --samples 0 -j 2

powerup: python-deps seq layout
	@rm -rf build/powerup && mkdir -p build/powerup
	$(POR_SIM) --out build/powerup/por > build/powerup/por.log 2>&1 || { tail -20 build/powerup/por.log; exit 1; }
	$(POWERUP_SIM) --out build/powerup/signoff > build/powerup/signoff.log 2>&1 || { tail -20 build/powerup/signoff.log; exit 1; }
	$(IBIAS_SIM) --out build/powerup/ibias > build/powerup/ibias.log 2>&1 || { tail -20 build/powerup/ibias.log; exit 1; }
	iverilog -g2012 -s okavi_seq_powerup_tb -o build/powerup/states.vvp tb/okavi_seq_powerup_tb.sv rtl/okavi_seq.sv
	vvp -n build/powerup/states.vvp > build/powerup/states.log
	$(PYTHON) tools/powerup_table.py build/powerup --title "Extracted core, make powerup ($(TODAY))" > build/powerup/table.md
	@cat build/powerup/table.md

# Trims found at 27 C (the carrier over mismatch samples at tt, the gain at every locked process
# corner), then the codes held at -40 C and 85 C; failures are kept in the table
TRIM_SAMPLES := 8
TRIM_CARRIER := signoff sim $(CONFIG) carrier_trim --corner tt --samples $(TRIM_SAMPLES) -j 4
TRIM_GAIN := signoff sim $(CONFIG) gain_trim --corner ss_cold,ff_hot --at temp=27 --samples 0 -j 2

trim-drift: python-deps seq layout
	@rm -rf build/trim_drift && mkdir -p build/trim_drift
	$(TRIM_CARRIER) --out build/trim_drift/carrier > build/trim_drift/carrier.log 2>&1 || true
	$(TRIM_GAIN) --out build/trim_drift/gain > build/trim_drift/gain.log 2>&1 || true
	$(PYTHON) tools/trim_drift.py build/trim_drift/carrier/spec build/trim_drift/gain/spec --jobs 4 \
	  --title "Extracted core, make trim-drift ($(TODAY))" > build/trim_drift/table.md; \
	  status=$$?; cat build/trim_drift/table.md; exit $$status

datasheet: python-deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PIP) matplotlib
	$(PYTHON) tools/datasheet_plots.py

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

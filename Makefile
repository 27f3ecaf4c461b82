# =============================================================================
# Makefile  Gumtank QVCO: benches, tables, tests
# =============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/gumtank.toml
CONFIGS  := $(wildcard signoff/*.toml)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps gmid size sim power blocks layout plot test pytest signoff clean

# whole circuit at typical, nominal codes (kick 0 leaves out the sense runs)
all: layout
	@mkdir -p build
	signoff sim $(CONFIG) quadrature --corner tt --at band=8 --at bias=4 --at kick=0 --samples 0 | tee build/quadrature.log
	@grep -q 'freq_mhz=' build/quadrature.log || (echo "quadrature at tt printed no figures"; exit 1)

# gm/ID tables and first-cut sizes
gmid:
	$(PYTHON) design/gmid_sweep.py

size: gmid
	$(PYTHON) design/size.py

# one bench at one corner: make sim BENCH=startup CORNER=slow
BENCH  ?= quadrature
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply power by block, one transient at typical, nominal codes
power:
	@mkdir -p build
	signoff sim $(CONFIG) power --corner tt --at band=8 --at bias=4 | tee build/power.log

# block benches at the three corners
blocks:
	signoff sim $(CONFIG) band_bank varactor buffer buffer_pair amp_detect cm_startup amp_detect_startup buffer_startup --corner tt,slow,fast

# Python packages of requirements.txt, installed once
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# drawn core pair: the kit's PCells from KLayout, wiring from the script
layout: deps
	$(PYTHON) layout/qvco_core.py

# doc/layout.png, made from the drawn core
plot: layout
	klayout -zz -rd gds=build/layout/qvco_core.gds -rd out=doc/layout.png -r layout/plot.py

# datasheet curves from the last sign-off run: make datasheet-plots RUN=Q1
.PHONY: datasheet-plots
datasheet-plots: deps
	$(PYTHON) doc/plots.py build/signoff/gumtank $(if $(RUN),--run $(RUN)) $(PLOT_OPTIONS)

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "== pending items"; cat signoff/pending; \
	done; exit $$status

clean:
	rm -rf build

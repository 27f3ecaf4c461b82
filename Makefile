# =============================================================================
# Makefile  Gumtank QVCO: benches, tables, tests
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/gumtank.toml
CONFIGS := $(wildcard signoff/*.toml)
SIM     := build/signoff/gumtank.sim.quadrature/spec/quadrature/tt

.PHONY: all gmid size sim blocks test pytest signoff clean

# whole circuit at typical, nominal codes
all:
	@mkdir -p build
	signoff sim $(CONFIG) quadrature --corner tt > build/quadrature.log 2>&1 || (cat build/quadrature.log; exit 1)
	@grep -E '^(freq_mhz|phase_error_deg|amp_mv|lo_swing_pct|power_mw) = ' $(SIM)/run.log \
	  || (echo "quadrature at tt printed no figures: see $(SIM)/run.log"; exit 1)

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

# block benches at the three corners
blocks:
	signoff sim $(CONFIG) band_bank varactor buffer amp_detect --corner tt,slow,fast

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "== pending items"; cat signoff/pending; \
	done; exit $$status

clean:
	rm -rf build

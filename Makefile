# jali-loop build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))
LEAVES := jali_inv jali_buf jali_bias jali_ladder jali_driver

.PHONY: poweron routes all tables sim layout lef joins joins-check schematic crossings plots iref mismatch unit rules signoff test clean

all: test

# HBT gm/IC and fT tables from the kit model
tables:
	$(PYTHON) tools/hbt_tables.py

# loop bench at typical
sim:
	signoff sim signoff/jali_loop.toml loop --corner tt --samples 0

# drawn leaves and the assembled core, into build/gds
layout:
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py || exit 1; done
	$(PYTHON) layout/jali_core.py

# LEF abstract of the assembled core, into build/lef
lef: layout
	$(PYTHON) tools/lef.py jali_core

# locked rows on the schematic at each corner, outside CI, into build/schematic/table.md
# signoff sim exits 1 for a missed row as for a failed run, so the table script reads the log for failed runs
SCHEMATIC_CORNERS := tt slow_cold fast_hot
SCHEMATIC_BENCHES = $(shell $(PYTHON) tools/schematic_column.py --list-benches)

schematic:
	@test -n "$(SCHEMATIC_BENCHES)" || { echo "no benches for the locked rows"; exit 1; }
	@mkdir -p build/schematic
	@for corner in $(SCHEMATIC_CORNERS); do \
	  echo "== signoff sim $(SCHEMATIC_BENCHES) at $$corner, schematic"; \
	  signoff sim signoff/jali_loop.toml $(SCHEMATIC_BENCHES) --corner $$corner --schematic --samples 0 -j 2 \
	    --out build/schematic/$$corner > build/schematic/$$corner.log 2>&1; \
	  status=$$?; test $$status -le 1 || { tail -5 build/schematic/$$corner.log; exit 1; }; \
	  grep "^row " build/schematic/$$corner.log || true; \
	done
	$(PYTHON) tools/schematic_column.py build/schematic --corners "$(SCHEMATIC_CORNERS)" --benches "$(SCHEMATIC_BENCHES)"

# core wiring between leaves from the drawn core's extraction, into cells/jali_joins.spice
joins: layout
	$(PYTHON) tools/joins.py

joins-check: layout
	$(PYTHON) tools/joins.py --check

# loop and model with the coil route estimates at half and twice, once and outside CI, into build/routes/table.md
routes: layout
	$(PYTHON) tools/routes.py -j 2

# crossing corners, once and outside CI, into doc/crossings.md
crossings: layout
	$(PYTHON) tools/crossings.py

# EN waits after power-up at each corner and temperature end, outside CI, into doc/poweron.md
POWERON_WAITS := 200n 250n 300n

poweron: layout
	$(PYTHON) tools/poweron.py $(POWERON_WAITS)

# datasheet curves into doc/, from signoff sim runs
plots: layout
	$(PYTHON) tools/plots.py

# IREF sweep, outside CI, into doc/iref_range.md
IREF_VALUES := 80u 130u

iref: layout
	$(PYTHON) tools/iref_sweep.py $(IREF_VALUES)
	$(PYTHON) tools/iref_range.py build/iref --output doc/iref_range.md

# loop bench mismatch at the slow and fast corners, outside CI
MISMATCH_CORNERS := slow_cold fast_hot

mismatch: layout
	@mkdir -p build/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  echo "== signoff sim loop at $$corner, 30 samples"; \
	  signoff sim signoff/jali_loop.toml loop --corner $$corner --samples 30 --out build/mismatch/$$corner \
	    > build/mismatch/$$corner.log 2>&1 || { tail -5 build/mismatch/$$corner.log; exit 1; }; \
	  grep '^row frequency_sigma' build/mismatch/$$corner.log || { echo "no frequency_sigma row at $$corner"; exit 1; }; \
	done

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-line spacing on the drawn GDS
rules: layout
	$(PYTHON) tools/rules.py build/gds/jali_inv.gds build/gds/jali_buf.gds build/gds/jali_bias.gds \
	  build/gds/jali_ladder.gds build/gds/jali_driver.gds build/gds/jali_core.gds

# every configuration at once, each to its own log, printed when all have ended
signoff: layout lef
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
	  echo "== signoff run $$config, log in build/logs/$$(basename $$config .toml).log"; \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit rules joins-check signoff

clean:
	rm -rf build

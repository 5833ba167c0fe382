# jali-loop build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: all tables sim unit signoff test clean

all: test

# HBT gm/IC and fT tables from the kit model
tables:
	$(PYTHON) tools/hbt_tables.py

# loop bench at typical
sim:
	signoff sim signoff/jali_loop.toml loop --corner tt

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build

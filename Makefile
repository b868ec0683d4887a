PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test pytest signoff pending bench clean converter-full crossed layout search

# main job: the whole converter at typical, with its code table
sim:
	$(SIGNOFF) sim signoff/adc6.toml converter --corner typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# the drawn comparator, from the KLayout script
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/cmp.py build/layout/cmp.gds
	$(SIGNOFF) extract layout/extract.toml cmp
	$(PYTHON) layout/merge.py build/extracted/cmp.spice build/layout/cmp.spice

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

# one bench at one corner while designing: make bench BENCH=trim CORNER=slow
BENCH ?= trim
CORNER ?= typical
bench:
	$(SIGNOFF) sim signoff/adc6.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the core's own 182-cycle search at typical, then the static levels and the sine from its codes
converter-full:
	CONVERTER_FULL=1 $(SIGNOFF) sim benches/full.toml converter --corner typical

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow_hot fast_cold slow_fast_passives fast_slow_passives
crossed:
	@for corner in $(CROSSINGS); do \
		for bench in trim settle standby clkgen capture; do \
			echo "== $$bench at $$corner"; \
			$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner | tail -4; \
		done; \
	done

# thresholds after the search with mismatch, outside CI: make search CORNER=slow
search:
	$(SIGNOFF) sim benches/search.toml search --corner $(CORNER)

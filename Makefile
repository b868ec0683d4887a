PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test pytest signoff pending bench clean converter-corners

# main job: the whole converter at typical, with its code table
sim:
	$(SIGNOFF) sim signoff/adc6.toml converter --corner typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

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

# converter at the slow and fast corners, past CI's time budget
converter-corners:
	CONVERTER_ARGS=--corners $(SIGNOFF) sim signoff/adc6.toml converter --corner slow
	CONVERTER_ARGS=--corners $(SIGNOFF) sim signoff/adc6.toml converter --corner fast

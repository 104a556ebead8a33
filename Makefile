# Phase shifter: trim, tests and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_RUN := build/signoff/phase_shifter.sim.trim/spec/trim/typical

.PHONY: all trim test tcltest signoff pending clean

all: trim

# typical die trimmed, with its 64-state table
trim:
	$(SIGNOFF) sim signoff/phase_shifter.toml trim --corner typical --samples 0
	mkdir -p build/trim
	cp $(TRIM_RUN)/codes.csv $(TRIM_RUN)/trim_table.csv build/trim/
	@echo "code table: build/trim/codes.csv"
	@echo "state, code, phase error and loss: build/trim/trim_table.csv"
	@column -s, -t < build/trim/trim_table.csv

tcltest:
	$(TCLSH) tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: tcltest signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Phase shifter: trim, tests and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_RUN := build/signoff/phase_shifter.sim.trim/spec/trim/typical

.PHONY: all trim test tcltest signoff pending clean drift crossings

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

# Drift of each bit from its trim point, one factor at a time, at three processes
DRIFT_CORNERS := typical slow fast
DRIFT_FACTORS := v108 v132 tm40 t85
at_v108 := --at vdd=1.08 --at temp=27
at_v132 := --at vdd=1.32 --at temp=27
at_tm40 := --at vdd=1.2 --at temp=-40
at_t85 := --at vdd=1.2 --at temp=85
DRIFT_LOGS := $(foreach corner,$(DRIFT_CORNERS),$(foreach factor,$(DRIFT_FACTORS),build/drift/$(corner)-$(factor).log))

# sim exits non-zero where a row is missed off its corner, which is expected here,
# so its status is dropped and drift_table.tcl refuses a log without the figures.
build/drift/%.log:
	mkdir -p build/drift
	-$(SIGNOFF) sim signoff/phase_shifter.toml trim -j 1 --samples 0 \
		--corner $(word 1,$(subst -, ,$*)) $(at_$(word 2,$(subst -, ,$*))) \
		--out build/drift/$* > $@ 2>&1

drift:
	rm -rf build/drift
	$(MAKE) -j 6 $(DRIFT_LOGS)
	$(TCLSH) benches/drift_table.tcl $(DRIFT_LOGS:.log=) > build/drift/drift_table.md
	@cat build/drift/drift_table.md

# Process against passives, outside CI
CROSSINGS := slow_mos_fast_passives_cold,slow_mos_fast_passives_high_supply,fast_mos_slow_passives_hot,fast_mos_slow_passives_high_supply

crossings:
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml trim trim_range --samples 0 --corner $(CROSSINGS) \
		--out build/crossings 2>&1 | tee build/crossings.log

clean:
	rm -rf build

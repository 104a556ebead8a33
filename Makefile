# Phase shifter: trim, tests and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRIM_RUN := build/signoff/phase_shifter.sim.trim/spec/trim/typical

.PHONY: all trim test tcltest signoff pending clean drift crossings layout drc-magic extract picture model FORCE

all: trim

GDS := build/layout/rf_core.gds
EXTRACTED := build/layout/rf_core.spice

# The five phase bits, each a drawn cell of its own (layout/bit.tcl)
BITS := bit5p6 bit11p2 bit22p5 bit45 bit90
BIT_GDS := $(BITS:%=build/layout/%.gds)
BIT_EXTRACTED := $(BITS:%=build/layout/%.spice)
ALL_EXTRACTED := $(EXTRACTED) $(BIT_EXTRACTED)

# typical die trimmed on the extracted core, with its 64-state table
trim: $(ALL_EXTRACTED)
	$(SIGNOFF) sim signoff/phase_shifter.toml trim --corner typical --samples 0
	mkdir -p build/trim
	cp $(TRIM_RUN)/codes.csv $(TRIM_RUN)/codes_channels.csv $(TRIM_RUN)/trim_table.csv build/trim/
	@echo "code table: build/trim/codes.csv"
	@echo "code table a channel, 26 to 30 GHz: build/trim/codes_channels.csv"
	@echo "state, code, phase error and loss: build/trim/trim_table.csv"
	@column -s, -t < build/trim/trim_table.csv

# Drawn core and bits, rebuilt every time so that a patched script always takes effect
layout: $(GDS) $(BIT_GDS)

$(GDS): FORCE
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	$(KLAYOUT) -zz -r layout/resistor_marks.py -rd gds=$(GDS)
	@echo "layout: $(GDS)"

# Each phase bit from its sizes in design/, its database in a folder of its own
build/layout/bit%.gds: FORCE
	mkdir -p build/layout
	BIT_CELL=bit$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bit.tcl > build/layout/bit$*.log 2>&1 \
		|| { tail -n 20 build/layout/bit$*.log; exit 1; }
	$(KLAYOUT) -zz -r layout/resistor_marks.py -rd gds=$@
	@echo "layout: $@"

drc-magic: $(GDS) $(BIT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/drc_magic.tcl > build/layout/drc_magic.log 2>&1; \
		status=$$?; grep '^drc-magic' build/layout/drc_magic.log; exit $$status
	@for cell in $(BITS); do \
		DRC_TOP=$$cell DRC_DIR=build/layout/$$cell $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
			layout/drc_magic.tcl > build/layout/drc_magic_$$cell.log 2>&1; \
		status=$$?; grep '^drc-magic' build/layout/drc_magic_$$cell.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# Strap inductance from the drawn geometry (build/layout/CELL.straps, written by make layout)
# into every deck line xp_CELL_NAME; straps-check fails where a committed line is stale
STRAP_CELLS := $(BITS) rf_core
STRAP_DECKS := design/phase_shifter.spice benches/core_trim_range.sp
STRAP_ITF := $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf

.PHONY: straps straps-check
straps:
	$(TCLSH) layout/straps.tcl -itf $(STRAP_ITF) -straps build/layout -cells "$(STRAP_CELLS)" $(STRAP_DECKS)

straps-check: $(GDS) $(BIT_GDS)
	$(TCLSH) layout/straps.tcl -check -itf $(STRAP_ITF) -straps build/layout -cells "$(STRAP_CELLS)" $(STRAP_DECKS)

# Wire loads of the drawn cells on their schematics: design/wired/CELL.spice, committed, is
# the schematic with the loads that the cell's extraction gives, lumped by pair of schematic
# nets (layout/wire_loads.tcl); wires-check fails where a committed view is stale
WIRED_CELLS := $(BITS) rf_core

.PHONY: wires wires-check
wires: $(ALL_EXTRACTED)
	$(TCLSH) layout/wire_loads.tcl -extracted build/layout -out design/wired $(WIRED_CELLS)

wires-check: $(ALL_EXTRACTED)
	$(TCLSH) layout/wire_loads.tcl -check -extracted build/layout -out design/wired $(WIRED_CELLS)

# doc/rf_core.png and doc/bits.png, committed, are made here
picture: $(GDS) $(BIT_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(GDS) -rd png=doc/rf_core.png
	$(KLAYOUT) -zz -r layout/bits_picture.py -rd gds="$(BIT_GDS)" -rd png=doc/bits.png

# Core extracted flat by Magic, capacitance only, each device's fingers merged.
# Magic's own netlist stays beside it (rf_core.raw.spice).
extract: $(EXTRACTED) $(BIT_EXTRACTED)

$(EXTRACTED): $(GDS) layout/extract.tcl layout/merge_fingers.tcl design/rf_core.spice
	EXTRACT_GDS=$(GDS) EXTRACT_TOP=rf_core EXTRACT_OUT=build/layout/rf_core \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 \
		|| { tail -n 20 build/layout/extract.log; exit 1; }
	$(TCLSH) layout/merge_fingers.tcl build/layout/rf_core.raw.spice $(EXTRACTED) rf_core \
		design/rf_core.spice build/layout/rf_core.ext/rf_core.ext

build/layout/bit%.spice: build/layout/bit%.gds layout/extract.tcl layout/merge_fingers.tcl design/bit%.spice
	EXTRACT_GDS=$< EXTRACT_TOP=bit$* EXTRACT_OUT=build/layout/bit$* \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract_bit$*.log 2>&1 \
		|| { tail -n 20 build/layout/extract_bit$*.log; exit 1; }
	$(TCLSH) layout/merge_fingers.tcl build/layout/bit$*.raw.spice $@ bit$* \
		design/bit$*.spice build/layout/bit$*.ext/bit$*.ext

# Model cards for an integrator: three trim points (tt, ss, ff at 27 C and 1.2 V) and the four
# other corners, fitted by the model bench in its runs at the five corners
MODEL_RUN := build/model/runs/spec/model
MODEL_CORNERS := typical,slow,fast,cold_high_supply,hot_low_supply

model: $(ALL_EXTRACTED)
	rm -rf build/model
	$(SIGNOFF) sim signoff/phase_shifter.toml model --samples 0 --corner $(MODEL_CORNERS) --out build/model/runs
	cp $(MODEL_RUN)/typical/cards_trim_point.spice build/model/trim_point_tt.spice
	cp $(MODEL_RUN)/slow/cards_trim_point.spice build/model/trim_point_ss.spice
	cp $(MODEL_RUN)/fast/cards_trim_point.spice build/model/trim_point_ff.spice
	for corner in slow fast cold_high_supply hot_low_supply; do \
		cp $(MODEL_RUN)/$$corner/cards_corner.spice build/model/corner_$$corner.spice || exit 1; \
	done
	@# corners that share a process share its trim point, card for card
	grep -v '^\*' $(MODEL_RUN)/slow/cards_trim_point.spice > build/model/runs/ss_a.txt
	grep -v '^\*' $(MODEL_RUN)/cold_high_supply/cards_trim_point.spice > build/model/runs/ss_b.txt
	grep -v '^\*' $(MODEL_RUN)/fast/cards_trim_point.spice > build/model/runs/ff_a.txt
	grep -v '^\*' $(MODEL_RUN)/hot_low_supply/cards_trim_point.spice > build/model/runs/ff_b.txt
	cmp build/model/runs/ss_a.txt build/model/runs/ss_b.txt
	cmp build/model/runs/ff_a.txt build/model/runs/ff_b.txt
	cp $(MODEL_RUN)/typical/*.osdi model/phase_shifter_model.spice build/model/
	@echo "model cards, OSDI modules and the model chain: build/model/"
	@ls build/model

tcltest:
	$(TCLSH) tests/all.tcl

signoff: $(ALL_EXTRACTED)
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: tcltest drc-magic straps-check wires-check signoff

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

drift: $(ALL_EXTRACTED)
	rm -rf build/drift
	$(MAKE) -j 6 $(DRIFT_LOGS)
	$(TCLSH) benches/drift_table.tcl $(DRIFT_LOGS:.log=) > build/drift/drift_table.md
	@cat build/drift/drift_table.md

# Process against passives, outside CI
CROSSINGS := slow_mos_fast_passives_cold,slow_mos_fast_passives_high_supply,fast_mos_slow_passives_hot,fast_mos_slow_passives_high_supply,slow_coils_high,slow_coils_low,fast_coils_high,fast_coils_low,slow_straps_low,slow_straps_high,fast_straps_low,fast_straps_high

crossings: $(ALL_EXTRACTED)
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml trim trim_range --samples 0 --corner $(CROSSINGS) \
		--out build/crossings 2>&1 | tee build/crossings.log

# Every state at every code at the five corners, with its misses, outside CI
.PHONY: trim-map
trim-map: $(ALL_EXTRACTED)
	mkdir -p build/trim_map
	$(SIGNOFF) sim benches/trim_map.toml trim_map --samples 0 \
		--corner typical,slow,fast,cold_high_supply,hot_low_supply -j 3 --out build/trim_map/runs
	$(TCLSH) benches/trim_map_summary.tcl build/trim_map/runs build/trim_map/summary.md
	@cat build/trim_map/summary.md

# Joint sizing of the five phase bits from the chain's sizes, on the extracted bits, outside CI.
# SIZING_ARGS can name another start (-start FILE), folder (-out FOLDER) and evaluation
# count (-evaluations COUNT, 12 by default), the largest step in the logarithm of a
# size (-max_step LOG, 0.1 by default), the coils alone (-sizes coils) and a term's weight
# (-weight TERM=WEIGHT). benches/apply_sizes.tcl writes a result into design/.
.PHONY: sizing
sizing: $(ALL_EXTRACTED)
	SIGNOFF=$(SIGNOFF) $(TCLSH) benches/size_bits.tcl $(SIZING_ARGS)

# Sizes of the 45-degree bit on the stage cascade of the tt, ss and ff trim points, outside CI.
# sim exits non-zero where a stretch row is missed, so its status is dropped and
# size_bit45.tcl refuses a run folder without its stage files.
.PHONY: size-bit45
size-bit45: $(ALL_EXTRACTED)
	rm -rf build/size_bit45
	-$(SIGNOFF) sim signoff/phase_shifter.toml trim --schematic --samples 0 --corner typical,slow,fast -j 2 \
		--out build/size_bit45/runs > build/size_bit45.log 2>&1
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) benches/size_bit45.tcl build/size_bit45/runs/spec/trim build/size_bit45/candidates

# Runs behind the datasheet's curves, outside CI: the trim bench at the five corners and the
# settling bench at its two, both on the extracted core
.PHONY: datasheet-runs
datasheet-runs: $(ALL_EXTRACTED)
	$(SIGNOFF) sim signoff/phase_shifter.toml trim --samples 0 --corner $(MODEL_CORNERS) -j 3 \
		--out build/datasheet/trim
	$(SIGNOFF) sim signoff/phase_shifter.toml settling --samples 0 --corner slow,hot_low_supply -j 2 \
		--out build/datasheet/settling

# Datasheet curves (doc/datasheet_*.png, committed) from datasheet-runs and trim-map
.PHONY: plots
plots:
	@command -v gnuplot >/dev/null || { \
		echo "plots: gnuplot is missing; on Debian install it with 'apt-get install gnuplot-nox'" >&2; exit 1; }
	$(TCLSH) doc/plot_data.tcl build/datasheet/trim build/trim_map/runs build/datasheet/settling build/plots
	gnuplot -e "data='build/plots'; out='doc'" doc/plots.gp
	@ls doc/datasheet_*.png

# The settling bench's quasi-static phase against a 28 GHz tone through the stage, at slow, outside CI
.PHONY: settling-tone
settling-tone: $(ALL_EXTRACTED)
	$(SIGNOFF) sim benches/settling_tone.toml settling_tone --corner slow --samples 0 -j 1 \
		--out build/settling_tone

FORCE:

clean:
	rm -rf build

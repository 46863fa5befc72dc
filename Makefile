# saver-biquad: build, sign-off and tests

include Makefile.seq
include Makefile.flow

SIGNOFF := signoff/saver_biquad.toml
CELLS   := $(wildcard spice/*.spice)

.PHONY: all signoff test sim mismatch crossings layout layout-png macro-png datasheet clean \
	model-par model-thd model-spectrum model-tuning model-speed

all: $(SEQ_SPICE) build/seq_ready.spice build/layout/cfta.gds build/extracted/cfta.spice \
	build/saturation.inc build/core_map.txt \
	$(SEQ_FINAL) build/layout/saver_biquad.gds

build/seq_ready.spice: $(SEQ_SPICE) scripts/seq_ready.py
	python3 scripts/seq_ready.py $(SEQ_SPICE) $@ xdut.xseq

# The drawn core alone, for the decks that break its ports apart (model blocks, znode)
build/extracted/cfta.spice: build/layout/cfta.gds $(CELLS) signoff/cfta.toml
	signoff extract signoff/cfta.toml cfta

# The drawn filter as the benches simulate it, its device names and its saturation probes
build/extracted/saver_filter.spice: build/layout/saver_filter.gds $(CELLS) signoff/saver_filter.toml
	signoff extract signoff/saver_filter.toml saver_filter

build/core_map.txt: build/extracted/saver_filter.spice scripts/core_map.py
	python3 scripts/core_map.py $< $@

build/saturation.inc: build/extracted/saver_filter.spice scripts/saturation_list.py scripts/core_map.py
	python3 scripts/saturation_list.py $< $@

# cfta core layout, drawn by Magic's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cfta.gds build/layout/saver_filter.gds

build/layout/cfta.gds: layout/cfta.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cfta.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep '^cfta:' build/layout/magic.log
	@test -s $@ || { echo "layout: $@ not written, see build/layout/magic.log" >&2; exit 1; }

# The filter: the core's GDS with C1, C2 and the filter's wiring; cfta.tcl also writes the
# trunk places that saver_filter.tcl reads
build/layout/saver_filter.gds: layout/saver_filter.tcl layout/draw.tcl build/layout/cfta.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/saver_filter.tcl < /dev/null > build/layout/saver_filter.log 2>&1
	@grep '^saver_filter:' build/layout/saver_filter.log
	@test -s $@ || { echo "layout: $@ not written, see build/layout/saver_filter.log" >&2; exit 1; }

# The macro: the routed sequencer beside the drawn filter, and its LEF abstract. Its LVS
# schematic, spice/saver_macro.spice, reads $(SEQ_FINAL) (signoff/saver_macro.toml).
MACRO_GDS := build/layout/saver_biquad.gds
MACRO_LEF := build/layout/saver_biquad.lef

$(MACRO_GDS) $(MACRO_LEF) &: layout/saver_biquad.tcl layout/draw.tcl build/layout/saver_filter.gds $(FLOW_GDS)
	mkdir -p build/layout
	rm -f $(MACRO_GDS) $(MACRO_LEF)
	FLOW_GDS=$(FLOW_GDS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/saver_biquad.tcl < /dev/null > build/layout/saver_biquad.log 2>&1
	@grep '^saver_biquad:' build/layout/saver_biquad.log
	@test -s $(MACRO_GDS) && test -s $(MACRO_LEF) || \
		{ echo "layout: $(MACRO_GDS) or $(MACRO_LEF) not written, see build/layout/saver_biquad.log" >&2; exit 1; }

macro-png: $(MACRO_GDS) scripts/layout_png.py
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $(MACRO_GDS) doc/saver_biquad_layout.png

# Picture for the documents; needs klayout in $(PYTHON_EXE)
layout-png: build/layout/cfta.gds scripts/layout_png.py
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py build/layout/cfta.gds doc/cfta_layout.png

signoff: all
	signoff run signoff/cfta.toml
	signoff run signoff/saver_filter.toml
	signoff run $(SIGNOFF)
	signoff run signoff/saver_macro.toml

# One bench at one corner while designing, e.g. make sim BENCH=ac CORNER=tt
sim: all
	signoff sim $(SIGNOFF) $(BENCH) --corner $(or $(CORNER),tt)

# Records outside CI: mismatch at tt, and each block's shortest benches at the crossings
MISMATCH_SAMPLES := 200
CROSSINGS := ss_cold_caplow,ss_hot_caphigh,ff_hot_caphigh,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot
CROSS_BENCHES := ac zin stab noise pd thd_ss
JOBS := 4

mismatch: all
	signoff sim records/mismatch.toml ac noise --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch | tee build/mismatch.log
	python3 scripts/record_table.py build/mismatch/spec/values.csv --title "Mismatch at tt" \
		--command "make mismatch (signoff sim records/mismatch.toml ac noise --corner tt --samples $(MISMATCH_SAMPLES))" > records/mismatch.md

crossings: all
	signoff sim records/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log
	python3 scripts/record_table.py build/crossings/spec/values.csv --title "Crossings of the specified ranges" \
		--command "make crossings (signoff sim records/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS))" > records/crossings.md

# Datasheet plots and table from a finished signoff run; the model records are CSV files
DS_SPEC    := build/signoff/saver_biquad/spec
DS_REPORT  := build/signoff/saver_biquad/report.json
DS_AREA    := build/signoff/cfta/report.json build/signoff/saver_filter/report.json \
	build/signoff/saver_macro/report.json
DS_RUN     := signoff run
DS_TUNING  := build/model/tuning.csv
DS_THD     := build/model/thd.csv
# The wake plot may come from another run: make datasheet DS_WAKE_SPEC=DIR DS_WAKE_RUN="words"
DS_WAKE_SPEC :=
DS_WAKE_RUN  := signoff sim wake

# The model plots come from the committed records of make model-tuning and make model-thd.
build/model/tuning.csv: records/model_tuning.md scripts/records_csv.py
	python3 scripts/records_csv.py $< $@ "scale=scale" "ibias1 = ibias2 (uA)=ibias_ua" "f0 (MHz)=f0_mhz" "Q=q"

build/model/thd.csv: records/model_thd.md scripts/records_csv.py
	python3 scripts/records_csv.py $< $@ "input peak (uA)=amplitude_ua" "THD (dB)=thd_db"

datasheet: build/model/tuning.csv build/model/thd.csv
	python3 scripts/datasheet_plots.py --spec $(DS_SPEC) --run "$(DS_RUN)" \
		$(if $(DS_WAKE_SPEC),--wake-spec $(DS_WAKE_SPEC) --wake-run "$(DS_WAKE_RUN)") \
		--tuning $(DS_TUNING) --thd $(DS_THD) --out doc/datasheet
	python3 scripts/datasheet_table.py --config $(SIGNOFF) --values $(DS_SPEC)/values.csv \
		--report $(DS_REPORT) --run "$(DS_RUN)" $(addprefix --area ,$(DS_AREA)) --pending signoff/pending \
		--doc doc/datasheet.md

# Records of the real-number model outside CI, on the parameters of the model bench at tt
MODEL_OUT := build/model_tt
MODEL_RUN := $(MODEL_OUT)/spec/model/tt
MODEL_REC := python3 scripts/model_records.py

model-par: all
	signoff sim $(SIGNOFF) model --corner tt --samples 0 --out $(MODEL_OUT)
	@test -s $(MODEL_RUN)/saver_biquad.par || { echo "model-par: no parameter file" >&2; exit 1; }

MODEL_TITLE_thd      := Model THD against input amplitude
MODEL_TITLE_spectrum := Model output noise spectrum
MODEL_TITLE_tuning   := Model f0 and Q over the tuning range
MODEL_TITLE_speed    := Model against transistors: run time

model-thd model-spectrum model-tuning model-speed: model-%: model-par
	$(MODEL_REC) $* --run $(MODEL_RUN) --title "$(MODEL_TITLE_$*)" \
		--command "make model-$*" > records/model_$*.md.tmp && mv records/model_$*.md.tmp records/model_$*.md

test: all
	python3 -m pytest -q tests
	$(MAKE) -s seq-selfcheck
	$(MAKE) -s flow-selfcheck

clean:
	rm -rf build

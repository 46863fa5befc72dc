# saver-biquad: build, sign-off and tests

include Makefile.seq

SIGNOFF := signoff/saver_biquad.toml
CELLS   := $(wildcard spice/*.spice)

.PHONY: all signoff test sim mismatch crossings clean

all: $(SEQ_SPICE) build/seq_ready.spice build/saturation.inc

build/seq_ready.spice: $(SEQ_SPICE) scripts/seq_ready.py
	python3 scripts/seq_ready.py $(SEQ_SPICE) $@ xdut.xseq

build/saturation.inc: $(CELLS) scripts/saturation_list.py
	mkdir -p build
	python3 scripts/saturation_list.py $@

signoff: all
	signoff run $(SIGNOFF)

# One bench at one corner while designing, e.g. make sim BENCH=ac CORNER=tt
sim: all
	signoff sim $(SIGNOFF) $(BENCH) --corner $(or $(CORNER),tt)

# Records outside CI: mismatch at tt, and each block's shortest benches at the crossings
MISMATCH_SAMPLES := 200
CROSSINGS := ss_cold_caplow,ff_hot_lowvdd,ff_cold_caphigh,tt_cold,tt_hot
CROSS_BENCHES := ac zin stab noise pd
JOBS := 4

mismatch: all
	signoff sim records/mismatch.toml ac noise --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch | tee build/mismatch.log
	python3 scripts/record_table.py build/mismatch/spec/values.csv --title "Mismatch at tt" \
		--command "make mismatch (signoff sim records/mismatch.toml ac noise --corner tt --samples $(MISMATCH_SAMPLES))" > records/mismatch.md

crossings: all
	signoff sim records/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log
	python3 scripts/record_table.py build/crossings/spec/values.csv --title "Crossings of the specified ranges" \
		--command "make crossings (signoff sim records/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS))" > records/crossings.md

test: all
	python3 -m pytest -q tests
	$(MAKE) -s seq-selfcheck

clean:
	rm -rf build

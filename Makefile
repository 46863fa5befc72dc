# saver-biquad: build, sign-off and tests

include Makefile.seq

SIGNOFF := signoff/saver_biquad.toml
CELLS   := $(wildcard spice/*.spice)

.PHONY: all signoff test sim clean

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

test: all
	python3 -m pytest -q tests
	$(MAKE) -s seq-selfcheck

clean:
	rm -rf build

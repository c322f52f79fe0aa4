# Ourano-Chirp
CONFIG := signoff/chirp.toml
LONG := runs/long.toml
CORNER ?= tt
SAMPLES ?= 200
JOBS ?= 8
CROSSINGS := ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot ff_bcs_cold ff_bcs_cold_mid tt_bcs_cold
BLOCK_BENCHES := mvib_osc mvib_growth varactor_cv doubler_only outbuf_gain preamp_loop

.PHONY: all tt test layout schematic sweep mismatch crossings datasheet clean

all: tt

# whole circuit at one corner, mismatch left out; exits non-zero while a row is missed
tt:
	signoff sim $(CONFIG) tune spur pushing enable preamp_loop outbuf_gain --corner $(CORNER) --samples 0

# the README's test command
# The long configurations take every core, one after the other. The others run beside them on
# two cores, one after another, and their logs are printed when they end.
CROSSING_CONFIG := signoff/crossings.toml
OTHER_CONFIGS = $(filter-out $(CONFIG) $(CROSSING_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: layout schematic
	python3 -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	@mkdir -p build/logs
	@status=0; \
	( for config in $(OTHER_CONFIGS); do \
		log=build/logs/$$(basename $$config .toml).log; \
		signoff run $$config -j 2 > $$log 2>&1; echo $$? > $$log.status; \
	done ) & others=$$!; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	echo "== signoff run $(CROSSING_CONFIG)"; \
	signoff run $(CROSSING_CONFIG) -j $(JOBS) || status=1; \
	wait $$others; \
	for config in $(OTHER_CONFIGS); do \
		log=build/logs/$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; \
		cat $$log; \
		[ "$$(cat $$log.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# nine tuning points of the spur bench at each corner, outside CI
sweep: layout
	signoff sim $(LONG) spur_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/sweep

# long mismatch sweep of the spur bench on the schematic, outside CI
mismatch: schematic
	signoff sim runs/mismatch.toml spur --corner ss_cold --samples $(SAMPLES) -j $(JOBS) --out build/mismatch

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	for corner in $(CROSSINGS); do \
		signoff sim $(LONG) $(BLOCK_BENCHES) --corner $$corner --samples 0 || true; \
		signoff sim $(LONG) follower_gate --corner $$corner --schematic --samples 0 || true; \
	done

# datasheet, its plots and the README's results from the records of one sign-off run
RUN ?= build/signoff
datasheet:
	python3 doc/datasheet.py --run $(RUN) $(if $(LABEL),--label "$(LABEL)")

# drawn cells' schematics with their estimated wire loads, for signoff/schematic.toml
schematic: build/schematic/mvib.sp build/schematic/quad.sp

build/schematic/%.sp: circuits/%.sp circuits/%_wires.inc
	mkdir -p build/schematic
	awk -v wires=circuits/$*_wires.inc '/^\.ends/ { while ((getline line < wires) > 0) print line } { print }' $< > $@

# drawn cells, one KLayout run each with its own temporary folder
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/mvib.gds build/quad.gds
	python3 layout/rules.py build/mvib.gds
	python3 layout/rules.py build/quad.gds

build/mvib.gds: layout/mvib.py
	mkdir -p build/tmp/mvib
	TMPDIR=$(CURDIR)/build/tmp/mvib klayout -zz -r layout/mvib.py

build/quad.gds: layout/quad.py
	mkdir -p build/tmp/quad
	TMPDIR=$(CURDIR)/build/tmp/quad klayout -zz -r layout/quad.py

# pictures for the documents, drawn again with each cell
doc/mvib_layout.png: layout/mvib.py
	mkdir -p build/tmp/mvib
	TMPDIR=$(CURDIR)/build/tmp/mvib klayout -zz -rd png=$@ -r layout/mvib.py

doc/quad_layout.png: layout/quad.py
	mkdir -p build/tmp/quad
	TMPDIR=$(CURDIR)/build/tmp/quad klayout -zz -rd png=$@ -r layout/quad.py

clean:
	rm -rf build

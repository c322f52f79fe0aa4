# Ourano-Chirp
CONFIG := signoff/chirp.toml
CORNER ?= tt
SAMPLES ?= 200

.PHONY: all tt test mismatch layout clean

all: tt

# whole circuit at one corner, mismatch left out; exits non-zero while a row is missed
tt:
	signoff sim $(CONFIG) tune spur pushing enable preamp_loop outbuf_gain --corner $(CORNER) --samples 0

# the README's test command
test:
	python3 -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# long mismatch sweep of the spur bench, outside CI
mismatch:
	signoff sim $(CONFIG) spur --corner ss_cold --samples $(SAMPLES)

# drawn cells, one KLayout run each with its own temporary folder
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/mvib.gds

build/mvib.gds: layout/mvib.py
	mkdir -p build/tmp/mvib
	TMPDIR=$(CURDIR)/build/tmp/mvib klayout -zz -r layout/mvib.py

# picture for the documents, drawn again with the cell
doc/mvib_layout.png: layout/mvib.py
	mkdir -p build/tmp/mvib
	TMPDIR=$(CURDIR)/build/tmp/mvib klayout -zz -rd png=$@ -r layout/mvib.py

clean:
	rm -rf build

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
test: layout
	python3 -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# drawn cells, each KLayout run with its own temporary folder
PDK_ROOT ?= /opt/pdk
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p build/klayout-quad
	TMPDIR=$(CURDIR)/build/klayout-quad $(KLAYOUT) -r layout/quad.py
	python3 layout/rules.py build/quad.gds

# long mismatch sweep of the spur bench, outside CI
mismatch:
	signoff sim $(CONFIG) spur --corner ss_cold --samples $(SAMPLES)

clean:
	rm -rf build

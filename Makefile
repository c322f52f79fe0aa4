# Ourano-Chirp
CONFIG := signoff/chirp.toml
CORNER ?= tt
SAMPLES ?= 200

.PHONY: all tt test signoff mismatch clean

all: tt

# whole circuit at one corner
tt:
	@for bench in tune spur pushing enable preamp_loop outbuf_gain; do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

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

clean:
	rm -rf build

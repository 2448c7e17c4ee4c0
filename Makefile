# drum-gauge

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: sim unit test signoff bench lock clean

# whole modulator at typical, +25 mV at common mode VBAT - 0.1 V
sim:
	signoff sim signoff/drum_gauge.toml modulator --corner tt

# one bench at one corner, e.g. make bench BENCH=offset CORNER=ss_cold
bench:
	signoff sim signoff/drum_gauge.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) tests/run_unit.py

signoff:
	@for config in $(SIGNED); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

lock:
	signoff lock

clean:
	rm -rf build

# echocoil
PYTHON ?= python3
CONFIG = signoff/echocoil.toml
CORNER ?= typical

.PHONY: all channel check-channel lane bench unit test signoff pending clean

all: test

# Regenerate the channel netlist from the coil geometry
channel:
	$(PYTHON) channel/coils.py

# Compare the channel's transient pulse with the inverse FFT of its AC response
check-channel:
	$(PYTHON) channel/check_pulse.py --corner $(CORNER)

# Run the transistor lane at one corner and print its figures
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Run one block bench at one corner (make bench BENCH=frontend_pattern)
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Unit tests, then the whole sign-off run
test: unit pending
	signoff run $(CONFIG)

clean:
	rm -rf build

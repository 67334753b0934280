PYTHON ?= python3
CONFIG := signoff/daybreak.toml

.PHONY: all deps build cosim synth netlists test lock signoff clean

all: build

# the Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

build: cosim synth

netlists:
	$(PYTHON) scripts/gen_banks.py
	$(PYTHON) scripts/gen_leapfrog.py

cosim:
	bash scripts/build_cosim.sh

synth:
	bash scripts/synth_logic.sh

# one wake-up and lock at typical; prints the locked code and the tuned corner
lock: deps build
	signoff sim $(CONFIG) tuned --corner tt

signoff: build
	signoff run $(CONFIG)

test: deps build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/daybreak.toml

.PHONY: all deps build cosim synth netlists gds test lock signoff clean

all: build

# the Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

build: cosim synth gds

netlists:
	$(PYTHON) scripts/gen_banks.py
	$(PYTHON) scripts/gen_leapfrog.py

cosim:
	bash scripts/build_cosim.sh

synth:
	bash scripts/synth_logic.sh

# the drawn core, then the kit's rules that its KLayout deck checks only in part
gds:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) scripts/draw_core.py
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/core.gds

# one wake-up and lock at typical; prints the locked code and the tuned corner
lock: deps build
	signoff sim $(CONFIG) tuned --corner tt

signoff: build
	signoff run $(CONFIG)

test: deps build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

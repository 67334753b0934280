PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/daybreak.toml

.PHONY: all deps build cosim synth netlists gds test lock signoff crossings review-runs mismatch clean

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

# slow devices against fast passives and the reverse, mixed processes, both ends of supply and
# temperature; outside CI, about 20 minutes on 4 cores
CROSSINGS := ss_lowrc_lv_cold,ss_lowrc_lv_hot,ss_lowrc_hv_cold,ss_lowrc_hv_hot,ff_highrc_lv_cold,ff_highrc_lv_hot,ff_highrc_hv_cold,ff_highrc_hv_hot,sf_lv_cold,sf_lv_hot,fs_lv_cold,fs_lv_hot

crossings: deps build
	signoff sim crossings/crossings.toml tuned reference comparator_threshold bank_match --corner $(CROSSINGS) -j 4 --out build/crossings

# the design review's runs on switch resistance, edge skew and reference impedance, the last two with the
# master at each corner's locked code; LOCKS must follow the core (make lock, or tuned at each corner: codes 12,
# 8 and 18 in the .ci/run of commit ad85489)
LOCKS ?= tt:12 ss_cold:8 ff_hot:18

review-runs: deps build
	signoff sim $(CONFIG) switch_rc --corner tt,ss_cold,ff_hot --out build/review-runs/switch_rc
	for run in $(LOCKS); do \
		signoff sim $(CONFIG) edge_skew source_impedance --corner $${run%:*} --at mcode=$${run#*:} -j 2 \
			--out build/review-runs/$${run%:*} || exit 1; \
	done

# the mismatch rows with CI's draw, or another one (make mismatch SEED=2)
SEED ?=
mismatch: deps build
	signoff sim $(CONFIG) core_mismatch resistor_mismatch kit_draws --corner ss_cold --samples 20 $(if $(SEED),--seed $(SEED)) -j 2 --out build/mismatch-$(or $(SEED),ci)

test: deps build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

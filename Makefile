PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/daybreak.toml

.PHONY: all deps build cosim synth flow model netlists gds test lock signoff crossings review-runs mismatch clean plots dc-offset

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

# the logic placed and routed by the kit's OpenROAD flow, into build/flow; about a minute on 2 cores
flow:
	bash scripts/flow_logic.sh

# the real-number model in Icarus, one wake on the design values; PARAMS takes a parameter file of a bench's run
PARAMS ?= model/design.params
MODEL_SOURCES := model/daybreak_params.sv model/tuner_model.sv model/ladder_model.sv model/daybreak_model.sv \
	rtl/daybreak_ctrl.sv

model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/daybreak_model.vvp $(MODEL_SOURCES)
	vvp -n build/model/daybreak_model.vvp +params=$(PARAMS)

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

# the mismatch rows and the model's corner with CI's draw, or another one (make mismatch SEED=2)
SEED ?=
mismatch: deps build
	signoff sim $(CONFIG) mismatch kit_draws --corner ss_cold --samples 20 $(if $(SEED),--seed $(SEED)) -j 2 --out build/mismatch-$(or $(SEED),ci)

# datasheet plots into doc/plots from the run that signoff run leaves, and the model's where the run holds them;
# SCHEMATIC_RUN adds the schematic against the extracted core (spec folder of signoff sim tuned --schematic)
PLOT_RUN ?= build/signoff/daybreak/spec
PLOT_LABEL ?= signoff run of commit $(shell git describe --always --dirty)
SCHEMATIC_RUN ?=
SCHEMATIC_LABEL ?= signoff sim --schematic run of commit $(shell git describe --always --dirty)

plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py corners $(PLOT_RUN) --label "$(PLOT_LABEL)"
	$(PYTHON) scripts/plot_datasheet.py lock $(PLOT_RUN) --label "$(PLOT_LABEL)"
	$(if $(SCHEMATIC_RUN),$(PYTHON) scripts/plot_datasheet.py compare $(PLOT_RUN) $(SCHEMATIC_RUN) \
		--extracted-label "$(PLOT_LABEL)" --schematic-label "$(SCHEMATIC_LABEL)")
	$(if $(wildcard $(PLOT_RUN)/spread/tt/spread.csv),$(PYTHON) scripts/plot_datasheet.py spread \
		$(PLOT_RUN)/spread/tt --label "$(PLOT_LABEL)")
	$(if $(wildcard $(PLOT_RUN)/mismatch/*/mismatch.csv),$(PYTHON) scripts/plot_datasheet.py mismatch \
		$(PLOT_RUN)/mismatch --label "$(PLOT_LABEL)")

# the filter's untrimmed DC offset at tt, code 12 held, over 20 mismatch samples
dc-offset: deps build
	signoff sim $(CONFIG) dc_offset --corner tt --samples 20 -j 2 --out build/dc-offset
	$(PYTHON) scripts/offset_stats.py build/dc-offset

test: deps build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

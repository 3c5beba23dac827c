PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
JOBS ?= $(shell nproc)
KLAYOUT ?= klayout

# CHARACTERISATION RUNS
# Every run is independent, so make -j runs them side by side.
ACCESS_RUNS := characterise-access-ff characterise-access-fs characterise-access-ff-m40 characterise-access-ss-m40 \
	characterise-access-ss-125
WINDOW_RUNS := $(foreach corner,tt ss ff sf fs,characterise-window-$(corner)-m40 characterise-window-$(corner)-125)

.PHONY: all decks layout test check signoff published crossings campaigns model-params bist flow constraints \
	characterise characterise-config characterise-energy-tt $(ACCESS_RUNS) $(WINDOW_RUNS) plots clean $(SIGNOFF_RUNS)

all: decks layout
	$(SIGNOFF) sim signoff/lazel.toml checkerboard --corner tt --out build/signoff/main-checkerboard -j $(JOBS)
	$(SIGNOFF) sim signoff/lazel.toml qcrit --corner tt --out build/signoff/main-qcrit -j $(JOBS)

decks:
	$(PYTHON) benches/stimulus.py

layout:
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/lazel_layout.py -rd out=build/layout
	$(KLAYOUT) -zz -r layout/column_slice.py -rd out=build/layout

test:
	$(PYTHON) -m pytest -q tests

# The configurations can run side by side (make -j); each runs up to JOBS simulations at once.
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: layout
	$(SIGNOFF) run signoff/$*.toml -j $(JOBS)

check: test signoff

published:
	mkdir -p build/published
	printf 'include = "signoff/lazel.toml"\n\n[[bench]]\nname = "published_write"\ndeck = "benches/published/write.sp"\n' > build/published/published.toml
	$(SIGNOFF) sim build/published/published.toml published_write --corner tt --out build/signoff/published-tt -j $(JOBS)
	$(SIGNOFF) sim build/published/published.toml published_write --corner ss --at temp=-40 --out build/signoff/published-ss -j $(JOBS)

crossings:
	$(PYTHON) benches/crossings.py

campaigns:
	$(PYTHON) model/campaigns.py

# Regenerates model/params/ from the model bench at every corner.
model-params: layout
	$(SIGNOFF) sim signoff/lazel.toml model --out build/signoff/model-params -j $(JOBS)
	@set -e; for corner in tt ss ff sf fs; do \
		cp build/signoff/model-params/spec/model/$$corner/lazel_model_params.svh model/params/$$corner.svh; \
	done

bist:
	bash rtl/tb/run_bist.sh

flow:
	$(PYTHON) -m lazel.flow

# Not a step of flow, so that the SDC moves only when the figures are collected again.
constraints:
	$(PYTHON) flow/constraints.py --characterisation doc/characterisation.csv --out flow/lazel_bist_macro.sdc

# CHARACTERISATION
CHARACTERISE_CONFIG := build/characterise/characterise.toml

characterise: characterise-energy-tt $(ACCESS_RUNS) $(WINDOW_RUNS)
	$(PYTHON) doc/characterise.py collect --runs build/signoff --out doc/characterisation.csv

characterise-config: layout
	$(PYTHON) doc/characterise.py config $(CHARACTERISE_CONFIG)

characterise-energy-tt: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) energy --corner tt --out build/signoff/characterise-energy-tt -j $(JOBS)

characterise-access-ff: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) access --corner ff --at temp=125 --out build/signoff/characterise-access-ff -j $(JOBS)

characterise-access-fs: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) access --corner fs --at temp=125 --out build/signoff/characterise-access-fs -j $(JOBS)

characterise-access-ff-m40: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) access --corner ff --at temp=-40 --out build/signoff/$@ -j $(JOBS)

characterise-access-ss-m40: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) access --corner ss --at temp=-40 --out build/signoff/$@ -j $(JOBS)

characterise-access-ss-125: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) access --corner ss --at temp=125 --out build/signoff/$@ -j $(JOBS)

# The name's last word is the temperature end, m40 for -40 C.
$(WINDOW_RUNS): characterise-window-%: characterise-config
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) window --corner $(word 1,$(subst -, ,$*)) --at temp=$(subst m,-,$(word 2,$(subst -, ,$*))) --out build/signoff/$@ -j $(JOBS)

# matplotlib is installed in the venv that .ci/run makes, not in the system's Python.
PLOT_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))

plots:
	@test -n "$(RUN)" || { echo "make plots needs the run's name, as RUN=..." >&2; exit 1; }
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/lazel/spec/values.csv doc/characterisation.csv --run "$(RUN)"

clean:
	rm -rf build

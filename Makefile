# khufusesizer

SPEC ?= spec/efuse_otp_4x8.yaml
NAME := $(basename $(notdir $(SPEC)))
SIZES := sizing/$(NAME).sizes.yaml
PYTHON ?= python3
KIT_FOLDER := $(PDK_ROOT)/ihp-sg13g2

# Stop before any recipe when the kit is not there, except for a bare clean
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT: is not set; it must name the folder that holds the ihp-sg13g2 kit)
endif
ifeq ($(wildcard $(KIT_FOLDER)/.),)
$(error $(KIT_FOLDER): is no folder, so kit 'ihp-sg13g2' is not installed on this machine)
endif
endif

# Only this kit is supported, so a PDK from the environment or the command line is overridden
export KLAYOUT_PATH := $(KIT_FOLDER)/libs.tech/klayout
override export PDK := ihp-sg13g2

# KLayout in a temporary folder of its own. The kit's PCell library writes its preprocessed modules to fixed names
# in the temporary folder and removes them after loading, so two KLayout processes that start together, as the
# fault copies of a sign-off run do, can remove each other's files.
KLAYOUT = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp klayout -zz

SETUP := build/.setup
SOURCES := $(wildcard khufusesizer/*.py khufusesizer/cells/*.py)

# Drawn cells and those with links, read after setup because the registry imports the project
DRAWN_CELLS = $$($(PYTHON) -m khufusesizer cells $(SPEC) --drawn)
LINK_CELLS = $$($(PYTHON) -m khufusesizer cells $(SPEC) --links)

.PHONY: all setup spec netlists gds check-nwell check-links layers cells bounds size signoff study mc test clean

all: spec netlists gds check-nwell check-links cells study

# Python packages
$(SETUP): requirements.txt
	@echo "setup: installing the Python packages the project imports"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

setup: $(SETUP)

spec: $(SETUP)
	$(PYTHON) -m khufusesizer spec $(SPEC)

# Sizes not made yet. The netlists and gds targets list them ahead of setup, so make stops before it installs or writes anything.
$(SIZES):
	@if [ ! -f $(SPEC) ]; then echo "$(SPEC): cannot be read (No such file or directory)" >&2; exit 1; fi
	@echo "$(SIZES): the sizes of $(SPEC) have not been made yet." >&2
	@echo "The sizer (not built yet) will write sizing/NAME.sizes.yaml, where NAME is the specification's file name." >&2
	@echo "Until then, 'make SPEC=$(SPEC) spec' checks the specification." >&2
	@exit 1

# Netlists into build/netlists; the committed copies in netlists/ must match them
netlists: $(SIZES) $(SETUP)
	$(PYTHON) -m khufusesizer netlists $(SIZES) --out build/netlists

build/gds/%.gds: layout/draw.py $(SIZES) $(SOURCES) | $(SETUP)
	@echo "klayout -zz -rd cell=$* -rd sizes=$(SIZES) -rd gds=$@ -r layout/draw.py"
	@$(KLAYOUT) -rd cell=$* -rd sizes=$(SIZES) -rd gds=$@ -r layout/draw.py

gds: $(SIZES) $(SETUP)
	@cells="$(DRAWN_CELLS)" && test -n "$$cells" && for cell in $$cells; do \
		$(MAKE) --no-print-directory SPEC=$(SPEC) build/gds/$$cell.gds || exit 1; done

check-nwell: gds
	@cells="$(LINK_CELLS)" && test -n "$$cells" && for cell in $$cells; do \
		echo "nwell: checking $$cell"; $(PYTHON) -m khufusesizer.nwell build/gds/$$cell.gds || exit 1; done

# No metal or via over any link body, and fill blocked over it
check-links: gds
	@cells="$(LINK_CELLS)" && test -n "$$cells" && for cell in $$cells; do \
		echo "link cover: checking $$cell"; $(PYTHON) -m khufusesizer.link_cover build/gds/$$cell.gds || exit 1; done

# Per-layer summaries of the drawn cells in tests/cases/layers, which tests/test_cells.py compares with each drawing
layers: gds
	@cells="$(DRAWN_CELLS)" && test -n "$$cells" && $(PYTHON) -m khufusesizer.layers \
		$$(for cell in $$cells; do echo build/gds/$$cell.gds; done) --source $(SIZES) --out tests/cases/layers

# DRC, LVS and extraction of every drawn cell
cells: netlists gds
	signoff run signoff/efuse_otp.toml --only drc,lvs,pex

# DRC and LVS of the read cells at each corner of the read bounds in tests/cases/read_bounds, each point in its own
# folder under build/read_bounds
BOUND_POINTS = $(notdir $(patsubst %/,%,$(dir $(wildcard tests/cases/read_bounds/*/efuse_otp_4x8.sizes.yaml))))
BOUND_CELLS = efuse_bitcell bl_column sa_dff efuse_column_4

bounds: $(SETUP)
	@test -n "$(BOUND_POINTS)" || { echo "bounds: tests/cases/read_bounds holds no sizes file" >&2; exit 1; }
	@for point in $(BOUND_POINTS); do \
		sizes=tests/cases/read_bounds/$$point/efuse_otp_4x8.sizes.yaml; out=build/read_bounds/$$point; \
		echo "bounds: drawing the read cells at $$point"; \
		$(PYTHON) -m khufusesizer netlists $$sizes --out $$out/netlists || exit 1; \
		for cell in $(BOUND_CELLS); do \
			( $(KLAYOUT) -rd cell=$$cell -rd sizes=$$sizes -rd gds=$$out/gds/$$cell.gds -r layout/draw.py ) || exit 1; done; \
		signoff run signoff/read_bounds.toml -D point=$$point --only drc,lvs || exit 1; \
	done

# Read path sizes of the specification into build/NAME/NAME.sizes.yaml, every other device from $(SIZES).
# CORES=N simulates N corners at once (the cores that make may use when not given).
size: $(SETUP)
	$(PYTHON) -m khufusesizer size $(SPEC) --base $(SIZES) $(if $(CORES),--cores $(CORES))

# Whole sign-off run
signoff: netlists gds
	signoff run signoff/efuse_otp.toml

study: gds
	signoff extract signoff/efuse_otp.toml efuse_bitcell
	$(PYTHON) studies/bitcell_extraction/run.py

# Sense bench with 500 samples a corner on the extracted column, outside CI; writes doc/sense_monte_carlo.md and its
# histogram. CORES=N runs N samples at a time (the study's default is 2).
mc: netlists gds
	$(PYTHON) studies/long_monte_carlo/run.py --spec $(SPEC) $(if $(CORES),--cores $(CORES))

# One pytest worker for each core that make may run on, so a run restricted with taskset to two cores has two. The
# loadgroup mode keeps each module marked with xdist_group on one worker.
TEST_WORKERS = $$($(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

test: $(SETUP)
	$(PYTHON) -m pytest -n $(TEST_WORKERS) --dist loadgroup

clean:
	rm -rf build

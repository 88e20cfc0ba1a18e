# khufusesizer

SPEC ?= spec/efuse_otp_4x8.yaml
NAME := $(basename $(notdir $(SPEC)))
SIZES := sizing/$(NAME).sizes.yaml
PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit)
endif
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK ?= ihp-sg13g2

SETUP := build/.setup
SOURCES := $(wildcard khufusesizer/*.py khufusesizer/cells/*.py)

# Registered cells, read after setup because the registry imports the project
CELL_NAMES = $$($(PYTHON) -m khufusesizer cells)
LINK_CELLS = $$($(PYTHON) -m khufusesizer cells --links)

.PHONY: all setup spec netlists gds check-nwell cells signoff study test clean

all: spec netlists gds check-nwell cells study

# Python packages
$(SETUP): requirements.txt
	@echo "setup: installing the Python packages the project imports"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

setup: $(SETUP)

spec: $(SETUP)
	$(PYTHON) -m khufusesizer spec $(SPEC)

# Netlists into build/netlists; the committed copies in netlists/ must match them
netlists: $(SETUP)
	$(PYTHON) -m khufusesizer netlists $(SIZES) --out build/netlists

build/gds/%.gds: layout/draw.py $(SIZES) $(SOURCES) | $(SETUP)
	klayout -zz -rd cell=$* -rd sizes=$(SIZES) -rd gds=$@ -r layout/draw.py

gds: $(SETUP)
	@cells="$(CELL_NAMES)" && test -n "$$cells" && for cell in $$cells; do \
		$(MAKE) --no-print-directory SPEC=$(SPEC) build/gds/$$cell.gds || exit 1; done

check-nwell: gds
	@cells="$(LINK_CELLS)" && test -n "$$cells" && for cell in $$cells; do \
		echo "nwell: checking $$cell"; $(PYTHON) -m khufusesizer.nwell build/gds/$$cell.gds || exit 1; done

# DRC, LVS and extraction of every drawn cell
cells: netlists gds
	signoff run signoff/efuse_otp.toml --only drc,lvs,pex

# Whole sign-off run
signoff: netlists gds
	signoff run signoff/efuse_otp.toml

study: gds
	signoff extract signoff/efuse_otp.toml efuse_bitcell
	$(PYTHON) studies/bitcell_extraction/run.py

test: $(SETUP)
	$(PYTHON) -m pytest

clean:
	rm -rf build

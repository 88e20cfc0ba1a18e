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

CELLS := efuse_bitcell
GDS := $(CELLS:%=build/gds/%.gds)
SETUP := build/.setup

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

build/gds/efuse_bitcell.gds: layout/efuse_bitcell.py $(SIZES) khufusesizer/sizes.py
	klayout -zz -rd sizes=$(SIZES) -rd gds=$@ -r layout/efuse_bitcell.py

gds: $(GDS)

check-nwell: build/gds/efuse_bitcell.gds
	$(PYTHON) -m khufusesizer.nwell build/gds/efuse_bitcell.gds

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

# mekra-trap build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
CONFIG := signoff/mekra_trap.toml
BUILD := build
PYTHON ?= python3

.PHONY: all deps logic flow model plots layout layout-picture network powerup signoff test clean review review-dac-step review-trim-residue review-trim-1meg review-tx-continued review-tx-half review-stress-half review-stress-quarter review-recal

all: logic layout

# Python packages that the measurement scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

logic:
	$(MAKE) -C logic cosim BUILD=$(abspath $(BUILD))/logic

# The calibration logic through the stock OpenROAD flow: routed, timed at slow and fast (flow/run.sh)
flow:
	bash flow/run.sh

# Model bench at the typical corner: tables, drive sweep and the whole macro at the peak-PAE drive
model: all deps
	signoff sim $(CONFIG) model --corner tt

# Datasheet plots and table of rows from the last sign-off run; RUN names that run
plots:
	$(PYTHON) doc/plots.py --spec $(BUILD)/signoff/mekra_trap/spec --run "$(RUN)"

# Draw the core for DRC, LVS and extraction
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

# Draw the picture of the core for the documents
layout-picture: $(BUILD)/layout/core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/core_layout.png

# Output network AC deck at the three capacitor corners
network: | $(BUILD)/network
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BUILD)/network/
	cd $(BUILD)/network && ngspice -b $(abspath benches/network.sp) | tee network.log

$(BUILD)/network:
	mkdir -p $@

# Main job: power-up, calibration and transmit at the typical corner
powerup: all deps
	signoff sim $(CONFIG) powerup --corner tt

signoff: all deps
	signoff run $(CONFIG)
	signoff run signoff/mekra_trap_core.toml

test: all deps
	$(PYTHON) -m pytest -q tests
	SIGNOFF_DIR=$(BUILD)/logic/bench bash benches/logic.sh
	grep -qx 'failures = 0' $(BUILD)/logic/bench/sar_tb.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/logic/bench/sar_tb.log

# Design-review decks, one corner each (doc/design_review.rst)
REVIEW := $(BUILD)/review
review: review-dac-step review-trim-residue review-trim-1meg review-tx-continued review-tx-half review-stress-half

# extract the core for the review decks that run the transmit chain
$(REVIEW)/extracted/core.spice: $(BUILD)/layout/core.gds
	signoff extract $(CONFIG) core --to $(REVIEW)/extracted

review-dac-step: all
	python3 benches/review/run.py benches/review/dac_step.sp $(REVIEW)/dac_step_tt --corner tt
	SIGNOFF_DIR=$(REVIEW)/dac_step_tt python3 benches/review/dac_step.py
	python3 benches/review/run.py benches/review/dac_step.sp $(REVIEW)/dac_step_fast_hot --corner fast_hot
	SIGNOFF_DIR=$(REVIEW)/dac_step_fast_hot python3 benches/review/dac_step.py

review-trim-residue: all
	python3 benches/review/run.py benches/review/trim_residue.sp $(REVIEW)/trim_residue --corner tt
	SIGNOFF_DIR=$(REVIEW)/trim_residue python3 benches/review/residue.py

review-trim-1meg: all
	python3 benches/review/run.py benches/review/trim_1meg.sp $(REVIEW)/trim_1meg --corner tt
	SIGNOFF_DIR=$(REVIEW)/trim_1meg python3 benches/calibration.py

# about 80 minutes of one core
review-tx-continued: all $(REVIEW)/extracted/core.spice
	python3 benches/review/run.py benches/review/tx_continued.sp $(REVIEW)/tx_continued --corner tt \
		--extracted $(REVIEW)/extracted/core.spice
	SIGNOFF_DIR=$(REVIEW)/tx_continued python3 benches/review/continued.py

# the tx deck at half the step, about twice the bench's time
review-tx-half: all $(REVIEW)/extracted/core.spice
	python3 benches/review/run.py benches/review/tx_half.sp $(REVIEW)/tx_half --corner tt \
		--extracted $(REVIEW)/extracted/core.spice
	SIGNOFF_DIR=$(REVIEW)/tx_half python3 benches/transmit.py tx

# the stress deck at half the step, at the stress row's 2.2 V and 85 C
review-stress-half: all $(REVIEW)/extracted/core.spice
	python3 benches/review/run.py benches/review/stress_half.sp $(REVIEW)/stress_half --corner tt --vdd 2.2 --temp 85 \
		--extracted $(REVIEW)/extracted/core.spice
	SIGNOFF_DIR=$(REVIEW)/stress_half python3 benches/transmit.py stress

# calibrate, drop CAL_EN after CAL_DONE and raise it again, at slow_cold without mismatch (not in review)
review-recal: all $(REVIEW)/extracted/core.spice
	python3 benches/review/run.py benches/review/recal.sp $(REVIEW)/recal --corner slow_cold \
		--extracted $(REVIEW)/extracted/core.spice
	grep -E '^(code_first|code_second|same_code|searched_twice|comp_parked) = ' $(REVIEW)/recal/run.log

# the stress deck at a quarter of the step, over two hours of one core (not in review)
review-stress-quarter: all $(REVIEW)/extracted/core.spice
	python3 benches/review/run.py benches/review/stress_quarter.sp $(REVIEW)/stress_quarter --corner tt --vdd 2.2 --temp 85 \
		--extracted $(REVIEW)/extracted/core.spice
	SIGNOFF_DIR=$(REVIEW)/stress_quarter python3 benches/transmit.py stress

clean:
	rm -rf $(BUILD)

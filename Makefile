# mekra-trap build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIG := signoff/mekra_trap.toml
BUILD := build

.PHONY: all logic network powerup signoff test clean

all: logic

logic:
	$(MAKE) -C logic cosim BUILD=$(abspath $(BUILD))/logic

# Output network AC deck at the three capacitor corners
network: | $(BUILD)/network
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BUILD)/network/
	cd $(BUILD)/network && ngspice -b $(abspath benches/network.sp) | tee network.log

$(BUILD)/network:
	mkdir -p $@

# Main job: power-up, calibration and transmit at the typical corner
powerup: all
	signoff sim $(CONFIG) powerup --corner tt

signoff: all
	signoff run $(CONFIG)

test: all
	python3 -m pytest -q tests
	SIGNOFF_DIR=$(BUILD)/logic/bench bash benches/logic.sh
	grep -qx 'failures = 0' $(BUILD)/logic/bench/sar_tb.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/logic/bench/sar_tb.log

clean:
	rm -rf $(BUILD)

# Calibration logic

BUILD ?= ../build/logic
IVERILOG ?= iverilog
SOURCES := sar_cosim.sv sar.sv

.PHONY: all cosim clean

all: cosim

# Build the Icarus image that d_cosim loads
cosim: $(BUILD)/sar_cosim.vvp

$(BUILD)/sar_cosim.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sar_cosim -o $@ $(SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sar_cosim.vvp

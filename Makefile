# pipsar

IVERILOG = iverilog -g2012
BUILD = build

.PHONY: all engine netlists convert signoff python-packages test test-engine test-python

all: engine netlists

engine: $(BUILD)/engine/sar_engine.vvp

netlists:
	python3 circuits/gen_cdac.py

$(BUILD)/engine/sar_engine.vvp: rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $<

$(BUILD)/engine/tb_sar_engine.vvp: tests/engine/tb_sar_engine.sv rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s tb_sar_engine -o $@ $^

test-engine: $(BUILD)/engine/tb_sar_engine.vvp
	vvp -n $<

python-packages:
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q pytest numpy

test-python: python-packages
	python3 -m pytest -q tests

test: test-engine test-python

convert: all
	signoff sim signoff/pipsar.toml adc --corner tt

signoff: all
	signoff run signoff/pipsar.toml

# pipsar

IVERILOG = iverilog -g2012
BUILD = build

.PHONY: engine test test-engine test-python

engine: $(BUILD)/engine/sar_engine.vvp

$(BUILD)/engine/sar_engine.vvp: rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $<

$(BUILD)/engine/tb_sar_engine.vvp: tests/engine/tb_sar_engine.sv rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s tb_sar_engine -o $@ $^

test-engine: $(BUILD)/engine/tb_sar_engine.vvp
	vvp -n $<

test-python:
	python3 -m pytest -q tests

test: test-engine test-python

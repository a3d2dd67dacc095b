# pipsar

IVERILOG = iverilog -g2012
BUILD = build
STDCELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS = -l $(STDCELLS)/sg13g2_stdcell.v -l $(STDCELLS)/sg13g2_udp.v

# Icarus ignores specify blocks and says 'sorry' for each ifnone path of the
# kit's cell models, so those lines are dropped from its messages.
QUIET_SORRY = grep -v 'sorry: ifnone with an edge-sensitive path' $@.log || true

.PHONY: all engine netlists layout picture convert signoff rules python-packages test test-engine test-python \
	crossings crossings-blocks crossings-trim crossings-adc mismatch-30 mismatch-30-trimdac mismatch-30-trim

all: engine netlists layout model

engine: $(BUILD)/engine/sar_engine.vvp

netlists:
	python3 circuits/gen_cdac.py

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py circuits/core.sp circuits/bias.sp circuits/trimdac.sp circuits/comparator.sp
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r layout/core.py

# the committed picture of the layout
picture: $(BUILD)/layout/core.gds
	klayout -zz -rd gds=$< -rd png=doc/core_layout.png -r layout/picture.py

$(BUILD)/engine/sar_engine.vvp: rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s sar_engine -o $@ $< $(CELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	$(QUIET_SORRY)

$(BUILD)/engine/tb_sar_engine.vvp: tests/engine/tb_sar_engine.sv rtl/sar_engine.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s tb_sar_engine -o $@ $^ $(CELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	$(QUIET_SORRY)

test-engine: $(BUILD)/engine/tb_sar_engine.vvp
	vvp -n $<

python-packages:
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q pytest numpy

test-python: python-packages
	python3 -m pytest -q tests

test: test-engine test-python

# Real-number converter model in Verilator, with its SNDR top
MODEL_SOURCES = model/verilator.vlt model/cells.sv rtl/sar_engine.sv model/pipsar_model.sv model/sndr_top.sv

.PHONY: model

model: $(BUILD)/model/sndr_top

$(BUILD)/model/sndr_top: $(MODEL_SOURCES) model/build.py
	python3 model/build.py $(BUILD)/model

# Self-checking logic bench around the model, and the reset test in Icarus
.PHONY: logic

logic:
	python3 benches/logic.py

convert: all
	signoff sim signoff/pipsar.toml adc --corner tt

rules:
	@test -n "$$PYTHON_EXE" || { echo "rules: PYTHON_EXE is not set"; exit 1; }
	@test -f $(BUILD)/layout/core.gds || { echo "rules: $(BUILD)/layout/core.gds is missing"; exit 1; }
	@status=0; \
	"$$PYTHON_EXE" layout/rules/latchup.py $(BUILD)/layout/core.gds core || status=1; \
	"$$PYTHON_EXE" layout/rules/wide_space.py $(BUILD)/layout/core.gds core || status=1; \
	exit $$status

signoff: all
	signoff run signoff/pipsar.toml

# OpenROAD flow of the engine through routing, with its timing and power
.PHONY: flow

flow:
	python3 flow/flow.py

# Sweeps outside CI, each run on two cores
# Run them with make -k, so that a part whose rows fail does not stop the next.

CROSSINGS_CONFIG = benches/crossings/crossings.toml
CROSSINGS_ALL = $(shell python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(CROSSINGS_CONFIG)', 'rb'))['corner']))")
CROSSINGS_PASSIVES = ss_hot,ff_cold,ff_hot_low,ss_cold_high
CROSSING_ADC = ss_hot_1v14_3v6
JOBS = 2

crossings: crossings-blocks crossings-trim crossings-adc

crossings-blocks: all
	signoff sim $(CROSSINGS_CONFIG) comp trimdac bias bias_loop --corner $(CROSSINGS_ALL) --samples 0 -j $(JOBS) --out $(BUILD)/signoff/crossings-blocks

# The trim seeds come from the model bench's search on the transistor core.
# signoff sim takes no fewer than two samples, so it runs two seeds.
crossings-trim: all
	signoff sim $(CROSSINGS_CONFIG) model --corner $(CROSSINGS_PASSIVES) --samples 2 -j $(JOBS) --out $(BUILD)/signoff/crossings-trim

# The whole converter at ss, 125 C, 1.14 V and 3.6 V with the wcs passives
crossings-adc: all
	signoff sim $(CROSSINGS_CONFIG) adc --corner $(CROSSING_ADC) --out $(BUILD)/signoff/crossings-adc

mismatch-30: mismatch-30-trimdac mismatch-30-trim
	python3 benches/mismatch_summary.py $(BUILD)/signoff/mismatch-30-trimdac/spec/values.csv $(BUILD)/signoff/mismatch-30-trim/spec/values.csv

mismatch-30-trimdac: all
	signoff sim signoff/pipsar.toml trimdac --corner tt --samples 30 -j $(JOBS) --out $(BUILD)/signoff/mismatch-30-trimdac
	python3 benches/mismatch_summary.py --require trim_step_mismatch -- $(BUILD)/signoff/mismatch-30-trimdac/spec/values.csv

# The rows offset_before_trim and trim_residual read the model bench.
mismatch-30-trim: all
	signoff sim signoff/pipsar.toml model --corner tt --samples 30 -j $(JOBS) --out $(BUILD)/signoff/mismatch-30-trim
	python3 benches/mismatch_summary.py --require offset_before_trim trim_residual -- $(BUILD)/signoff/mismatch-30-trim/spec/values.csv

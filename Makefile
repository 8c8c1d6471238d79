# tidslope build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl layout merged pictures unit signoff signoff-tidslope test convert convert-typ sweeps crossings mismatch plots clean

# 0.3 LSB and one LSB inside full scale, from the typical gain of 1251 codes per volt
ZERO_STEP := 0.00024
RANGE_END := 0.8169
SWEEP := signoff sim signoff/tidslope.toml convert --corner typ --at fclk=2e6

# drawn leaves, from the kit's PCells
KLAYOUT ?= klayout
DRAWN := ota cmfb intcap inres zcd refdiv bias cmcancel
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)

all: ctrl layout merged

ctrl: $(BUILD)/tidslope_ctrl.vvp

$(BUILD)/tidslope_ctrl.vvp: rtl/tidslope_ctrl.sv rtl/tidslope_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

layout: $(GDS)

# Extracted netlists of the drawn leaves with each transistor's fingers merged into one
# device, as the schematics write them. The main configuration simulates these (its
# extracted keys), so the converter runs evaluate a third of the devices. Each leaf is
# extracted through its own configuration, which matches it against its schematic.
LEAF_CONFIG_ota := signoff/integrator.toml
LEAF_CONFIG_cmfb := signoff/integrator.toml
LEAF_CONFIG_intcap := signoff/integrator.toml
LEAF_CONFIG_inres := signoff/integrator.toml
LEAF_CONFIG_zcd := signoff/detector.toml
LEAF_CONFIG_bias := signoff/bias.toml
LEAF_CONFIG_refdiv := signoff/refdiv.toml
LEAF_CONFIG_cmcancel := signoff/cmcancel.toml
MERGED := $(DRAWN:%=$(BUILD)/merged/%.spice)

merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/gds/%.gds spice/%.sp layout/fingers.py
	mkdir -p $(BUILD)/merged
	signoff extract $(LEAF_CONFIG_$*) $*
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/$*.spice $@

$(BUILD)/gds/%.gds: layout/%.py layout/sg13.py
	mkdir -p $(BUILD)/gds
	TIDSLOPE_GDS=$(BUILD)/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $<

# layer pictures of the drawn blocks for the documents, committed
pictures: layout
	$(KLAYOUT) -zz -rd out=doc/layout_integrator.png -rd width=900 \
		-rd cells="$(BUILD)/gds/intcap.gds $(BUILD)/gds/ota.gds $(BUILD)/gds/cmfb.gds $(BUILD)/gds/inres.gds" -r layout/picture.py
	$(KLAYOUT) -zz -rd out=doc/layout_detector.png -rd width=900 -rd cells="$(BUILD)/gds/zcd.gds" -r layout/picture.py

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# The main configuration takes most of the time, so the drawn blocks' own configurations
# run beside it, on two cores each, and each run's report prints when it ends.
signoff: ctrl layout merged
	$(MAKE) -j 3 --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-tidslope:
	signoff run signoff/tidslope.toml

signoff-%:
	signoff run -j 2 signoff/$*.toml

test: unit signoff

convert-typ: ctrl layout merged
	signoff sim signoff/tidslope.toml convert --corner typ

# three conversions of the inputs in X (differential volts, in order) at one corner,
# for example: make convert X="0.1 -0.2 0.3" CORNER=slow
X ?= 0 -0.5 0.5
CORNER ?= typ

convert: ctrl layout merged
	mkdir -p $(BUILD)
	$(if $(filter 3,$(words $(X))),,$(error X takes three inputs in volts, not "$(X)"))
	signoff sim signoff/tidslope.toml convert --corner $(CORNER) --at fclk=2e6 \
		--at x1=$(word 1,$(X)) --at x2=$(word 2,$(X)) --at x3=$(word 3,$(X)) \
		--out $(BUILD)/convert_$(CORNER) | tee $(BUILD)/convert_$(CORNER).log

sweeps: ctrl layout merged
	mkdir -p $(BUILD)/sweeps
	$(SWEEP) --out $(BUILD)/sweeps/cm_low --at cm_offset=-0.1 | tee $(BUILD)/sweeps/cm_low.log
	$(SWEEP) --out $(BUILD)/sweeps/cm_high --at cm_offset=0.1 | tee $(BUILD)/sweeps/cm_high.log
	$(SWEEP) --out $(BUILD)/sweeps/zero --at x2=-$(ZERO_STEP) --at x3=$(ZERO_STEP) | tee $(BUILD)/sweeps/zero.log
	$(SWEEP) --out $(BUILD)/sweeps/ends --at x2=-$(RANGE_END) --at x3=$(RANGE_END) | tee $(BUILD)/sweeps/ends.log

# the block benches and one conversion where the ranges cross
CROSSING_BENCHES := detector startup loop cmloop divider leakage noise convert
CROSSING_CORNERS := fast_low,slow_bcs,fast_wcs,typ_high_cold

crossings: ctrl layout merged
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
		--out $(BUILD)/crossings | tee $(BUILD)/crossings.log

# ten mismatch samples of the ratio at slow and fast and of a conversion at typical
mismatch: ctrl layout merged
	signoff sim sweeps/mismatch.toml ratio --corner slow,fast --samples 10 -j 2 \
		--out $(BUILD)/mismatch_ratio | tee $(BUILD)/mismatch_ratio.log
	signoff sim sweeps/mismatch.toml convert --corner typ --samples 10 -j 2 \
		--out $(BUILD)/mismatch_convert | tee $(BUILD)/mismatch_convert.log

# datasheet plots: the model at every corner and the leakage bench at 0, 27 and 70 C
PLOT_PYTHON ?= /usr/bin/python3
LEAKAGE_RUNS := $(foreach corner,slow typ fast,$(BUILD)/plots/leakage_$(corner))

plots: ctrl layout merged
	mkdir -p $(BUILD)/plots
	signoff sim signoff/tidslope.toml model --corner typ,slow,fast -j 3 --out $(BUILD)/plots/model \
		> $(BUILD)/plots/model.log
	for corner in slow typ fast; do \
		signoff sim signoff/tidslope.toml leakage --corner $$corner --at temp=0,27,70 \
			--out $(BUILD)/plots/leakage_$$corner > $(BUILD)/plots/leakage_$$corner.log || exit 1; \
	done
	$(PLOT_PYTHON) doc/plots.py --model $(BUILD)/plots/model --leakage $(LEAKAGE_RUNS)

clean:
	rm -rf $(BUILD)

# tidslope build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl unit signoff test convert-typ sweeps clean

# 0.3 LSB and one LSB inside full scale, from the typical gain of 1251 codes per volt
ZERO_STEP := 0.00024
RANGE_END := 0.8169
SWEEP := signoff sim signoff/tidslope.toml convert --corner typ --at fclk=2e6

all: ctrl

ctrl: $(BUILD)/tidslope_ctrl.vvp

$(BUILD)/tidslope_ctrl.vvp: rtl/tidslope_ctrl.sv rtl/tidslope_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: ctrl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

convert-typ: ctrl
	signoff sim signoff/tidslope.toml convert --corner typ

sweeps: ctrl
	mkdir -p $(BUILD)/sweeps
	$(SWEEP) --out $(BUILD)/sweeps/cm_low --at cm_offset=-0.1 | tee $(BUILD)/sweeps/cm_low.log
	$(SWEEP) --out $(BUILD)/sweeps/cm_high --at cm_offset=0.1 | tee $(BUILD)/sweeps/cm_high.log
	$(SWEEP) --out $(BUILD)/sweeps/zero --at x2=-$(ZERO_STEP) --at x3=$(ZERO_STEP) | tee $(BUILD)/sweeps/zero.log
	$(SWEEP) --out $(BUILD)/sweeps/ends --at x2=-$(RANGE_END) --at x3=$(RANGE_END) | tee $(BUILD)/sweeps/ends.log

clean:
	rm -rf $(BUILD)

# tidslope build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl unit signoff test convert-typ sweeps clean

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

clean:
	rm -rf $(BUILD)

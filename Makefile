PYTHON ?= python3
CONFIG := signoff/adc.toml
CONVERT_LOG := build/signoff/adc.sim.convert/spec/convert/tt/command.log

.PHONY: convert test pytest signoff gmid rtl clean

# CONVERTER AT TYPICAL
convert:
	signoff sim $(CONFIG) convert --corner tt
	@sed -n '/^ *input V/,/^power_mw/p' $(CONVERT_LOG)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# GM/ID TABLE
gmid:
	$(PYTHON) -m cyclic.gmid

# RTL COMPILES
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer.vvp rtl/sequencer.sv

clean:
	rm -rf build

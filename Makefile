PYTHON ?= python3
CONFIG := signoff/adc.toml
RECORDS := tb/records.toml
CORNER ?= tt
CONVERT_LOG := build/signoff/adc.sim.convert/spec/convert/tt/command.log
TABLE := sed -n '/^ *input V/,/^power_mw/p'

.PHONY: convert test pytest signoff cost gmid rtl sweep ripple crossings plots clean
.PHONY: sha-modes power-down

# CONVERTER AT TYPICAL
convert: layout
	signoff sim $(CONFIG) convert --corner tt
	@$(TABLE) $(CONVERT_LOG)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole and side by side, so that the SHA's single-thread DRC overlaps the converter's
# benches. The SHA's report follows the converter's.
signoff: layout
	status=0; \
	signoff run signoff/sha.toml > build/sha.signoff.log 2>&1 & sha=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$sha || status=1; \
	cat build/sha.signoff.log; \
	exit $$status

# CPU TIME OF THE LAST SIGN-OFF
# Each bench's ngspice runs, from the accounting line that every deck prints at its end.
cost:
	$(PYTHON) -m cyclic.cost build/signoff/adc build/signoff/sha

# RECORDS OUTSIDE CI
# The sweep takes CORNER, and its table ends with every transient that stopped.
sweep: layout
	signoff sim $(RECORDS) sweep --corner $(CORNER) --out build/signoff/sweep.$(CORNER)
	@sed -n '/^ *input V/,$$p' build/signoff/sweep.$(CORNER)/spec/sweep/$(CORNER)/command.log

ripple: layout
	signoff sim $(RECORDS) steady --corner tt
	@$(TABLE) build/signoff/records.sim.steady/spec/steady/tt/command.log
	signoff sim $(RECORDS) ripple --corner tt
	@$(TABLE) build/signoff/records.sim.ripple/spec/ripple/tt/command.log

# SHA OFFSET IN BOTH MODES
# The SHA's held value at zero input with phic and with phic tied low, under the same 30 mismatch seeds at one
# corner, as mean, sigma and mean +- 3 sigma. JOBS bounds the cores that the 60 runs take.
MODES_RUN := build/signoff/sha_modes.$(CORNER)

sha-modes: layout
	signoff sim $(RECORDS) sha_phic sha_conventional --corner $(CORNER) $(if $(JOBS),-j $(JOBS)) --out $(MODES_RUN)
	@$(PYTHON) -m cyclic.modes $(MODES_RUN)/spec/values.csv

# CURRENTS WITH THE SUPPLIES DOWN
# The current into every pin with VDD and VDDD at 0 V and the other pins at full value, at one corner.
power-down:
	signoff sim $(RECORDS) power_down --corner $(CORNER) --samples 0 --out build/signoff/power_down.$(CORNER)
	@grep -E '^(into_|ibias_v)' build/signoff/power_down.$(CORNER)/spec/power_down/$(CORNER)/run.log

# DATASHEET PLOTS
# The plots need matplotlib, which CI does not install.
WAVES := build/signoff/records.sim.waves/spec/waves/tt/part0/waves.txt
MODEL_RUN := build/signoff/adc.sim.model/spec/model/tt

plots: layout
	signoff sim $(RECORDS) waves --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m cyclic.plots $(WAVES) $(MODEL_RUN) doc

# Each block's shortest bench at the points that the ranges allow and the corners leave out, and a whole
# conversion with VDD and VDDD at opposite limits. The comparator and stability benches have no VDDD.
BLOCK_BENCHES := clockgen levels sha mdac startup
VDD_BENCHES := comparator stability
SIM_CROSSING := signoff sim $(RECORDS) --samples 0

crossings: layout
	$(SIM_CROSSING) $(BLOCK_BENCHES) --corner ff_hot --at vdd=3.0 --at vddd=1.08 --out build/crossings/ff_hot_low_supply
	$(SIM_CROSSING) $(VDD_BENCHES) --corner ff_hot --at vdd=3.0 --out build/crossings/ff_hot_low_vdd
	$(SIM_CROSSING) $(BLOCK_BENCHES) --corner ss_cold --at vdd=3.6 --at vddd=1.32 --out build/crossings/ss_cold_high_supply
	$(SIM_CROSSING) $(VDD_BENCHES) --corner ss_cold --at vdd=3.6 --out build/crossings/ss_cold_high_vdd
	$(SIM_CROSSING) $(BLOCK_BENCHES) $(VDD_BENCHES) --corner ss_passives_bcs --out build/crossings/ss_passives_bcs
	$(SIM_CROSSING) $(BLOCK_BENCHES) $(VDD_BENCHES) --corner ff_passives_wcs --out build/crossings/ff_passives_wcs
	signoff sim $(RECORDS) convert --corner ss_cold --at vddd=1.32 --out build/crossings/ss_cold_vddd_high
	signoff sim $(RECORDS) convert --corner ss_cold --at vdd=3.6 --out build/crossings/ss_cold_vdd_high

# SHA LAYOUT
# The folder layout/ would make the target look up to date.
.PHONY: layout
layout:
	$(PYTHON) layout/sha.py build/gds/sha.gds

# GM/ID TABLE
gmid:
	$(PYTHON) -m cyclic.gmid

# RTL COMPILES
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/sequencer.vvp rtl/sequencer.sv

clean:
	rm -rf build

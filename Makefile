SHELL := /bin/bash
SIGNOFF_CONFIG := signoff/modulator.toml
VIN ?= 0.25
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
INTEGRATOR1_GDS := build/gds/integrator1.gds
DC_RUN = build/signoff/modulator.sim.dc/spec/dc/tt_vin_dc_$(VIN)

.PHONY: test pending pytest signoff layout layout-png datasheet-plots demo l3 crossings timestep-case cpu-probe wide-dc clean

test: pending pytest signoff

# the rows not met and the parts not built yet, each with its reason
pending:
	@echo "signoff/pending:"; cat signoff/pending; echo

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# both configurations at once, the first integrator's beside the modulator's long runs; the
# modulator's verdict is printed last
signoff: layout cosim
	@mkdir -p build
	signoff run signoff/integrator1.toml > build/signoff_integrator1.log 2>&1 & integrator=$$!; \
	signoff run $(SIGNOFF_CONFIG) | tee build/signoff_modulator.log; modulator=$${PIPESTATUS[0]}; \
	wait $$integrator; integrator_status=$$?; \
	echo; echo "signoff/integrator1.toml:"; cat build/signoff_integrator1.log; \
	echo; echo "signoff/modulator.toml:"; tail -n 1 build/signoff_modulator.log; \
	test $$modulator -eq 0 && test $$integrator_status -eq 0

# the drawn first integrator
layout: $(INTEGRATOR1_GDS)

$(INTEGRATOR1_GDS): layout/integrator1.py
	@mkdir -p $(dir $@)
	@rm -f $@
	INTEGRATOR1_GDS=$@ $(KLAYOUT) layout/integrator1.py
	@test -s $@

# picture of the first integrator for the README
layout-png: $(INTEGRATOR1_GDS)
	INTEGRATOR1_GDS=$< $(KLAYOUT) scripts/layout_png.py

# plots of the datasheet, from the run folders that make test leaves in build/signoff
datasheet-plots:
	python3 scripts/datasheet_plots.py --runs build/signoff --out doc

# the modulator at typical, one dc input, with its bitstream
demo: layout cosim
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt --at vin_dc=$(VIN) --samples 0
	python3 scripts/show_bitstream.py $(DC_RUN)

# start state: a dc run from power-up against one entered through a sleep with a large state
l3: layout cosim
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt --at vin_dc=$(VIN) --samples 0
	signoff sim $(SIGNOFF_CONFIG) dc_after_sleep --corner tt --at vin_dc=$(VIN) --samples 0
	python3 scripts/compare_counts.py $(DC_RUN) \
		build/signoff/modulator.sim.dc_after_sleep/spec/dc_after_sleep/tt_vin_dc_$(VIN)

# the dc run at ss and 0.25 of full scale, which once stopped at 2.18 us, through its first 3 us
timestep-case: layout cosim
	signoff sim $(SIGNOFF_CONFIG) timestep_case --corner ss --at vin_dc=0.25 --samples 0 | tee build/timestep_case.log
	grep -Eq '^timestep_case ss.*reached_us=3(\.0+)?([,[:space:]]|$$)' build/timestep_case.log

# CPU of the dc deck at typical, 20 us: wake and converted cycles; a benchmark, not a timed test
cpu-probe: layout cosim
	signoff sim $(SIGNOFF_CONFIG) cpu_probe --corner tt --at vin_dc=0.25 --samples 0 --out build/signoff/cpu_probe

# the integrators' output range at x = +-0.75, at ss and at ff with 1.08 V, outside CI: each
# output's extremes over the 256 converted cycles against its reset level and VSS
WIDE_DC_INPUTS = vin_dc=-0.75,0.75
wide-dc: layout cosim
	signoff sim $(SIGNOFF_CONFIG) dc --corner ss --at $(WIDE_DC_INPUTS) --samples 0 -j 2 --out build/wide_dc/ss
	signoff sim $(SIGNOFF_CONFIG) dc --corner ff --at $(WIDE_DC_INPUTS) --at vdd=1.08 --samples 0 -j 2 --out build/wide_dc/ff_1v08
	python3 scripts/wide_dc.py build/wide_dc/ss/spec/dc/*/ build/wide_dc/ff_1v08/spec/dc/*/ > build/wide_dc/extremes.txt
	cat build/wide_dc/extremes.txt

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI
CROSSING_BENCHES = settle stability comparator startup phases
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench > build/crossings/$$bench.log 2>&1; \
		echo "exit status $$?" >> build/crossings/$$bench.log; \
	done
	python3 scripts/crossings.py build/signoff doc/crossings.rst

clean:
	rm -rf build

include rtl/logic.mk
include rtl/decimator.mk
include flow/flow.mk

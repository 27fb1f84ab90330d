# botspark: make run (whole circuit at typical, pulse plot), make test (tests and sign-off)

PYTHON ?= python3
CONFIG := signoff/botspark.toml
CORE := signoff/core.toml
SIM := signoff sim $(CONFIG)

.PHONY: run test pytest signoff td-v1 dac-op driver-op vcca-impedance vce chain crossed scheme layout layout-png clean

# signoff sim exits non-zero when a row is missed; the plot is still wanted then
run: layout
	-$(SIM) pulse --corner tt --at ftrig_ghz=5.2
	$(PYTHON) -m botspark.plots pulse build/signoff/botspark.sim.pulse/spec/pulse/tt_ftrig_ghz_5.2 doc/pulse_tt.png "extracted driver, switch, short; make run (pulse bench, tt, 5.2 GHz)"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side, each into its own log that is printed when both
# are done, because the extracted core roughly doubled the simulation time. Each runs even
# when the other fails, and the verdict is theirs.
signoff: layout
	mkdir -p build
	signoff run $(CONFIG) > build/signoff-botspark.log 2>&1 & botspark=$$!; \
	signoff run $(CORE) > build/signoff-core.log 2>&1 & core=$$!; \
	status=0; wait $$botspark || status=1; wait $$core || status=1; \
	cat build/signoff-botspark.log build/signoff-core.log; exit $$status

# runs kept for the design review findings (results in doc/); they simulate the drawn blocks' GDS
td-v1: layout
	$(SIM) td_v1 --corner tt

dac-op: layout
	$(SIM) dac_op --corner tt

driver-op: layout
	$(SIM) driver_op --corner tt
	$(SIM) driver_op --corner ss_cold
	$(SIM) driver_op --corner ff_cold

vcca-impedance: layout
	$(SIM) vcca_impedance --corner tt

vce: layout
	$(SIM) pulse --corner tt --at ftrig_ghz=5.2

chain: layout
	$(SIM) trig_chain_tb --corner tt

# each block's shortest bench once at the crossed corners (doc/crossed_corners.md), outside CI
CROSSED := signoff sim benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_hot_rlow ff_cold_rhigh sf_cold_low fs_hot_high
CROSSED_BENCHES := dac_op vcca_impedance trig_chain_tb driver_op td
crossed: layout
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  $(CROSSED) $$bench --corner $$corner > build/crossed/$$bench.$$corner.txt 2>&1; \
	  cp build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/run.log build/crossed/$$bench.$$corner.log; \
	done; done

# the candidate drive scheme's block runs at tt (doc/drive_scheme.md, doc/td_dac.md, doc/trig_chain.md);
# drive_block saves every node, about 1 GB a corner
SCHEME := signoff sim benches/scheme/scheme.toml
scheme:
	$(SCHEME) driver_op --corner tt
	$(SCHEME) dac_op --corner tt
	$(SCHEME) trig_chain_tb --corner tt
	$(SCHEME) td --corner tt
	$(SCHEME) drive_block --corner tt

# drawn blocks; each script writes its GDS last, so a missing file means that it stopped early
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := supply_short cascode_switch onoff_driver
layout:
	for block in $(DRAWN); do \
	  rm -f build/layout/$$block.gds; \
	  $(MAGIC) layout/$$block.tcl < /dev/null && test -s build/layout/$$block.gds || exit 1; \
	done

layout-png: layout
	for block in $(DRAWN); do \
	  klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png || exit 1; \
	done

clean:
	rm -rf build spec

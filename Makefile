# botspark: make run (whole circuit at typical, pulse plot), make test (tests and sign-off)

PYTHON ?= python3
CONFIG := signoff/botspark.toml
SIM := signoff sim $(CONFIG)

.PHONY: run test pytest signoff td-v1 dac-op driver-op vcca-impedance vce chain clean

# signoff sim exits non-zero when a row is missed; the plot is still wanted then
run:
	-$(SIM) pulse --corner tt --at ftrig_ghz=5.2
	$(PYTHON) -m botspark.plots pulse build/signoff/botspark.sim.pulse/spec/pulse/tt_ftrig_ghz_5.2 doc/pulse_tt.png "schematic, make run (pulse bench, tt, 5.2 GHz)"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# runs kept for the design review findings (results in doc/)
td-v1:
	$(SIM) td_v1 --corner tt

dac-op:
	$(SIM) dac_op --corner tt

driver-op:
	$(SIM) driver_op --corner tt
	$(SIM) driver_op --corner ss_cold
	$(SIM) driver_op --corner ff_cold

vcca-impedance:
	$(SIM) vcca_impedance --corner tt

vce:
	$(SIM) pulse --corner tt --at ftrig_ghz=5.2

chain:
	$(SIM) trig_chain_tb --corner tt

clean:
	rm -rf build spec

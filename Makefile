# Dipvane: unit tests, typical benches and sign-off

PYTHON ?= python3
CONFIG := signoff/dipvane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ramp fallrate slowup bounce fastedge step dip sag idle wellhold testread testtap selftest bufstab ptatstart refdrift trimsweep trimhold
SIM_DIR := build/sim

.PHONY: test unit signoff sim deps layout crossings seqsim flow records acm cosim curves trimsamples

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

# Drawn core, GDS under build/gds
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# Sequencer for the selftest bench's d_cosim and the trim bench's tester, compiled for Icarus
# under build/cosim
COSIM_DIR := build/cosim
cosim:
	@command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -o $(COSIM_DIR)/selftest.vvp tb/selftest_cosim.sv rtl/selftest.sv
	iverilog -g2012 -o $(COSIM_DIR)/trim_tester.vvp tb/trim_tester.sv

# Sign-off of every configuration: the drawn cells, then every row at every corner.
# The pending list is printed whatever the verdict.
signoff:
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending: rows not met yet and parts not built yet"; cat signoff/pending; \
	exit $$status

test: layout cosim unit signoff

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS := ptatstart refdrift bufstab step testread lowhold
crossings:
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	signoff sim benches/crossings.toml $(CROSSINGS) --out build/crossings
	@cat build/crossings/spec/table.md

# Typical benches in one run over the cores, their table and the pending list. The exit status is
# signoff's, so a missed row fails even when it is on the pending list.
SIM_JOBS ?= $(shell nproc)
sim: deps layout cosim
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	rm -rf $(SIM_DIR)
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(SIM_JOBS) --out $(SIM_DIR) || status=1; \
	cat $(SIM_DIR)/spec/table.md; \
	echo "== signoff/pending: rows not met yet and parts not built yet"; cat signoff/pending; \
	exit $$status

# Trim search on 30 mismatch samples at ss_cold and ff_hot, outside CI, with each run's code and
# trimmed trip. The rows at the corners' temperatures run there too.
TRIM_SAMPLES_DIR := build/trimsamples
TRIM_JOBS ?= 2
trimsamples: cosim
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	@status=0; \
	signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --samples 30 -j $(TRIM_JOBS) \
	  --out $(TRIM_SAMPLES_DIR) || status=1; \
	for log in $(TRIM_SAMPLES_DIR)/spec/trim/*/command.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -E '^(code|fall_v|err_mv|errors) =|^error' $$log | tr '\n' ' ')"; \
	done; \
	cat $(TRIM_SAMPLES_DIR)/spec/table.md; \
	exit $$status

# Sequencer testbench in Icarus and Verilator
seqsim:
	bash tb/seqsim.sh

# Sequencer through the stock OpenROAD flow, under build/flow
flow:
	bash flow/run.sh

# Long records on the model, with each corner's parameters from the model bench
RECORDS_DIR := build/records
records:
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	rm -rf $(RECORDS_DIR)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(RECORDS_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) -m dipvane.records $(RECORDS_DIR) doc/records.md

# ACM figures of the reference pair at tt, 27 C and 1.8 V, on the sign-off's models and simulator
# settings (schematic, which has the drawn core's DC, and which keeps the device names that the
# deck reads)
ACM_DIR := build/acm
acm:
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	rm -rf $(ACM_DIR)
	signoff sim $(CURVES_CONFIG) acm --corner tt --schematic --samples 0 --out $(ACM_DIR)

# Datasheet curves from the extracted core, outside CI, three ngspice runs at a time
CURVES_DIR := build/curves
CURVES_CONFIG := benches/curves.toml
CURVES_SIM := signoff sim $(CURVES_CONFIG) -j 3
curves: deps
	@command -v signoff >/dev/null || { echo "error: signoff is not installed" >&2; exit 1; }
	@test -f build/gds/cmp_pair.gds || { echo "error: no drawn core in build/gds, run make layout first" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	rm -rf $(CURVES_DIR)
	$(CURVES_SIM) ramp --corner tt,ss_cold,ff_hot --at temp=0,20,35,50,70 --samples 0 --out $(CURVES_DIR)/ramp_temp
	$(CURVES_SIM) ramp --corner tt --samples 30 --out $(CURVES_DIR)/ramp_samples
	$(CURVES_SIM) fallrate --corner tt,ss_cold,ff_hot --at rate=100,300,1000,3000,10000 --out $(CURVES_DIR)/fallrate
	$(CURVES_SIM) supply --corner tt,ss_cold,ff_hot --at vdd=1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9,1.95 --out $(CURVES_DIR)/supply
	$(CURVES_SIM) dip testread --corner tt --out $(CURVES_DIR)/typical
	$(CURVES_SIM) bufstab --corner tt,ss_cold,ff_hot --out $(CURVES_DIR)/bufstab
	$(CURVES_SIM) ramp --corner tt,ss_cold,ff_hot --at code=-16,-8,0,8,15 --at temp=27 --samples 0 --out $(CURVES_DIR)/trim_codes
	$(CURVES_SIM) trimsweep --corner tt,ss_cold,ff_hot --at temp=27 --samples 0 --out $(CURVES_DIR)/trimsweep
	$(PYTHON) benches/curves/immunity.py $(CURVES_DIR)/immunity
	$(PYTHON) doc/curves.py $(CURVES_DIR)

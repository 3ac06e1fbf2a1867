# THEMBS: benches at one corner, the logic test and the whole CI
CORNER ?= tt
CONFIG := signoff/thembs.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test logic logic-reset logic-bench unit_cv settle osc power replica_match replica_timed replica model trim whole_circuit calibrated iref-open flow layout layout-plot core crossings signoff ci clean

all: test

test:
	python3 -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/thembs_cal_tb.vvp rtl/thembs_cal.sv tests/thembs_cal_tb.sv
	vvp -n build/logic/thembs_cal_tb.vvp

logic-reset:
	python3 scripts/logic_reset.py

logic-bench:
	python3 scripts/logic_bench.py

unit_cv settle osc power replica_match model:
	$(SIM) $@ --corner $(CORNER)

# The timed replica has a configuration of its own, which CI does not run.
REPLICA := replica/thembs_replica.toml

replica_timed:
	signoff sim $(REPLICA) $@ --corner $(CORNER)

replica:
	signoff run $(REPLICA)

trim:
	$(SIM) $@ --corner $(CORNER) --samples 0

# signoff prints a bench's lines when it ends, so these runs follow the logic's window
# counts in the bench's own log while it runs.
whole_circuit:
	rm -rf build/whole_circuit
	$(SIM) $@ --corner $(CORNER) --samples 0 --out build/whole_circuit & \
	tail --pid=$$! -n +1 -F build/whole_circuit/spec/$@/$(CORNER)/command.log 2>/dev/null; \
	wait $$!

# the product-length calibration at tt, slow and fast, three to four hours a corner
CALIBRATED := calibrated/thembs_calibrated.toml
CALIBRATED_LOGS := $(foreach corner,tt slow fast,build/signoff/thembs_calibrated/spec/calibrated/$(corner)/command.log)

calibrated:
	signoff run $(CALIBRATED) & \
	tail --pid=$$! -n +1 -F $(CALIBRATED_LOGS) 2>/dev/null; \
	wait $$!

# the whole circuit with nothing driving iref, outside the sign-off run
iref-open:
	THEMBS_IREF=open $(SIM) whole_circuit --corner tt --samples 0 --out build/signoff/iref_open

flow:
	python3 scripts/flow.py

layout:
	python3 scripts/layout_core.py

layout-plot: layout
	python3 scripts/layout_plot.py

# the drawn core alone: drc, lvs, pex and its reactance rows
core: layout
	signoff run signoff/thembs_core.toml

# block benches at the crossings of the specification's ranges, outside CI
crossings:
	python3 scripts/crossings.py run -j 3
	python3 scripts/crossings.py table

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build

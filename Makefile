# THEMBS: benches at one corner, the logic test and the whole CI
CORNER ?= tt
CONFIG := signoff/thembs.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test logic logic-reset logic-bench unit_cv settle osc power replica_match replica_timed model trim whole-circuit-product iref-open flow layout layout-plot core crossings signoff ci clean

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

unit_cv settle osc power replica_match replica_timed model:
	$(SIM) $@ --corner $(CORNER)

trim:
	$(SIM) $@ --corner $(CORNER) --samples 0

# The whole circuit's product run (G = 12, 0.05 ns cap, .ac figures) takes hours, so it takes
# a copy of the configuration whose command runs the product mode with a 480 minute time-out.
# signoff prints a bench's lines when it ends, so the logic's window counts are followed in the
# bench's own log while it runs.
build/whole_product.toml: $(CONFIG)
	mkdir -p build
	sed -e 's|^command = "python3 scripts/whole_circuit.py"$$|command = "python3 scripts/whole_circuit.py --product"|' \
	    -e '/^name = "whole_circuit"/,/^minutes/ s/^minutes = .*/minutes = 480/' $< > $@

whole-circuit-product: build/whole_product.toml
	rm -rf build/whole_product
	signoff sim build/whole_product.toml whole_circuit --corner $(CORNER) --samples 0 --out build/whole_product & \
	tail --pid=$$! -n +1 -F build/whole_product/spec/whole_circuit/$(CORNER)/command.log 2>/dev/null; \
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

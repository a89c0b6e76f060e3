# kuntap: benches, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
REFERENCE ?= 75e6
CYCLES ?= 60
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup layout extracted layout-png loop loop-reference loop-preset loop-full loop-timing power line curves model parameters logic test signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# kt_pdcp's layout from its script, then the PNG of the README
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/kt_pdcp.mag

build/layout/kt_pdcp.mag: layout/kt_pdcp.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kt_pdcp.tcl </dev/null
	test -s build/layout/kt_pdcp.mag -a -s build/layout/kt_pdcp.gds

# kt_pdcp's extraction, the netlist that signoff/pdcp.toml simulates
extracted: layout
	signoff extract signoff/pdcp.toml kt_pdcp

layout-png: layout
	klayout -zz -rd gds=build/layout/kt_pdcp.gds -rd png=doc/kt_pdcp_layout.png -r layout/render.py

# closed loop at one corner in the two-run form: settling on the model, a short transistor run
loop: setup
	$(PYTHON) -m kuntap.loop --corner $(CORNER)

# the two-run form at another reference, with the band and trim of the controller's sequence there:
# make loop-reference CORNER=ff_cold REFERENCE=62.5e6 (outside CI, 40 to 60 core-minutes)
loop-reference: setup
	$(PYTHON) -m kuntap.loop --corner $(CORNER) --reference $(REFERENCE)

# the whole transistor loop from vctrl at 0 V through the preset, band and trim from the controller's
# sequence on the model; a crossing corner names its set: PARAMETERS=build/run/model/ff_hot/parameters.json
loop-preset: setup
	$(PYTHON) -m kuntap.loop --corner $(CORNER) --reference $(REFERENCE) --preset-start \
	  --cycles $(CYCLES) $(if $(PARAMETERS),--parameters $(PARAMETERS))

# the whole transistor loop from a preset start and two period steps, about an hour a corner
loop-full: setup
	$(PYTHON) -m kuntap.loop --corner $(CORNER) --full

# ten reference cycles of the whole loop, timed
loop-timing: setup
	$(PYTHON) -m kuntap.loop --corner $(CORNER) --timing 10

# power by block in lock at one corner, each block of the macro on its own supply (outside CI)
power: setup
	$(PYTHON) -m kuntap.power --corner $(CORNER)

line: setup
	$(PYTHON) -m kuntap.line --corner $(CORNER)

# controller reset test and cocotb bench around the model, no corner
logic: setup
	$(PYTHON) -m kuntap.logic

# the controller through the stock OpenROAD flow on one core, into build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# block measurements at one corner, then the reference-cycle model's figures
model: setup
	$(PYTHON) -m kuntap.model_bench --corner $(CORNER)

# measure the model's parameter sets at the three corners, one after another, into kuntap/parameters
parameters: setup
	$(PYTHON) -m kuntap.model_bench --write-parameters

# tuning curves at the three corners for the plot, one corner at a time: each deck holds ten
# lines and about 4 GB
curves: curves-tt curves-ss_hot curves-ff_cold

curves-%: setup
	$(PYTHON) -m kuntap.line --corner $* --curves

# unit tests, then every sign-off configuration whole
test: setup layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# The small configurations run beside the macro's, whose tail leaves most cores idle. Every ngspice
# of both takes one of CORES - 1 simulator slots (kuntap/spice.py), and the small ones run one check
# at a time on the last core, so no more simulators and tools run at once than there are cores.
CORES ?= $(shell nproc)
SLOTS := $(CURDIR)/build/slots

signoff: layout
	mkdir -p build
	rm -rf $(SLOTS)
	@export KUNTAP_SLOTS=$(SLOTS) KUNTAP_SLOT_COUNT=$$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )); \
	status=0; others="$(filter-out signoff/kuntap.toml $(LIMITS),$(CONFIGS))"; pids=""; \
	bash .ci/simulators build/simulators.max $$$$ & sampler=$$!; \
	for config in $$others; do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config -j 1 > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.code; } & \
	  pids="$$pids $$!"; \
	done; \
	signoff run signoff/kuntap.toml -j $(CORES) | tee build/signoff-kuntap.log; \
	echo $${PIPESTATUS[0]} > build/signoff-kuntap.code; \
	wait $$pids; kill $$sampler; wait $$sampler 2>/dev/null; \
	for config in $$others; do cat build/signoff-$$(basename $$config .toml).log; done; \
	for config in signoff/kuntap.toml $$others; do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/signoff-$$name.code); [ "$$code" = 0 ] || status=1; \
	  tail -n 1 build/signoff-$$name.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Simulator time by run folder, from each bench's log:"; \
	grep -r --include=command.log -E '^[a-z_]+: [0-9]+ ngspice runs' build/signoff \
	  | sed -E 's|^build/signoff/||; s|/command.log:[a-z_]+:| |' | sort | sed 's/^/  /'; \
	echo "Most simulator processes at once: $$(cat build/simulators.max)"; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

plots: setup
	$(PYTHON) -m kuntap.plots

clean:
	rm -rf build

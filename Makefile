# vantank build, benches and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: setup all rtl layout layout-plots rtl-check test pytest smoke signoff loop loop-behavioural colpitts-sweep dco drift pj-rails bench crossings clean

all: rtl layout

# bank GDS into build/layout, the kit's PCells under gdstk
layout:
	$(PYTHON) layout/dco_banks.py

# bank pictures for the datasheet
layout-plots:
	$(PYTHON) layout/dco_banks.py --plots

# packages and tools, so that `make loop` and `make test` run on a fresh machine
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp yosys openroad klayout signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME holds no flow Makefile" >&2; exit 1; }
	@yosys -q -p "help read_slang" >/dev/null || { echo "yosys has no read_slang" >&2; exit 1; }

# logic compiles as the loop benches compile it
rtl: build/rtl/control.vvp
build/rtl/control.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s control_cosim -o $@ $(RTL)

# logic synthesises and compiles without warnings
rtl-check: $(RTL)
	yosys -q -p "read_slang $(RTL) --top control; synth -top control; check -assert"
	iverilog -g2012 -Wall -s control_cosim -o /dev/null $(RTL)
	iverilog -g2012 -Wall -s control_smoke -o /dev/null $(RTL) tb/control_smoke.sv

pytest:
	$(PYTHON) -m pytest -q tests

# logic from reset, no unknown output, gears and lock
smoke: $(RTL) tb/control_smoke.sv
	mkdir -p build/tb
	iverilog -g2012 -s control_smoke -o build/tb/control_smoke.vvp $(RTL) tb/control_smoke.sv
	vvp -n build/tb/control_smoke.vvp | tee build/tb/control_smoke.log
	grep -q "^control_smoke PASS" build/tb/control_smoke.log

# whole sign-off on every configuration. signoff starts its bench runs in the order of the locked
# rows, as many at once as its job count, and the loop bench's three runs come 26th to 28th. Only a
# count of 28 or more starts them at once; the niced benches (bench/measure.py) then leave the cores
# to them, and a smaller count would start the loop's chains last.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores > 28 ? cores : 28 )))
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup
	$(MAKE) pytest rtl-check smoke signoff

# one bench at one corner while designing: make bench BENCH=dco CORNER=slow
bench: all
	signoff sim signoff/vantank.toml $(BENCH) --corner $(CORNER)

# the loop in its two-run form at typical
loop: setup all
	signoff sim signoff/vantank.toml loop --corner tt

dco:
	signoff sim signoff/vantank.toml dco --corner $(CORNER)

# periodic jitter with the quiet run and the ripple on ground as well, three runs a corner
pj-rails:
	PJ_RAILS="vdd none vss" signoff sim signoff/vantank.toml pj --corner $(CORNER) --out build/signoff/pj_rails_$(CORNER)

# each block bench once at the crossed corners, rewrites doc/crossings.rst (a few CPU hours)
crossings: all
	$(PYTHON) bench/crossings.py --jobs 4

# control logic through the stock OpenROAD flow to a routed layout, and its figures
.PHONY: flow
flow:
	$(PYTHON) flow/run

# DCO drift over temperature at the lock codes of each corner, for the tracking range in the datasheet
drift:
	signoff sim signoff/vantank.toml drift --corner tt,slow,fast -j 1 --out build/drift

# C2/C1 sweep of the Colpitts core, rewrites doc/plots/colpitts_ratio.*
colpitts-sweep:
	signoff sim signoff/vantank.toml colpitts --corner tt

# behavioural loop around the same logic, a few CPU minutes
loop-behavioural: all
	mkdir -p build/loop_behavioural
	$(PYTHON) bench/loop_behavioural.py --run-dir build/loop_behavioural

clean:
	rm -rf build

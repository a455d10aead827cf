# vantank build, benches and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: all rtl test pytest signoff loop dco bench clean

all: rtl

# logic compiles as the loop benches compile it
rtl: build/rtl/control.vvp
build/rtl/control.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s control_cosim -o $@ $(RTL)

pytest:
	$(PYTHON) -m pytest -q tests

# whole sign-off on every configuration, then the open list
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# one bench at one corner while designing: make bench BENCH=dco CORNER=slow
bench: all
	signoff sim signoff/vantank.toml $(BENCH) --corner $(CORNER)

# the main job: the transistor loop at typical
loop: all
	signoff sim signoff/vantank.toml loop --corner tt

dco:
	signoff sim signoff/vantank.toml dco --corner $(CORNER)

clean:
	rm -rf build

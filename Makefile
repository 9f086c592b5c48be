# probias-sizer build

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/ohmic_amp.toml
NETLIST := build/netlist/ohmic_pair.spice

.PHONY: all netlist layout op probes test signoff lock clean

all: netlist layout

include xschem/xschem.mk
include layout/layout.mk

# operating points of the schematic, all corners
op: $(NETLIST)
	$(PYTHON) sim/op.py --netlist $(NETLIST) --report doc/ohmic_pair_op.md

# design probes: the plain follower at ff 85 C 1.8 V, and the rail loop step
probes: $(NETLIST)
	cd build && ngspice -b ../sim/probes/plain_fvf.spice | grep ' = '
	cd build && ngspice -b ../sim/probes/rail_step.spice | grep -E '_mv =|_ratio ='

test: $(NETLIST)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# copy the locked files; CI never calls this
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	cp ../shared/lock/signoff/pending signoff/pending
	chmod u+w signoff signoff/*

clean:
	rm -rf build

# ginkgo-pump

# Every target runs the project's own virtual environment, because a system
# Python may refuse installs; BOOTSTRAP is the Python that makes it
BOOTSTRAP ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

DESIGN ?= designs/pump2.toml
CORNER ?= tt
CORES ?= 2

.PHONY: pump2 venv size netlist layout benches check test signoff study fits solve accuracy wiring clean

REQUEST ?= tests/cases/requests/pump2.toml
SCHEDULER ?=

# netlists, benches and layout of the committed sizing, then signoff run; its last line is the verdict
pump2: benches layout
	signoff run signoff/pump2.toml

# the virtual environment with the pinned packages and the project installed
venv: $(INSTALLED)

# Make the environment only where it is missing, because another Python over it would mix two versions
$(INSTALLED): pyproject.toml
	test -x $(PYTHON) || $(BOOTSTRAP) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# least-area sizing of the request into the design file, checked in ngspice at tt, ss and ff
size: $(INSTALLED)
	$(PYTHON) -m ginkgo_pump size $(REQUEST) --design $(DESIGN) --jobs $(CORES) $(if $(SCHEDULER),--scheduler $(SCHEDULER))

netlist: $(INSTALLED)
	$(PYTHON) -m ginkgo_pump netlist $(DESIGN)

layout: netlist
	$(PYTHON) -m ginkgo_pump layout $(DESIGN)

# copy the freshly written benches over the committed ones
benches: netlist
	cp build/benches/*.sp benches/

# schematic-level run of the steady bench at one corner
check: netlist
	signoff sim signoff/pump2.toml steady --schematic --corner $(CORNER)

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# switch-law fits and photodiode figures by ngspice, into the package's table
fits: $(INSTALLED)
	$(PYTHON) -m ginkgo_pump fit --jobs $(CORES)

# the model's figures and loss budget at every corner
solve: $(INSTALLED)
	$(PYTHON) -m ginkgo_pump solve $(DESIGN)

# every accuracy case in ngspice and in the model: doc/accuracy.md, the model
# misses of signoff/pending and build/accuracy/accuracy.png
accuracy: $(INSTALLED)
	$(PYTHON) -m ginkgo_pump accuracy --jobs $(CORES)

signoff: layout
	signoff run signoff/pump2.toml

# each net's wiring, device load, supply and C·V²·f, from the extraction of the drawn
# block and a run of it of 20 us, about two minutes on one thread
wiring: layout
	signoff extract -j $(CORES) signoff/pump2.toml pump2
	$(PYTHON) -m ginkgo_pump wiring $(DESIGN)

# every variant of the start-up study through the benches, at schematic level;
# make -j4 study runs four at once
VARIANTS := $(basename $(notdir $(wildcard doc/startup_study/*.toml)))

study: $(addprefix study-,$(VARIANTS))

study-%: $(INSTALLED)
	PYTHON=$(PYTHON) bash doc/startup_study/run.sh $* $(CORES)

clean:
	rm -rf build

# ginkgo-pump

PYTHON ?= python3
DESIGN ?= designs/pump2.toml
CORNER ?= tt
CORES ?= 2

.PHONY: pump2 size netlist layout benches check test signoff study fits solve accuracy clean

REQUEST ?= tests/cases/requests/pump2.toml
SCHEDULER ?=

# size the pump, write its netlists and benches, draw it and check it at schematic level
pump2: size
	$(MAKE) benches layout check

# least-area sizing of the request into the design file, checked in ngspice at tt, ss and ff
size:
	$(PYTHON) -m ginkgo_pump size $(REQUEST) --design $(DESIGN) --jobs $(CORES) $(if $(SCHEDULER),--scheduler $(SCHEDULER))

netlist:
	$(PYTHON) -m ginkgo_pump netlist $(DESIGN)

layout: netlist
	$(PYTHON) -m ginkgo_pump layout $(DESIGN)

# copy the freshly written benches over the committed ones
benches: netlist
	cp build/benches/*.sp benches/

# schematic-level run of the steady bench at one corner
check: netlist
	signoff sim signoff/pump2.toml steady --schematic --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# switch-law fits and photodiode figures by ngspice, into the package's table
fits:
	$(PYTHON) -m ginkgo_pump fit --jobs $(CORES)

# the model's figures and loss budget at every corner
solve:
	$(PYTHON) -m ginkgo_pump solve $(DESIGN)

# every accuracy case in ngspice and in the model: doc/accuracy.md, the model
# misses of signoff/pending and build/accuracy/accuracy.png
accuracy:
	$(PYTHON) -m ginkgo_pump accuracy --jobs $(CORES)

signoff: layout
	signoff run signoff/pump2.toml

# every variant of the start-up study through the benches, at schematic level;
# make -j4 study runs four at once
VARIANTS := $(basename $(notdir $(wildcard doc/startup_study/*.toml)))

study: $(addprefix study-,$(VARIANTS))

study-%:
	bash doc/startup_study/run.sh $* $(CORES)

clean:
	rm -rf build

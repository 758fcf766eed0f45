# ----------------------------------------------------------------------------
# Makefile   design tables, tests and sign-off of the PA driver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= top
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all design test pytest signoff sim pending clean p1db-long crossings flow

all: design signoff

# combiner values from the design equations
design:
	$(PYTHON) design/combiner.py

# drawn core from the kit's PCells
.PHONY: layout
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py

# unit tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending, figures and parts not yet met:"; cat signoff/pending; \
	exit $$status

# one bench at one corner while designing
sim: layout
	signoff sim signoff/pa_driver.toml $(BENCH) --corner $(CORNER)

# runs outside CI, in build/extra
p1db-long: layout
	$(PYTHON) design/extra_runs.py p1db-long --corner ss_cold

crossings: layout
	$(PYTHON) design/extra_runs.py crossings --jobs $(JOBS)

# pa_ctrl through the stock OpenROAD flow, netlist in build/flow/pa_ctrl.v
flow:
	$(PYTHON) flow/run.py build/flow

# model bench and model sweeps at every corner, two runs side by side
.PHONY: model-curves
model-curves: layout
	$(PYTHON) model/curves.py --jobs 2

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile   design tables, tests and sign-off of the PA driver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= top
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all design test pytest signoff sim pending clean p1db-long crossings rugged-slow flow cosim model-curves plots

all: design signoff

# combiner values from the design equations
design:
	$(PYTHON) design/combiner.py

# drawn blocks from the kit's PCells
.PHONY: layout
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/supply_bypass.py

# unit tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# The off-core model holds the drawn core's RF leads, so a layout whose leads
# differ from design/combiner.py's list stops here.
signoff: layout cosim
	$(PYTHON) design/combiner.py --check-leads build/gds/pa_core.dc.json
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending, figures and parts not yet met:"; cat signoff/pending; \
	exit $$status

# pa_ctrl through the stock OpenROAD flow, routed netlist in build/flow/pa_ctrl.v
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

flow: build/flow/pa_ctrl.v

build/flow/pa_ctrl.v: rtl/pa_ctrl.sv $(wildcard flow/*)
	$(PYTHON) flow/run.py build/flow

# the routed netlist as an Icarus image for d_cosim
# The kit's flip-flop models clock through the delayed nets of their timing
# checks, which Icarus drives only with -gspecify. The "sorry" lines for the
# ifnone paths go to the log.
cosim: build/cosim/pa_ctrl.vvp

build/cosim/pa_ctrl.vvp: build/flow/pa_ctrl.v circuits/pa_ctrl_cosim.v
	mkdir -p $(@D)
	iverilog -g2012 -gspecify -s pa_ctrl_cosim -o $@ \
	  $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
	  circuits/pa_ctrl_cosim.v build/flow/pa_ctrl.v 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; rm -f $@; exit 1; }

# one bench at one corner while designing
sim: layout cosim
	signoff sim signoff/pa_driver.toml $(BENCH) --corner $(CORNER)

# runs outside CI, in build/extra
p1db-long: layout
	$(PYTHON) design/extra_runs.py p1db-long --corner ss_cold

crossings: layout
	$(PYTHON) design/extra_runs.py crossings --jobs $(JOBS)

# rugged bench at ss_cold and ss_hot, 1.6 V, into doc/records/rugged_slow.md
rugged-slow: layout
	$(PYTHON) design/extra_runs.py rugged-slow --jobs 2

# model bench and model sweeps at every corner, two runs side by side
model-curves: layout
	$(PYTHON) model/curves.py --jobs 2

# datasheet curves in doc/ from the runs under build/signoff, RUNS=FOLDER for
# the spec folder of another run
RUNS ?=
plots:
	$(PYTHON) doc/plots.py --corner $(CORNER) $(if $(RUNS),--runs $(RUNS))

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile   design tables, tests and sign-off of the PA driver
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= top
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all design test pytest signoff sim pending clean p1db-long crossings cosim plots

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

# pa_ctrl in d_cosim
# The stand-in netlist comes from Yosys. Once the flow has run, CTRL_NETLIST
# names its routed netlist, build/flow/pa_ctrl.v, in its place.
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_NETLIST := build/cosim/pa_ctrl_synth.v

cosim: build/cosim/pa_ctrl.vvp

build/cosim/pa_ctrl_synth.v: rtl/pa_ctrl.sv
	mkdir -p $(@D)
	yosys -q -l build/cosim/yosys.log -p "read_slang $<; synth -top pa_ctrl -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; write_verilog -noattr $@"

# The kit's cell models draw a "sorry" for each ifnone path; only the
# functions are simulated, so those lines go to the log.
build/cosim/pa_ctrl.vvp: $(CTRL_NETLIST) circuits/pa_ctrl_cosim.v
	mkdir -p $(@D)
	iverilog -g2012 -s pa_ctrl_cosim -o $@ \
	  $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
	  circuits/pa_ctrl_cosim.v $(CTRL_NETLIST) 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; rm -f $@; exit 1; }

# one bench at one corner while designing
sim: layout
	signoff sim signoff/pa_driver.toml $(BENCH) --corner $(CORNER)

# runs outside CI, in build/extra
p1db-long: layout
	$(PYTHON) design/extra_runs.py p1db-long --corner ss_cold

crossings: layout
	$(PYTHON) design/extra_runs.py crossings --jobs $(JOBS)

# datasheet curves in doc/ from the runs under build/signoff, RUNS=FOLDER for
# the spec folder of another run
RUNS ?=
plots:
	$(PYTHON) doc/plots.py --corner $(CORNER) $(if $(RUNS),--runs $(RUNS))

pending:
	@cat signoff/pending

clean:
	rm -rf build

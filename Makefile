PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
CORNER ?= tt_027C_1v80

# a fresh Debian's python3 refuses a system-wide pip install, so the packages of requirements.txt go into a
# virtual environment under build/, and every Python run of the project, the sign-off's benches included, uses it
VENV := build/venv
PYTHON := $(VENV)/bin/python3

CELLS := delay_cell enable_ls follower vc_dac prop phase_ls div_tspc div_count bbpd ref_buf por bandgap
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/pll_pkg.sv rtl/pll_reset_sync.sv rtl/pll_band_count.sv rtl/pll_fine_path.sv rtl/pll_control.sv rtl/pll_logic.sv
COSIM := build/cosim/pll_logic_cosim.so
MODEL_COSIM := build/cosim/pll_model_cosim.so

.PHONY: all venv netlist cosim design bench-files phase-start vc-top crossings phase_ls_mismatch por_mismatch start-check test typ corners loop-long behavioural model logic budget step layout datasheet clean

all: venv netlist cosim

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem wants a settings folder under HOME, and a memory undo buffer when several run together
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o build/netlist $<
	test -s $@

cosim: $(COSIM) $(MODEL_COSIM)

# the design benches under benches/ include the cells as plain subcircuits and a header for the corner
DESIGN_CORNERS := tt_027C_1v80 ss_100C_1v71 ff_n40C_1v89
design: $(addprefix build/netlist/,$(addsuffix .sub.spice,$(CELLS))) \
	$(addprefix build/header/,$(addsuffix .spice,$(DESIGN_CORNERS))) build/header/kit_cells.spice

# the kit's digital cells, for the design benches that load a block with them
build/header/kit_cells.spice:
	mkdir -p build/header
	echo '.include $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' > $@

build/netlist/%.sub.spice: build/netlist/%.spice
	sed 's/^\*\*\.subckt/.subckt/; s/^\*+/+/; s/^\*\*\.ends/.ends/' $< | grep -v '^\.end$$' > $@

build/header/%.spice: signoff/pll.limits.toml pll/headers.py | $(VENV)/installed
	mkdir -p build/header
	$(PYTHON) -m pll.headers $* > $@

# make bench-files: the includes of the plain decks under benches/ at CORNER, each in build/bench/DECK, from
# make design's header and the netlists; the start values come from a run of benches/dac_op.sp
bench-files: design
	$(PYTHON) -m pll.benchfiles $(CORNER)

# make crossings: every block's design bench once at each crossing of headers.CROSSINGS, its log in
# build/crossings/BENCH.CROSSING.log; the results are read from the logs into doc/design_notes.rst
CROSSINGS := ss_n40C_1v80 ff_100C_1v71 ss_100C_1v71_rclow ff_n40C_1v89_rchigh
CROSSING_BENCHES := bandgap_design por_design dac_design prop_design ring_design phase_ls_design pd_design div_design
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b).$(c).log))
crossings: $(CROSSING_LOGS)

build/crossings/%.log: design $(addprefix build/header/,$(addsuffix .spice,$(CROSSINGS)))
	mkdir -p build/crossings
	sed 's#build/header/tt_027C_1v80.spice#build/header/$(subst .,,$(suffix $*)).spice#' \
		benches/$(basename $*).sp > build/crossings/$*.sp
	ngspice -b build/crossings/$*.sp > $@.part 2>&1 && mv $@.part $@

# make phase_ls_mismatch: benches/phase_ls_mismatch.sp once for each of 32 seeds at the typical corner, each
# on a copy of the header with mismatch on; the summary reads the rising delay of every sample
PHASE_LS_SEEDS := $(shell seq 1 32)
PHASE_LS_LOGS := $(foreach n,$(PHASE_LS_SEEDS),build/mismatch/phase_ls.$(n).log)
phase_ls_mismatch: $(PHASE_LS_LOGS)
	grep -H '^sample_delay_ps' $(PHASE_LS_LOGS) | sed 's#^build/mismatch/phase_ls\.\([0-9]*\)\.log:sample_delay_ps = #\1 #' | \
		awk '{ seed[NR] = $$1; rise[NR] = $$2; sum += $$2 } END { mean = sum / NR; \
		for (k = 1; k <= NR; k++) { var += (rise[k] - mean) ^ 2; if ((rise[k] - mean) ^ 2 > worst ^ 2) { worst = rise[k] - mean; at = seed[k] } } \
		printf "samples %d, mean %.2f ps, sigma %.2f ps, worst %+.2f ps (seed %d)\n", NR, mean, sqrt(var / (NR - 1)), worst, at }'

build/mismatch/phase_ls.%.log: benches/phase_ls_mismatch.sp build/header/tt_027C_1v80.spice build/netlist/phase_ls.sub.spice
	mkdir -p build/mismatch
	sed 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/; s/seed=1 /seed=$* /' build/header/tt_027C_1v80.spice \
		> build/mismatch/tt_027C_1v80.$*.spice
	sed 's#build/header/tt_027C_1v80.spice#build/mismatch/tt_027C_1v80.$*.spice#' benches/phase_ls_mismatch.sp \
		> build/mismatch/phase_ls.$*.sp
	ngspice -b build/mismatch/phase_ls.$*.sp > $@.part 2>&1 && mv $@.part $@

# make por_mismatch: benches/por_mismatch.sp once for each of eight seeds at the typical corner, the reset and the
# bandgap both with mismatch on; the summary reads the release on the 10 us ramp and fails outside 1.555 to 1.685 V
POR_SEEDS := $(shell seq 1 8)
POR_LOGS := $(foreach n,$(POR_SEEDS),build/mismatch/por.$(n).log)
por_mismatch: $(POR_LOGS)
	grep -H '^sample_release_v' $(POR_LOGS) | sed 's#^build/mismatch/por\.\([0-9]*\)\.log:sample_release_v = #\1 #' | \
		awk '{ seed[NR] = $$1; v[NR] = $$2 } END { low = 9; high = -9; \
		for (k = 1; k <= NR; k++) { if (v[k] < low) { low = v[k]; at_low = seed[k] } if (v[k] > high) { high = v[k]; at_high = seed[k] } } \
		printf "samples %d, release %.4f V (seed %d) to %.4f V (seed %d)\n", NR, low, at_low, high, at_high; \
		exit (NR != $(words $(POR_SEEDS)) || low < 1.555 || high > 1.685) }'

build/mismatch/por.%.log: benches/por_mismatch.sp build/header/tt_027C_1v80.spice build/header/kit_cells.spice \
		build/netlist/por.sub.spice build/netlist/bandgap.sub.spice
	mkdir -p build/mismatch
	sed 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/; s/seed=1 /seed=$* /' build/header/tt_027C_1v80.spice \
		> build/mismatch/por_tt_027C_1v80.$*.spice
	sed 's#build/header/tt_027C_1v80.spice#build/mismatch/por_tt_027C_1v80.$*.spice#' benches/por_mismatch.sp \
		> build/mismatch/por.$*.sp
	ngspice -b build/mismatch/por.$*.sp > $@.part 2>&1 && mv $@.part $@

# vlnggen names its library after the first .v source, and the sources here are .sv.
# --x-initial-edge gives the edge that a reset already low at time zero needs.
define vlnggen
	rm -rf build/cosim/$(1) && mkdir -p build/cosim/$(1)
	cd build/cosim/$(1) && ngspice vlnggen -- -Wno-fatal --x-initial-edge --top-module $(1) \
		$(addprefix $(CURDIR)/,$(2)) > vlnggen.log 2>&1
	grep -v '^/\*' build/cosim/$(1)/_obj_dir/outputs.h | tr -d '\n' | grep -qx 'VL_DATA(8,dout_high,3,0)VL_DATA(,dout,31,0)' \
		|| { echo "vlnggen changed its output order, see build/cosim/$(1)/_obj_dir/outputs.h" >&2; exit 1; }
	mv build/cosim/$(1)/.so $@
endef

$(COSIM): $(RTL) rtl/cosim/pll_logic_cosim.sv
	$(call vlnggen,pll_logic_cosim,$(RTL) rtl/cosim/pll_logic_cosim.sv)

$(MODEL_COSIM): $(RTL) model/pll_divider.sv rtl/cosim/pll_model_cosim.sv
	$(call vlnggen,pll_model_cosim,$(RTL) model/pll_divider.sv rtl/cosim/pll_model_cosim.sv)

# the start bench's deck at one corner outside signoff, judged against the rows ring_start and start_stress; the
# planted start slip (fault_start_tied) is caught by it
start-check: design
	$(PYTHON) -m pll.start --check $(CORNER)

# make phase-start: the phase bench's start values (pll/phase_start.json) from its search's two ring side runs at
# each nominal corner, a design run outside signoff
phase-start: design
	$(PYTHON) -m pll.phases --write-start

# make vc-top: the loop bench's top run (band 31, fine 15, dither unit on, pll_core's loads) at every corner and
# at the crossings of supply and temperature in pll/vc_top.py; frequency and mean vc of each
vc-top: design
	$(PYTHON) -m pll.vc_top

test: all
	$(PYTHON) -m pytest -q tests

behavioural: venv cosim
	$(PYTHON) -m pll.loop behavioural

typ: all
	signoff sim signoff/pll.toml loop --corner tt_027C_1v80

# every corner runs even when one fails; the target fails if any did
corners: all
	status=0; for corner in tt_027C_1v80 ss_100C_1v71 ff_n40C_1v89; do \
		signoff sim signoff/pll.toml loop --corner $$corner || status=1; done; exit $$status

# the loop bench at the fast corner with the run across a carry of the fine code, which exceeds the sign-off's
# 30 minutes a run
loop-long: all
	PLL_LOOP_LONG=1 signoff sim signoff/pll.toml loop --corner ff_n40C_1v89

# the model at the corners, then the logic bench's parameter sets from its measurements; where the top band lies
# below 400 MHz (the slow corner) the sign-off's model bench stops after its first ring runs, and this one runs on
MODEL_CORNERS ?= tt_027C_1v80
MODEL_RUNS := build/signoff/pll.sim.model/spec/model

model: all
	for corner in $(MODEL_CORNERS); do \
		PLL_MODEL_WHOLE=1 signoff sim signoff/pll.toml model --corner $$corner || exit 1; \
		$(PYTHON) -m pll.logic_cases $(MODEL_RUNS)/$$corner/model_parameters.json || exit 1; done

logic: venv
	$(PYTHON) -m pll.logic_bench --folder build/logic/run

budget step layout datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build

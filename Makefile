# ============================================================================
# Makefile                 csdac netlists, benches and sign-off
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/csdac.toml
CONFIGS    := signoff/current_array.toml $(CONFIG) signoff/csdac_hot.toml
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER     ?= tt_1v80_27
CORNERS    := tt_1v80_27 ss_1v62_m40 ff_1v98_85
BENCHES    := static tone step crossing loop startup
CROSSINGS  := ff_1v62_85 ss_1v62_m40_rclow ff_1v98_85_rchigh
SHORT      := loop startup trim crossing
STEP_CROSSINGS := tt_1v62_m40 tt_1v62_85 tt_1v98_m40 tt_1v98_85 ss_1v62_85 \
                  ss_1v98_m40 ss_1v98_85 ff_1v62_m40 ff_1v62_85 ff_1v98_m40
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SAMPLES    ?= 10
JOBS       ?= $(shell nproc)
SIGNOFF_JOBS ?= $(JOBS)
export TMPDIR := /tmp
space      := $(subst ,, )
comma      := ,

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
STIMULI    := build/stimulus/tone_codes.inc build/stimulus/step_codes.inc build/stimulus/static_codes.inc
LOGIC_VVP  := build/rtl/csdac_logic.vvp
ARRAY_GDS  := build/layout/current_array.gds
ARRAY_LEF  := build/layout/current_array.lef
ARRAY_LEAVES := unit_source unit_cascode switch_pair switch_pair_lsb1 \
                switch_pair_lsb2 switch_pair_lsb4 switch_pair_lsb8

.PHONY: all netlists rtl stimulus sch test unit signoff pending corners mc \
        crossings trim transfer model logic sta flop_timing gds layout clean

all: netlists rtl stimulus gds

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(LOGIC_VVP)

$(LOGIC_VVP): rtl/csdac_logic_cosim.sv rtl/csdac_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s csdac_logic_cosim $^

# ----------------------------------------------------------------------------
# Bench code sequences
# ----------------------------------------------------------------------------
stimulus: $(STIMULI)

build/stimulus/%_codes.inc: benches/stimulus.py
	@mkdir -p build/stimulus
	$(PYTHON) $< $* $@

# ----------------------------------------------------------------------------
# Drawn current array
# ----------------------------------------------------------------------------
# The script writes no GDS when the worst AVSS drop at the kit's high-end
# sheet and via resistances exceeds its limit, so the build stops there.
gds: $(ARRAY_GDS)

$(ARRAY_GDS): layout/current_array.tcl spice/current_array.spice \
              $(addprefix build/xschem/,$(addsuffix .spice,$(ARRAY_LEAVES)))
	@mkdir -p build/layout
	@rm -f $@ $(ARRAY_LEF)
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/current_array.tcl < /dev/null > build/layout/current_array.log 2>&1
	@grep -E '^(avss resistances|avss_drop_mv|avss_drop_high_mv|avss drop|size_um) ' build/layout/current_array.log || true
	@test -s $@ -a -s $(ARRAY_LEF) || { grep -v '^ *Adjusting\|^ *Moving\|^Diagnostic' build/layout/current_array.log | tail -20; \
	  echo "no $@ or $(ARRAY_LEF)"; rm -f $@ $(ARRAY_LEF); exit 1; }

layout: all
	signoff run signoff/current_array.toml
	$(PYTHON_EXE) layout/render.py $(ARRAY_GDS) doc/current_array.png
	signoff sim $(CONFIG) tone --corner $(CORNER)
	signoff sim $(CONFIG) step --corner $(CORNER)

# ----------------------------------------------------------------------------
# Typical run of the whole macro
# ----------------------------------------------------------------------------
sch: all
	signoff sim $(CONFIG) static --corner tt_1v80_27
	signoff sim $(CONFIG) tone --corner tt_1v80_27

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Longer sweeps
# ----------------------------------------------------------------------------
# Every bench runs at every corner even after a failure; the logs stay in
# build/corners and build/crossings, and the target fails at the end.
corners: all
	@mkdir -p build/corners; failed=""; \
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner 2>&1 | tee build/corners/$$bench.$$corner.log; \
	    test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	test -z "$$failed" || { echo "make corners: failed:$$failed"; exit 1; }

# Shortest bench of each block at the crossings of the specification's
# ranges, and the step bench at every crossing of supply and temperature
# with each process, which CI does not run (CI runs the step bench at
# ss_1v62_85 through signoff/csdac_hot.toml).
crossings: all
	@mkdir -p build/crossings; failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(SHORT); do \
	    signoff sim corners/crossings.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.log; \
	    test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	signoff sim -j $(JOBS) --out build/crossings/step corners/crossings.toml step \
	  --corner $(subst $(space),$(comma),$(STEP_CROSSINGS)) 2>&1 | tee build/crossings/step.log; \
	test $${PIPESTATUS[0]} -eq 0 || failed="$$failed step"; \
	test -z "$$failed" || { echo "make crossings: failed:$$failed"; exit 1; }

mc: all
	signoff sim -j $(JOBS) --out build/mc $(CONFIG) static \
	  --corner $(subst $(space),$(comma),$(CORNERS)) --samples $(SAMPLES)

trim: all
	signoff sim $(CONFIG) trim --corner $(CORNER)

transfer: all
	signoff sim -j 1 --out build/transfer corners/transfer.toml transfer_full --corner tt_1v80_27 --samples 0

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model bench at tt_1v80_27, then from its parameter file the SFDR at
# every odd bin and the INL and DNL of mismatch draws. STATIC_RUNS holds
# static bench runs with mismatch (tt_1v80_27_sample_N) for the unit sigma.
STATIC_RUNS ?= build/signoff/csdac/spec/static
MODEL_PARAMS := build/model/spec/model/tt_1v80_27/model_params.txt

model: all
	signoff sim $(CONFIG) model --corner tt_1v80_27 --samples 0 --out build/model
	$(PYTHON) benches/model.py bins $(MODEL_PARAMS) build/model
	$(PYTHON) benches/model.py mismatch $(MODEL_PARAMS) $(STATIC_RUNS) build/model

# ----------------------------------------------------------------------------
# Logic bench, flow and cell flip-flop timing
# ----------------------------------------------------------------------------
logic: rtl
	signoff sim $(CONFIG) logic --out build/logic

sta:
	signoff sim $(CONFIG) flow --out build/sta

# Setup and hold of the cell flip-flop for the flow's output constraints.
flop_timing: netlists
	for corner in ss_1v62_m40 ff_1v98_85; do \
	  signoff sim corners/flop_timing.toml flop_timing --corner $$corner --out build/flop_timing || exit 1; \
	done

clean:
	rm -rf build

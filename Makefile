SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/cvc.toml
CORES ?= $(shell nproc)

.PHONY: all rtl flow sim test signoff check records cp1-sweep clamp-kick powerup overrange offset switch buffer-step crossings \
  mismatch stress reference-swap linearity model-linearity datasheet-runs plots sensor-route tolerance power-on slow-lead schematic-core \
  loop-check reference-scale range clean

all: rtl

# LOGIC
rtl: build/rtl/cvc_sequencer.vvp

build/rtl/cvc_sequencer.vvp: rtl/cvc_sequencer.sv benches/cvc_sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/cvc_sequencer_cosim.sv rtl/cvc_sequencer.sv

# The sequencer through the kit's OpenROAD flow, with its slack and violations.
flow:
	flow/seq_flow.sh

# MAIN JOB
# One reading of the default sensor (10 pF behind 300 pF of lead) at the typical corner.
sim: rtl layout netlists
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0 --at cx=10p --at cp1=300p --at cp2=150p --at slow=0 \
	  -j 1 --out build/sim | tee build/sim.log
	@grep -E "cx_cal_pf|flagged|err_pf" build/sim.log

# LAYOUT
.PHONY: layout netlists
layout: build/gds/cvc_core.gds

build/gds/cvc_core.gds: layout/cvc_core.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=$@

# The core's extraction with each device's parallel fingers merged into one, which the channel's benches simulate.
netlists: build/merged/cvc_core.spice

build/merged/cvc_core.spice: build/gds/cvc_core.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/cvc_core.toml cvc_core
	$(PYTHON) layout/merge_fingers.py build/extracted/cvc_core.spice $@

# CHECKS
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: rtl layout netlists
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== $$config"; $(SIGNOFF) run $$config -j $(CORES); done

check: test signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

# RECORDED RUNS
# Each writes doc/records/NAME.txt, which is committed; failures are recorded as they come.
records: cp1-sweep clamp-kick powerup overrange offset switch buffer-step crossings mismatch stress reference-swap \
  linearity model-linearity sensor-route tolerance power-on slow-lead schematic-core loop-check reference-scale range

CROSSINGS := benches/crossings.toml
CROSS_CORNERS := ss_cold,ff_hot_low,ss_hot,ss_bcs_low,ss_bcs_high,ff_wcs_low,ff_wcs_high
CHANNEL_AT := --samples 0 --at cp1=300p --at cp2=150p --at slow=0

cp1-sweep: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0 --at cx=10p --at cp1=0,300p --at cp2=150p --at slow=0 \
	  -j 2 --out build/records/cp1 \
	  | tools/record "make cp1-sweep" > doc/records/cp1_sweep.txt

clamp-kick: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) clamp_kick --corner tt,slow,fast --at cx=30p,5p --at cp1=300p,0 -j 6 --out build/records/clamp_kick \
	  | tools/record "make clamp-kick" > doc/records/clamp_kick.txt

powerup: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt,slow,fast --samples 0 --at cx=10p --at cp1=300p --at cp2=150p --at slow=0 \
	  --at lead=-20u,20u -j 6 --out build/records/powerup \
	  | tools/record "make powerup" > doc/records/powerup.txt

overrange: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner fast --samples 0 --at cx=40p,60p --at cp1=300p --at cp2=150p --at slow=0 \
	  -j 2 --out build/records/overrange | tools/record "make overrange" > doc/records/overrange.txt

offset: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) openloop --corner tt,slow,fast --samples 4 --at vo=1.35,2.35 -j 6 --out build/records/offset \
	  | tools/record "make offset" > doc/records/offset.txt

switch: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) switch --corner tt,slow,fast -j 3 --out build/records/switch \
	  | tools/record "make switch" > doc/records/switch.txt

buffer-step: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) buffer_step --corner tt,slow,fast -j 3 --out build/records/buffer_step \
	  | tools/record "make buffer-step" > doc/records/buffer_step.txt

# The crossings of the specification's ranges, each block's shortest bench and one channel run. A bench that
# misses or stops at a corner is recorded as it came, and the channel runs still follow.
crossings: rtl layout netlists
	mkdir -p doc/records
	for bench in openloop loop buffer_loop switch buffer_step clamp_kick; do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSS_CORNERS) -j $(CORES) --out build/records/crossings/$$bench; \
	done | tools/record "make crossings" > doc/records/crossings.txt
	$(SIGNOFF) sim $(CROSSINGS) channel --corner $(CROSS_CORNERS) $(CHANNEL_AT) --at cx=10p -j $(CORES) \
	  --out build/records/crossings/channel | tools/record "make crossings" >> doc/records/crossings.txt

# Sixteen fixed-seed mismatch samples of the offset change, both loops and the largest reading.
mismatch: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CONFIG) openloop --corner tt --samples 16 --at vo=1.35 -j $(CORES) --out build/records/mismatch/openloop; \
	  $(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 16 --at cp1=0 --at cx=30p -j $(CORES) --out build/records/mismatch/loop; \
	  $(SIGNOFF) sim $(CONFIG) buffer_loop --corner tt --samples 16 --at level=0.2 --at cload=450p -j $(CORES) \
	    --out build/records/mismatch/buffer_loop; \
	  $(SIGNOFF) sim benches/mismatch.toml channel --corner tt $(CHANNEL_AT) --samples 16 --at cx=30p -j $(CORES) \
	    --out build/records/mismatch/channel; } | tools/record "make mismatch" > doc/records/mismatch.txt

# Every device's largest |V_GS|, |V_GD| and |V_DS|, from t = 0, over channel runs at the fast corner and at
# 3.6 V, -20 C with fast devices (ff_cold_high): with both supplies ramping together, and with VDD 20 us ahead of
# VDDD and behind it. Each run writes a stress raw file of about 1 GB.
STRESS_AT := $(CHANNEL_AT) --at cx=30p --at stress=1 --at lead=0,20u,-20u
stress: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CROSSINGS) channel --corner fast $(STRESS_AT) -j $(CORES) --out build/records/stress; \
	  $(SIGNOFF) sim $(CROSSINGS) channel --corner ff_cold_high $(STRESS_AT) -j $(CORES) \
	    --out build/records/stress_cold; } | tools/record "make stress" > doc/records/gate_stress.txt
	set -e; for corner in fast ff_cold_high; do for lead in 0.0 20u -20u; do \
	  case $$corner in fast) name=; out=build/records/stress;; *) name=_$$corner; out=build/records/stress_cold;; esac; \
	  case $$lead in 20u) name=$${name}_vddd_late;; -20u) name=$${name}_vdd_late;; esac; \
	  run=$$(echo $$out/spec/channel/$${corner}_*_lead_$${lead}_*); \
	  echo "== $$corner, lead=$$lead: doc/records/gate_stress_devices$$name.txt"; \
	  $(PYTHON) -m cvc.stress $$run; cp $$run/stress.txt doc/records/gate_stress_devices$$name.txt; \
	done; done >> doc/records/gate_stress.txt

# The channel with the C_ref1 and C_ref2 arrays exchanged: the sensor's level must move by less than 2 fF.
reference-swap: rtl layout netlists
	mkdir -p doc/records build/swap
	sed 's/^Xrefs r1 r2 vss cvc_refs/Xrefs r2 r1 vss cvc_refs/' spice/cvc_channel_open.spice > build/swap/cvc_channel_open.spice
	sed -e 's#\.\./spice/cvc_channel_open.spice#$(CURDIR)/build/swap/cvc_channel_open.spice#' \
	  -e 's#\.\./spice/#$(CURDIR)/spice/#' benches/channel.sp > build/swap/channel.sp
	{ $(SIGNOFF) sim $(CONFIG) channel --corner tt $(CHANNEL_AT) --at cx=10p -j 1 --out build/records/swap/normal; \
	  $(SIGNOFF) sim benches/swap.toml swap --corner tt $(CHANNEL_AT) --at cx=10p -j 1 --out build/records/swap/swapped; } \
	  | tools/record "make reference-swap" > doc/records/reference_swap.txt
	$(PYTHON) -m cvc.runs swap build/records/swap/normal/spec/channel/tt_* build/records/swap/swapped/spec/swap/tt_* \
	  >> doc/records/reference_swap.txt

# The loop bench at every corner and row point, and at the worst of them (fast, C_p1 0, C_x 30 pF) the overshoot of a
# 1 mV step in the closed loop against the overshoot that the probe's loop gain predicts.
loop-check: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CONFIG) loop --corner tt,slow,fast -j $(CORES) --out build/records/loop_check/rows; \
	  $(SIGNOFF) sim $(CONFIG) loop --corner fast --at cp1=0 --at cx=30p --at check=1 -j 1 --out build/records/loop_check/step; } \
	  | tools/record "make loop-check" > doc/records/loop_check.txt
	echo "# python3 -m cvc.runs loop-check on the step run:" >> doc/records/loop_check.txt
	$(PYTHON) -m cvc.runs loop-check build/records/loop_check/step/spec/loop/fast_* >> doc/records/loop_check.txt

# Readings at 5, 10, 20 and 30 pF at the fast corner, and their largest deviation from a straight line.
linearity: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner fast $(CHANNEL_AT) --at cx=5p,10p,20p,30p -j 4 --out build/records/linearity \
	  | tools/record "make linearity" > doc/records/linearity.txt
	$(PYTHON) -m cvc.runs linearity build/records/linearity/spec/channel/fast_* >> doc/records/linearity.txt

# The model's deviation from a straight line against the transistor channel's, both at 5, 10, 20 and 30 pF at tt.
model-linearity: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt $(CHANNEL_AT) --at cx=5p,10p,20p,30p -j 4 --out build/records/model_linearity \
	  | tools/record "make model-linearity" > doc/records/model_linearity.txt
	$(PYTHON) -m cvc.runs linearity build/records/model_linearity/spec/channel/tt_* >> doc/records/model_linearity.txt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at cp1=300p --at cp2=150p --at slow=0 -j 1 \
	  --out build/records/model_linearity_model >> doc/records/model_linearity.txt

# The runs that the datasheet's curves are drawn from: readings at slow (tt and fast come from model-linearity and
# linearity, the loop gain from loop-check), and the model at the three corners.
datasheet-runs: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CONFIG) channel --corner slow $(CHANNEL_AT) --at cx=5p,10p,20p,30p -j 4 --out build/records/datasheet; \
	  $(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --at cp1=300p --at cp2=150p --at slow=0 -j 3 \
	    --out build/records/datasheet_model; } | tools/record "make datasheet-runs" > doc/records/datasheet_runs.txt

# Datasheet curves, from the runs of linearity, model-linearity, loop-check and datasheet-runs.
plots:
	build/venv/bin/python doc/plots/datasheet.py

# 50 fF more to ground on the sensor route alone reads as 50 fF more sensor.
sensor-route: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt $(CHANNEL_AT) --at cx=10p --at sen_extra=0,50f -j 2 --out build/records/sensor_route \
	  | tools/record "make sensor-route" > doc/records/sensor_route.txt

# The channel with the MIM's area capacitance at either end of its range, read with the references as simulated and
# with their nominal 5 and 30 pF, as a host that was given only the nominal values would read it.
reference-scale: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CROSSINGS) channel --corner tt_cap_wcs,tt_cap_bcs $(CHANNEL_AT) --at cx=10p,30p -j 4 \
	  --out build/records/reference_scale | tools/record "make reference-scale" > doc/records/reference_scale.txt
	echo "# python3 -m cvc.runs nominal on each run:" >> doc/records/reference_scale.txt
	$(PYTHON) -m cvc.runs nominal build/records/reference_scale/spec/channel/tt_cap_* >> doc/records/reference_scale.txt

# The same reading at ten times tighter tolerance.
tolerance: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt $(CHANNEL_AT) --at cx=10p -D reltol=1e-5 -j 1 --out build/records/tolerance \
	  | tools/record "make tolerance" > doc/records/tolerance.txt

# Every switch, and the nodes that float while they are open, with VDD up and VDDD held at zero, from an
# operating point without the leakage stand-in.
power-on: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CROSSINGS) power_on --corner tt,slow,fast,fs,sf -j 5 --out build/records/power_on \
	  | tools/record "make power-on" > doc/records/power_on.txt

# The rows that the drawn core enters, rerun with the core's schematic for the README's side-by-side table.
schematic-core: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CONFIG) openloop --schematic --corner tt,slow,fast -j $(CORES) --out build/records/schematic/openloop; \
	  $(SIGNOFF) sim $(CONFIG) loop --schematic --corner tt,slow,fast -j $(CORES) --out build/records/schematic/loop; \
	  $(SIGNOFF) sim $(CONFIG) channel --schematic --corner tt,slow,fast $(CHANNEL_AT) --at cx=10p,30p --at core_drawn=0 \
	    -j $(CORES) --out build/records/schematic/channel; } | tools/record "make schematic-core" > doc/records/schematic_core.txt

# Slow mode at the standard lead, from power-up.
slow-lead: rtl layout netlists
	mkdir -p doc/records
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0 --at cp1=300p --at cp2=150p --at slow=1 --at cx=10p -j 1 \
	  --out build/records/slow_lead | tools/record "make slow-lead" > doc/records/slow_lead.txt

# The reading over the whole input range at tt in fast mode: C_x from 2 to 32 pF in steps of 2.5 pF on two leads
# inside the datasheet's range, and 17.5 pF behind C_p1 150 pF and C_p2 300 pF, the point that stopped a run before
# the channel deck's step limit (doc/failures.rst). Every run must reach its end; the last lines give the worst error.
RANGE_CX := 2p,4.5p,7p,9.5p,12p,14.5p,17p,19.5p,22p,24.5p,27p,29.5p,32p
RANGE_AT := --corner tt --samples 0 --at slow=0

range: rtl layout netlists
	mkdir -p doc/records
	{ $(SIGNOFF) sim $(CONFIG) channel $(RANGE_AT) --at cx=$(RANGE_CX) --at cp1=300p --at cp2=150p -j $(CORES) \
	    --out build/records/range/lead_300p_150p; \
	  $(SIGNOFF) sim $(CONFIG) channel $(RANGE_AT) --at cx=$(RANGE_CX) --at cp1=150p --at cp2=75p -j $(CORES) \
	    --out build/records/range/lead_150p_75p; \
	  $(SIGNOFF) sim $(CONFIG) channel $(RANGE_AT) --at cx=17.5p --at cp1=150p --at cp2=300p -j 1 \
	    --out build/records/range/lead_150p_300p; } | tools/record "make range" > doc/records/range.txt
	echo "# python3 -m cvc.runs range on every run:" >> doc/records/range.txt
	$(PYTHON) -m cvc.runs range build/records/range/lead_*/spec/channel/tt_* >> doc/records/range.txt

clean:
	rm -rf build

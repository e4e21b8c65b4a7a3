# RUBATO channel: build, benches and sign-off

CONFIG   := signoff/rubato.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
IVERILOG ?= iverilog

RTL_BUILD := build/rtl

.PHONY: all setup rtl layout ramp linearity agreement bench power crossings unit-tests signoff test clean

all: rtl layout

# packages and tools, checked once on a fresh machine
setup: build/setup.stamp

build/setup.stamp: .ci/install
	bash .ci/install
	mkdir -p build
	touch $@

# control block and the linearity bench logic, compiled for ngspice's d_cosim
rtl: $(RTL_BUILD)/rubato_ctrl.vvp $(RTL_BUILD)/linearity_logic.vvp $(RTL_BUILD)/comparator_logic.vvp

$(RTL_BUILD)/rubato_ctrl.vvp: rtl/rubato_ctrl.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s rubato_ctrl $^

$(RTL_BUILD)/linearity_logic.vvp: benches/linearity_logic.sv rtl/rubato_ctrl.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s rubato_linearity_logic $^

$(RTL_BUILD)/comparator_logic.vvp: benches/comparator_logic.sv rtl/rubato_ctrl.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ -s rubato_comparator_logic $^

# sigma array and ladder GDS from the kit's PCells, and their schematics for
# LVS without the estimated wire loads, which extraction replaces
layout:
	mkdir -p build/layout
	sed '/cparasitic/d' ip/sigma_array.sp > build/layout/rubato_array.sp
	sed '/cparasitic/d' ip/ladder.sp > build/layout/rubato_ladder.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py -rd output=build/layout

# one bench at one corner, for example: make bench BENCH=unit CORNER=slow_cold
bench: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

ramp: setup rtl layout
	signoff sim $(CONFIG) ramp --corner $(CORNER) --samples 0

linearity: setup rtl layout
	signoff sim $(CONFIG) linearity --corner $(CORNER) --samples 0

# model against transistors at tt; scripts/agreement.py compiles its own logic
agreement: setup rtl layout
	signoff sim $(CONFIG) agreement --corner tt --samples 0

# power of each block group on the ramp, outside CI
power: setup rtl layout
	python3 scripts/power_by_block.py $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; the results are recorded in doc/crossings.md
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_passives_fast ff_hot_passives_slow
CROSSING_BENCHES := array taps boot comparator comparator_noise drivers ramp
crossings: setup rtl layout
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/rubato_crossings.toml $$bench --corner $$corner --samples 0; \
	done; done

unit-tests: setup
	python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: setup rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit-tests signoff

clean:
	rm -rf build

# control block: the logic bench and reset test in Icarus, and the stock
# OpenROAD flow at 200 and 400 MHz with its figures and a picture
FLOW_GDS := build/flow/200mhz/results/ihp-sg13g2/rubato_ctrl/base/6_final.gds

.PHONY: logic flow flow-image

logic: setup
	bash benches/logic.sh

flow: setup
	bash flow/run.sh 200mhz 5.0
	bash flow/run.sh 400mhz 2.5
	python3 scripts/flow_figures.py build/flow/200mhz
	python3 scripts/flow_figures.py build/flow/400mhz 400mhz

flow-image: setup
	test -f $(FLOW_GDS) || bash flow/run.sh 200mhz 5.0
	klayout -zz -r flow/image.py -rd gds=$(FLOW_GDS) -rd png=doc/flow_rubato_ctrl.png

# channel model: the model bench at each corner, whose parameter files are
# committed as model/params/CORNER.txt (a missed SNDR row still leaves them)
MODEL_CORNERS := tt slow_cold fast_hot
.PHONY: model
model: setup rtl layout
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/signoff/model_$$corner; \
	  cp build/signoff/model_$$corner/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done

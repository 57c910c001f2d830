ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
comma := ,
space := $(subst ,, )
LOGIC := $(ROOT)/build/logic
LOGIC_SOURCES := $(ROOT)/rtl/trim_sar_cosim.sv $(ROOT)/rtl/trim_sar.sv
STARTUP_RUN := $(ROOT)/build/signoff/ldo.sim.startup/spec/startup/typical
CORNERS := typical,slow_cold,fast_hot
SEEDS := 16
CROSSINGS := slow_cold,slow_hot,fast_hot_low_supply,slow_devices_fast_passives,fast_devices_slow_passives
BLOCK_BENCHES := bias comparator mf2 trimdac pass keeper divider tgate ctrl
LIGHT_LOADS := 0,1u,2u,5u,10u,15u,20u,25u,30u,40u,50u,70u,100u
SPREAD_SEEDS := 200

.PHONY: all logic flow layout layout-png shift startup curves test signoff branches operating light-load crossings loop-mc spread supply-floor clean

all: logic

logic: $(LOGIC)/trim_sar_cosim.so

# vlnggen names its library after the first argument ending in .v, so with .sv
# sources it writes a bare .so beside _obj_dir. It also refuses to run beside a
# stale inputs.h, so the folder is emptied first.
$(LOGIC)/trim_sar_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(LOGIC)
	mkdir -p $(LOGIC)
	cd $(LOGIC) && ngspice vlnggen -- --top-module trim_sar_cosim $(LOGIC_SOURCES) \
		< /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(LOGIC)/.so || (cat $(LOGIC)/vlnggen.log; exit 1)
	mv $(LOGIC)/.so $@

# trim_sar through the stock OpenROAD flow into build/flow, with its slacks and violations
flow:
	cd $(ROOT) && python3 -m peakstep.flow build/flow

# each drawn leaf from its script in layout/ with the kit's device generators; every script prints its size
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LAYOUT := $(ROOT)/build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := core pass divider bias keeper monitor

layout: $(foreach leaf,$(LEAVES),$(LAYOUT)/$(leaf).gds)

$(LAYOUT)/%.gds: $(ROOT)/layout/%.tcl $(ROOT)/layout/draw.tcl
	mkdir -p $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT)/$*.log 2>&1 \
		|| (cat $(LAYOUT)/$*.log; exit 1)
	@grep '^$*: ' $(LAYOUT)/$*.log || (cat $(LAYOUT)/$*.log; echo "layout/$*.tcl stopped before writing $*"; exit 1)
	test -f $@

# the pictures of the leaves for the README and the datasheet (committed)
layout-png: layout
	for leaf in $(LEAVES); do \
		$${PYTHON_EXE:?PYTHON_EXE names the Python with KLayout} $(ROOT)/layout/png.py $(LAYOUT)/$$leaf.gds \
			$(ROOT)/doc/$${leaf}_layout.png || exit 1; \
	done

# every row's worst figure on the schematic and on the extracted core, outside sign-off
# signoff sim exits 1 when a row (the psrr stretch row among them) is missed, so the script checks that
# every row of these benches has its values in both runs.
SHIFT_BENCHES := startup loop step line psrr noise iq drift
SHIFT := signoff sim signoff/ldo.toml $(SHIFT_BENCHES)
shift: logic layout
	-cd $(ROOT) && $(SHIFT) --schematic --out build/shift_schematic > build/shift_schematic.log 2>&1
	-cd $(ROOT) && $(SHIFT) --out build/shift_extracted > build/shift_extracted.log 2>&1
	cd $(ROOT) && python3 -m peakstep.shift signoff/ldo.toml build/shift_schematic build/shift_extracted \
		doc/extraction_shift.md --command "$(SHIFT)" --benches $(subst $(space),$(comma),$(SHIFT_BENCHES))

# whole circuit at typical, with its logic, and its start-up plot
startup: logic
	cd $(ROOT) && signoff sim signoff/ldo.toml startup --corner typical --samples 0
	cd $(ROOT) && python3 -m peakstep.plot $(STARTUP_RUN) build/startup.png
	@echo "start-up plot: build/startup.png"

# the datasheet's curves on the extracted core: both step edges and a step from 5 mA to no load at fast_hot, the
# loop with no load, at 100 uA and 10 mA, and the supply rejection and noise at each corner, all with 100 pF
# where one load is shown.
# signoff sim exits 1 on the psrr stretch row, so the script checks that every run it plots is there.
curves: logic layout
	mkdir -p $(ROOT)/build
	-cd $(ROOT) && signoff sim signoff/ldo.toml step --corner fast_hot --at cload=20p,100p --samples 0 \
		--out build/curves/step > build/curves_step.log 2>&1
	-cd $(ROOT) && signoff sim signoff/ldo.toml step_zero --corner fast_hot --at cload=20p,100p --at iload=5m --samples 0 \
		--out build/curves/step_zero > build/curves_step_zero.log 2>&1
	-cd $(ROOT) && signoff sim signoff/ldo.toml loop --corner $(CORNERS) --at iload=0,100u,10m --at cload=100p --samples 0 \
		--out build/curves/loop > build/curves_loop.log 2>&1
	-cd $(ROOT) && signoff sim signoff/ldo.toml psrr noise --corner $(CORNERS) --at cload=100p --samples 0 \
		--out build/curves/ac > build/curves_ac.log 2>&1
	cd $(ROOT) && python3 -m peakstep.curves build/curves doc

# schematic only, since these probe devices inside the core
branches: logic
	cd $(ROOT) && signoff sim benches/schematic.toml branches --corner $(CORNERS) --schematic --samples 0

operating:
	cd $(ROOT) && signoff sim benches/schematic.toml operating --corner $(CORNERS) --schematic --samples 0

# loop margin down to no load, on a 2 uA grid around the keeper's threshold, and the lowest load that keeps 45 degrees
# signoff sim exits 1 when a point misses a row, so the script checks that every point ran.
light-load:
	mkdir -p $(ROOT)/build
	cd $(ROOT) && python3 -m peakstep.lightload grid signoff/ldo.toml --loads $(LIGHT_LOADS) > build/light_load_grid.txt
	-cd $(ROOT) && signoff sim signoff/ldo.toml loop --corner $(CORNERS) --at iload=$$(cat build/light_load_grid.txt) \
		--at cload=20p,100p --out build/light_load > build/light_load.log 2>&1
	cd $(ROOT) && python3 -m peakstep.lightload build/light_load/spec/values.csv --run build/light_load \
		--corners $(CORNERS) --cloads 20p,100p --loads $$(cat build/light_load_grid.txt)

# trim code on a steady supply below the range with the monitor bypassed, for the monitor's rising threshold:
# nominal devices at every corner, and seeds 1 to 7 (which hold the largest offsets) at typical and slow_cold
FLOOR := signoff sim signoff/ldo.toml supply_floor
supply-floor: logic layout
	mkdir -p $(ROOT)/build
	rm -rf $(ROOT)/build/supply_floor
	cd $(ROOT) && $(FLOOR) --corner typical,slow_cold --samples 7 --out build/supply_floor/seeds > build/supply_floor_seeds.log 2>&1
	cd $(ROOT) && $(FLOOR) --corner typical,slow_cold,fast_hot --samples 0 --out build/supply_floor/nominal > build/supply_floor_nominal.log 2>&1
	mkdir -p $(ROOT)/build/supply_floor/runs
	cp -r $(ROOT)/build/supply_floor/seeds/spec/supply_floor/* $(ROOT)/build/supply_floor/nominal/spec/supply_floor/* \
		$(ROOT)/build/supply_floor/runs/
	cd $(ROOT) && python3 -m peakstep.floor report build/supply_floor/runs doc/supply_floor.md \
		"$(FLOOR) --corner typical,slow_cold --samples 7; $(FLOOR) --corner typical,slow_cold,fast_hot --samples 0"

# each block's shortest bench at the crossings of the ranges, outside sign-off
# A block that misses a bound makes signoff sim exit 1, and the script then lists it.
crossings:
	mkdir -p $(ROOT)/build
	-cd $(ROOT) && signoff sim benches/schematic.toml $(BLOCK_BENCHES) loop --corner $(CROSSINGS) --samples 0 \
		--schematic --out build/crossings > build/crossings.log 2>&1
	cd $(ROOT) && python3 -m peakstep.crossings benches/schematic.toml build/crossings/spec/values.csv doc/crossings.md \
		--corners $(CROSSINGS)

# loop margin, quiescent current and mf2's idle current over fixed mismatch seeds, outside sign-off
LOOP_MC := signoff sim benches/schematic.toml loop branches --corner $(CORNERS) --samples $(SEEDS) --schematic
loop-mc: logic
	-cd $(ROOT) && $(LOOP_MC) --out build/loop_mc > build/loop_mc.log 2>&1
	cd $(ROOT) && python3 -m peakstep.mismatch benches/schematic.toml build/loop_mc/spec/values.csv doc/mismatch.md \
		--corners $(CORNERS) --samples $(SEEDS) --command "$(LOOP_MC)"

# the model's code and error spread over many seeds, from block runs on the extracted core, outside sign-off
# Two samples of the model bench at each corner give the spread its headers and netlists, and the
# spread's seeds 1 and 2 must repeat them. signoff sim exits 1 when a row is missed there, so the script checks its files.
spread: logic layout
	mkdir -p $(ROOT)/build
	-cd $(ROOT) && signoff sim signoff/ldo.toml model --corner $(CORNERS) --samples 2 --out build/spread_base \
		> build/spread_base.log 2>&1
	cd $(ROOT) && python3 -m peakstep.spread build/spread_base doc/spread.csv doc/spread.png --corners $(CORNERS) \
		--seeds $(SPREAD_SEEDS) --work build/spread

test: logic
	cd $(ROOT) && python3 -m pytest -q tests

signoff: logic layout
	cd $(ROOT) && for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(ROOT)/build

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC := $(ROOT)/build/logic
LOGIC_SOURCES := $(ROOT)/rtl/trim_sar_cosim.sv $(ROOT)/rtl/trim_sar.sv
STARTUP_RUN := $(ROOT)/build/signoff/ldo.sim.startup/spec/startup/typical
CORNERS := typical,slow_cold,fast_hot
SEEDS := 16
CROSSINGS := slow_cold,fast_hot_low_supply,slow_devices_fast_passives,fast_devices_slow_passives
BLOCK_BENCHES := bias comparator mf2 trimdac pass divider tgate ctrl
LIGHT_LOADS := 0,1u,2u,5u,10u,15u,20u,25u,30u,40u,50u,70u,100u

.PHONY: all logic startup test signoff branches operating light-load crossings loop-mc clean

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

# whole circuit at typical, with its logic, and its start-up plot
startup: logic
	cd $(ROOT) && signoff sim signoff/ldo.toml startup --corner typical --samples 0
	cd $(ROOT) && python3 -m peakstep.plot $(STARTUP_RUN) build/startup.png
	@echo "start-up plot: build/startup.png"

# schematic only, since these probe devices inside the core
branches: logic
	cd $(ROOT) && signoff sim benches/schematic.toml branches --corner $(CORNERS) --schematic --samples 0

operating:
	cd $(ROOT) && signoff sim benches/schematic.toml operating --corner $(CORNERS) --schematic --samples 0

# loop margin down to no load, and the lowest load that keeps 45 degrees
# signoff sim exits 1 on the points below the row's 70 uA, so the script checks that every point ran.
light-load:
	mkdir -p $(ROOT)/build
	-cd $(ROOT) && signoff sim signoff/ldo.toml loop --corner $(CORNERS) --at iload=$(LIGHT_LOADS) \
		--at cload=20p,100p --out build/light_load > build/light_load.log 2>&1
	cd $(ROOT) && python3 -m peakstep.lightload build/light_load/spec/values.csv \
		--corners $(CORNERS) --cloads 20p,100p --loads $(LIGHT_LOADS)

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

test: logic
	cd $(ROOT) && python3 -m pytest -q tests

signoff: logic
	cd $(ROOT) && for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(ROOT)/build

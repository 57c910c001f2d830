ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC := $(ROOT)/build/logic
LOGIC_SOURCES := $(ROOT)/rtl/trim_sar_cosim.sv $(ROOT)/rtl/trim_sar.sv

.PHONY: logic clean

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

clean:
	rm -rf $(LOGIC)

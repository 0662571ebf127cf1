PYTHON ?= python3
VENV := build/venv
VVP := build/rtl/ccii_trim_cosim.vvp
CORNER ?= tt
BENCH ?= op
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: main sim signoff crossings tables blocks rtl test venv clean

main: rtl venv
	$(RUN) signoff sim signoff/ccii.toml system --corner tt

sim: rtl venv
	$(RUN) signoff sim signoff/ccii.toml $(BENCH) --corner $(CORNER)

signoff: rtl venv
	$(RUN) signoff run signoff/ccii.toml

# outside ci, each block's shortest bench at the crossings of the supply and temperature ranges
crossings: rtl venv
	$(RUN) python3 -m ccii.crossings

tables: venv
	$(RUN) python3 -m ccii.gmid --out build/gmid

rtl: $(VVP)

$(VVP): rtl/ccii_trim.sv rtl/ccii_trim_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/ccii_trim_cosim.sv rtl/ccii_trim.sv

# block benches at tt, the last two in plain ngspice
blocks: rtl venv
	$(RUN) signoff sim signoff/ccii.toml dac --corner tt --samples 0
	$(RUN) signoff sim signoff/ccii.toml comparator --corner tt --samples 0
	mkdir -p build/blocks
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/blocks/.spiceinit
	cd build/blocks && ngspice -b $(CURDIR)/benches/blocks/comparator.sp
	sed 's#$$ROOT#$(CURDIR)#g' benches/ccii_trim_logic.spice > build/blocks/ccii_trim_logic.spice
	sed 's#$$ROOT/benches/ccii_trim_logic.spice#ccii_trim_logic.spice#; s#$$ROOT#$(CURDIR)#g' benches/blocks/trim_logic.sp > build/blocks/trim_logic.sp
	cd build/blocks && ngspice -b trim_logic.sp

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy matplotlib pytest
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build

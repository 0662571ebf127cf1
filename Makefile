PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
VVP := build/rtl/ccii_trim_cosim.vvp
FLOW_NETLIST := build/flow/results/sky130hd/ccii_trim/base/6_final.v
CORNER ?= tt
BENCH ?= op
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: main sim signoff schematic extracted datasheet crossings echo tables blocks logic rtl flow gates layout figures test venv clean

main: rtl venv layout
	$(RUN) signoff sim signoff/ccii.toml system --corner tt

sim: rtl venv layout
	$(RUN) signoff sim signoff/ccii.toml $(BENCH) --corner $(CORNER)

# both channels on one commit, the second run even when the first fails
signoff: rtl venv layout
	mkdir -p build
	git describe --always --dirty > build/signoff.commit
	status=0; \
	for config in signoff/ccii.toml signoff/ccii_minus.toml; do \
		$(RUN) signoff run $$config || status=1; \
	done; \
	exit $$status

# whole runs for the readme
BENCHES := op offset gain rx bw noise step startup enable linear trim system drift ripple comparator dac model
MINUS_BENCHES := op offset gain rx bw noise step startup trim system
schematic: rtl venv
	status=0; \
	$(RUN) signoff sim signoff/ccii.toml $(BENCHES) --schematic -j 4 --out build/schematic || status=1; \
	$(RUN) signoff sim signoff/ccii_minus.toml $(MINUS_BENCHES) --schematic -j 4 --out build/schematic_minus || status=1; \
	exit $$status

extracted: rtl venv layout
	$(RUN) signoff sim signoff/ccii.toml $(BENCHES) -j 4 --out build/extracted_run

# generated tables and curves
datasheet: venv
	test -s build/signoff.commit
	test -s build/model/echo.commit
	$(RUN) python3 -m ccii.datasheet --rows signoff/ccii.limits.toml signoff/ccii.toml \
		--run build/signoff/ccii/spec --name "make signoff on commit $$(cat build/signoff.commit)" \
		--schematic build/schematic/spec --flow build/flow/sta --echo build/model/echo/echo.txt \
		--echo-name "make echo on commit $$(cat build/model/echo.commit)" \
		--minus-rows signoff/ccii_minus.limits.toml signoff/ccii_minus.toml --minus-run build/signoff/ccii_minus/spec \
		--minus-name "make signoff on commit $$(cat build/signoff.commit)" --minus-schematic build/schematic_minus/spec \
		--readme README.md --datasheet doc/datasheet.rst --logic doc/trim_logic.rst --figures doc/figures

# crossings, outside ci
CROSSING_JOBS ?= 3
crossings: rtl venv layout
	$(RUN) python3 -m ccii.crossings --jobs $(CROSSING_JOBS)

# echo train, outside ci
echo: venv layout
	mkdir -p build/model
	git describe --always --dirty > build/model/echo.commit
	$(RUN) signoff sim signoff/ccii.toml model --corner tt --out build/model/echo
	$(RUN) python3 -m ccii.echo build/model/echo/spec/model/tt/model.json --plot doc/figures/echo_train.png \
		> build/model/echo/echo.txt
	cat build/model/echo/echo.txt

tables: venv
	$(RUN) python3 -m ccii.gmid --out build/gmid

# trim logic in icarus
logic:
	$(PYTHON) -m ccii.logic build/logic

rtl: $(VVP)

$(VVP): rtl/ccii_trim.sv rtl/ccii_trim_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/ccii_trim_cosim.sv rtl/ccii_trim.sv

# block benches at tt
blocks: rtl venv
	$(RUN) signoff sim signoff/ccii.toml dac --corner tt --samples 0
	$(RUN) signoff sim signoff/ccii.toml comparator --corner tt --samples 0
	mkdir -p build/blocks
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/blocks/.spiceinit
	cd build/blocks && ngspice -b $(CURDIR)/benches/blocks/comparator.sp
	sed 's#$$ROOT#$(CURDIR)#g' benches/ccii_trim_logic.spice > build/blocks/ccii_trim_logic.spice
	sed 's#$$ROOT/benches/ccii_trim_logic.spice#ccii_trim_logic.spice#; s#$$ROOT#$(CURDIR)#g' benches/blocks/trim_logic.sp > build/blocks/trim_logic.sp
	cd build/blocks && ngspice -b trim_logic.sp

# stock flow of the trim logic
flow: venv
	$(RUN) flow/run.sh

# trim on rtl and netlist
gates: rtl venv layout
	test -f $(FLOW_NETLIST) || $(RUN) flow/run.sh
	$(RUN) flow/gates.sh

# core layouts of both variants
# magic stays at its prompt after a script error, so every GDS is checked
CORES := ccii_core ccii_core_minus
layout:
	mkdir -p build/layout
	rm -f $(CORES:%=build/layout/%.gds)
	for core in $(CORES); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$core.tcl < /dev/null > build/layout/$$core.log 2>&1 \
			|| { tail -20 build/layout/$$core.log; exit 1; }; \
		test -s build/layout/$$core.gds || { tail -20 build/layout/$$core.log; echo "layout: no GDS written for $$core" >&2; exit 1; }; \
	done

figures: layout
	for core in $(CORES); do $(PYTHON_EXE) layout/render.py build/layout/$$core.gds doc/figures/$${core}_layout.png || exit 1; done

venv: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy matplotlib pillow pytest
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build

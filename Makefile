PYTHON ?= python3
CONFIG := signoff/column.toml

.PHONY: all rtl convert test clean crossings layout convergence plots datasheet flow-final counter-spice bounce-from-zero \
        offset-attribution bounce-convergence

all: rtl

VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

rtl: build/rtl/counter_cosim.so

# ngspice's Verilator shim frees the Verilator context as soon as the model is built, and the model goes on
# using it. A copy in build/ keeps the context and exports a marker, which the library must then carry.
# The shim also keeps, in a static table, the last output bits it reported, and reports only a change from
# them. That table outlives ngspice's reset, while d_cosim's own copy of the output nodes starts a new run
# unset, and a bit on which the two disagreed was never driven: a counter bit went missing in 8 of 300
# preset-and-count runs of tests/cases/counter_resets.sp. The mended setup makes every bit differ from the
# table, so the first step of a run reports all of them and d_cosim's copy matches the nodes from then on.
SHIM_SOURCE := $(dir $(VLNGGEN))src
SHIM := build/rtl/shim/src
SHIM_MARKER := counter_shim_keeps_context

$(SHIM)/verilator_shim.cpp: $(SHIM_SOURCE)/verilator_shim.cpp Makefile
	rm -rf build/rtl/shim
	mkdir -p $(SHIM)
	cp -r $(SHIM_SOURCE)/verilator_shim.cpp $(SHIM_SOURCE)/verilator_main.cpp $(SHIM_SOURCE)/ngspice $(SHIM)/
	sed -i -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' $@
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $@
	grep -q 'new Vlng{contextp}' $@
	sed -i -e 's|^    pinfo->handle = topp;$$|    pinfo->handle = topp;\n    for (i = 0; i < (int)(outs + inouts); ++i) previous_output[i] = 2; // no bit is 2: report all|' $@
	grep -q 'previous_output\[i\] = 2; // no bit is 2: report all' $@
	echo 'extern "C" { extern const int $(SHIM_MARKER); const int $(SHIM_MARKER) = 1; }' >> $@

# vlnggen names its library after the first source and wants the .v suffix. ngspice lowercases the words of a
# set command, so the mended shim is given by a relative path, which holds no capital in any checkout.
build/rtl/counter_cosim.so: rtl/counter.sv rtl/counter_cosim.sv $(SHIM)/verilator_shim.cpp
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp rtl/counter_cosim.sv build/rtl/verilator/counter_cosim.v
	cp rtl/counter.sv build/rtl/verilator/counter.v
	echo 'set sourcepath = ( ../shim $$sourcepath )' > build/rtl/verilator/.spiceinit
	cd build/rtl/verilator && ngspice $(VLNGGEN) counter_cosim.v counter.v > vlnggen.log 2>&1
	test -f build/rtl/verilator/counter_cosim.so || (cat build/rtl/verilator/vlnggen.log; exit 1)
	nm -D --defined-only build/rtl/verilator/counter_cosim.so | grep -q ' $(SHIM_MARKER)$$' \
	    || (echo "error: the counter library was built without the mended shim"; exit 1)
	cp build/rtl/verilator/counter_cosim.so $@

# One conversion at 500 mV at the typical corner
convert: rtl layout
	signoff sim $(CONFIG) convert --corner tt

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Shortest bench of each block at the crossings, outside CI
crossings:
	bash scripts/crossings.sh

# LAYOUT
# Each block is built in a folder of its own. Device cells of one name, written by two scripts at different
# internal grids, were read back rounded by a third and failed DRC.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := caps ota preamp latch

layout: build/layout/core.mag build/layout/pixel3t/done build/layout/colside/done build/layout/bias/done

build/layout/%/done: layout/%.tcl
	$(MAGIC) layout/$*.tcl > build/layout-$*.log 2>&1 || (tail -20 build/layout-$*.log; exit 1)
	touch $@

build/layout/core.mag: layout/core.tcl $(foreach block,$(BLOCKS),build/layout/$(block)/done)
	$(MAGIC) layout/core.tcl > build/layout-core.log 2>&1 || (tail -20 build/layout-core.log; exit 1)
	test -f $@

# Convergence record of every conversion at tt and ss_cold, outside CI
convergence: rtl layout
	bash scripts/convergence.sh

# Picture of the drawn core for the documents, made from the built GDS
doc/core_layout.png: build/layout/core.mag scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/core.gds -rd png=$@

# Picture of the drawn blocks stacked as the column strip, the pixel array at the top
STRIP_GDS := build/layout/core.gds build/layout/bias/bias.gds build/layout/colside/colside.gds \
             build/layout/pixel3t/pixel_array.gds

doc/column_strip.png: build/layout/core.mag build/layout/pixel3t/done build/layout/colside/done \
                      build/layout/bias/done scripts/plot_strip.py
	klayout -zz -r scripts/plot_strip.py -rd gds="$(STRIP_GDS)" -rd png=$@

plots: doc/core_layout.png doc/column_strip.png

# Runs behind the datasheet's curves and the plots made from them, outside CI
datasheet: rtl layout doc/core_layout.png
	bash scripts/datasheet.sh

# Counter through the stock flow to its final reports, GDS and KLayout DRC, outside CI
FLOW_FINAL := build/flow_final

flow-final:
	mkdir -p $(FLOW_FINAL)
	bash scripts/flow.sh --final $(FLOW_FINAL) > $(FLOW_FINAL)/record.txt 2>&1; status=$$?; \
	echo "exit status $$status" >> $(FLOW_FINAL)/record.txt; cat $(FLOW_FINAL)/record.txt; exit $$status

# ROUTED COUNTER AT TRANSISTOR LEVEL
# The stock flow to its final GDS, then a flat Magic extraction with junction areas and wire capacitance
COUNTER_SOURCES := rtl/counter.sv flow/config.mk flow/constraint.sdc scripts/counter_spice.sh \
    scripts/counter_extract.tcl scripts/counter_netlist.py

counter-spice: build/counter/counter.spice

build/counter/counter.spice: $(COUNTER_SOURCES)
	bash scripts/counter_spice.sh

# The same conversion with the transistor counter counting from 0, about 540 clocks on one thread, outside CI
FROM_ZERO := build/bounce_from_zero

# The bench's 60 minutes are multiplied by the configuration's patience, which a copy of it sets for this run.
bounce-from-zero: build/counter/counter.spice rtl layout
	mkdir -p $(FROM_ZERO)
	sed '1a patience = 12' $(CONFIG) > $(FROM_ZERO)/column.toml
	grep -q '^patience = 12$$' $(FROM_ZERO)/column.toml
	BOUNCE_FROM_ZERO=1 signoff sim -j 1 --out $(FROM_ZERO)/signoff $(FROM_ZERO)/column.toml bounce --corner tt > $(FROM_ZERO)/record.txt 2>&1; \
	status=$$?; echo "exit status $$status" >> $(FROM_ZERO)/record.txt; cat $(FROM_ZERO)/record.txt; \
	grep -q '^bounce tt: .*code_shift_lsb=' $(FROM_ZERO)/record.txt

# The bounce bench at tt at the sign-off tolerances and with every tolerance ten times tighter, outside CI.
# The bench takes its sampling tolerances from the configuration's, so they tighten with it. The tight
# run's transistor passes take the photocurrent of the first run, so their column signals compare.
BOUNCE_TIGHT := build/bounce_tight
TIGHT_OPTIONS := reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15

bounce-convergence: build/counter/counter.spice rtl layout
	rm -rf $(BOUNCE_TIGHT)
	mkdir -p $(BOUNCE_TIGHT)
	sed 's/^options = "reltol=1e-4"$$/options = "$(TIGHT_OPTIONS)"/' $(CONFIG) > $(BOUNCE_TIGHT)/tight.toml
	grep -q '^options = "$(TIGHT_OPTIONS)"$$' $(BOUNCE_TIGHT)/tight.toml
	signoff sim -j 2 --out $(BOUNCE_TIGHT)/signoff $(CONFIG) bounce --corner tt > $(BOUNCE_TIGHT)/signoff.txt 2>&1; \
	cat $(BOUNCE_TIGHT)/signoff.txt; grep -q '^bounce tt: .*code_shift_lsb=' $(BOUNCE_TIGHT)/signoff.txt
	current=$$(sed -n 's/^photocurrent = //p' $(BOUNCE_TIGHT)/signoff/spec/bounce/tt/reference/values_0); \
	test -n "$$current" || { echo "error: the first run left no photocurrent"; exit 1; }; \
	BOUNCE_PHOTOCURRENT=$$current signoff sim -j 2 --out $(BOUNCE_TIGHT)/tight $(BOUNCE_TIGHT)/tight.toml bounce \
	    --corner tt > $(BOUNCE_TIGHT)/tight.txt 2>&1; \
	cat $(BOUNCE_TIGHT)/tight.txt; grep -q '^bounce tt: .*code_shift_lsb=' $(BOUNCE_TIGHT)/tight.txt

# COLUMN OFFSET OUTSIDE CI
# 100 mismatch samples of a dark pixel, on the whole column extracted and on the schematic, where the core's
# ota, preamp and latch are apart: clock-off trips with every block's mismatch and with each block's alone,
# and the dark bench's clocked code with every block's and with the latch's alone. Both run at tt, and the
# schematic again at ff_hot, where the preamp's gain is lowest.
OFFSET := build/offset_attribution
OFFSET_SAMPLES := 100
OFFSET_JOBS ?= 2

offset-attribution: rtl layout
	mkdir -p $(OFFSET)
	signoff sim -j $(OFFSET_JOBS) --out $(OFFSET)/extracted signoff/offset.toml offset --corner tt --samples $(OFFSET_SAMPLES) \
	    > $(OFFSET)/record.txt 2>&1; status=$$?; echo "exit status $$status" >> $(OFFSET)/record.txt
	signoff sim -j $(OFFSET_JOBS) --out $(OFFSET)/schematic signoff/offset.toml offset --corner tt --samples $(OFFSET_SAMPLES) \
	    --schematic >> $(OFFSET)/record.txt 2>&1; status=$$?; echo "exit status $$status" >> $(OFFSET)/record.txt
	signoff sim -j $(OFFSET_JOBS) --out $(OFFSET)/schematic_ff_hot signoff/offset.toml offset --corner ff_hot \
	    --samples $(OFFSET_SAMPLES) --schematic >> $(OFFSET)/record.txt 2>&1; status=$$?; \
	    echo "exit status $$status" >> $(OFFSET)/record.txt
	cat $(OFFSET)/record.txt; ! grep -q '^exit status [^0]' $(OFFSET)/record.txt

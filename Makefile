PYTHON ?= python3
CONFIG := signoff/column.toml

.PHONY: all rtl convert test clean

all: rtl

VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

rtl: build/rtl/counter_cosim.so

# vlnggen names its library after the first source and wants the .v suffix
build/rtl/counter_cosim.so: rtl/counter.sv rtl/counter_cosim.sv
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp rtl/counter_cosim.sv build/rtl/verilator/counter_cosim.v
	cp rtl/counter.sv build/rtl/verilator/counter.v
	cd build/rtl/verilator && ngspice $(VLNGGEN) counter_cosim.v counter.v > vlnggen.log 2>&1
	test -f build/rtl/verilator/counter_cosim.so || (cat build/rtl/verilator/vlnggen.log; exit 1)
	cp build/rtl/verilator/counter_cosim.so $@

# One conversion at 500 mV at the typical corner
convert: rtl
	signoff sim $(CONFIG) convert --corner tt

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

COSIM := build/cosim
COSIM_SOURCES := rtl/dulfuse_seq.sv rtl/dulfuse_seq_cosim.sv
NGSPICE_SHIM ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
PYTHON ?= python3
CONFIG := signoff/dulfuse.toml

.PHONY: all cosim netlists read test clean

all: netlists cosim

# NETLISTS
# The column and the top level are typed out by a script; the committed copies
# must equal what it writes.
netlists:
	$(PYTHON) circuits/gen_netlists.py
	git diff --exit-code -- circuits/dulfuse_column.spice circuits/dulfuse_analog.spice

# COSIMULATION LIBRARY
cosim: $(COSIM)/dulfuse_seq.so

# The stock shim tests output bits with an int shift (1 << i), which reads bits 31 and up
# of the 36-bit output vector wrongly, so a patched copy in the build folder is used. vlnggen
# takes it from there because its search path starts at the current folder, and it names the
# library after the one *.v argument.
$(COSIM)/dulfuse_seq.so: $(COSIM_SOURCES)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cp -r $(NGSPICE_SHIM) $(COSIM)/src
	sed -i 's/(1 << /(1ULL << /' $(COSIM)/src/verilator_shim.cpp
	printf '`include "%s"\n' $(abspath $(COSIM_SOURCES)) > $(COSIM)/dulfuse_seq.v
	cd $(COSIM) && ngspice vlnggen -- --top-module dulfuse_seq_cosim dulfuse_seq.v
	test -f $@

# RUNS
read: cosim
	signoff sim $(CONFIG) read --corner tt

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

COSIM := build/cosim
COSIM_TENTH := build/cosim_tenth
COSIM_SOURCES := rtl/dulfuse_seq.sv rtl/dulfuse_seq_cosim.sv
NGSPICE_SHIM ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
PDK_ROOT ?= /opt/pdk
GDS := build/gds/dulfuse_core.gds
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/dulfuse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_cold_hv,sf_hot_hv,fs_cold_hv,fs_hot_lv,fs_hot_hv,ff_wcs_hot_lv,ff_wcs_hot_hv,ss_bcs_cold_lv,ss_bcs_cold_hv

.PHONY: all netlists cosim gds plots read test crossings noise margin-offset compliance clean

all: netlists cosim gds

# PYTHON PACKAGES
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest klayout

# NETLISTS
# The columns and the top levels are typed out by a script; the committed copies
# must equal what it writes.
GENERATED := $(addprefix circuits/dulfuse_,column.spice column_margin.spice column_program.spice column_verify.spice column_open.spice column_intact.spice refcolumn.spice analog.spice analog_margin.spice analog_program.spice analog_verify.spice bench.spice column_bench.spice column_bench_open.spice column_bench_intact.spice refcolumn_bench.spice)
netlists: $(PYTHON)
	$(PYTHON) circuits/gen_netlists.py
	git diff --exit-code -- $(GENERATED)

# COSIMULATION LIBRARIES
# The product's sequencer, and one with program pulses a tenth as long (1, 2 and 4 us) for
# the program-and-verify runs on transistors.
cosim: $(COSIM)/dulfuse_seq.so $(COSIM_TENTH)/dulfuse_seq_tenth.so

# The stock shim tests bits with an int shift (1 << i), which reads bits 31 and up of the
# 58-bit output and 39-bit input vectors wrongly, so a patched copy in the build folder is
# used. vlnggen takes it from there because its search path starts at the current folder,
# and it names the library after the one *.v argument.
define cosim_library
	rm -rf $(1) && mkdir -p $(1)
	cp -r $(NGSPICE_SHIM) $(1)/src
	sed -i 's/(1 << /(1ULL << /' $(1)/src/verilator_shim.cpp
	printf '`include "%s"\n' $(abspath $(COSIM_SOURCES)) > $(1)/$(2).v
	cd $(1) && ngspice vlnggen -- --top-module dulfuse_seq_cosim $(3) $(2).v
	test -f $(1)/$(2).so
endef

$(COSIM)/dulfuse_seq.so: $(COSIM_SOURCES)
	$(call cosim_library,$(COSIM),dulfuse_seq,)

$(COSIM_TENTH)/dulfuse_seq_tenth.so: $(COSIM_SOURCES)
	$(call cosim_library,$(COSIM_TENTH),dulfuse_seq_tenth,-GPULSE_CYCLES=40)

# LAYOUT
# Always redrawn: a planted fault patches the script and rebuilds through this target.
# The kit's PCell library writes each preprocessed module under one fixed name in the temp
# folder and deletes it after loading, so two trees drawing at once collide; each tree draws
# with its own temp folder.
gds:
	mkdir -p build/gds/tmp
	rm -f $(GDS)
	TMPDIR=$(abspath build/gds/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd out=$(GDS)
	test -f $(GDS)

# PLOTS
# The curves come from the spec folder of a whole `signoff run` (RUN), the layout from the GDS.
RUN ?= build/signoff/dulfuse/spec

plots: gds $(PYTHON)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/plot_layout.py $(GDS) doc/plots/core_layout.png
	$(PYTHON) doc/plots/plot_results.py $(RUN)

# RUNS
read: cosim gds
	signoff sim $(CONFIG) read --corner tt

# Sign-off of every configuration, the unit tests and our own rule checks, then the open items.
# signoff gives each planted fault an equal share of -j and never hands a finished fault's
# share to another, so with ten faults and -j at the core count the two power-up faults ran
# their 30 runs one at a time and held the fault stage to 908 s while six cores idled. Four
# runs a core gave each of ten faults three at once (480 to 531 s), but the spec phase, whose
# runs then share the cores, took about 330 s longer. With twelve faults, four and a half runs
# a core keep three each (spec 1351 s, faults 491 s); six runs a core gave each four but took the
# spec phase to 1623 s, with 9 % more CPU time.
JOBS ?= $(shell echo $$(( $$(nproc) * 9 / 2 )))

test: all
	status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== rule checks of our own on $(GDS)"; \
	$(PYTHON) layout/rules.py $(GDS) || status=1; \
	echo "== unit tests"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Once, outside CI, on the schematic; the table is in doc/crossings.rst.
crossings: cosim
	signoff sim benches/crossings.toml bias_loop startup offstate delay trip --corner $(CROSSINGS) --schematic -j 4 --out build/crossings

# The program driver's compliance against the link's resistance, every corner.
compliance:
	signoff sim benches/compliance.toml compliance

# The latch's input-referred noise, an estimate from .noise, at tt on the extracted core.
noise: gds
	signoff sim benches/noise.toml noise --corner tt

# The latch's offset at the MR0 and MR1 trips, 40 samples at tt on the extracted core.
margin-offset: gds
	signoff sim benches/margin_offset.toml margin_offset --corner tt --out build/margin_offset

clean:
	rm -rf build

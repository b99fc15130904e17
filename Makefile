PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3

RTL := rtl/pll_pkg.sv rtl/pll_reset_sync.sv rtl/pll_loop.sv rtl/pll_fine_path.sv rtl/pll_logic.sv
COSIM := build/cosim/pll_logic_cosim.so

.PHONY: all cosim netlist typ test clean

all: cosim netlist

cosim: $(COSIM)

# vlnggen names its library after the first .v source, and the sources here are .sv
$(COSIM): $(RTL) rtl/cosim/pll_logic_cosim.sv
	rm -rf build/cosim/_obj_dir build/cosim/.so
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wno-fatal --top-module pll_logic_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) $(CURDIR)/rtl/cosim/pll_logic_cosim.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

clean:
	rm -rf build

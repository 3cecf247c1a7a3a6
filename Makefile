# Punzel channel

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
COSIM := build/cosim/tot_counter_cosim.so
RTL := rtl/tot_counter_cosim.sv rtl/tot_counter.sv
LAYOUT_CELLS := bias comparator csa tdac
NGSPICE_SCRIPTS := $(shell dirname $$(readlink -f $$(command -v ngspice)))/../share/ngspice/scripts/src

.PHONY: all hit test pytest signoff plots range-table crossings layout layout-plot clean

all: $(COSIM) $(VENV)/done

# Python for the measurement scripts
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Counter library that d_cosim loads
# vlnggen converts and compiles; its own link step left no library here, so the link is made below.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/_obj_dir/Vlng__ALL.a || { cat build/cosim/vlnggen.log; exit 1; }
	cd build/cosim && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o _obj_dir/verilated_threads.o \
		_obj_dir/Vlng__ALL.a -pthread -lpthread -o tot_counter_cosim.so

# Main job: a 6000 e hit at typical
hit: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/punzel.toml hit --corner tt

# Datasheet plots, from their own runs on the schematics
plots: all
	$(VENV)/bin/pip install --quiet matplotlib
	signoff sim signoff/punzel.toml hit dac --corner tt,ss_cold --samples 0 --out build/plots
	$(VENV)/bin/python doc/plots.py build/plots/spec

# Layouts, drawn with klayout.db; the GDS stays in build/
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py
	$(PYTHON_EXE) layout/$*.py $@

# Layout plot for the datasheet
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout/bias.gds doc/bias_layout.png -0.5,-0.5,25.5,35.5

# Range setting and code map of the nominal channel at each process, written into benches/
# Run it again after any change that moves the threshold. It takes about 12 minutes on two cores, and
# it needs the committed table only to load its deck, since every trial sets the range bits itself.
range-table: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/range_table.toml range_table --samples 0 -j 2 --out build/range_table
	PYTHONPATH=. $(VENV)/bin/python benches/range_table.py write build/range_table/spec/range_table

# Blocks at the crossings of the ranges, outside CI; failures are recorded too
crossings: all
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run crossings/crossings.toml -j 4
	$(VENV)/bin/python doc/crossings.py build/signoff/crossings

# Tests
pytest: all
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build

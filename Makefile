COSIM_PORTS := drive status pulses_a cycles_a pulses_b cycles_b pulses_c cycles_c

PYTHON := build/venv/bin/python
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CORE_CELLS := cells/core.spice cells/comparator.spice cells/shaper.spice

.PHONY: cosim channel gds picture core test pytest clean
.DELETE_ON_ERROR:

cosim: build/cosim/control3.so

channel: cosim
	signoff sim signoff/channel.toml channel --corner tt

gds: build/gds/core.gds

# the picture is committed, so it is remade only on request
picture: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/render.py $< doc/core_layout.png

core: build/gds/core.gds
	signoff run signoff/core.toml

test: pytest cosim build/gds/core.gds
	signoff run signoff/channel.toml

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

$(PYTHON):
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

# vlnggen writes its library and work folder into the current directory. The
# last line stops the build if Verilator has moved a port, because the d_cosim
# vectors in benches/control.spice follow COSIM_PORTS.
build/cosim/control3.so: rtl/cosim/control3.v rtl/conversion_control.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module control3 ../../rtl/cosim/control3.v ../../rtl/conversion_control.sv
	test -f $@
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(@D)/control3_obj_dir/inputs.h $(@D)/control3_obj_dir/outputs.h | xargs)" = "$(COSIM_PORTS)"

build/gds/core.gds: layout/core.py $(CORE_CELLS)
	$(KLAYOUT_PYTHON) layout/core.py $@

clean:
	rm -rf build

COSIM_PORTS := drive status pulses_a cycles_a pulses_b cycles_b pulses_c cycles_c

PYTHON := build/venv/bin/python

.PHONY: cosim channel crossings test pytest clean
.DELETE_ON_ERROR:

cosim: build/cosim/control3.so

channel: cosim
	signoff sim signoff/channel.toml channel --corner tt

# shortest bench of each block at the crossings of the specification's ranges,
# nominal; every log is kept and a failed run does not stop the others
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := loop loop_boost ota_step offset delay startup cout channel

crossings: cosim
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: exit $$?"; \
	    done; \
	done
	grep -h -e '^row' -e 'error' build/crossings/*.log

test: pytest cosim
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

clean:
	rm -rf build

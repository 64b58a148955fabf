COSIM_PORTS := drive status pulses_a cycles_a pulses_b cycles_b pulses_c cycles_c

PYTHON := build/venv/bin/python
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set; it must name a python with the klayout module))
CORE_CELLS := cells/core.spice cells/comparator.spice cells/shaper.spice

.PHONY: cosim channel model logic reset gds implants picture core crossings stepfit flow datasheet linearity test pytest clean
.DELETE_ON_ERROR:

cosim: build/cosim/control3.so

# The channel at tt alone. signoff sim judges here every row of the bench at tt,
# also rows that belong to other corners, so its status is printed and the
# target fails only where the post script printed no codes.
CHANNEL_RUNS := build/signoff/channel.sim.channel/spec/channel

channel: cosim build/gds/core.gds
	signoff sim signoff/channel.toml channel --corner tt; echo "signoff sim returned $$? (rows judged at tt, not a sign-off)"
	@grep -h -E '^(code_(2|5|20)n|err_(2|20)n(_logic|_low|_high)?_pct|pulse_err_2n_pct|dead(_[a-z]+)?_ns) = ' $(CHANNEL_RUNS)/*/post.log \
	    || { echo "error: the channel printed no codes at tt, see $(CHANNEL_RUNS)"; exit 1; }

model: cosim build/gds/core.gds
	signoff sim signoff/channel.toml model --corner tt

# the logic testbench and the reset test build from source in their run folders
logic:
	signoff sim signoff/channel.toml logic --corner tt

reset:
	signoff sim signoff/channel.toml reset --corner tt

gds: build/gds/core.gds

# the kit's implant enclosure rules nsd.5a and psd.5a, which the sign-off's DRC decks lack
implants: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/implants.py $<

# the picture is committed, so it is remade only on request
picture: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/render.py $< doc/core_layout.png

core: build/gds/core.gds
	signoff run signoff/core.toml

# shortest bench of each block at the crossings of the specification's ranges,
# nominal; every log is kept and a failed run does not stop the others. The
# offset bench is left out, because its trip point is a mismatch figure.
CROSSING_CORNERS := ss_cold_high_supply ff_hot_high_rc
CROSSING_BENCHES := loop loop_boost ota_step delay reset_settle startup cout channel

crossings: cosim build/gds/core.gds
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: exit $$?"; \
	    done; \
	done
	python3 -m epiresidualcount.crossings build/crossings > build/crossings/table.rst

# the 20 nA code against the boost step, on the same seeds at tt
stepfit: cosim build/gds/core.gds
	signoff sim signoff/channel.toml ota_step --corner tt
	signoff sim signoff/channel.toml channel_mc --corner tt
	python3 -m epiresidualcount.stepfit build/signoff/channel.sim.channel_mc/spec/channel_mc \
	    build/signoff/channel.sim.ota_step/spec/ota_step

# OpenROAD flow of the control logic
flow:
	bash flow/run.sh build/flow

# The datasheet's curves and the model's linearity come from a whole sign-off
# run's spec folder, whose model bench left the parameters of each corner. The
# plot names the run, so RUN must say which one it was.
SPEC ?= build/signoff/channel/spec

datasheet: build/venv/.plots
	@test -n "$(RUN)" || { echo "error: name the run, as in make datasheet RUN='CI run of abc1234'"; exit 1; }
	$(PYTHON) -m epiresidualcount.datasheet plot $(SPEC) doc "$(RUN)"
	$(PYTHON) -m epiresidualcount.datasheet table $(SPEC)

linearity: $(PYTHON)
	$(PYTHON) -m epiresidualcount.datasheet linearity $(SPEC)

build/venv/.plots: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# the implant check and both configurations run whole, and any one failing fails the target
test: pytest cosim build/gds/core.gds
	status=0; $(KLAYOUT_PYTHON) layout/implants.py build/gds/core.gds || status=1; \
	for config in signoff/core.toml signoff/channel.toml; do \
	    signoff run $$config || status=1; \
	done; exit $$status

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

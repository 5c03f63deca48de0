# Spikel build and benches

PYTHON := .venv/bin/python
CORNER ?= tt_1v80_25C
TRANSISTORS ?=
PYTHON_EXE ?= python3
SW_CC ?= gcc
SW_FLAGS := -O2 -Wall -Wextra -Werror -std=c11 -fPIC -shared
# no contraction into fused multiply-adds and no built-in maths, so that the model's compiled step rounds
# as its Python step does
KERNEL_FLAGS := -O2 -Wall -Wextra -Werror -std=c11 -fPIC -shared -fno-builtin -ffp-contract=off
EXTRACTED := build/extracted/pfd_cp.spice

# stop a recipe that needs the kit or the flow when its variable is not set
require = $(if $(strip $($(1))),,$(error $(1) is not set: export $(1) as $(2)))

.PHONY: venv sw kernel test lint logic flow loop loop-full model gain noise check-fit behavioural oscillator pump dividers check-netlists tables block band-step preset plots signoff layout extract characteristics crossings

# set up the Python environment
venv: .venv/.installed
.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# the bring-up routine as a shared library for ctypes
# (written under a temporary name first, so that a run loading it never sees half a file)
sw: build/libspikel_bringup.so
build/libspikel_bringup.so: sw/spikel_bringup.c sw/spikel_bringup.h
	mkdir -p build
	$(SW_CC) $(SW_FLAGS) -o $@.$$$$ sw/spikel_bringup.c && mv -f $@.$$$$ $@

# the loop model's closed-form filter step as a Python extension, named for the venv's Python so that
# no other interpreter loads it, and built again when its source is newer
kernel: venv
	@suffix=$$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_config_var("EXT_SUFFIX"))') && \
	include=$$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_paths()["include"])') && \
	target=spikel/_propagate$$suffix && \
	if [ ! -f $$target ] || [ spikel/propagate.c -nt $$target ]; then \
		echo "building $$target" && \
		$(SW_CC) $(KERNEL_FLAGS) -I"$$include" -o $$target.$$$$ spikel/propagate.c -lm && \
		mv -f $$target.$$$$ $$target; \
	fi

# unit tests of the measurements, scripts, logic and bring-up routine, after the lint
test: venv lint sw kernel
	$(PYTHON) -m pytest -v

# Verilator and Yosys lint of spikel_ctrl
lint:
	scripts/lint.sh

# the reset test and the cases of spikel_ctrl around the model fitted at the typical corner
logic: venv extract kernel
	$(PYTHON) scripts/logic.py

# spikel_ctrl through the OpenROAD flow for sky130hd, timed at its slow and fast corners, with its DRC
flow: venv
	$(call require,FLOW_HOME,the OpenROAD flow scripts' flow folder)
	$(call require,PDK_ROOT,the folder that holds sky130A)
	$(PYTHON) scripts/flow.py

# the loop bench at one corner: block fits, the settling run on stand-ins and three transistor runs
loop: venv extract kernel
	$(PYTHON) scripts/characterise.py loop --corner $(CORNER)

# the whole transistor loop at one corner, settled and held on transistors (40 to 70 CPU minutes)
loop-full: venv extract kernel
	$(PYTHON) scripts/characterise.py loop-full --corner $(CORNER)

# the block runs, the fitted model and its figures at one corner
model: venv extract kernel
	$(PYTHON) scripts/characterise.py model --corner $(CORNER)

# the loop's bandwidth and phase margin at one corner, from its own tuning, pump, filter, divider and start-up runs
gain: venv extract
	$(PYTHON) scripts/characterise.py gain --corner $(CORNER)

# the noise runs and the jitter estimate alone, from the parameters of the last make model at CORNER
noise: venv extract
	$(PYTHON) scripts/noise.py --corner $(CORNER)

# the model's tuning curves against a dense grid of ring runs (about 10 CPU minutes), after make model
check-fit: venv kernel
	$(PYTHON) scripts/check_fit.py --corner $(CORNER)

# the loop on behavioural blocks, with the blocks named in TRANSISTORS on their netlists:
# make behavioural TRANSISTORS="loop_filter pfd_cp"
behavioural: venv kernel
	$(PYTHON) scripts/behavioural.py --corner $(CORNER) --transistors $(TRANSISTORS)

oscillator: venv
	$(PYTHON) scripts/oscillator.py --corner $(CORNER)

pump: venv extract
	$(PYTHON) scripts/pump.py --corner $(CORNER)

# fb against the input clock at every modulus, 550 to 1600 MHz
dividers: venv
	$(PYTHON) scripts/dividers.py --corner $(CORNER)

# load every block and the top level in ngspice, and solve its operating point
check-netlists: venv
	$(PYTHON) scripts/check_netlists.py --corner $(CORNER)

# regenerate the sizing tables (about 8 minutes)
tables: venv
	$(PYTHON) scripts/tables.py --out tables

# run one block bench: make block BLOCK=vco CORNER=ss_1v71_125C
block: venv
	$(PYTHON) scripts/run_deck.py benches/blocks/$(BLOCK).sp --corner $(CORNER)

# one band step in tracking mode, frequency against time
band-step: venv
	$(PYTHON) scripts/band_step.py --corner $(CORNER)

# the preset path from 0 V
preset: venv
	$(PYTHON) scripts/run_deck.py benches/blocks/preset.sp --corner $(CORNER)

# draw pfd_cp in Magic and write build/layout/pfd_cp.gds
# (Magic exits 0 after a script error, so the target checks that the GDS was written)
layout:
	$(call require,PDK_ROOT,the folder that holds sky130A)
	rm -f build/layout/pfd_cp.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pfd_cp.tcl </dev/null
	test -s build/layout/pfd_cp.gds

# extract the drawn pfd_cp for the benches that simulate it, again after its scripts or schematic change
extract: $(EXTRACTED)
$(EXTRACTED): $(wildcard layout/*.tcl) spice/pfd_cp.spice signoff/pfd_cp.toml
	$(MAKE) layout
	signoff extract signoff/pfd_cp.toml pfd_cp || { rm -f $@; exit 1; }
	test -s $@

# the clock user's figures at the three corners, one ngspice run at a time, into doc/characteristics.rst
characteristics: venv extract kernel
	$(PYTHON) scripts/characteristics.py

signoff: venv
	signoff run signoff/spikel.toml

# each block's shortest bench once at the two crossing corners that CI does not run, three ngspice runs at a time,
# written to doc/crossings.rst (about 90 CPU minutes)
crossings: venv extract
	$(PYTHON) scripts/crossings.py

# plots for the documents, from the runs above (oscillator at four corners, loop-full at typical), the
# model's lock from reset with the logic from the parameters of the last make model at typical, the
# phase noise by source from that run's noise estimate, the drawn pfd_cp and the routed spikel_ctrl in
# KLayout
plots: venv kernel
	$(PYTHON) scripts/plots.py
	$(MAKE) layout
	$(PYTHON_EXE) scripts/plot_layout.py
	$(MAKE) flow
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/flow/results/sky130hd/spikel_ctrl/base/6_final.gds \
		--top spikel_ctrl --out doc/plots/spikel_ctrl_layout.png --width 600 --metals

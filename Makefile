# Dotap: the two commands of the README.
#   make        the locked loop at typical, 4.0 GHz: prints its figures, draws the lock transient
#   make test   what CI runs: the unit tests, the whole sign-off run, then the pending list
# Other targets: unit (the unit tests of tests/unit/, no simulator), rtl (the controller
# for d_cosim), tb (the controller's Icarus testbench), mutants (the testbench against the
# deliberate test bugs of tests/mutants/), logic (the cocotb logic bench, as signoff runs
# it), plots, behav (the loop on behavioural stand-ins), clean.
PY ?= python3
CONFIG := signoff/dotap.toml
RTL := rtl/dotap_ctrl.sv rtl/dotap_ctrl_cosim.sv

.PHONY: all loop test unit setup rtl tb mutants logic plots behav clean

all: loop

setup:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/dotap_ctrl.vvp

build/rtl/dotap_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s dotap_ctrl_cosim -o $@ $(RTL)

tb:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_dotap_ctrl.vvp rtl/tb/tb_dotap_ctrl.sv rtl/dotap_ctrl.sv
	vvp -n build/rtl/tb_dotap_ctrl.vvp

unit: setup
	$(PY) -m unittest discover -s tests/unit -p 'test_*.py' -v

mutants:
	bash tests/run_mutants.sh

logic: setup
	$(PY) tests/logic/run.py

loop: setup rtl
	$(PY) scripts/plot_lock.py --corner tt --fin 4.0 --tree 200

test: setup rtl
	bash scripts/test.sh

plots: setup rtl
	$(PY) scripts/plot_lock.py --corner tt --fin 4.0 --tree 200
	$(PY) scripts/plot_tuning.py --corner tt
	$(PY) scripts/plot_model.py --corner tt

behav: setup rtl
	$(PY) scripts/behav_loop.py --behav all --fixed 0,0 --ideal-tree --fin 4 --tag ideal

clean:
	rm -rf build

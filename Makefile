# welquad — build, test and demo. Run from the project's root.
# Tools from the machine: ngspice 45 (with d_cosim and Icarus's ivlng), iverilog/vvp 13, signoff.
PYTHON ?= python3
BENCH ?= top
CORNER ?= tt
VVP := build/wq_ctrl_cosim.vvp

.PHONY: setup build test demo sim logic pytest signoff clean layout caps layout-plot

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# everything the benches need that is built from source
build: $(VVP) layout

$(VVP): benches/wq_ctrl_cosim.v rtl/wq_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ benches/wq_ctrl_cosim.v rtl/wq_ctrl.sv

# the drawn core (build/layout/wq_core.gds): kit PCells made by KLayout, placed and wired by gdstk
layout:
	@mkdir -p build/layout
	$(PYTHON) layout/wq_core.py build/layout/wq_core.gds

# extracted capacitance of the tank nets and the quadrature error it implies (design review D8)
caps: layout
	signoff extract signoff/wq_core.toml wq_core
	$(PYTHON) layout/caps.py build/extracted/wq_core.spice

# picture of the drawn core, from its GDS
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/wq_core.gds docs/plots/wq_core_layout.png

# the README's test command: own tests, then the sign-off, whole
test: build logic pytest signoff

logic:
	bash tests/logic/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/welquad.toml

# the whole circuit at tt with its controller, and a plot of the outputs and the search
demo: build
	signoff sim signoff/welquad.toml top --corner tt --samples 0
	$(PYTHON) benches/plot_top.py build/signoff/welquad.sim.top/spec/top/tt docs/plots/top_tt.png

# one bench at one corner while designing: make sim BENCH=tune CORNER=slow
sim: build
	signoff sim signoff/welquad.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec

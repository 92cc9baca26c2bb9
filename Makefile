# invar-dband

CONFIG := signoff/invar_dband.toml
VENV := build/venv
PYTHON ?= python3

.PHONY: all venv test tone kick sp noise power p1db lb-sweep signoff clean

all: test

# python environment for the scikit-rf cross-check
$(VENV)/.done: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r tests/requirements.txt
	touch $@

venv: $(VENV)/.done

# extraction tests, bench known answers and the scikit-rf cross-check
test: venv
	tclsh tests/all.tcl
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# main bench at the typical corner
tone:
	signoff sim $(CONFIG) tone --corner tt

# ring-down after kicks inside the macro, in both ranges at the row's corner
kick:
	signoff sim $(CONFIG) kick --corner fast_cold -j 2

sp noise power p1db:
	signoff sim $(CONFIG) $@ --corner tt

# Lb sweep of one stage, plotted to doc/lb_sweep.png (needs gnuplot-nox)
lb-sweep:
	signoff sim $(CONFIG) lb_sweep --corner fast_cold,slow_hot --at hg=0,1 -j 2 --out build/lb_sweep
	tclsh tools/plot_lb_sweep.tcl --run "$$(git describe --always --dirty 2>/dev/null || echo uncommitted), $$(date +%Y-%m-%d)" build/lb_sweep/spec/lb_sweep doc/lb_sweep.png

# the whole sign-off run
signoff:
	signoff run $(CONFIG)

# drawn core leaves into build/layout: Magic draws, KLayout adds EXTBlock and
# renders build/layout/core_layout.png (copied by hand to doc/core_layout.png)
LEAVES := hbt_array emitter_net base_cap coupling_cap mirror lb_damp
PLACED := stage1 stage2 core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f $(LEAVES:%=build/layout/%.gds) $(PLACED:%=build/layout/%.gds) build/layout/wires.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	tclsh tools/wires.tcl build/layout/wires.txt spice/cascode_core.sp spice/input_stage.sp spice/output_stage.sp
	$(KLAYOUT_PY) layout/extblock.py $(LEAVES:%=build/layout/%.gds) $(PLACED:%=build/layout/%.gds)
	$(KLAYOUT_PY) layout/render.py build/layout/core_layout.png \
		"$$(git describe --always --dirty 2>/dev/null || echo uncommitted), $$(date +%Y-%m-%d)" \
		build/layout/core.gds $(LEAVES:%=build/layout/%.gds)

clean:
	rm -rf build spec

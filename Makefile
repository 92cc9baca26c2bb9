# invar-dband

CONFIG := signoff/invar_dband.toml
VENV := build/venv
PYTHON ?= python3

.PHONY: all venv test tone sp noise power p1db lb-sweep signoff clean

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

sp noise power p1db:
	signoff sim $(CONFIG) $@ --corner tt

# Lb sweep of one stage, plotted to doc/lb_sweep.png (needs gnuplot-nox)
lb-sweep:
	signoff sim $(CONFIG) lb_sweep --corner fast_cold,slow_hot --at hg=0,1 -j 2 --out build/lb_sweep
	tclsh tools/plot_lb_sweep.tcl --run "$$(git describe --always --dirty 2>/dev/null || echo uncommitted), $$(date +%Y-%m-%d)" build/lb_sweep/spec/lb_sweep doc/lb_sweep.png

# the whole sign-off run
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec

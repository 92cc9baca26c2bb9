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

# model's figures table from the model bench's runs of the sign-off
# configuration (RUN) and of the model corners configuration (CORNERS_RUN)
CORNERS_RUN ?= build/signoff/invar_dband_model_corners
model-figures:
	tclsh tools/model_figures.tcl --run "$(LABEL)" $(RUN)/spec/model $(CORNERS_RUN)/spec/model \
		model/invar_dband_figures.svh

# real-number model: testbench, model top, table checks and lint (make test runs it too)
.PHONY: model-test
model-test:
	tclsh tests/model.test

# drawn leaves, when build/layout lacks them
# Every bench simulates the leaves' extraction, so the bench targets draw them
# first on a fresh clone. The picture is the last file that make layout writes.
LAYOUT_DRAWN := build/layout/core_layout.png
$(LAYOUT_DRAWN):
	$(MAKE) layout

tone kick sp noise power p1db lb-sweep signoff s2p: | $(LAYOUT_DRAWN)

# main bench at the typical corner
tone:
	signoff sim $(CONFIG) tone --corner tt

# ring-down after kicks inside the macro, in both ranges at the row's corner
kick:
	signoff sim $(CONFIG) kick --corner fast_cold -j 2

sp noise power p1db:
	signoff sim $(CONFIG) $@ --corner tt

# Lb sweep of each stage alone, plotted to doc/lb_sweep.png (stage 2) and
# doc/lb_sweep_input.png (stage 1); needs gnuplot-nox
# signoff sim exits with 1 when a row misses (each stage alone at fast_cold),
# so only a higher code stops here; the plot then refuses a missing case.
LB_SWEEP_RUN = signoff sim $(CONFIG) $(1) --corner fast_cold,slow_hot --at hg=0,1 -j 2 --out build/$(1); \
	status=$$?; [ $$status -le 1 ] || { echo "lb-sweep: signoff sim $(1) exited with $$status"; exit 1; }
# the commit (or "uncommitted") and the date, for the labels of plots and reports
TREE_LABEL = $$(git describe --always --dirty 2>/dev/null || echo uncommitted), $$(date +%Y-%m-%d)
lb-sweep:
	$(call LB_SWEEP_RUN,lb_sweep)
	tclsh tools/plot_lb_sweep.tcl --run "$(TREE_LABEL)" --stage "stage 2" build/lb_sweep/spec/lb_sweep doc/lb_sweep.png
	$(call LB_SWEEP_RUN,lb_sweep_input)
	tclsh tools/plot_lb_sweep.tcl --run "$(TREE_LABEL)" --stage "stage 1" build/lb_sweep_input/spec/lb_sweep_input doc/lb_sweep_input.png

# the whole sign-off run
signoff:
	signoff run $(CONFIG)

# S21 sigma at each corner over 200 samples of another draw, with its 95 %
# interval, in build/mismatch/s21_sigma.txt (about 16 minutes on 8 cores with
# MISMATCH_JOBS=8)
# Seed 7 draws samples 70001 on, none of which the default draw of the
# s21_sigma row shares. signoff sim exits with 1 when a row misses (the
# in-band mu), so only a higher code stops here; sigma_interval.tcl then
# refuses a run with another sample count or a missing corner.
MISMATCH_SAMPLES ?= 200
MISMATCH_SEED := 7
MISMATCH_JOBS ?= 2
MISMATCH_CORNERS ?= tt,slow_cold,slow_hot,fast_cold,fast_hot
MISMATCH_RUN := signoff sim $(CONFIG) sp --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	--seed $(MISMATCH_SEED) --at hg=1 --at lb_scale=1 --at gnd_scale=1
.PHONY: mismatch
mismatch:
	rm -rf build/mismatch
	$(MISMATCH_RUN) -j $(MISMATCH_JOBS) --out build/mismatch/run; status=$$?; \
		[ $$status -le 1 ] || { echo "mismatch: signoff sim exited with $$status"; exit 1; }
	tclsh tools/sigma_interval.tcl --row s21_sigma --samples $(MISMATCH_SAMPLES) --corners $(MISMATCH_CORNERS) \
		--label "$(TREE_LABEL), drawn leaves extracted: $(MISMATCH_RUN)" \
		build/mismatch/run/spec/values.csv build/mismatch/s21_sigma.txt

# drawn leaves into build/layout: Magic draws the core (core.tcl), the RF
# path's leaves (ports.tcl, supply.tcl, bias.tcl) and then the RF path's top
# cell with its load top (rf_path.tcl), each script with its own log; KLayout
# adds EXTBlock and renders build/layout/rf_path_layout.png and
# build/layout/core_layout.png (make datasheet renders the datasheet's copy)
LEAVES := hbt_array emitter_net base_cap coupling_cap mirror lb_damp
PLACED := stage1 stage2 core
PATH_LEAVES := rf_pad dc_block_in dc_block_out load_decap res_plates vcc_branch cb_divider mirror_decap bus_damp deq
PATH_PLACED := load_top rf_path
LAYOUT_SCRIPTS := core ports supply bias rf_path
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f $(LEAVES:%=build/layout/%.gds) $(PLACED:%=build/layout/%.gds) $(PATH_LEAVES:%=build/layout/%.gds) \
		$(PATH_PLACED:%=build/layout/%.gds) build/layout/wires.txt build/layout/core_layout.png \
		build/layout/rf_path_layout.png
	for script in $(LAYOUT_SCRIPTS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$script.tcl </dev/null >build/layout/$$script.log 2>&1 \
			|| { tail -20 build/layout/$$script.log; echo "layout: layout/$$script.tcl failed"; exit 1; }; \
	done
	tclsh tools/wires.tcl build/layout/wires.txt spice/cascode_core.sp spice/input_stage.sp spice/output_stage.sp \
		spice/match_in.sp spice/match_out.sp
	$(KLAYOUT_PY) layout/extblock.py $(LEAVES:%=build/layout/%.gds) $(PLACED:%=build/layout/%.gds) \
		$(PATH_LEAVES:%=build/layout/%.gds) $(PATH_PLACED:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pad_cap.tcl </dev/null >build/layout/pad_cap.log 2>&1 \
		|| { tail -20 build/layout/pad_cap.log; echo "layout: layout/pad_cap.tcl failed"; exit 1; }
	grep '^pad_cap:' build/layout/pad_cap.log
	$(KLAYOUT_PY) layout/render.py build/layout/rf_path_layout.png "$(TREE_LABEL)" build/layout/rf_path.gds
	$(KLAYOUT_PY) layout/render.py build/layout/core_layout.png "$(TREE_LABEL)" \
		build/layout/core.gds $(LEAVES:%=build/layout/%.gds)

# datasheet curves of one sign-off run into doc/datasheet (needs gnuplot), with
# the core rendered from the layout that the run simulated (make layout first)
RUN ?= build/signoff/invar_dband
LAYOUT ?= build/layout
LABEL ?= $(shell git describe --always --dirty 2>/dev/null || echo uncommitted), run of $(shell date -r $(RUN)/spec/table.md +%Y-%m-%d 2>/dev/null || echo unknown date)
.PHONY: datasheet s2p model-figures
datasheet:
	tclsh tools/plot_datasheet.tcl --label "$(LABEL)" --python "$(KLAYOUT_PY)" \
		--gds "$(if $(wildcard $(LAYOUT)/core.gds),$(LAYOUT)/core.gds $(LEAVES:%=$(LAYOUT)/%.gds))" \
		$(RUN) doc/datasheet

# Touchstone file of each corner and range into build/s2p
# The nominal lb_scale and gnd_scale fold the sp rows' own sweeps into one case
# a corner and range. signoff sim exits with 1 when a row misses (S21 in the
# low-power range against the high-gain limit), so each case's files are
# checked here instead: a whole sp.s2p, and the S21 that sparam.tcl read.
s2p:
	rm -rf build/s2p
	-signoff sim $(CONFIG) sp --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 \
		--at lb_scale=1 --at gnd_scale=1 --samples 0 -j 2 --out build/s2p_run
	mkdir -p build/s2p
	@commit="$$(git describe --always --dirty 2>/dev/null || echo uncommitted)"; \
	for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
		for hg in 1 0; do \
			if [ $$hg = 1 ]; then range=hg; words="high-gain range"; else range=lp; words="low-power range"; fi; \
			folder=build/s2p_run/spec/sp/$${corner}_gnd_scale_1.0_hg_$$hg.0_lb_scale_1.0; \
			[ -s $$folder/sp.s2p ] && grep -q '^s21_db = ' $$folder/post.log \
				|| { echo "s2p: $$folder has no sp.s2p, or its post.log no s21_db"; exit 1; }; \
			target=build/s2p/invar_dband_$${corner}_$$range.s2p; \
			{ echo "! invar-dband S-parameters, corner $$corner, $$words (RANGE = $$hg), commit $$commit"; \
			  echo "! signoff sim sp of $$(date +%Y-%m-%d), on the schematic with the drawn core leaves extracted"; \
			  cat $$folder/sp.s2p; } > $$target; \
			echo "wrote $$target"; \
		done; \
	done

clean:
	rm -rf build spec

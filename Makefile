# oshtide-relay: sizing tables, measurement tests and sign-off

PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam sparam_pkg kick drive_hi drive_lo idle envelope envelope_lo top model
JOBS ?= $(shell nproc)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

.PHONY: qpsk typical venv tables model gds extract layout-plot pytest signoff test crossings standby unmerged rc drops slice plots plot-runs drive-plots sparam-plot model-plots datasheet-table clean

# whole IP at the typical corner, every bench's figures, the benches side by side
typical: venv model extract
	signoff sim signoff/oshtide.toml $(BENCHES) --corner tt -j $(JOBS)

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tables: venv
	python3 design/gmid.py

# the PA model, compiled for ngspice
model: build/model/oshtide_pa.osdi

build/model/oshtide_pa.osdi: model/oshtide_pa.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the drawn blocks
gds: build/gds/pa_core.gds build/gds/driver.gds

build/gds/pa_core.gds: layout/pa_core.py layout/rows.py $(VENV)/ready
	python3 -m layout.pa_core $@

build/gds/driver.gds: layout/driver.py layout/rows.py $(VENV)/ready
	python3 -m layout.driver $@

# Magic's netlists of the drawn blocks, then their parallel fingers merged into one device each
extract: build/extracted/pa_core_merged.spice build/extracted/driver_merged.spice

build/extracted/pa_core_merged.spice: build/gds/pa_core.gds layout/merge_fingers.py signoff/pa_core.toml $(wildcard cells/*.spice)
	signoff extract -D merged= signoff/pa_core.toml pa_core
	python3 -m layout.merge_fingers build/extracted/pa_core.spice $@

build/extracted/driver_merged.spice: build/gds/driver.gds layout/merge_fingers.py signoff/driver.toml cells/driver.spice
	signoff extract -D merged= signoff/driver.toml driver
	python3 -m layout.merge_fingers build/extracted/driver.spice $@

# doc/layout.png and doc/layout_driver.png are generated from the drawn blocks; commit them after a change to a layout
layout-plot: gds
	python3 doc/plot_layout.py build/gds/pa_core.gds doc/layout.png
	python3 doc/plot_layout.py build/gds/driver.gds doc/layout_driver.png --cell driver

pytest: venv
	python3 -m pytest -q tests

signoff: venv model extract
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

test: tables model extract pytest signoff

# sign-off benches at the corner crossings, once outside CI; the figures land in build/signoff/crossings.sim.*
CROSSINGS := ff_1v62_85,ff_1v62_m40,ss_1v98_m40,ss_1v62_85_rclow,ss_1v62_m40_rclow,ff_1v98_m40_rchigh,tt_1v8_27_rchigh,tt_1v8_27_rclow,fs_1v62_m40_rctyp,fs_1v62_85_rctyp,fs_1v98_m40_rctyp,fs_1v98_85_rctyp,sf_1v62_m40_rctyp,sf_1v62_85_rctyp,sf_1v98_m40_rctyp,sf_1v98_85_rctyp
crossings: venv extract
	signoff sim design/crossings.toml sparam sparam_pkg drive_hi drive_lo envelope envelope_lo --corner $(CROSSINGS) --samples 0 -j $(JOBS)

SIGNOFF_CORNERS := tt,ss_1v62_m40,ss_1v62_85,ff_1v98_m40,fs_1v62_85,ff_1v98_85

# supply power with ibias at 0 at the sign-off corners, once outside CI
standby: venv extract
	signoff sim design/standby.toml standby --corner $(SIGNOFF_CORNERS) --samples 0 -j $(JOBS)

# the merged netlist against Magic's own, once outside CI: sparam and drive_hi at the sign-off corners,
# then 20 mismatch samples of sparam and idle at tt on each
unmerged: venv extract
	signoff sim design/unmerged.toml sparam drive_hi --corner $(SIGNOFF_CORNERS) --samples 0 -j $(JOBS)
	signoff sim signoff/oshtide.toml sparam drive_hi --corner $(SIGNOFF_CORNERS) --samples 0 -j $(JOBS)
	signoff sim design/unmerged.toml sparam idle --corner tt --samples 20 -j $(JOBS)
	signoff sim signoff/oshtide.toml sparam idle --corner tt --samples 20 -j $(JOBS)

# the QPSK record on the transistors of each range beside the model, at tt, once outside CI: the model
# bench first, for the model and the input level at which it printed its ACLR; signoff sim exits 1
# while a row of the model bench is missed, so the model's own record decides whether it ran
qpsk: venv model extract
	signoff sim signoff/oshtide.toml model --corner tt -j 1 || test -s $(MODEL_RUN)/model.json
	MODEL_RUN=$(CURDIR)/$(MODEL_RUN) signoff sim design/qpsk.toml qpsk --corner tt -j 1

# drive_hi on the core extracted with resistance, at the three slow corners, once outside CI;
# one corner at a time, since each ngspice run holds about 13 GB
RC_CORNERS := ss_1v62_85,ss_1v62_m40,fs_1v62_85
rc: venv gds
	signoff sim design/rc.toml drive_hi --corner $(RC_CORNERS) -j 1

# the peak drops on the drain and vss_pa at 110 mA, solved on the core extracted with resistance;
# signoff extract writes that netlist over the capacitance-only one, which is extracted again after
RC_DIR := build/signoff/rc.extract.pa_core/cells/pa_core/rc
drops: venv gds
	signoff extract design/rc.toml pa_core
	mv build/extracted/pa_core.spice build/extracted/pa_core_rc.spice
	python3 -m layout.ir_drop build/extracted/pa_core_rc.spice --net drain --current 0.110 \
		--coordinates $(RC_DIR)/flat.res.ext --rows $$(python3 -m layout.pa_core --rows 4)
	python3 -m layout.ir_drop build/extracted/pa_core_rc.spice --net vss_pa --current 0.110 --source-of pa_gate \
		--coordinates $(RC_DIR)/flat.res.ext --rows $$(python3 -m layout.pa_core --rows 4)
	signoff extract -D merged= signoff/pa_core.toml pa_core

# one slice of the stage drawn alone and extracted with resistance, its drops at a quarter of the peak
SLICE_DIR := build/signoff/slice.extract.pa_slice/cells/pa_slice/rc
slice: venv
	python3 -m layout.pa_core --slice build/gds/pa_slice.gds
	signoff extract design/slice.toml pa_slice
	python3 -m layout.ir_drop build/extracted/pa_slice.spice --net drain --current 0.0275 \
		--coordinates $(SLICE_DIR)/flat.res.ext --rows $$(python3 -m layout.pa_core --rows 1)
	python3 -m layout.ir_drop build/extracted/pa_slice.spice --net vss_pa --current 0.0275 --source-of pa_gate \
		--coordinates $(SLICE_DIR)/flat.res.ext --rows $$(python3 -m layout.pa_core --rows 1)

# the drive and S-parameter plots, from sparam and both drive benches at tt and the slowest corner
PLOT_CORNERS := tt,fs_1v62_85
PLOT_RUN := build/signoff/oshtide.sim.sparam+drive_hi+drive_lo/spec
PLOT := PYTHONPATH=. python3
plots: plot-runs
	$(MAKE) drive-plots sparam-plot model-plots

plot-runs: venv extract
	signoff sim signoff/oshtide.toml sparam drive_hi drive_lo --corner $(PLOT_CORNERS) -j $(JOBS)

drive-plots: venv
	$(PLOT) doc/plot_drive.py doc/drive_tt.png --record "high range" $(PLOT_RUN)/drive_hi/tt/drive.txt --record "low range" $(PLOT_RUN)/drive_lo/tt/drive.txt
	$(PLOT) doc/plot_drive.py doc/drive_worst.png --against-input \
		--record "high range, tt" $(PLOT_RUN)/drive_hi/tt/drive.txt \
		--record "high range, fs_1v62_85" $(PLOT_RUN)/drive_hi/fs_1v62_85/drive.txt \
		--record "low range, tt" $(PLOT_RUN)/drive_lo/tt/drive.txt \
		--record "low range, fs_1v62_85" $(PLOT_RUN)/drive_lo/fs_1v62_85/drive.txt

sparam-plot: venv
	$(PLOT) doc/plot_sparam.py doc/sparam.png --record "high range" $(PLOT_RUN)/sparam/tt/sparam_hi.txt --record "low range" $(PLOT_RUN)/sparam/tt/sparam_lo.txt

# AM-AM and AM-PM, envelope step and ACLR spectrum of the model against its transistors at tt
MODEL_RUN := build/signoff/oshtide.sim.model/spec/model/tt
model-plots: venv model extract
	signoff sim signoff/oshtide.toml model --corner tt || test -s $(MODEL_RUN)/model.json
	$(PLOT) doc/plot_model.py $(MODEL_RUN) --am doc/model_am.png --step doc/model_step.png --spectrum doc/aclr_spectrum.png

# the datasheet's table of sign-off rows from a signoff run's values; RUN names that run in the caption
VALUES := build/signoff/oshtide/spec/values.csv
TRANSISTOR_BENCHES := sparam,sparam_pkg,kick,drive_hi,drive_lo,idle,envelope,envelope_lo,top
datasheet-table: venv
	@test -n "$(RUN)" || { echo 'datasheet-table: give the run, as RUN="CI run of commit abc1234"' >&2; exit 1; }
	python3 doc/datasheet_table.py $(VALUES) --limits signoff/oshtide.limits.toml --own signoff/oshtide.toml --run "$(RUN)" \
		--source "$(TRANSISTOR_BENCHES)=extracted blocks" --source "model=model" --output doc/datasheet_table.rst

clean:
	rm -rf build

# SAVIR constant-gm bias reference

CONFIG := signoff/savir.toml
DRAWN := signoff/savir_drawn.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
FUNCTION_LOG := build/signoff/savir.sim.function/spec/function/tt/run.log
SIZING := build/sizing
CURVES := curves/savir_curves.toml
CURVE_RUNS := $(foreach bench,psrr noise,$(foreach corner,tt ss_cold ff_hot,curve/$(bench)/$(corner)))

.PHONY: deps layout picture function model test pytest signoff drawn pending decide sizing montecarlo trim crossings curves rc compare plots clean

# install the Python packages that benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# draw the layout cells into build/gds
layout:
	$(PYTHON_EXE) layout/draw.py

# draw the core's and the macro's pictures for the documents into doc/plots
picture: deps layout
	$(PYTHON) layout/picture.py savir_core 1400
	$(PYTHON) layout/picture.py savir_top 1400

# run the function bench at typical and print its figures and operating point
function: deps layout
	signoff sim $(CONFIG) function --corner tt
	@grep -E '^(node voltages|saturation margin|drain-source voltage|  )' $(FUNCTION_LOG)

# run the model bench at typical and print its figures
model: deps layout
	signoff sim $(CONFIG) model --corner tt

# run everything that CI runs
test: deps pytest pending drawn signoff

# the stability known answer simulates the drawn core, so the layout comes first
pytest: layout
	$(PYTHON) -m pytest -v tests

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

signoff: layout
	signoff run $(CONFIG)

drawn: layout
	signoff run $(DRAWN)

# rerun the recorded core decisions (R1 segment length, with and without a head TC), outside CI
decide: deps
	rm -rf build/decide && git worktree add --force --detach build/decide HEAD
	$(PYTHON) scripts/decide_core.py build/decide --widths 1.41 --segments 0.51,1,1.5 --shares 0.011
	$(PYTHON) scripts/decide_core.py build/decide --widths 1.41 --segments 0.51,1,1.5 --shares 0.011 --head-tc
	git worktree remove --force build/decide

# predict sigma/mean of ISNK0 device by device and propose the least-area split at 1%
# M1/M2 keep the size that the gm drift sets
sizing: deps
	signoff sim $(CONFIG) function --corner tt --schematic -j 2 --out $(SIZING)/function
	$(PYTHON) -m sizing predict --out $(SIZING) --reference $(SIZING)/function/spec/function/tt/function.dat --hold M1/M2

# sample the mismatch bench 200 times at typical and print sigma/mean beside the prediction
montecarlo: sizing
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --out $(SIZING)/montecarlo || \
	  echo "montecarlo: signoff sim exited non-zero, as it does for a missed row; every sample is read below"
	$(PYTHON) -m sizing montecarlo $(SIZING)/montecarlo/spec/mismatch --samples 200 --prediction $(SIZING)/prediction.csv

# search the trim code of 200 mismatch samples at typical and report the share of outputs within 2%
# A sample whose run failed gives no figures, and share.py then fails, so the status of signoff sim is not used.
TRIM_OUT := build/trim
trim: deps layout
	signoff sim trim/montecarlo.toml trim_search --corner tt --samples 200 -j 2 --out $(TRIM_OUT) || \
	  echo "trim: signoff sim exited non-zero; every sample is read below"
	$(PYTHON) trim/share.py $(TRIM_OUT)/spec/trim_search --samples 200

# run every block's benches at the crossings that the sign-off corners leave out, outside CI
crossings: deps
	$(PYTHON) scripts/crossings.py crossings/savir_crossings.toml --jobs 2

# draw the supply rejection and noise curves at three corners, two runs at a time, outside CI
# The psrr bench has rows in the sign-off configuration, the noise bench only in the curves one.
curves: deps layout
	$(MAKE) --no-print-directory -j 2 $(CURVE_RUNS)
	@echo "curves: the CSV files"
	@for run in $(CURVE_RUNS:curve/%=%); do \
	  bench=$${run%%/*}; corner=$${run#*/}; csv=build/curves/$$run/spec/$$bench/$$corner/$$bench.csv; \
	  test -f $$csv || { echo "curves: $$csv is missing" >&2; exit 1; }; echo "  $$csv"; \
	done

curve/%:
	signoff sim $(if $(filter psrr,$(word 1,$(subst /, ,$*))),$(CONFIG),$(CURVES)) $(word 1,$(subst /, ,$*)) \
	  --corner $(word 2,$(subst /, ,$*)) -j 1 --out build/curves/$*

# run the function and gm benches on an RC extraction of the drawn cells beside the sign-off one, outside CI
RC := rc/savir_rc.toml
RC_OUT := build/rc
RC_CORNERS := tt,ss_cold,ff_hot

# signoff sim judges the iout row of $(CONFIG) at every corner that it runs and exits non-zero at
# ss_cold and ff_hot, so its status is not used. rc_compare.py fails on any run without its figures.
rc: deps layout
	signoff sim $(RC) function --corner $(RC_CORNERS) -j 2 --out $(RC_OUT)/rc/function || true
	signoff sim $(RC) gm --corner $(RC_CORNERS) -j 2 --out $(RC_OUT)/rc/gm || true
	signoff sim $(CONFIG) function --corner $(RC_CORNERS) -j 2 --out $(RC_OUT)/c/function || true
	signoff sim $(CONFIG) gm --corner $(RC_CORNERS) -j 2 --out $(RC_OUT)/c/gm || true
	$(PYTHON) scripts/rc_compare.py $(RC_OUT)

# every row's figures on the drawn blocks' extraction beside the schematic, at every corner, outside CI
# signoff sim exits non-zero where a row is missed at a corner that it is not set for, so its
# status is not used; netlist_compare.py fails unless every row has its figures on both netlists.
COMPARE := build/compare
COMPARE_BENCHES := function gm supply startup powerdown sink iq stability model psrr
compare: deps layout
	signoff sim $(CONFIG) $(COMPARE_BENCHES) --corner tt,ss_cold,ff_hot -j 2 --out $(COMPARE)/drawn || true
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --out $(COMPARE)/drawn_mismatch || true
	signoff sim $(CONFIG) $(COMPARE_BENCHES) --corner tt,ss_cold,ff_hot -j 2 --schematic --out $(COMPARE)/schematic || true
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --schematic --out $(COMPARE)/schematic_mismatch || true
	cat $(COMPARE)/drawn/spec/values.csv > $(COMPARE)/drawn.csv
	tail -n +2 $(COMPARE)/drawn_mismatch/spec/values.csv >> $(COMPARE)/drawn.csv
	cat $(COMPARE)/schematic/spec/values.csv > $(COMPARE)/schematic.csv
	tail -n +2 $(COMPARE)/schematic_mismatch/spec/values.csv >> $(COMPARE)/schematic.csv
	$(PYTHON) scripts/netlist_compare.py $(COMPARE)/drawn.csv $(COMPARE)/schematic.csv

# datasheet plots from their own runs in build/plots
PLOTS := build/plots
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOT_BENCHES := gm supply startup powerdown model psrr
PLOT_CURVES := noise
GDS := build/gds/savir_core.gds build/gds/savir_startup.gds
RUN_INPUTS := $(CONFIG) signoff/savir.limits.toml $(GDS) \
  $(wildcard cells/*.spice benches/*.sp benches/include/*.sp benches/*.py model/*.va model/*.py)

# draw the layout again when its scripts change
$(GDS) &: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/draw.py

# run a bench at the three corners; signoff empties the folder first, so the stamp goes with it
$(PLOT_BENCHES:%=$(PLOTS)/%/made): $(PLOTS)/%/made: $(RUN_INPUTS)
	signoff sim $(CONFIG) $* --corner $(PLOT_CORNERS) -j 2 --out $(PLOTS)/$*
	touch $@

# the noise bench of the curves configuration
$(PLOT_CURVES:%=$(PLOTS)/%/made): $(PLOTS)/%/made: $(RUN_INPUTS) $(CURVES)
	signoff sim $(CURVES) $* --corner $(PLOT_CORNERS) -j 2 --out $(PLOTS)/$*
	touch $@

$(PLOTS)/mismatch/made: $(RUN_INPUTS)
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --out $(PLOTS)/mismatch
	touch $@

# the psrr bench on copies of the tracked files with the bank simulated from its schematic, with
# and without its filter rows, for the design notes' comparison; the copies live in build/
PATCH_filtered := curves/bank_schematic.patch
PATCH_unfiltered := curves/bank_without_filter.patch
$(PLOTS)/psrr_filtered/made $(PLOTS)/psrr_unfiltered/made: $(PLOTS)/psrr_%/made: $(RUN_INPUTS) curves/bank_schematic.patch curves/bank_without_filter.patch
	rm -rf build/$* && mkdir -p build/$*
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/$*
	cd build/$* && patch -p1 --quiet < $(PATCH_$*) && $(PYTHON_EXE) layout/draw.py
	cd build/$* && signoff sim $(CONFIG) psrr --corner $(PLOT_CORNERS) -j 2 --out $(abspath $(PLOTS))/psrr_$*
	touch $@

$(SIZING)/prediction.csv: $(wildcard cells/*.spice sizing/*.py)
	$(MAKE) sizing

# keep to two ngspice jobs even under make -j
.NOTPARALLEL: plots

plots: deps $(PLOT_BENCHES:%=$(PLOTS)/%/made) $(PLOT_CURVES:%=$(PLOTS)/%/made) $(PLOTS)/mismatch/made $(PLOTS)/psrr_filtered/made $(PLOTS)/psrr_unfiltered/made $(SIZING)/prediction.csv
	$(PYTHON) doc/plots.py --out doc/plots \
	  --gm $(PLOTS)/gm/spec/gm --supply $(PLOTS)/supply/spec/supply \
	  --startup $(PLOTS)/startup/spec/startup --powerdown $(PLOTS)/powerdown/spec/powerdown \
	  --mismatch $(PLOTS)/mismatch/spec/mismatch --prediction $(SIZING)/prediction.csv \
	  --psrr $(PLOTS)/psrr/spec/psrr --noise $(PLOTS)/noise/spec/noise --model $(PLOTS)/model/spec/model \
	  --filtered $(PLOTS)/psrr_filtered/spec/psrr --unfiltered $(PLOTS)/psrr_unfiltered/spec/psrr


clean:
	rm -rf build

# SAVIR constant-gm bias reference

CONFIG := signoff/savir.toml
DRAWN := signoff/savir_drawn.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
FUNCTION_LOG := build/signoff/savir.sim.function/spec/function/tt/run.log
SIZING := build/sizing

.PHONY: deps layout picture function model test pytest signoff drawn pending decide sizing montecarlo crossings clean

# install the Python packages that benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# draw the layout cells into build/gds
layout:
	$(PYTHON_EXE) layout/draw.py

# draw the core's picture for the documents into doc/plots
picture: layout
	$(PYTHON_EXE) layout/picture.py savir_core 1400

# run the function bench at typical and print its figures and operating point
function: deps layout
	signoff sim $(CONFIG) function --corner tt
	@grep -E '^(node voltages|saturation margin|drain-source voltage|  )' $(FUNCTION_LOG)

# run the model bench at typical and print its figures
model: deps layout
	signoff sim $(CONFIG) model --corner tt

# run everything that CI runs
test: deps pytest pending drawn signoff

pytest:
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
	$(PYTHON) scripts/decide_core.py build/decide --widths 1.41 --segments 1.5,2,3 --shares 0.05
	$(PYTHON) scripts/decide_core.py build/decide --widths 1.41 --segments 1.5,2,3 --shares 0.05 --head-tc
	git worktree remove --force build/decide

# predict sigma/mean of ISNK0 device by device and propose the least-area split at 1%
sizing: deps
	signoff sim $(CONFIG) function --corner tt --schematic -j 2 --out $(SIZING)/function
	$(PYTHON) -m sizing predict --out $(SIZING) --reference $(SIZING)/function/spec/function/tt/function.dat

# sample the mismatch bench 200 times at typical and print sigma/mean beside the prediction
montecarlo: sizing
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --out $(SIZING)/montecarlo || \
	  echo "montecarlo: signoff sim exited non-zero, as it does for a missed row; every sample is read below"
	$(PYTHON) -m sizing montecarlo $(SIZING)/montecarlo/spec/mismatch --samples 200 --prediction $(SIZING)/prediction.csv

# run every block's benches at the crossings that the sign-off corners leave out, outside CI
crossings: deps
	$(PYTHON) scripts/crossings.py crossings/savir_crossings.toml --jobs 2

clean:
	rm -rf build

# SAVIR constant-gm bias reference

CONFIG := signoff/savir.toml
PYTHON ?= python3
FUNCTION_LOG := build/signoff/savir.sim.function/spec/function/tt/run.log
SIZING := build/sizing

.PHONY: deps function test pytest signoff pending decide sizing montecarlo clean

# install the Python packages that benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# run the function bench at typical and print its figures and operating point
function: deps
	signoff sim $(CONFIG) function --corner tt
	@grep -E '^(node voltages|saturation margin|  )' $(FUNCTION_LOG)

# run everything that CI runs
test: deps pytest pending signoff

pytest:
	$(PYTHON) -m pytest -v tests

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

# rerun the recorded core decisions (bulk connection, R2 share), outside CI
decide: deps
	rm -rf build/decide && git worktree add --force --detach build/decide HEAD
	$(PYTHON) scripts/decide_core.py build/decide --shares 0,0.05,0.1,0.2 --segments 2,5 --bulks ground,well
	git worktree remove --force build/decide

# predict sigma/mean of ISNK0 device by device and propose the least-area split at 1%
sizing: deps
	signoff sim $(CONFIG) function --corner tt -j 2 --out $(SIZING)/function
	$(PYTHON) -m sizing predict --out $(SIZING) --reference $(SIZING)/function/spec/function/tt/function.dat

# sample the mismatch bench 200 times at typical and print sigma/mean beside the prediction
montecarlo: sizing
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 -j 2 --out $(SIZING)/montecarlo || \
	  echo "montecarlo: signoff sim exited non-zero, as it does for a missed row; every sample is read below"
	$(PYTHON) -m sizing montecarlo $(SIZING)/montecarlo/spec/mismatch --samples 200 --prediction $(SIZING)/prediction.csv

clean:
	rm -rf build

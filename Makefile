# SAVIR constant-gm bias reference

CONFIG := signoff/savir.toml
DRAWN := signoff/savir_drawn.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
FUNCTION_LOG := build/signoff/savir.sim.function/spec/function/tt/run.log

.PHONY: deps layout picture function test pytest signoff drawn pending decide clean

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
	@grep -E '^(node voltages|saturation margin|  )' $(FUNCTION_LOG)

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

clean:
	rm -rf build

# SAVIR constant-gm bias reference

CONFIG := signoff/savir.toml
PYTHON ?= python3
FUNCTION_LOG := build/signoff/savir.sim.function/spec/function/tt/run.log

.PHONY: deps function test pytest signoff pending decide crossings clean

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

# run every block's benches at the crossings that the sign-off corners leave out, outside CI
crossings: deps
	$(PYTHON) scripts/crossings.py crossings/savir_crossings.toml --jobs 2

clean:
	rm -rf build

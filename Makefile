# carecomp: `make` rebuilds every cell from source, signs it off, characterises it, routes the
# block and writes the reports; `make test` runs the same and then the tests.
PY    ?= .venv/bin/python
BUILD ?= build
JOBS  ?= $(shell nproc 2>/dev/null || echo 2)
STEPS  = gds drc_magic drc_klayout kitxor extract lvs sim lef liberty block

.PHONY: all setup flow report test update-views clean $(STEPS)

all: setup flow report

setup: .venv/.stamp
.venv/.stamp: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh
	touch $@

# every step runs even when an earlier one fails, so one run shows every miss; the
# exit status of the whole flow is kept for the tests (tests/test_signoff.py).
flow: setup
	mkdir -p $(BUILD)
	$(PY) -m carecomp.flow all --build $(BUILD) --jobs $(JOBS); echo $$? > $(BUILD)/flow.rc
	$(PY) scripts/report.py --build $(BUILD)
	$(PY) -m carecomp.beside --build $(BUILD) --jobs $(JOBS)

report: setup
	$(PY) -m carecomp.flow report --build $(BUILD)

$(STEPS): setup
	$(PY) -m carecomp.flow $@ --build $(BUILD)

test: setup flow
	$(PY) -m pytest -n $(JOBS) -p no:cacheprovider -rA tests

# copy the regenerated LEF and Liberty views over the committed ones (a deliberate act;
# the LEF and Liberty gates compare the two)
update-views: setup
	$(PY) -m carecomp.views update --build $(BUILD)

clean:
	rm -rf $(BUILD)

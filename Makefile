PYTHON ?= python3
VENV := .venv
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SIZINGS := $(wildcard cells/*/sizing.toml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: venv unit cells signoff test
.NOTPARALLEL:

test: venv unit cells signoff

venv: $(VENV)/installed

# The python3 on PATH may be a pyenv shim, so the venv is made from the
# interpreter that the shim resolves to, found once by its own sys.executable.
$(VENV)/bin/python:
	@found=$$(command -v $(PYTHON)) || { echo "make: $(PYTHON) is not on PATH" >&2; exit 1; }; \
	interpreter=$$($$found -c 'import sys; print(sys.executable)') || { echo "make: $$found does not run" >&2; exit 1; }; \
	$$interpreter -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "make: coasize needs Python 3.11 or later, $$interpreter is $$($$interpreter -V 2>&1)" >&2; exit 1; }; \
	echo "make: $(VENV) from $$interpreter ($$($$interpreter -V 2>&1))"; \
	$$interpreter -m venv $(VENV) || { rm -rf $(VENV); echo "make: $$interpreter -m venv failed" >&2; exit 1; }

$(VENV)/installed: $(VENV)/bin/python pyproject.toml
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test,plots]'
	touch $@

unit: venv
	@$(VENV)/bin/python -m pytest; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make: pytest collected no tests" >&2; fi; \
	exit $$status

cells: venv
	@test -n "$(SIZINGS)" || { echo "make: no cells/*/sizing.toml" >&2; exit 1; }
	@set -e; for sizing in $(SIZINGS); do \
		echo "coasize layout $$sizing"; $(VENV)/bin/coasize layout $$sizing; \
		echo "coasize netlist $$sizing"; $(VENV)/bin/coasize netlist $$sizing; \
	done

# signoff starts the benches' post scripts with the python3 on PATH, which
# must be the venv's (design review, finding 6)
signoff: venv
	@test -n "$(CONFIGS)" || { echo "make: no signoff configuration" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

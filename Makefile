PYTHON ?= python3
VENV := .venv
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SIZINGS := $(wildcard cells/*/sizing.toml)
CONFIGS := $(filter-out %.limits.toml %.rows.toml,$(wildcard signoff/*.toml))

# datasheet of dense6t
SPEC := signoff/dense6t.toml
SPEC_RUN := build/signoff/dense6t/spec
VALUES := doc/dense6t_values.csv
PICTURES := doc/dense6t_cell.png doc/dense6t_tile8x8.png doc/dense6t_read_butterfly.png doc/dense6t_read_butterfly_mismatch.png \
	doc/dense6t_write.png doc/dense6t_ncurve.png doc/dense6t_drv_histogram.png doc/dense6t_pattern.png
DATASHEET := $(VALUES) doc/dense6t_values.rst $(PICTURES)

.PHONY: venv unit cells signoff test datasheet sweep drv-curve
.NOTPARALLEL:

test: venv unit cells signoff

venv: $(VENV)/installed

# made from the interpreter behind a pyenv shim, found by its own sys.executable,
# since a venv made from the shim stops working with an empty HOME
$(VENV)/bin/python:
	@found=$$(command -v $(PYTHON)) || { echo "make: $(PYTHON) is not on PATH" >&2; exit 1; }; \
	interpreter=$$($$found -c 'import sys; print(sys.executable)') || { echo "make: $$found does not run" >&2; exit 1; }; \
	$$interpreter -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "make: coasize needs Python 3.11 or later, $$interpreter is $$($$interpreter -V 2>&1)" >&2; exit 1; }; \
	echo "make: $(VENV) from $$interpreter ($$($$interpreter -V 2>&1))"; \
	$$interpreter -m venv $(VENV) || { rm -rf $(VENV); echo "make: $$interpreter -m venv failed" >&2; exit 1; }

$(VENV)/installed: $(VENV)/bin/python pyproject.toml
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test,plots,cluster]'
	touch $@

unit: venv
	@$(VENV)/bin/python -m pytest; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make: pytest collected no tests" >&2; fi; \
	exit $$status

sweep: venv
	$(VENV)/bin/coasize sweep sweeps/default.toml -j $(JOBS)

cells: venv
	@test -n "$(SIZINGS)" || { echo "make: no cells/*/sizing.toml" >&2; exit 1; }
	@set -e; for sizing in $(SIZINGS); do \
		echo "coasize layout $$sizing"; $(VENV)/bin/coasize layout $$sizing; \
		echo "coasize netlist $$sizing"; $(VENV)/bin/coasize netlist $$sizing; \
	done

# signoff starts the post scripts with the python3 on PATH, and only the venv's has scipy
signoff: venv
	@test -n "$(CONFIGS)" || { echo "make: no signoff configuration" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# the tree is judged clean or not before the run, not counting the files this target writes
# each folder is set on a line of its own, since set -e misses a failure inside a command's arguments
datasheet: venv cells
	@set -e; \
	say() { line=; for word in "$$@"; do case "$$word" in *" "*) line="$$line '$$word'";; \
		*) line="$$line $$word";; esac; done; echo "$${line# }"; "$$@"; }; \
	least() { $(VENV)/bin/coasize least $(VALUES) $$1 --spec $(SPEC); }; \
	command="signoff run $(SPEC) --only spec -j $(JOBS)"; \
	commit=$$(git rev-parse --short HEAD); \
	changes=$$(git status --porcelain -- . $(foreach file,$(DATASHEET),':(exclude)$(file)')); \
	uncommitted=; if [ -n "$$changes" ]; then uncommitted=--uncommitted; fi; \
	echo "$$command at commit $$commit$${uncommitted:+, with uncommitted changes}"; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $$command; \
	echo "copy $(SPEC_RUN)/values.csv to $(VALUES)"; \
	test -f $(SPEC_RUN)/values.csv || { echo "make: $(SPEC_RUN)/values.csv not found" >&2; exit 1; }; \
	{ printf '# copied by make datasheet from the spec check, %s\r\n' $(SPEC_RUN)/values.csv; \
		cat $(SPEC_RUN)/values.csv; } > $(VALUES).partial; \
	mv $(VALUES).partial $(VALUES); \
	say $(VENV)/bin/coasize datasheet $(VALUES) doc/dense6t_values.rst --spec $(SPEC) \
		--run "$$command" --commit $$commit $$uncommitted; \
	say $(VENV)/bin/coasize picture build/gds/dense6t_cell.gds doc/dense6t_cell.png; \
	say $(VENV)/bin/coasize picture build/gds/dense6t_tile8x8.gds doc/dense6t_tile8x8.png; \
	folder=$$(least read_snm); \
	say $(VENV)/bin/coasize plot butterfly $(SPEC_RUN)/$$folder doc/dense6t_read_butterfly.png; \
	folder=$$(least read_snm_mismatch); \
	say $(VENV)/bin/coasize plot butterfly $(SPEC_RUN)/$$folder doc/dense6t_read_butterfly_mismatch.png; \
	folder=$$(least write_margin); \
	say $(VENV)/bin/coasize plot write $(SPEC_RUN)/$$folder doc/dense6t_write.png; \
	folder=$$(least write_trip_current); \
	say $(VENV)/bin/coasize plot ncurve $(SPEC_RUN)/$$folder doc/dense6t_ncurve.png; \
	say $(VENV)/bin/python -m coasize.plot histogram $(VALUES) drv doc/dense6t_drv_histogram.png --spec $(SPEC); \
	folder=$$(least pattern_least_split); \
	say $(VENV)/bin/coasize plot pattern $(SPEC_RUN)/$$folder doc/dense6t_pattern.png

# the smaller hold lobe against the supply, outside make test: signoff sim of the retention bench, then a scan of each run
drv-curve: venv cells
	$(VENV)/bin/python scripts/drv_curve.py -j $(JOBS) --csv doc/dense6t_drv_curve.csv --png doc/dense6t_drv_curve.png

# the mismatch stage's samples of dense6t against signoff sim's 40, outside make test (about 15 minutes on 2 cores);
# writes tests/cases/mismatch/agreement.csv and cost.csv, which test_committed_agreement holds
.PHONY: mismatch-agreement
mismatch-agreement: venv cells
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(VENV)/bin/python scripts/mismatch_agreement.py

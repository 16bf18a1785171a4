# TERSE job control: thin wrappers around `terse` and `signoff`.
PYTHON ?= .venv/bin/python
TERSE  ?= .venv/bin/terse
CORNER ?= tt_025C_1v80
CELLS  ?= sky130_fd_sc_hd__dfxtp_1
LIB     = terse_sky130_fd_sc_hd_seq__$(CORNER)

.PHONY: venv lib ci-sample test signoff pending grid pushout

venv: .venv/bin/terse
.venv/bin/terse: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# The main job: characterise the cells at the corner into libraries/ (committed).
lib: venv
	$(TERSE) characterize $(addprefix --cell ,$(CELLS)) --corner $(CORNER) --out libraries

# The CI sample: the same job into build/lib/, compared with libraries/ by signoff's [[rebuilt]].
ci-sample: venv
	$(TERSE) characterize $(addprefix --cell ,$(CELLS)) --corner $(CORNER) --out build/lib --quiet

test: venv
	$(PYTHON) -m pytest -q

grid: venv
	$(TERSE) grid $(CELLS)

pushout: venv
	$(TERSE) pushout

signoff:
	signoff run signoff/hd_seq.toml

pending: venv
	$(PYTHON) -m terse.pending signoff/pending

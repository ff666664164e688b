PYTHON := .venv/bin/python

.PHONY: run test

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

run: .venv/ready
	PATH="$(CURDIR)/.venv/bin:$$PATH" $(PYTHON) -m zirc run

test: .venv/ready
	PATH="$(CURDIR)/.venv/bin:$$PATH" $(PYTHON) -m pytest -q
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/zirc_sky130.toml

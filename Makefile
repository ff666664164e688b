PYTHON := .venv/bin/python
# klayout-pex, the SG13G2 peer extraction, wants Python 3.12
KPEX_VERSION := 0.6.12
KPEX_PYTHON ?= $(firstword $(wildcard $(or $(PYENV_ROOT),/root/.pyenv)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
TOOLS_PATH := PATH="$(CURDIR)/.venv/bin:$$PATH" ZIRC_KPEX="$(CURDIR)/.kpex/bin/kpex"
APT_GET ?= apt-get

.PHONY: run test tools

# pdftotext from Debian's poppler-utils
# The install runs while make expands the recipe, even under make -n. A failure thus ends in the one line of
# $(error) and not in the extra recipe error line of make.
POPPLER_INSTALL = $(APT_GET) install -y --no-install-recommends poppler-utils
PDFTOTEXT_MISSING := pdftotext is not on PATH and poppler-utils could not be installed; install the Debian package poppler-utils

tools:
	@: $(or $(shell command -v pdftotext || { { $(POPPLER_INSTALL) || { $(APT_GET) update && $(POPPLER_INSTALL); }; } >/dev/null 2>&1; command -v pdftotext; }),$(error $(PDFTOTEXT_MISSING)))

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

.kpex/ready: Makefile
	@test -n "$(KPEX_PYTHON)" || { echo "make: no Python 3.12 for klayout-pex; set KPEX_PYTHON" >&2; exit 1; }
	$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' || { echo "make: $(KPEX_PYTHON) is not Python 3.12" >&2; exit 1; }
	rm -rf .kpex
	$(KPEX_PYTHON) -m venv .kpex
	.kpex/bin/python -m pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

run: tools .venv/ready .kpex/ready
	$(TOOLS_PATH) $(PYTHON) -m zirc run --kit sky130A
	$(TOOLS_PATH) $(PYTHON) -m zirc run --kit ihp-sg13g2
	$(TOOLS_PATH) $(PYTHON) -m zirc cells --kit sky130A

# numpy with every dispatched kernel group of x86-64 turned off, so that a test whose outcome rests on the kernels
# that numpy picks for the host fails here on any host
BASELINE := NPY_DISABLE_CPU_FEATURES="X86_V3 X86_V4 AVX512_ICL AVX512_SPR"
BASELINE_CHECK := import sys; from numpy._core._multiarray_umath import __cpu_dispatch__, __cpu_features__; \
	on = [name for name in __cpu_dispatch__ if __cpu_features__.get(name)]; \
	sys.exit(f"make: numpy still dispatches {on} in the baseline run" if on else 0)

test: tools .venv/ready .kpex/ready
	$(TOOLS_PATH) $(PYTHON) -m pytest -q
	$(BASELINE) $(PYTHON) -c '$(BASELINE_CHECK)'
	$(TOOLS_PATH) $(BASELINE) $(PYTHON) -m pytest -q tests/test_fit.py
	$(TOOLS_PATH) signoff run signoff/zirc_sky130.toml
	$(TOOLS_PATH) signoff run signoff/zirc_sg13g2.toml
	$(TOOLS_PATH) $(PYTHON) -m zirc cells --kit sky130A
	$(TOOLS_PATH) signoff run signoff/zirc_sky130_cells.toml

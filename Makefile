PYTHON ?= python3
CONFIG := signoff/cahtune.toml

.PHONY: all layout netlists sizing test pytest signoff clean

all: layout netlists

layout:
	$(PYTHON) -m cahtune.layout --build build

netlists: layout
	signoff extract $(CONFIG)

sizing: netlists
	$(PYTHON) -m cahtune.sizing

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

test: netlists pytest
	@status=0; start=$$(date +%s); signoff run -v $(CONFIG) || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

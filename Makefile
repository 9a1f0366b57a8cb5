PYTHON ?= python3
CONFIG := signoff/cahtune.toml

.PHONY: all layout netlists sizing test pytest check-guard-ring signoff clean

all: layout netlists

layout:
	$(PYTHON) -m cahtune.layout --build build

netlists: layout
	signoff extract $(CONFIG)

sizing: netlists
	$(PYTHON) -m cahtune.sizing

pytest:
	$(PYTHON) -m pytest -q tests

check-guard-ring: layout
	$(PYTHON) -m cahtune.checks.guard_ring build/gds/tunebank.gds

signoff: layout
	signoff run $(CONFIG)

test: netlists check-guard-ring pytest
	@status=0; start=$$(date +%s); signoff run -v $(CONFIG) || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	for bench in sparam compress wake sleep; do \
	  log=$$(ls build/signoff/cahtune/spec/$$bench/ss/command.log build/signoff/cahtune/spec/$$bench/ss_temp_*/command.log 2>/dev/null | head -1); \
	  seconds=$$([ -n "$$log" ] && sed -n 's/^seconds = //p' "$$log" 2>/dev/null); \
	  if [ -n "$$seconds" ]; then echo "$$bench run at ss took $$seconds s"; \
	  else echo "no seconds from the $$bench run at ss"; status=1; fi; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

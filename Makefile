PYTHON ?= python3
CONFIG := signoff/cahtune.toml
VA ?= views/tunebank.va
OSDI ?= build/tunebank.osdi

.PHONY: all layout netlists model views sizing test pytest check-guard-ring signoff datasheet clean

all: layout netlists model

layout:
	$(PYTHON) -m cahtune.layout --build build

netlists: layout
	signoff extract $(CONFIG)

sizing: netlists
	$(PYTHON) -m cahtune.sizing_doc

model: $(OSDI)

$(OSDI): $(VA)
	@mkdir -p $(dir $@)
	openvaf $(VA) -o $@

# the committed hand-over views, from the layout and a simulation of the extracted bank at tt
views: netlists
	cp build/lef/tunebank.lef views/tunebank.lef
	$(PYTHON) -m cahtune.model

pytest:
	$(PYTHON) -m pytest -q tests

check-guard-ring: layout
	$(PYTHON) -m cahtune.checks.guard_ring build/gds/tunebank.gds

signoff: layout
	signoff run $(CONFIG)

# the datasheet of the last finished signoff run, into build/datasheet; doc/datasheet.md is a copy from CI
datasheet:
	$(PYTHON) -m cahtune.datasheet build/signoff/cahtune --out build/datasheet --command "signoff run -v $(CONFIG)"

test: netlists model check-guard-ring pytest
	@status=0; start=$$(date +%s); signoff run -v $(CONFIG) || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	for bench in sparam compress wake sleep model; do \
	  log=$$(ls build/signoff/cahtune/spec/$$bench/ss/command.log build/signoff/cahtune/spec/$$bench/ss_temp_*/command.log build/signoff/cahtune/spec/$$bench/tt/command.log 2>/dev/null | head -1); \
	  seconds=$$([ -n "$$log" ] && sed -n 's/^seconds = //p' "$$log" 2>/dev/null); \
	  if [ -n "$$seconds" ]; then echo "$$bench run at $$(basename $$(dirname $$log)) took $$seconds s"; \
	  else echo "no seconds from the $$bench run at ss (tt for model)"; status=1; fi; \
	done; \
	$(MAKE) --no-print-directory datasheet || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

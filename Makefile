# WEFT library build and checks
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/weft.toml
BUILD := build
CORNERS := tt ss

# ngspice reads the kit from PDK, which defaults to sky130A on this machine
export PDK = ihp-sg13g2

.PHONY: library check clean deps views pictures template-check

# the Python packages the library is built with, from the registry
deps:
	@$(PYTHON) -m pip install -q -e '.[test]'

library: deps
	@mkdir -p $(BUILD)
	@start=$$(date +%s); \
	$(PYTHON) -m weft.generate; \
	echo "time: generate $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); \
	$(SIGNOFF) extract $(CONFIG); \
	echo "time: extract $$(( $$(date +%s) - start )) s"
	@for corner in $(CORNERS); do \
		start=$$(date +%s); \
		$(PYTHON) -m weft.characterise $$corner; \
		echo "time: characterise $$corner $$(( $$(date +%s) - start )) s"; \
	done
	@$(PYTHON) -m weft.views.verilog $(BUILD)/lib/weft_tt.lib $(BUILD)/verilog

# every GDS and LEF against the cell template
template-check:
	@$(PYTHON) -m weft.checks.template_check

# pytest exits 5 when it collects nothing, and that must fail too
check: template-check
	@mkdir -p $(BUILD)
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	echo "time: tests $$(( $$(date +%s) - start )) s"; \
	if [ $$status -eq 5 ]; then echo "check: pytest collected no tests" >&2; fi; \
	exit $$status
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.out || status=$$?; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	exit $$status

# copies the built LEF, Verilog and Liberty over the committed ones, after a change that moves them
views:
	cp $(BUILD)/lef/weft.lef lef/weft.lef
	cp $(BUILD)/verilog/*.v verilog/
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/

# the layout pictures of the documents
pictures:
	klayout -zz -r doc/picture.py -rd gds=$(BUILD)/gds/weft_buf_1.gds -rd out=doc/weft_buf_1.png

clean:
	rm -rf $(BUILD)

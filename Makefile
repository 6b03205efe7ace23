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

# the routed block, made by OpenROAD-flow-scripts from $(FLOW_HOME)
BLOCK_WORK := $(BUILD)/orfs
BLOCK_RUN := ihp-sg13g2/weft_block/base

.PHONY: library block check clean deps views pictures template-check rule-test fault-catches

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
	@$(MAKE) --no-print-directory block

# The block is placed and routed from the committed LEF and Liberty, which the rebuilt
# check holds equal to the ones just built; the flow runs from scratch every time
block:
	@if [ -z "$(FLOW_HOME)" ]; then echo "block: FLOW_HOME is not set" >&2; exit 1; fi
	@rm -rf $(BLOCK_WORK) $(BUILD)/block
	@mkdir -p $(BUILD)/block
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=2 > $(BUILD)/block/flow.out 2>&1 || status=$$?; \
	echo "time: block $$(( $$(date +%s) - start )) s"; \
	if [ $$status -ne 0 ]; then tail -40 $(BUILD)/block/flow.out; exit $$status; fi
	@cp $(BLOCK_WORK)/results/$(BLOCK_RUN)/6_final.odb $(BUILD)/block/weft_block.odb
	@cp $(BLOCK_WORK)/results/$(BLOCK_RUN)/6_final.gds $(BUILD)/block/weft_block.gds
	@$(PYTHON) -m weft.checks.block_figures $(BLOCK_WORK)/logs/$(BLOCK_RUN)

# every GDS and LEF against the cell template, each slice against its port contract, and
# the VBN strap sites of the wide cells
template-check:
	@$(PYTHON) -m weft.checks.template_check
	@$(PYTHON) -m weft.checks.slice_contract
	@$(PYTHON) -m weft.checks.strap_sites

# the rule table against the kit's DRC deck
rule-test:
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m weft.checks.rule_test --report reports/rule_test.txt --work $(BUILD)/rule_test || status=$$?; \
	echo "time: rule test $$(( $$(date +%s) - start )) s"; \
	exit $$status

# pytest exits 5 when it collects nothing, and that must fail too
check: template-check rule-test
	@$(PYTHON) -m weft.checks.rail_current $(BUILD)/block/weft_block.odb lib/weft_tt.lib lib/weft_ss.lib \
		--report $(BUILD)/block/rail_current.txt
	@mkdir -p $(BUILD)
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	echo "time: tests $$(( $$(date +%s) - start )) s"; \
	if [ $$status -eq 5 ]; then echo "check: pytest collected no tests" >&2; fi; \
	exit $$status
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.out || status=$$?; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory fault-catches; \
	exit $$status

# how each planted fault was caught: signoff's fault items, and the flop's schematic bench
# on the Q and Q_N swap
fault-catches:
	@$(PYTHON) -c 'import json, sys; items = json.load(open(sys.argv[1]))["checks"]["faults"]["items"]; \
	print("\n".join("fault %s: %s, %s" % (i["name"], i["status"], i["text"]) for i in items))' \
		$(BUILD)/signoff/weft/report.json
	@$(PYTHON) -m pytest -q -rA -p no:cacheprovider tests/test_dff_ms_schematic.py \
		-k swapped | grep -E "^(PASSED|FAILED|ERROR)" | sed "s/^/fault q_qn_swap, schematic bench: /"

# copies the built LEF, Verilog and Liberty over the committed ones, after a change that moves them
views:
	cp $(BUILD)/lef/weft.lef lef/weft.lef
	cp $(BUILD)/verilog/*.v verilog/
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/

# the layout pictures of the documents
pictures:
	klayout -zz -r doc/picture.py -rd gds=$(BUILD)/gds/weft_buf_1.gds -rd out=doc/weft_buf_1.png
	klayout -zz -r doc/picture.py -rd gds=$(BUILD)/gds/weft_latch_ms.gds -rd out=doc/weft_latch_ms.png \
		-rd width=1400 -rd height=600
	klayout -zz -r doc/picture.py -rd gds=$(BUILD)/gds/weft_dff_ms.gds -rd out=doc/weft_dff_ms.png \
		-rd width=2400 -rd height=520
	klayout -zz -r doc/picture.py -rd gds=$(BUILD)/block/weft_block.gds -rd out=doc/weft_block.png \
		-rd width=1600 -rd height=480

clean:
	rm -rf $(BUILD)

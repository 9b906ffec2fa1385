PYTHON ?= .venv/bin/python
PYTEST ?= .venv/bin/pytest
PYTHON_SYSTEM ?= python3
CELLS := c2_1 c2_2 c2p_1 c2rn_1 c2wk_1 mutex2_1
PINS_c2_1 := --pin A:INPUT --pin B:INPUT --pin Y:OUTPUT
PINS_c2_2 := --pin A:INPUT --pin B:INPUT --pin Y:OUTPUT
PINS_c2p_1 := --pin A:INPUT --pin B:INPUT --pin Y:OUTPUT
PINS_c2rn_1 := --pin A:INPUT --pin B:INPUT --pin RESET_B:INPUT --pin Y:OUTPUT
PINS_c2wk_1 := --pin A:INPUT --pin B:INPUT --pin Y:OUTPUT
PINS_mutex2_1 := --pin R1:INPUT --pin R2:INPUT --pin G1:OUTPUT --pin G2:OUTPUT

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
KIT_NETLISTS := build/extracted/sky130_fd_sc_hd__maj3_1.spice build/extracted/sky130_fd_sc_hd__o21a_1.spice
LIBS := build/lib/tt/interlockcells__tt_025C_1v80.lib build/lib/ss/interlockcells__ss_100C_1v60.lib
LIB_TT := lib/interlockcells__tt_025C_1v80.lib

BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/pipeline/base
BLOCK_LOGS := $(BLOCK_WORK)/logs/sky130hd/pipeline/base
CORES ?= $(shell nproc)
STAGE_TIMES := build/stage_times.txt

# Runs a stage and adds its wall time to STAGE_TIMES; the status is the stage's.
timed = start=$$(date +%s); $(2); status=$$?; echo "$(1) $$(( $$(date +%s) - start ))" >> $(STAGE_TIMES); [ $$status -eq 0 ]

.PHONY: all venv cells lef-commit extract lib lib-commit step-reference verilog verilog-commit bench hold-benches widths block block-check pending test signoff clean

all: cells bench block-check
	@$(PYTHON) -m interlockcells.summary $(CELLS) --versus

venv: .venv/.installed

.venv/.installed: pyproject.toml constraints.txt
	$(PYTHON_SYSTEM) -m venv .venv
	.venv/bin/pip install --quiet -c constraints.txt -e ".[test]"
	touch $@

# CELLS AND VIEWS
cells: $(GDS) $(LEF)

build/gds/%.gds: interlockcells/*.py interlockcells/cells/*.py interlockcells/tech/*.py | venv
	$(PYTHON) -m interlockcells.build $* --out build/gds

build/lef/%.lef: build/gds/%.gds interlockcells/views/lef.py
	$(PYTHON) -m interlockcells.views.lef $< $* $@ $(PINS_$*)

lef-commit: $(LEF)
	cp $(LEF) lef/

# CHARACTERISATION
extract: $(NETLISTS) $(KIT_NETLISTS)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/interlockcells.toml $*

build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/interlockcells.toml sky130_fd_sc_hd__$*

lib: $(LIBS) verilog

$(LIBS) &: $(NETLISTS) $(LEF) interlockcells/characterise/*.py interlockcells/views/liberty.py | venv
	$(PYTHON) -m interlockcells.characterise $(CELLS)

lib-commit: $(LIBS)
	cp $(LIBS) lib/

# One arc of each cell at the reference step, the rule's step and a step too coarse
step-reference: $(NETLISTS) | venv
	$(PYTHON) -m interlockcells.characterise.reference

verilog: $(VERILOG)

build/verilog/%.v: cells/%.v $(LIB_TT) interlockcells/views/specify.py | venv
	$(PYTHON) -m interlockcells.views.specify $(LIB_TT) cells/$*.v $@

verilog-commit: $(VERILOG)
	cp $(VERILOG) cells/

# BENCHES
bench: extract | venv
	$(PYTHON) -m interlockcells.characterise.bench versus_maj3 --corner tt
	$(PYTHON) -m interlockcells.characterise.bench versus_maj3 --corner tt --vdd 0.4
	$(PYTHON) -m interlockcells.characterise.bench versus_o21a --corner tt
	$(PYTHON) -m interlockcells.characterise.bench versus_o21a --corner tt --vdd 0.4
	$(PYTHON) -m interlockcells.characterise.bench table1 --corner tt --vdd 0.4

# Hold decks, written from the statetables
hold-benches: | venv
	$(PYTHON) -m interlockcells.characterise.hold $(CELLS)

# Core width study of the c2 family, on width variants of the extracted netlists
widths: $(NETLISTS) | venv
	$(PYTHON) -m interlockcells.characterise.widths

# ROUTED BLOCK
# The flow starts from an empty folder, because its own rules do not follow our GDS and LEF.
block: $(BLOCK_RESULTS)/6_final.odb

$(BLOCK_RESULTS)/6_final.odb: block/pipeline.v block/config.mk block/constraint.sdc block/*.tcl \
		$(GDS) $(LEF) $(LIB_TT) lef/interlockdbl.lef
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	@echo "block: ORFS on $(CORES) cores, log in $(BLOCK_WORK)/flow.log"
	@start=$$(date +%s); \
	if ! $(MAKE) -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(CORES) INTERLOCK_CELLS="$(CELLS)" \
		> $(BLOCK_WORK)/flow.log 2>&1; then tail -40 $(BLOCK_WORK)/flow.log; exit 1; fi; \
	echo "block: ORFS took $$(( $$(date +%s) - start )) s" | tee $(BLOCK_WORK)/wall_time.txt

block-check: block | venv
	@mkdir -p build/pin_access
	PIN_ACCESS_ODB=$(BLOCK_RESULTS)/6_final.odb PIN_ACCESS_REPORT=build/pin_access/pin_access.rpt \
		openroad -exit -no_init block/pin_access.tcl > build/pin_access/openroad.log 2>&1 \
		|| (tail -20 build/pin_access/openroad.log; exit 1)
	$(PYTHON) -m interlockcells.block.access --route-log $(BLOCK_LOGS)/5_2_route.log \
		--report build/pin_access/pin_access.rpt --pending signoff/pending
	@mkdir -p build/matched_delay
	CORNER=tt_025C_1v80 KIT_LIBERTY=$(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
		CELL_LIBERTY=lib/interlockcells__tt_025C_1v80.lib REPORT=build/matched_delay/tt_025C_1v80.txt \
		sta -no_init -no_splash -exit block/matched_delay.tcl > build/matched_delay/tt.log 2>&1 \
		|| (tail -20 build/matched_delay/tt.log; exit 1)
	CORNER=ss_100C_1v60 KIT_LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
		CELL_LIBERTY=lib/interlockcells__ss_100C_1v60.lib REPORT=build/matched_delay/ss_100C_1v60.txt \
		sta -no_init -no_splash -exit block/matched_delay.tcl > build/matched_delay/ss.log 2>&1 \
		|| (tail -20 build/matched_delay/ss.log; exit 1)
	$(PYTHON) -m interlockcells.block.margin --report build/matched_delay/tt_025C_1v80.txt --corner tt_025C_1v80 \
		--report build/matched_delay/ss_100C_1v60.txt --corner ss_100C_1v60
	$(PYTHON) -m interlockcells.block.simulate --netlist $(BLOCK_RESULTS)/6_final.v
	$(PYTHON) -m interlockcells.block.simulate --netlist $(BLOCK_RESULTS)/6_final.v --no-reset
	$(PYTHON) -m interlockcells.block.simulate --netlist $(BLOCK_RESULTS)/6_final.v --timing
	$(PYTHON) -m interlockcells.block.simulate --netlist $(BLOCK_RESULTS)/6_final.v --stall
	$(PYTHON) -m interlockcells.block.simulate --netlist $(BLOCK_RESULTS)/6_final.v --stall --timing

# TESTS AND SIGN-OFF
pending:
	@echo "== signoff/pending (open items) =="
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test:
	@mkdir -p build && rm -f $(STAGE_TIMES)
	@$(call timed,venv,$(MAKE) --no-print-directory venv)
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,extraction,$(MAKE) --no-print-directory extract)
	@$(call timed,characterisation,$(MAKE) --no-print-directory lib)
	@$(call timed,block,$(MAKE) --no-print-directory block-check)
	@$(MAKE) --no-print-directory pending
	@$(call timed,pytest,$(PYTEST) -q)
	@$(call timed,signoff,signoff run signoff/interlockcells.toml); status=$$?; \
	echo "== wall time of each stage (s) =="; cat $(STAGE_TIMES); exit $$status

clean:
	rm -rf build spec

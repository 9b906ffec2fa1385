PYTHON ?= .venv/bin/python
PYTEST ?= .venv/bin/pytest
PYTHON_SYSTEM ?= python3
CELLS := c2_1
PINS_c2_1 := --pin A:INPUT --pin B:INPUT --pin Y:OUTPUT

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
KIT_NETLISTS := build/extracted/sky130_fd_sc_hd__maj3_1.spice
LIBS := build/lib/tt/interlockcells__tt_025C_1v80.lib build/lib/ss/interlockcells__ss_100C_1v60.lib
LIB_TT := lib/interlockcells__tt_025C_1v80.lib

.PHONY: all venv cells lef-commit extract lib lib-commit verilog verilog-commit bench pending test signoff clean

all: cells bench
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

verilog: $(VERILOG)

build/verilog/%.v: cells/%.v $(LIB_TT) interlockcells/views/specify.py | venv
	$(PYTHON) -m interlockcells.views.specify $(LIB_TT) cells/$*.v $@

verilog-commit: $(VERILOG)
	cp $(VERILOG) cells/

# BENCHES
bench: extract | venv
	$(PYTHON) -m interlockcells.characterise.bench versus_maj3 --corner tt
	$(PYTHON) -m interlockcells.characterise.bench versus_maj3 --corner tt --vdd 0.4

# TESTS AND SIGN-OFF
pending:
	@echo "== signoff/pending (open items) =="
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: venv cells lib extract pending
	$(PYTEST) -q
	signoff run signoff/interlockcells.toml

clean:
	rm -rf build spec

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KLAYOUT ?= klayout
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them after loading, so two KLayout runs at once (parallel fault builds) can lose a file.
# Each run therefore gets a temporary folder of its own.
KLAYOUT_RUN = mkdir -p build/tmp/$(basename $(@F)) && TMPDIR=$(CURDIR)/build/tmp/$(basename $(@F)) $(KLAYOUT)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

SIZING := sizing/hrm6p.json
CELLS := pregain gmunit div2 pc8 pc8last lodrv
NETLISTS := $(CELLS:%=cells/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv size-default netlists gds layout check-layout equations test signoff clean

all: venv netlists layout size-default

venv: $(BIN)/gomsizer

$(BIN)/gomsizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# MAIN JOB ON THE DEFAULT SPECIFICATION
size-default: venv
	$(BIN)/gomsizer pregain
	$(BIN)/gomsizer postgain --budget
	$(BIN)/gomsizer logen

netlists: venv
	$(BIN)/gomsizer netlist --sizing $(SIZING)

layout: gds check-layout

equations: venv
	mkdir -p build/study
	for command in table1 eq1 eq2 fig7 montecarlo faults; do \
		$(BIN)/gomsizer $$command > build/study/$$command.txt || exit 1; \
	done
	$(BIN)/gomsizer fig7 --plot build/study/fig7.png

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/cellkit.py $(SIZING)
	mkdir -p build/gds
	$(KLAYOUT_RUN) -zz -rd sizing=$(SIZING) -rd out=$@ -r layout/$*.py

build/gds/pc8.gds: cells/pc8.spice

build/gds/lodrv.gds: cells/lodrv.spice

# the last corrector stage is the same drawing under its own name, so that a fault can change it alone
build/gds/pc8last.gds: layout/pc8.py layout/cellkit.py $(SIZING) cells/pc8last.spice
	mkdir -p build/gds
	$(KLAYOUT_RUN) -zz -rd sizing=$(SIZING) -rd cell=pc8last -rd out=$@ -r layout/pc8.py

check-layout: $(GDS) venv
	$(BIN)/python layout/check_pregain.py build/gds/pregain.gds

test: venv netlists layout
	$(BIN)/pytest -q
	$(MAKE) signoff

signoff:
	cat signoff/pending
	signoff run signoff/hrm6p.toml -v

clean:
	rm -rf build

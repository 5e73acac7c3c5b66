PYTHON3 ?= python3
VENV ?= .venv
PYTHON = $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk

# The machine's environment sets PDK=sky130A, so it is overridden here rather
# than defaulted. The kit's .spiceinit reads it to find the models.
PDK = ihp-sg13g2
export PDK PDK_ROOT

SIZING = sizing/cdn6_n.toml
SIGNOFF = signoff/cdn6_n.toml
CELL = cdn6_n_cell5

# Print how long a stage took and keep its exit status.
define stage
start=$$(date +%s); $(2); status=$$?; \
echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all tables netlist layout extract views test signoff check cellbench trim bisect \
	table-benchmark tablecheck charts equations sizing biasbench headroom clean

all: tables netlist layout extract

# A virtual environment keeps the project's packages off the system's Python,
# which Debian marks as externally managed.
$(VENV)/ready: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --no-input --quiet --upgrade pip
	$(PYTHON) -m pip install --no-input --quiet -e '.[test]'
	touch $@

# gm/ID and current-density tables of sg13_lv_nmos and sg13_lv_pmos at every
# corner and temperature. Only a table that is missing, unreadable, or built
# from other models or on other axes is rebuilt, so this is quick once
# build/tables is full.
tables: $(VENV)/ready
	$(PYTHON) -m ladder_sizer tables -o build/tables

# Builds the whole set afresh in a folder of its own on two ngspice runs at
# once, then prints the time and the size on disk (the README's figures).
table-benchmark: $(VENV)/ready
	$(PYTHON) -m ladder_sizer tables --benchmark -o build/table-benchmark -j 2

# Views are written under build/ and compared with the committed ones by
# signoff's rebuilt check; `make views` copies them over after a change.
netlist: $(VENV)/ready
	$(PYTHON) -m ladder_sizer netlist $(SIZING) -o build/cells
	$(PYTHON) -m ladder_sizer netlist sizing/cdn6_p.toml -o build/cells
	$(PYTHON) -m ladder_sizer bench $(SIZING) -o build/benches

layout: $(VENV)/ready
	$(PYTHON) -m ladder_sizer layout $(SIZING) -o build/gds --work build/magic

extract: netlist layout
	signoff extract $(SIGNOFF) $(CELL)

views: netlist
	cp build/cells/*.spice cells/
	cp build/benches/*.spice benches/

test: $(VENV)/ready
	$(PYTHON) -m pytest

signoff:
	signoff run $(SIGNOFF)

# The open list is printed even when signoff fails, because it tells
# which failures are expected.
check:
	@$(call stage,install,$(MAKE) --no-print-directory $(VENV)/ready)
	@$(call stage,build,$(MAKE) --no-print-directory all)
	@$(call stage,test,$(MAKE) --no-print-directory test)
	@( $(call stage,signoff,signoff run $(SIGNOFF)) ); status=$$?; \
	echo; echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

# code-32 weight and split error of the MSB cell at every corner, on the extracted netlist
cellbench: extract
	$(PYTHON) -m ladder_sizer cellbench $(SIZING) --report doc/cell5_split.rst

# prints the MA6 and MA7 finger width of cells 5 to 2, trimmed again on the
# table model of the whole divider, beside the sizing files' own
trim: tables
	$(PYTHON) -m ladder_sizer trim $(SIZING)
	$(PYTHON) -m ladder_sizer trim sizing/cdn6_p.toml

# the same widths found by bisection in ngspice on the whole divider, three
# runs at once, which is how the tests check the tables' answer
bisect: $(VENV)/ready
	$(PYTHON) -m ladder_sizer trim --bisect $(SIZING)
	$(PYTHON) -m ladder_sizer trim --bisect sizing/cdn6_p.toml

# equations (8), (10) and (11) derived in sympy and checked against the paper's
# forms; the sizing runs the same checks and refuses to go on if one fails
equations: $(VENV)/ready
	$(PYTHON) -m ladder_sizer equations

# sizes both dividers from their design files on the tables and rewrites the
# committed sizing files; `make views` then updates cells/
sizing: tables
	$(PYTHON) -m ladder_sizer size designs/cdn6_n.toml -o sizing/cdn6_n.toml
	$(PYTHON) -m ladder_sizer size designs/cdn6_p.toml -o sizing/cdn6_p.toml

# the bias generator alone in ngspice at every corner, against the predictions
# in the sizing file, written to doc/
biasbench: tables
	$(PYTHON) -m ladder_sizer biasbench $(SIZING) --report doc/bias_check.rst

# the whole divider's compliance, linearity at the ends and settling on the
# schematic netlist in cells/, at four corners on two ngspice runs at once
headroom: $(VENV)/ready
	$(PYTHON) -m ladder_sizer headroom $(SIZING) --report doc/headroom.rst
	$(PYTHON) -m ladder_sizer headroom sizing/cdn6_p.toml --report doc/headroom_p.rst

# the tables against direct ngspice operating points, written to doc/
tablecheck: tables
	$(PYTHON) -m ladder_sizer tablecheck --report doc/tables_check.rst

# gm/ID and current density against V_GS and L, drawn into doc/
charts: tables
	$(PYTHON) -m ladder_sizer charts -o doc

clean:
	rm -rf build

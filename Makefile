PYTHON ?= python3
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

.PHONY: all netlist layout extract test signoff check cellbench trim clean

all: netlist layout extract

# views are rebuilt every time
netlist:
	$(PYTHON) -m ladder_sizer netlist $(SIZING) -o cells

layout:
	$(PYTHON) -m ladder_sizer layout $(SIZING) -o build/gds --work build/magic

extract: netlist layout
	signoff extract $(SIGNOFF) $(CELL)

test:
	$(PYTHON) -m pytest

signoff:
	signoff run $(SIGNOFF)

# The open list is printed even when signoff fails, because it tells
# which failures are expected.
check:
	@$(call stage,build,$(MAKE) --no-print-directory all)
	@$(call stage,test,$(MAKE) --no-print-directory test)
	@( $(call stage,signoff,signoff run $(SIGNOFF)) ); status=$$?; \
	echo; echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

# split error of the MSB cell at every corner, on the extracted netlist
cellbench: extract
	$(PYTHON) -m ladder_sizer cellbench $(SIZING) --report doc/cell5_split.rst

# prints the MA6 and MA7 finger width for the sizing file
trim:
	$(PYTHON) -m ladder_sizer trim $(SIZING)

clean:
	rm -rf build

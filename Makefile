TCLSH := tclsh
CELLS := vi_cell_n

all: views layouts

# views built from the sizes into build/, compared with the committed ones by signoff's rebuilt check
views:
	$(TCLSH) bin/scuvi netlist --out build/views/cells
	$(TCLSH) bin/scuvi schematic --out build/views/xschem

# rewrite the committed views after a change of sizes or generators
commit-views:
	$(TCLSH) bin/scuvi netlist
	$(TCLSH) bin/scuvi schematic

layouts:
	$(foreach cell,$(CELLS),$(TCLSH) bin/scuvi layout --cell $(cell) &&) true

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/vi_converter.toml || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

unit:
	$(TCLSH) tests/all.tcl

test: signoff unit

thd-corners:
	$(TCLSH) bin/scuvi check thd

loop-corners:
	$(TCLSH) bin/scuvi check loop

clean:
	rm -rf build spec

.PHONY: all views commit-views layouts signoff unit test thd-corners loop-corners clean

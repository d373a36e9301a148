TCLSH := tclsh
# ngspice runs at once for the tables; CI has 2 cores
CORES ?= 2

all: tables sizes views layouts

tables:
	$(TCLSH) bin/scuvi tables --processes $(CORES)

# sizes and views built from the tables into build/, compared with the committed ones by signoff's rebuilt check
SIZE := bin/scuvi size --gm 50u --vdd 1.8 --ic 2u:20u

sizes: tables
	$(TCLSH) $(SIZE) --out build/views/vi_converter.sizes --bias build/views/vi_converter.bias \
		--report build/views/sizing.md --runs build/size

views:
	$(TCLSH) bin/scuvi netlist --out build/views/cells
	$(TCLSH) bin/scuvi schematic --out build/views/xschem

# rewrite the committed sizes and views after a change of inputs or generators
commit-views: tables
	$(TCLSH) $(SIZE)
	$(TCLSH) bin/scuvi netlist
	$(TCLSH) bin/scuvi schematic

layouts:
	$(TCLSH) bin/scuvi layout

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/vi_converter.toml || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

# predicted gm and area of the N cell against the last sign-off run
prediction:
	$(TCLSH) bin/scuvi predict
	$(TCLSH) bin/scuvi area

unit:
	$(TCLSH) tests/all.tcl

test: signoff
	$(MAKE) -k prediction unit

thd-corners:
	$(TCLSH) bin/scuvi check thd

loop-corners:
	$(TCLSH) bin/scuvi check loop

headroom: tables
	$(TCLSH) bin/scuvi headroom

prediction-report:
	$(TCLSH) bin/scuvi predict --report doc/reports/n_cell_gm_prediction.md

# all 44 tables from an empty folder, timed
tables-bench:
	rm -rf build/tables-bench
	$(TCLSH) bin/scuvi tables --out build/tables-bench --processes $(CORES)

clean:
	rm -rf build spec

.PHONY: all tables sizes views commit-views layouts signoff prediction unit test thd-corners loop-corners \
	headroom prediction-report tables-bench clean

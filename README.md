# scuvi

scuvi sizes the rail-to-rail V-I converter of "Low-Voltage CMOS Rail-to-Rail V-I Converters" (Approach I, Section 3.1) on SKY130 and proves the result in ngspice, xschem, Magic and netgen. The converter places an N-type and a P-type cell in parallel and passes the larger of their output currents through two maximum-current selectors to a subtraction stage, so its transconductance stays flat from rail to rail. It feeds the ramp capacitor of a single-slope converter.

The first cell is built. vi_cell_n is the N-type cell: an nfet_01v8_lvt input triple (M1, M2 and the reference device M3 at vcm) on a common source, a PMOS mirror that feeds M3 with IC_N, and a loop of source follower M6 and tail M7 that holds the current of M3. The gate capacitor M11 at the drain of M3 compensates that loop. Its sizes are in design/vi_converter.sizes. The netlist (cells/vi_cell_n.spice), the xschem schematic and symbol (xschem/) and the Magic layout are generated from that file by the Tcl packages in lib/, so a change of one size changes every view. The layout is drawn with the kit's own device and guard-ring generators. Each group of devices is a common-centroid row of unit fingers with a dummy at each end, inside its own guard ring, and the pins are labelled on metal 2 in the top cell.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the netlist and schematic into build/views/ and the layout into build/layout/ from the sizes. |
| `make test` | Runs the sign-off run `signoff run signoff/vi_converter.toml` on what `make` built, then the tcltest suite (tests/all.tcl). |

`make commit-views` rewrites the committed netlist and schematic after a change of sizes. Two characterisation runs of the N cell on its schematic netlist write reports under doc/reports. `make thd-corners` runs its THD at the eleven corners, clean and with M3 doubled (report "THD of the N cell with the reference device doubled"). `make loop-corners` runs the gain and phase margin of its tail loop at the eleven corners and three common modes, with and without the compensation capacitor M11 (report "Tail loop of the N cell").

## Sign-off

The sign-off command `signoff` judges every view. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only in items that stand on signoff/pending, the list of everything in the specification that is not built or not met yet. signoff/vi_converter.limits.toml is the locked specification and must not be edited.

## Tools

| Tool | Version on this machine | Use |
|---|---|---|
| tclsh with tcltest and tcllib | 8.6.16 | the tool and its tests |
| ngspice | 45 | simulation |
| xschem | 3.4.7 | schematics |
| Magic | 8.3.629 | layout, DRC and extraction |
| netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC deck run by signoff |
| signoff | 1.6c | the project's sign-off |

The kit is sky130A under $PDK_ROOT. Every tool named in the specification is served here at the version given above.

## Run times

The figures below come from two runs of .ci/run on a clean clone of commit acc6e97, with an empty HOME, on this machine (8 cores). The first run had all 8 cores, and the second was held to 2 of them with `taskset -c 0,1`, the core count of the CI estimate. Both runs passed, with 410 tests passed and 0 failed and the sign-off run ending SIGNOFF OPEN.

| Cores | .ci/run | Sign-off run in `make test` |
|---|---|---|
| 8 | 102 s | 26 s |
| 2 | 170 s | 75 s |

The sign-off run covers one cell (DRC, LVS and extraction of vi_cell_n and its three benches at the eleven corners). The rest of each run is the build of the views and the layout and the tcltest suite, which runs the THD check at the eleven corners, a sign-off run of the M3-doubled layout and single-corner step and loop runs of the cell.

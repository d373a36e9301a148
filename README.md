# scuvi

scuvi sizes the rail-to-rail V-I converter of "Low-Voltage CMOS Rail-to-Rail V-I Converters" (Approach I, Section 3.1) on SKY130 and proves the result in ngspice, xschem, Magic and netgen. The converter places an N-type and a P-type cell in parallel and passes the larger of their output currents through two maximum-current selectors to a subtraction stage, so at the nominal code its transconductance stays flat from rail to rail. It feeds the ramp capacitor of a single-slope converter.

Five cells are built, each through schematic, layout, DRC, LVS and extraction.

| Cell | Contents |
|---|---|
| vi_cell_n | The N-type cell: an nfet_01v8_lvt input triple (M1, M2 and the reference device M3 at vcm) on a common source, a PMOS source M5 on the gate line pgate that feeds the drain of M3 with IC_N and the loop current, and a tail loop that holds the current of M3. The drain of M3 enters the common-gate device M13 (gate on cgr), which holds it near vdd - 0.25 V, and the sink M14 (gate on nl) takes the loop current from the drain of M13, the node that drives the tail gate M7. The gate capacitor M16 at that node compensates the loop. |
| vi_cell_p | The P-type cell: a pfet_01v8_lvt triple in an n-well of its own, tied to its common source s, and a PMOS tail M7. The drain of M3 is held near 0.09 V by the common-gate device M13, whose gate is the line cgl, and the sink M15 takes IC_P and the loop current from the line skg. The drain of M13, fed by M14 from the line pl, is the tail gate, so the loop holds the current of M3 at IC_P. M16 at the tail gate compensates that loop. |
| current_sense_n | The sensing input of an N cell output: a flipped voltage follower whose common-gate device M2 (gate on cgn) holds the input node near vdd - 0.25 V, with the PMOS shunt M1 (16 fingers of 2 by 4 um) and its copy M4 (4 fingers), which sources current into a selector. The copy's drain is held at the shunt's by the cascode M6 on cgn, so that the copy keeps its finger ratio. M7 and M8, one finger each of the shunt's size and cascoded by M9 and M10, are the hand-over copies: each gives one selector a current that follows the N-side shunts' standing current, so that it falls when the N cell turns off. M5 compensates the loop. |
| current_sense_p | The sensing input of a P cell output: the same in NMOS, with its node near 0.12 V (gate on cgp) and two sinking copies, M4 and M5. Each copy's drain is held at the shunt's node by a regulated cascode (M6 and M7, nfet_01v8_lvt), whose gate is driven by its own PMOS amplifier (M8 to M12 and M13 to M17) from the difference of the two drains. The gate capacitors M18 at the shunt gate and M19 and M20 at the cascode gates compensate the input's loop and the two amplifiers. |
| bias_lines | The diodes of the eight gate lines, which the bias reference will drive (pgate from the DAC, and IC_P and every other line current following the code at the shares of IC_N that design/vi_converter.bias gives at the nominal code). The pgate diode is M1 in series with the low-threshold diode M2, which sets the VSD of M1 between the VSDs that the N loop leaves M5 at the nominal code and at code 10. The skg diode M7 is cascoded by M6 as M15 is by M13. The cgr diode M10 carries the N cell's loop current at a W/L of 0.5 against 8 for M13. |

The netlists (cells/), the xschem schematics and symbols (xschem/) and the Magic layouts are generated from design/vi_converter.sizes by the Tcl packages in lib/, so a change of one size changes every view. The layouts are drawn with the kit's own device and guard-ring generators. Each group of devices is a row of unit fingers with a dummy at each end, inside its own guard ring (a p+ ring for NMOS, an n+ ring in the n-well for PMOS), and the pins are labelled on metal 2 in the top cell. The ring and the dummies of a row are tied to the body of its devices, which is s for the P triple and vss or vdd for every other row, and the placer refuses a row whose devices have different bodies. Each input triple is a common-centroid row, and each mirror and its copies are interdigitated in one row. With an odd finger count the row is symmetric apart from its middle fingers, so a device's centroid may lie up to a fifth of a finger pitch from the row's centre in the P triple.

The benches feed the gate lines through bias_lines from ideal current sources at the currents of design/vi_converter.bias, in place of the bias reference, which is not built yet. The extracted cell bias_lines is simulated with them.

The bench gm_flatness is a design study and not a signed-off block. It holds both cells, the four sensing inputs and bias_lines, with the two maximum-current selectors and the output stage (gain 8) as behavioural sources, sweeps vcm from 0.1 to 1.7 V in 10 mV steps, and takes gm from inp - inn = -5 and +5 mV. It fails when gm is zero or negative anywhere, and prints the gm ratio (project row gm_flatness, at most 1.15), the gm at vcm = 0.9 V, the largest supply current at zero input, and the THD at 0.4 Vpp and 10 kHz at vcm = 0.3 and 1.5 V, each a gating project row at 1 %. Two more benches run the same circuit (benches/gm_flatness.cir) with the THD at vcm = 0.9 V alone. gm_flatness_cases runs it as drawn, then scales the N inputs of both selectors by 0.99 and by 1.01 (g, a standing mismatch between the paths at node X), and offsets the P cell's input from the N cell's by 3 sigma of the offset between the cells (offset_3sigma of design/vi_converter.bias) either side of a balance point, the offset of least THD among 0, -1 and +1 sigma, whose zero point is the run as drawn. Each THD is a gating project row at 1 %. gm_flatness_mismatch runs the THD on 30 fixed-seed mismatch samples at tt, 25 C and at NMOS slow, PMOS fast, -40 C, where the paths track furthest apart, and every sample must stay under 0.85 %, a margin for the line split and node X of the selectors that are not drawn yet. A sample takes about 9 s of CPU.

The benches run in the kit's HSPICE compatibility mode (ngbehavior=hsa), which the kit needs for its scale option. In that mode ngspice 45 solves every point of a dc sweep from the starting junction voltages, and the cells' loops then need gmin stepping at each point, so the gm, node and hand-over sweeps (benches/gm.ctl, current_sense_nodes, current_sense_handover, gm_flatness) step their source as a staircase in one transient instead (benches/sweep.ctl). Each level lasts 200 us, a 25 us ramp from the level before and the settling after it, and is sampled 1 ns before the next ramp. The run integrates with the Gear method, because the trapezoidal rule leaves the capacitor currents ringing from one long step to the next, and the method is set back to trapezoidal after it. The levels stop at the last that does not pass the stop value, as dc does, and a range that is not three numbers with a positive step fails the run. The tcltest case sweep-gm-against-dc runs the N cell's gm both ways on its schematic at tt, and they agreed within 3e-6 % at every vcm in the run of this change.

## Sizing engine

Every command that reads design/vi_converter.sizes checks each device against the kit's model bins, read from the model files of its flavour under $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice at the five process corners. The finger width, the length and the total width (by which ngspice 45 picks the bin) must fall in a bin of every process corner, every number must be finite and decimal, and a device has at most 64 fingers, the most that one row of the floor plan holds. A size outside these bounds is refused with the cell, the device, the value and the nearest allowed value before any view is written or Magic starts, and the sizing engine considers only sizes that pass the same check.

The sizes are written by the tool from gm/ID tables that it sweeps from the kit itself. `bin/scuvi tables` writes one ngspice deck per device flavour (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) and corner of the specification, 44 decks in all, each sweeping VGS from 0 to 1.8 V in 10 mV steps on 80 devices at L = 0.5, 1, 2 and 4 um, VDS = 0.1, 0.3, 0.9 and 1.8 V and VSB = 0, 0.3, 0.6, 0.9 and 1.2 V. Each device is one finger of the layout's unit width (1 um for NMOS, 2 um for PMOS). Each deck carries the lines of its corner's section of the kit library, with the include paths made absolute, in place of a .lib line: for a .lib line ngspice 45 reads the whole library with the includes of every section. The tt deck of nfet_01v8, run on one core while this was changed, took 3.84 s of CPU with the .lib line and 0.48 s with the section written out, and wrote the same table. The THD confirmation decks of the sizing carry their corner's models in the same way. The tables are stored under build/tables with the SHA-256 of the kit files they were swept from, and a table is swept again when the kit or the sweep changes, or when its body is short or cannot be read. The lookup gives the current density, VGS, VDSAT, gds/ID, gmb/gm and Cgg/W at a given gm/ID, current density or VGS.

`bin/scuvi size --gm 50u --vdd 1.8 --ic 2u:20u` (the main job, run by `make`) sizes the whole converter for least area from the tables and the inputs in design/spec.tcl, and writes design/vi_converter.sizes (every device of the five cells above, max_selector, output_stage and bias_reference), design/vi_converter.bias (the DAC's unit, the nominal code, the currents and the scales) and the report "Sizing of the converter" (doc/reports/sizing.md). It tries every nominal code up to the full scale, every copy scale and every gate-line scale, and keeps the least predicted area that meets the supply limit in every case (each corner, res low, and the resistor's card view at -40 C and 125 C, alone and with res low), the Pelgrom bound on each input pair, the gm tuning ratio from 2 to 20 uA at every corner with a 5 % margin, the P input bound and every headroom row at the nominal code. The N triple is sized for the cell's gm at vcm = 1.3 V and the P triple, with its well on its common source, for the N path's gm within 2 % at vcm = 0.5 V, the middles of the two halves of the common-mode range that the paths carry, so that both paths give the same gm behind copies of the same scale. The report gives both paths' gm from the tables at vcm = 0.1, 0.5, 0.9, 1.3 and 1.7 V at tt and at the corner of the worst ratio, beside the study bench gm_flatness of the last sign-off run when build/signoff holds one. The supply current is counted path by path: the N cell's paths from the tables at every corner, the others from the expressions in design/spec.tcl. The P cell's loop, the sensing inputs and the bias lines take the unit devices of the section loop of design/spec.tcl, chosen from ngspice runs at the eleven corners, and each mirror the finger count that its current and the copy scale ask. Cells that are not drawn yet are sized from the plan for current and VDSAT. ngspice runs only to confirm the chosen point, the THD of the N cell and of the P triple with ideal drain nodes and loop at every corner, clean and with M3 doubled (44 runs). The report also gives the sigma of the input offset between the two cells where a selector compares them, from both input pairs and the N-side and P-side copies into node X. A specification that no sizing meets stops the command with the constraint and case that came nearest. The search passes over a candidate only for a point outside the tables, a cell that is off at its common mode or a bound that the candidate misses. Any other error, such as a garbled table row or a missing key, stops the command with its own message. `bin/scuvi area` prints the predicted area of every drawn cell beside Magic's area from the last sign-off run, and fails when the sizes lack one of them.

Every command that reads the sizes refuses a cell that is neither drawn nor one of the planned cells max_selector, output_stage and bias_reference, and an option given an empty value.

`bin/scuvi headroom` works every row of the converter's headroom table at the eleven corners, at the nominal IC_N and at IC_N = 20 uA, and writes the report "Headroom of the converter" (doc/reports/headroom.md). `bin/scuvi predict` prints the gm of the N cell that the tables predict beside the gm of the extracted cell from the last sign-off run, and each path's gm at the middle of its span beside the study bench gm_flatness at tt, and fails when a path is more than 5 % off the study. lib/resistor.tcl gives the temperature ratio of res_xhigh_po from the kit's card, which ngspice does not apply.

## Commands

| Command | What it does |
|---|---|
| `make` | Sweeps the gm/ID tables, sizes the converter from them into build/views/, and builds the netlist and schematic into build/views/ and the layout into build/layout/ from the committed sizes. |
| `make test` | Runs the sign-off run `signoff run signoff/vi_converter.toml` on what `make` built, then the gm and area predictions of the N cell against that run (`bin/scuvi predict`, `bin/scuvi area`) and the tcltest suite (tests/all.tcl). |

`CORES` sets the number of ngspice runs at once for the tables (2 unless given), and `bin/scuvi check --processes N` that of the characterisation runs below (also 2 unless given). `make commit-views` rewrites the committed sizes, netlist and schematic after a change of inputs or generators. `make headroom` writes the headroom report, and `make prediction-report` writes the report "Predicted and extracted gm of the N cell" (doc/reports/n_cell_gm_prediction.md) from the last sign-off run. Two characterisation runs of the N cell on its schematic netlist write reports under doc/reports. `make thd-corners` runs its THD at the eleven corners, clean and with M3 doubled (report "THD of the N cell with the reference device doubled"). `make loop-corners` runs the gain and phase margin of its tail loop at the eleven corners and three common modes, with and without the compensation capacitor M16 (report "Tail loop of the N cell"). `make tables-bench` sweeps all 44 tables into an empty folder and prints the number of runs and the time.

## Sign-off

The sign-off command `signoff` is a tool that the project needs, and it judges every view. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only in items that stand on signoff/pending, the list of everything in the specification that is not built or not met yet. signoff/vi_converter.limits.toml is the locked specification and must not be edited.

A tcltest case that the design fails is named in tests/misses beside its row on signoff/pending. The suite prints it as a listed miss and does not count it as a failure, and a listed case that passes or does not run is a failure.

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

CI must end within 60 minutes on a machine of 2 cores. The CPU of each phase of the main job and the tests was measured with GNU time in two runs on this machine (8 cores), each held to 4 cores with 4 ngspice runs at once (`make tables CORES=4`, `signoff run -j 4`, the tcltest files one process each): a clean clone of 4e5a08d, and the working tree of 7b41476. CPU is user plus system time in seconds.

| Phase | 4e5a08d | 7b41476 |
|---|---|---|
| tables (44 ngspice runs) | 150 | 43 |
| sizes (the search and 44 THD runs) | 167 | 54 |
| views | 0.6 | 0.9 |
| layouts | 2.5 | 3.3 |
| sign-off run | 4856 | 2119 |
| prediction and area | 3.5 | 4.6 |
| tcltest suite | 535 | 287 |
| total | 5715 | 2512 |

Of the sign-off run's checks, drc took 7 s, lvs and pex 2 s each and spec the rest. The table below sums each bench's runs over the eleven corners (seconds from the start of a run to the end of its log, one run a core, which is close to its CPU), with the run at tt, 25 C beside it. The gain came from the staircase sweeps described at the top of this file and from the P-side sensing step bench, which reads its second copies from the run of the first instead of running each step twice. The tables and the THD runs of the sizing gained from the kit sections written out in their decks (section "Sizing engine").

| Bench | 4e5a08d | 7b41476 | tt, 25 C at 7b41476 |
|---|---|---|---|
| current_sense_p_step | 1257 | 636 | 65 |
| current_sense_n_step | 446 | 453 | 39 |
| gm_flatness | 1691 | 298 | 31 |
| vi_cell_p_step | 265 | 278 | 26 |
| vi_cell_n_step | 245 | 259 | 23 |
| current_sense_nodes | 752 | 90 | 9 |
| current_sense_handover | 105 | 23 | 2 |
| the other seven benches | 107 | 84 | 0.4 to 2.5 |
| all | 4868 | 2120 | |

The gm_flatness run at tt, 25 C took 31.8 s of CPU when run alone from its deck of that sign-off run. Every figure of that run's values.csv agreed with the run of 4e5a08d within 1.6e-5 relative, the largest difference being current_sense_standing_gap at sf, -40 C (0.2965801 against 0.2965848 %).

The tcltest files that took more than 5 s of CPU at 7b41476: converter.test 65, benches.test 63, headroom.test 43, budget.test 17, search.test 17, design.test 13, check.test 11 (134 at 4e5a08d, whose loop and THD decks read the kit through a .lib line), readers.test 10, size.test 9, layout.test 8, tables.test 8 and area.test 5. The other 14 files took 18 s together.

The figures below come from runs of .ci/run on clean clones with an empty HOME, on this machine. Every run passed and ended the sign-off run with SIGNOFF OPEN. Runs on 2 cores were held there with `taskset -c 0,1`. The run of 7b41476 on 2 cores took 1238 s and 2195 s of CPU, and passed with 955 tests passed, 0 failed and 8 listed misses. Its phases, from the times that the run printed and the times of the files it wrote: the table sweep 36 s, the sizing 31 s, the views and layouts 5 s, the sign-off run 959 s (drc 5 s, lvs and pex 6 s each), and the prediction and the tcltest suite 207 s. Since 3ee383b the sign-off run covers the five drawn cells and their benches at the eleven corners, fourteen benches since the study gm_flatness, and sixteen since 0b15d0b added its mismatched cases and its 30 samples.

The run of 0b15d0b on 2 cores took 1871 s and 3360 s of CPU, and passed with 964 tests passed, 0 failed and 8 listed misses: the table sweep 33 s, the sizing 36 s, the sign-off run 1554 s and the prediction and the tcltest suite about 240 s. Its benches took, summed over their runs (seconds from the start of a run to the end of its log, each run on a core of its own): current_sense_p_step 619, current_sense_n_step 493, gm_flatness_cases 471 (seven THD runs at each corner), gm_flatness_mismatch 413 (60 samples), gm_flatness 355, vi_cell_n_step 286, vi_cell_p_step 255 and the other nine 190. The run of 5b2bf50, which runs the study's THD at vcm = 0.9 V once (in gm_flatness_cases) instead of twice, took 1727 s and 3142 s of CPU with the same counts of tests. The run of 2b05898, which changes documents and the sizing report's words only, took 2186 s and 4005 s of CPU with the same counts of tests (the sign-off run 1813 s), while a tcltest suite ran on the six other cores of the machine for its first nine minutes.

| Commit | Cores | .ci/run | Table sweep | Sign-off run in `make test` |
|---|---|---|---|---|
| e45fb3a | 8 | 261 s | 105 s | 28 s |
| 598bded | 2 | 294 s | 97 s | 69 s |
| 2afa298 | 2 | 421 s | 78 s | 95 s |
| 3ee383b | 8 | 579 s | 99 s | 199 s |
| 5609eda | 8 | 1553 s | 169 s | 592 s |
| 5df7f74 | 8 | 1000 s | 143 s | 339 s |
| 73aca6a | 8 | 1665 s | 183 s | 772 s |
| 4e0bfe7 | 8 | 1409 s | 137 s | 665 s |
| c3acbcb | 8 | 1866 s | 120 s | 1122 s |
| b345da4 | 8 | 1932 s | 134 s | 1164 s |
| e8cc870 | 2 | 1377 s | 36 s | 1035 s |
| 7b41476 | 2 | 1238 s | 36 s | 959 s |
| 0b15d0b | 2 | 1871 s | 33 s | 1554 s |
| 5b2bf50 | 2 | 1727 s | 35 s | 1411 s |

Design review
=============

This table follows each finding of the document "Design review of the converter plan" by the identifier given there, with its severity, the change made to the plan and what covers it. The failing cases of R1 to R12 quote that document's figures, which this project has not rerun except where a coverage entry names a run. The figures in the coverage entries and in the second table come from this project's runs, each named where it is given.

Coverage refers to the build order of the scuvi architecture (section "Build order"). Step 1 is the N-type cell, step 2 the sizing engine, step 3 the P cell, current sensing, selectors, output stage and bias reference with their benches, step 4 the whole converter with its specification rows and faults, step 5 the ramp integrator and step 6 the views. Step 1 has landed, and step 2 has landed in two parts: the gm/ID tables, the headroom table, the resistor's temperature model and the N cell sized from the tables, and then the least-area sizing of the whole converter with its supply budget, cell scale, Pelgrom bound and area predictor (report "Sizing of the converter"). Of step 3, the P cell, both flavours of the sensing input and the cell bias_lines, which holds the diodes of the gate lines in place of the bias reference, have landed through layout and sign-off. The N cell has since been rebuilt on the common-gate loop of the revised plan (architecture, section "N-type cell"), which the review of the flatness revision read, and both sensing inputs have been rebuilt with VDS-matched copies and the hand-over copies of findings F1 and F2. The P triple's well now sits on its common source, the two triples are sized to the same path gm, and the study bench gm_flatness judges the drawn cells behind behavioural selectors. The figures below marked as from the sign-off run of this landing are from ``signoff run signoff/vi_converter.toml`` on the extracted cells at the eleven corners.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - Biased like the N triple (IC = 4 uA, Vdc = 0.16 V), the P triple distorts 1.4 to 2.7 % at vcm = 0.3 V and 0.4 Vpp over the corners for any length from 0.35 to 4 um, and up to 3.5 % at the crossover.
     - high
     - The P cell runs at about 1.5 IC_N, which puts its Vdc near 0.24 V. Its K is scaled so that KN IC_N = KP IC_P and both cells keep the same gm. The THD of each cell is simulated at every corner before IC is fixed.
     - Covered for the P cell. ``bin/scuvi size`` simulates the THD of the P triple at vcm = 0.3 V and 0.4 Vpp at the eleven corners with its drain nodes and tail loop ideal (benches/p_triple_thd.sp), clean and with M3 doubled, beside the N cell's at vcm = 1.5 V, while it sizes the triple. The drawn P cell has its own benches on the extracted cell. In the sign-off run of this landing, at IC_P = 3 uA with the triple sized by the tool (5 fingers of 2 by 4 um), vi_cell_p_thd gives 0.183 to 0.582 % at vcm = 0.3 V, and vi_cell_p_gm gives 21.1 to 34.3 uS over vcm 0.1 to 0.8 V with a gm ratio of 1.072 to 1.143 within each corner. These are stretch rows of the project. The N cell gives 0.056 to 0.483 % at vcm = 1.3 V in the sign-off run of its common-gate loop. Step 4 judges the row thd on the whole converter.
   * - R2
     - The first current budget left out several branches. Counted in full, the converter draws about 56 uA at IC = 4 uA and 66 uA with the resistor low, against a limit of 50 uA.
     - high
     - Selector copies run at a quarter scale or less and the output stage restores the gain. The tool adds up every branch of the netlist it writes, at each corner and at res low, and holds the typical total to 42.4 uA.
     - Covered by the tool's budget. ``bin/scuvi size`` counts every path from vdd to vss (lib/budget.tcl): the N cell's paths from the tables at every corner, the paths of the cells not drawn yet from the plan in design/spec.tcl. tests/budget.test compares the count for the N cell with ngspice's operating point at tt within 1 % on every path (0.15 % at worst for the common-gate loop). The chosen design draws 31.80 uA at typical and 47.57 uA in its worst case (card view at 125 C with res low, NMOS and PMOS fast), against 50 uA. The row supply_current comes in step 4, and the res-low crossing in simulation before the corners are closed.
   * - R3
     - A P cell built as the mirror image of the N loop sets the drain of M3p at vdd less two VSGs, which move between 0.66 and 1.04 V over the corners while the drain has under 0.1 V of room at vcm = 0.1 V. At tt 27 C each input device then draws twice its current at vcm = 0.1 V (gm ratio 1.61). With the PMOS fast at 125 C the cell draws over 140 uA, and with standard PMOS the loop does not close at -40 C.
     - high
     - The current of M3p goes into a low-voltage sensing input that holds its drain within 0.1 V of vss. The tail gate is driven from the high-impedance node of that input. The tool simulates the loop at vcm = 0.1 V with the PMOS fast at 125 C, and at the top of the P range with the PMOS slow at -40 C.
     - Covered for the P cell. In vi_cell_p the common-gate device M13 (nfet_01v8_lvt) holds the drain of M3p at its gate line cgl less its VGS, and the sink M15 takes IC_P and the loop current from the line skg, whose diode is cascoded like M15 so that both see the same drain voltage. The difference between IC_P and the current of M3p moves the high-impedance drain of M13, which is the tail gate, over its full range. The bench vi_cell_p_gm sweeps vcm from 0.1 to 0.8 V at every corner and prints the M3 current at each point, as the vss pin's current less the loop current (test bench-p-m3-current compares that with the device's own drain current on the schematic at tt, within 0.05 %). In the sign-off run of this landing it reads 3.099 uA at vcm = 0.1 V with the PMOS fast at 125 C, and 3.001 and 3.000 uA at vcm = 0.8 V with the PMOS slow at -40 C (NMOS fast and slow), and the row vi_cell_p_m3_current holds the deviation from IC_P to at most 10 % (3.52 % at worst, NMOS and PMOS slow, 125 C). The bench current_sense_nodes holds the drain of M3p at or below 0.1 V (row vi_cell_p_m3_drain, 0.098 V at worst, NMOS and PMOS fast, -40 C). Step 4 judges the row gm_ratio.
   * - R4
     - With the P-side sensing node allowed up to 0.4 V, the P cell's gm at vcm = 0.1 V (PMOS fast, 125 C) falls from 38 uS to 19.5 uS, a gm ratio of 2.15. With the P well tied to S the source sits at 0.30 V and the ratio is 1.27 even with the node at 0.1 V.
     - high
     - P-side sensing nodes stay at or below 0.15 V and N-side nodes at or above vdd - 0.35 V. The P triple's well is tied to vdd, which keeps the P cell's gm flat up to a node voltage of 0.2 V.
     - Covered for the sensing inputs. The P triple's well has since moved to its common source (architecture, section "Flatness of gm over the common mode", rule 5), which lowers its source. The tool's headroom table then holds the P sensing ceiling at vcm = 0.1 V by 12 mV at NMOS slow, PMOS fast, 125 C (224 mV with the well at vdd), and the study gm_flatness in the sign-off run of the flatness landing gives its least gm there, 36.66 uS at vcm = 0.1 V against 39.79 uS at its largest (ratio 1.085). current_sense_n and current_sense_p are flipped voltage followers whose common-gate devices take their gates from the lines cgn and cgp of bias_lines. The bench current_sense_nodes drives two inputs of each flavour from the cells at vin = -0.2, 0 and 0.2 V, sweeps vcm from 0.1 to 1.7 V at every corner, and gates rows for both bounds. In the sign-off run of the rebuilt sensing inputs, with vcm swept from 0.1 to 1.7 V, the N-side nodes stay 65.7 mV or more above their bound (NMOS and PMOS slow, 125 C) and the P-side nodes at or below 0.1383 V (margin 11.7 mV, NMOS slow, PMOS fast, 125 C). Step 4 judges the row gm_ratio.
   * - R5
     - Planting selector_as_min by exchanging a selector's inputs changes nothing, because MAX is symmetric. gm_ratio would not move, the fault could never fail, and its patch comment would be false.
     - high
     - The selectors keep their native polarities. The fault rewires the output stage of one selector so that it delivers I1 - max(I1 - I2, 0), which is MIN(I1, I2). One such selector in an ideal core raised the gm ratio to 2.03.
     - Not built yet. Step 3 adds the selector bench in both input orders, clean and patched. Step 4 enters the fault against spec:gm_ratio.
   * - R6
     - If both cells shared one Vdc, the value at which the P cell passes THD (cell gm 38 uS) would also let the N cell with M3 doubled pass, at 0.61 %. At IC = 6 uA the doubled M3 gives only 0.05 to 0.31 %.
     - high
     - The N cell stays near Vdc = 0.16 V, where it is clean at 0.1 to 0.6 % and the doubled M3 gives 1.1 to 3.0 %. The tool prints the faulted THD. A sizing that brings it under 1 % lists the fault as a miss and the design is not weakened. The layout placer accepts unequal finger counts so that the fault build runs.
     - Covered now for the N cell. ``bin/scuvi check thd`` (``make thd-corners``) simulates its THD at vcm = 1.5 V and 0.4 Vpp, clean and with M3 doubled, on the schematic netlist at the eleven corners, and writes the report "THD of the N cell with the reference device doubled". In the run of the common-gate loop's landing, on the sizes from the tables, the cell gives 0.045 to 0.458 % (largest at ff, -40 C). With M3 doubled it gives 0.580 to 2.155 %, which is over 1 % at the six corners at -40 C or 25 C and under it at all five corners at 125 C (smallest at ss, 125 C). The fault can therefore be caught only at the cold and typical corners.

       The fault reference_doubled against spec:thd comes in step 4.
   * - R7
     - Mirroring MAX(In2, Ip1) to source into out inverts gm, so the ramp capacitor discharges. A ratio of two negative values such as -60 and -50 uS reads 0.83 and passes the 1.20 limit.
     - medium
     - MAX(In1, Ip2) sources into out and MAX(In2, Ip1) sinks there, which makes gm positive. The gm_cm measurement fails the run when gm is zero or negative at any vcm.
     - Not built yet. The output stage comes in step 3. The gm_cm measurement and its tests with a negative and a zero gm come in step 4.
   * - R8
     - A 4-bit DAC that gives exactly 2 and 20 uA at codes 1 and 10 fixes I0 at 2 uA, so IC_N can only be 2, 4 or 6 uA near its nominal value. The N cell distorts 1.6 to 2.3 % at 3 uA and 9.7 % at 2 uA.
     - medium
     - I0 is 2 uA. The nominal code follows the cell scale (code 1 at half scale, IC_N = 2 uA), as the second review corrected. IC_P follows IC_N through a mirror ratio instead of a code of its own.
     - Covered in part. ``bin/scuvi size`` takes I0 from the low end of ``--ic``, tries every nominal code up to the full scale, and chose code 1 (design/vi_converter.bias), because code 2 draws 83.67 uA in its worst case. Codes 1 to 10 give 2 to 20 uA. The N cell bench vi_cell_n_tune gives the gm ratio from 2 to 20 uA on the extracted cell, 3.007 at the least in the sign-off run of the common-gate loop, and vi_cell_p_tune gives 3.415 at the least for the P cell from 3 to 30 uA at vcm = 0.4 V. The DAC comes with bias_reference in step 3, and the gm_tune and gm_vs_ic benches in step 4.
   * - R9
     - The plan's headroom table gave the wrong skew corners for the two output bounds. The P bound binds with the PMOS fast at 125 C and the N bound with the NMOS fast at 125 C. The VSG of pfet_01v8_lvt at 4 uA falls to 0.32 V, not 0.45 V, with a threshold of 0.11 to 0.13 V at that corner.
     - medium
     - The table gives both extremes of each device and names each corner by its measured effect. Rows for the M3 drain of both cells are added.
     - Covered now. ``bin/scuvi headroom`` (``make headroom``) works every row of the headroom table from the tool's gm/ID tables at the eleven corners, at IC_N = 4 uA and at 20 uA, and writes the report "Headroom of the converter", which names each binding corner by its measured effect. In the report of this landing the N output bound binds with the NMOS fast at 125 C and the P output bound with the PMOS fast at 125 C. tests/headroom.test checks the pick with unequal margins in both orders, a margin just past zero, the eleven corners of every row, and the P input bound and the N sensing node at their binding corners and at the next corner against ngspice operating points of the same devices (within 25 mV and 15 mV, with the same order of the two corners). The P cell is not drawn yet, so its rows use a P triple sized from the tables and a first estimate of its tail.
   * - R10
     - The res_xhigh_po card gives tc1 = -2.47e-3 /K, so R at 125 C is 0.784 of its 27 C value and a VGS/R reference runs about 20 % high. ngspice 45 does not apply the coefficient to this voltage-dependent resistor, and every simulation shows R flat within 0.01 %.
     - medium
     - The tool applies the card's coefficients in its own current budget at 125 C. The datasheet states that simulation cannot show the drift.
     - Covered in part. lib/resistor.tcl reads tc1, tc2 and tnom of the body resistor from the kit's card, with tc1 worked from the sheet resistance of each res corner. tests/resistor.test compares R(125 C) over R(25 C) with the hand figure 0.780 and R(-40 C) with 1.172, and checks tc1 = -2.32e-3 /K at res low and -2.62e-3 /K at res high; a card without a coefficient fails. The card's tnom is 25 C, so the ratio at 125 C is 0.780 of the 25 C value, not 0.784 of the 27 C value. The budget of ``bin/scuvi size`` applies the card's ratios at -40 C and 125 C, alone and with res low, and its binding case is the card view at 125 C with res low (multiplier 1.505 with the corner spread). The datasheet note comes in step 6.
   * - R11
     - About 3.5 s of model loading per ngspice run, some 120 bench runs and a layout rebuild per fault put the estimated CI time near 52 minutes on 2 cores, against a limit of 60 minutes.
     - medium
     - Each bench measures several figures in one run, a fault build regenerates only the views its patch touches, and the first landing measures the real time.
     - Covered now for one cell. A run of .ci/run on a clean clone of commit 598bded, held to 2 cores, took 294 s, of which the table sweep took 97 s and the sign-off run 69 s. With 8 cores a run of commit e45fb3a took 261 s. The README records both runs. The estimate for the whole converter is checked again when its benches and faults are in.
   * - R12
     - In batch mode ngspice 45 exits with 1 and writes no file for an unknown model or a singular matrix. A tool that reads the output without checking can take a failed run for a result.
     - low
     - Every run is checked for its exit status and the number of rows it wrote. A short or missing output fails.
     - Covered now by tests/ngspice.test. A run against the made-up kit nokit, a device model the kit lacks, a truncated output, a missing figure and a garbled number must each fail. The measurement behind the first sizing fails on nokit too (tests/paper.test).

Cases from the second review
----------------------------

These cases were raised in the issue "Cases from a second review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix or rule
     - Status
   * - 1
     - Hand-over from the P cell to the N cell with IC_P = 1.5 IC_N. Each selector keeps the P current until it falls to the N cell's standing current. With KP = KN / 1.5 the square law then gives the P cell sqrt(IC_N / IC_P) = sqrt(4/6) = 0.816 of its full gm. The largest gm is at least the P cell's full value and the smallest at most 0.816 of it, so gm_ratio is at least 1 / 0.816 = 1.22 before any other spread. Both figures follow from the square law, and the test paper-hand-over computes them.
     - The candidate fix adds a constant IC_P - IC_N, at selector scale, to the N copy entering each selector, so that both inputs stand at the same current at hand-over. The constant enters both selectors and cancels in the subtraction. The rule for max_selector is that its two inputs carry equal standing currents at hand-over.
     - Not built yet. The P cell has landed, and the selector comes later in step 3. The case stands on the pending list under scuvi:cell:max_selector.
   * - 2
     - An oscillating loop can pass every binding row, because gm_cm and gm_tune are DC or small-signal measurements and the time step of the THD transient is too coarse to show ringing. For the N cell the case held. With the tail loop as first drawn, without M11, the phase margin of the loop on the schematic netlist is 17.2 to 25.2 degrees over the eleven corners and three common modes, and a 10 % step of IC overshoots by 28 to 34 % at tt, 27 C (test step-uncompensated). The rows of the first landing did not show it.
     - The N tail loop, rebuilt on the common gate M13, is compensated by the gate capacitor M16 (nfet_01v8_lvt, 12 fingers of 2/2 um) at the tail gate, the drain of M13. In the run of ``bin/scuvi check loop`` of this landing the phase margin on the schematic netlist is 70.6 to 73.2 degrees over the eleven corners and three common modes with M16, and -51.6 to -63.2 degrees without it, where the loop oscillates (report "Tail loop of the N cell"). The first drawing of the cell compensated its follower loop by M11 (nfet_01v8, 16 fingers of 2/2 um) at d3. The P cell's tail loop is compensated by M16 (pfet_01v8_lvt, 8 fingers of 2/2 um) at the tail gate, and the N-side sensing input by M5 (pfet_01v8_lvt, 12 fingers of 2/4 um) at the gate of its shunt. The P-side input, whose copies are held by regulated cascodes, is compensated by M18 (nfet_01v8_lvt, 12 fingers of 6/2 um, about 1 pF) at the gate of its shunt and by M19 and M20 (4 fingers each) at the cascode gates. Each loop has a step bench that gates an overshoot row (at most 15 %) and a ring row (peak-to-peak of at most 5 % of the settled change over the last fifth of 1 us) on the extracted cells at the eleven corners: vi_cell_n_step and vi_cell_p_step step IC by 10 % and then vcm and the input, and vi_cell_n_step steps IC at code 10 as well, while current_sense_n_step and current_sense_p_step drive the inputs from their cells and step IC and then vin, and the P-side bench reads each of the two copies behind its own amplifier. The test step-uncompensated removes M16 from a copy of the N cell's netlist by a patch and shows the overshoot over 15 % at every common mode and code. The whole converter gets a transient with small vcm and vin steps at codes 1, 2 and 10.
     - Fixed for the four loops built. In the sign-off run of the rebuilt sensing inputs the overshoot is at most 6.5 % for the N cell at both codes, 1.4 to 12.0 % for the P cell, at most 0.24 % for the N-side inputs and at most 7.9 % for the P-side inputs (NMOS slow, PMOS fast, -40 C), and no ring ratio exceeds 3.0e-3. The P-side input with its copy amplifiers and without M18 to M20 overshot by 3.1 to 32.4 % in an earlier sign-off run of the same landing, 72 of its 132 steps over 15 % (design/spec.tcl, loop section). With M16 of 8 fingers, the size chosen from the schematic netlist, the extracted N cell overshot by up to 14.1 %, so M16 was widened to 12 (design/spec.tcl, loop section). The tests step-p-uncompensated and step-sense-n-uncompensated remove M16 and M5 from copies of the schematic netlists by patches. Without M16 the P cell's step overshoots by 520 to 804 % at tt, -40 C, where the loop oscillates, against 5.9 to 8.6 % as sized, and without M5 the N-side input as first drawn overshot by 17.2 to 17.4 % after the vin step at tt, 25 C, against none as sized. The rebuilt N-side input, whose shunt and copies of 2 by 4 um fingers load the shunt gate, reads 0.00 % without M5 at tt, 25 C on the schematic netlist and 7.3 to 12.7 % with M5 removed from the extracted netlists at the eleven corners, against at most 0.24 % with it; M5 stays for that margin, and the test stands as the listed miss scuvi:miss:sense_n_bare_gate. The test step-sense-p-uncompensated removes M18 to M20 by a patch, and the P-side input then overshoots by 30.7 to 43.1 % at tt, -40 C, against 0.0 % as sized on the schematic netlist. The converter transient is not built yet and comes with the converter in step 4. It stands on the pending list under scuvi:cell:vi_converter.
   * - 3
     - No bench powers the converter up, so a start-up circuit that fails would pass every row.
     - The rule for bias_reference is a vdd ramp from 0 to 1.8 V, fast and slow, from discharged nodes at every corner, after which IC_N must settle.
     - Not built yet. bias_reference comes in step 3. The case stands on the pending list under scuvi:cell:bias_reference.

Findings of the review of the revised current budget
----------------------------------------------------

These are the findings B1 to B5 of the same document, section "Review of the revised current budget". Their failing cases quote that document's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - B1
     - The typical allowance of 42.4 uA left out the resistor's temperature gap. ngspice holds res_xhigh_po flat, while the card makes R 1.172 times its 25 C value at -40 C, so a reference flat in the card view reads about 17 % high at -40 C in simulation, beyond 50 uA with the res-low crossing and the corner spread.
     - high
     - The reference is made flat in ngspice. The budget holds every corner, the res-low crossing and the card view at both temperatures at or below 50 uA, which brings the typical allowance near 35 uA, and the tool names the case that binds.
     - Covered by the tool's budget. Every corner in ngspice (flat reference), res low (x 1.176), the card view at -40 C (x 0.853) and 125 C (x 1.282) and the card view with res low are held at or below 50 uA, each with the widest corner spread of the N cell's count (-0.8 % to +1.1 %). A reference flat in ngspice binds at 125 C in the card view, the reverse of the finding's direction. The binding case of the chosen design is the card view at 125 C with res low, 47.57 uA, which leaves 2.43 uA under the limit at a typical total of 31.80 uA.
   * - B2
     - At IC = 20 uA the M3 drain of the N cell must sit at VGS6 + VGS7, M5 leaves saturation and M3 gets only part of IC. With every width of the first cell halved the tuning ratio fell to 1.11, and the first cell at full scale reached 2.48 at NMOS slow, -40 C.
     - high
     - M5, the follower and the tail are sized for IC = 20 uA, the follower may use a low-threshold device, and the tool chooses the scale with the tuning row and its headroom at code 10 in view.
     - Covered for the N cell. The follower and the drain at VGS6 + VGS7 are gone. The current of M3 enters the common-gate device M13 (pfet_01v8_lvt, gate on the line cgr), which holds the M3 drain at vdd - VSG18 + VSG13, where M18 is the cgr diode M10 of bias_lines. From the tables that drain lies at 1.48 to 1.60 V at the nominal code and 1.21 to 1.43 V at code 10 over the eleven corners. M5 carries IC_N and a quarter more for the loop, and the sink M14 on the line nl takes that quarter from the drain of M13, the tail gate. ``bin/scuvi size`` works the loop's operating point from the tables at 2 and 20 uA (lib/tuning.tcl) and takes the least tail whose ratio is at least 2.625 at every corner and that holds the N input bound of 1.4 V at 20 uA: 4 fingers of 1 by 0.5 um, where the follower loop needed 22. In the sign-off run of this landing vi_cell_n_tune gives 3.007 to 3.408 on the extracted cell. Every required row of the headroom table holds at both codes (report "Headroom of the converter"). The M3 drain window at vcm = 1.7 V holds by 132 mV at the least at the nominal code and 207 mV at code 10, both at NMOS fast, PMOS slow, -40 C. The extracted cell's gm ratio over vcm 0.7 to 1.7 V is 1.006 to 1.034.
   * - B3
     - The DAC's output n I0 flows in the diode of the gate line, so moving the bias diode out of the cell keeps its current. A second polarity's line, a reference core of two branches and a start-up add to it, for 6.5 uA at half scale and 9 uA at full scale.
     - medium
     - Gate lines, reference core, start-up and DAC are counted as their own paths and may run at a quarter of IC.
     - Covered by the tool's budget, where the reference core, start-up, the P gate line and the DAC are paths of their own and the gate-line scale is a choice of the search (a quarter was chosen). The DAC sinks IC_N from the N cell's own bias diode, so that path is counted once. The gate lines are drawn with bias_reference in step 3.
   * - B4
     - Several rows of the budget were wrong: the hand-over constant was left out, the output stage needs three diodes, the sensing inputs at full scale carry IC_N + IC_P, and branches that other branches feed were counted.
     - low
     - The table is counted path by path from vdd to vss. Full scale comes to 62 to 65 uA and half scale to 35 to 38 uA.
     - Covered. The budget is counted path by path (report "Sizing of the converter"), the hand-over constant and three output diodes included, and the N cell's count agrees with ngspice within 0.15 % at tt (tests/budget.test). Full scale (code 2) draws 83.67 uA in its worst case and is refused by the search.
   * - B5
     - The offset cost of the output gain was stated wrongly. A copy error delta refers to the input as about delta times 120 mV whatever the gain, and what binds is the half-scale input pair, whose 3 sigma was 23 to 27 mV against the 10 mV row.
     - medium
     - The triples' gate area comes from the Pelgrom bound, and every copy pair adds delta IC_P / gm in quadrature.
     - Covered in part. lib/offset.tcl reads the kit's mismatch coefficients (A_VT of a pair 7.7 mV um for nfet_01v8_lvt and 15.4 mV um for pfet_01v8_lvt, no beta mismatch in the kit as ngspice runs it), and a 30-sample Monte Carlo agrees within 25 % (tests/offset.test). At 7 mV the P pair needs 44 um2 a device, not 22, and no length of the tables gives that at the cell's gm, so the pairs take 9 mV (N 12 um2, P 40 um2 a device). With the copy pairs of the sensing inputs and of the cells not drawn yet, which are sized for current, VDSAT and copy gain only, the count gives 103.5 mV on each side (report "Sizing of the converter", section Offset), so the offset row stands open on the pending list. The offset bench comes with step 4.


Findings of the review of the flatness revision
-----------------------------------------------

These are the findings F1 and F2 of the same document, section "Review of the flatness revision". Their failing cases quote that document's figures, which rest on hand calculation and which this project has not rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - F1
     - A hand-over constant that stays when the N cell is off sets a floor of copy (IC_P - IC_N + sense_p) = 0.4375 uA at the N input of each selector. At vcm = 0.3 V and 0.4 Vpp the trough of the P output current falls up to 46 nA under that floor at copy scale, and the selector clips it, which adds 0.4 to 1.4 % THD against the row's 1 %.
     - high
     - The constant is taken from the N cell's own standing current, so that it falls when the N cell turns off. The tool holds the P trough at the THD peak above the selector floor with margin at every corner.
     - Covered for the sensing inputs. current_sense_n gives each selector a hand-over copy from its own shunt: M7 and M8, one finger each against the shunt's 16, cascoded by M9 and M10 on cgn, so the two N-side inputs together add copy (IC_P + sense_p - IC_N - sense_n), 0.3125 uA, to the N-side input of each selector, and it falls with the N cell's current. ``bin/scuvi size`` sizes the hand-over copies from the currents that they balance, refuses a design whose P trough at the THD peak falls within 20 % of the selector floor at any corner, and reports the margin (report "Sizing of the converter", section Hand-over: least margin 78 % at NMOS fast, PMOS slow, -40 C, floor 0.188 uA). tests/converter.test compares the tool's trough with ngspice (0.887 against 1.022 uA on the case's deck) and fails a garbled and a short trough. The bench current_sense_handover sweeps vcm on the extracted cells at the eleven corners and prints the hand-over current, 0.308 to 0.315 uA, and both standing inputs of a selector, 0.922 to 0.943 uA on the N side and 0.927 to 0.962 uA on the P side. The gating row current_sense_standing_gap holds their difference within 5 % (0.30 to 2.30 %, largest at NMOS slow, PMOS fast, 125 C). The selectors, and the hand-over as the gm ratio sees it, come later in step 3, under scuvi:cell:max_selector.
   * - F2
     - A cascode on the common-gate line does not VDS-match the P-side copy. The shunt sits 8.6 % below saturation at 125 C, so the incremental copy gain falls from 0.976 to 0.882 of the ratio between -40 C and 125 C, and the P path moves about 10 % against the N path over temperature.
     - medium
     - The P-side copies take a regulated cascode with a loop gain of at least 10, or a shunt saturated at its node. The incremental copy gain is gated within 2 % of the ratio at 125 C.
     - Covered. The design study benches/study/copy_options.sp compared the options at the eleven corners and codes 1 and 10 (design/spec.tcl, loop section): the bare P-side copy read +4.5 to +88.9 % off its ratio, a cascode on cgp -10.0 to +3.3 %, a weak-inversion shunt -4.0 to +1.9 %, a node raised to 0.19 to 0.69 V -2.2 to +1.6 % (which breaks the 0.15 V bound of R4), and a regulated cascode for each copy -2.0 to +1.6 %. Each P-side copy now has a regulated cascode whose PMOS amplifier compares its drain with the shunt's, and each N-side copy a cascode on cgn with the shunt and copy at L = 4 um. The bench current_sense_copy_gain raises each input current by 5 % at codes 1 and 10 on the extracted cells at the eleven corners, and the gating rows hold the incremental copy gain within 2 % of the finger ratio: 0.57 to 0.89 % on the P side and 0.84 to 1.15 % on the N side in the sign-off run (0.40 to 0.60 % for the hand-over copies, printed and not gated). The tests copy-gain-p-no-cascode and copy-gain-n-no-cascode short the cascode by a patch at tt, 25 C; the first fails the 2 % as it should, and the second does not (1.42 %), so a bare N-side copy at L = 4 um is not told by the row at that corner (scuvi:miss:copy_n_bare). The schematic netlists write a shunt of 8 or 16 fingers as one device with nf, on which the models give a current per finger that depends on nf, and there the hand-over copies read up to 5.0 % off at NMOS fast, PMOS slow, -40 C. The extracted netlists write one device a finger.

The same review found the N cell's common-gate loop sound at vcm = 1.7 V and at code 10 by reading. The runs of this landing on the sizes of design/vi_converter.sizes show the following.

- The headroom table from the gm/ID tables holds every required row at the nominal code and at code 10 at the eleven corners. The M3 drain window at vcm = 1.7 V holds by 132 mV at the least at the nominal code and by 207 mV at code 10 (report "Headroom of the converter").
- In the sign-off run the extracted N cell gives a gm ratio of 1.006 to 1.034 over vcm 0.7 to 1.7 V, a tuning ratio of 3.007 to 3.408 from 2 to 20 uA, and a step overshoot of at most 6.5 % at both codes. The extracted P cell gives a tuning ratio of 3.415 to 4.016 at vcm = 0.4 V.
- The review had M5 at a VSD of 0.3 V. The tool's figures put M5 at 0.254 V at the nominal code, tt, 25 C, and the held drain 0.2 V lower at code 10, so M5 sees about 0.47 V there. The shift diode of the pgate line can match M4 to M5 at only one of the two codes, and the tool splits the miss. In ngspice M4 sits 120 mV above M5 at the nominal code and 135 mV below it at code 10, and M3 carries IC_N within 1.4 %. The case stands on the pending list under scuvi:miss:mirror_vsd.
- The phase margin of the loop is worked at the nominal IC only (report "Tail loop of the N cell"). At code 10 the loop is shown by the step bench alone, which steps IC from 20 to 22 uA on the extracted cell.
- No start-up transient of the N cell was run. The review's finding that the loop has no dead state at start-up is not checked by a run here, and the start-up bench comes with bias_reference.
- The study bench gm_flatness holds both extracted cells, their four sensing inputs and bias_lines behind behavioural selectors and an output stage of gain 8, and sweeps vcm from 0.1 to 1.7 V in 10 mV steps (sign-off run of the flatness landing). Its gm ratio is 1.007 to 1.117 over the eleven corners, worst at NMOS slow, PMOS fast, -40 C (49.76 uS at vcm = 1.15 V against 55.57 uS at 1.70 V), under the project row's 1.15. On the schematic netlists the same assembly gave 1.165 to 1.270 with the P well at vdd and 1.007 to 1.103 with it at the common source, so the well is tied to the source. The plan's study with ideal stand-ins (architecture, section "Flatness of gm over the common mode", rule 5) had 1.012 to 1.117 with the well at the source. The P triple is now sized to the N path's gm within 2 % at vcm = 0.5 V, and the tables predict both paths at tt within 1.5 % of the study (``bin/scuvi predict``). The THD of the study at 0.4 Vpp is 0.19 to 0.49 % at vcm = 0.3 V, where the hand-over floor could clip the P trough (F1), and 0.03 to 0.35 % at vcm = 1.5 V. At vcm = 0.9 V, where both cells are on, it reads 1.91 % at NMOS and PMOS slow, 125 C and 1.50 % at NMOS fast, PMOS slow, 125 C. There each selector takes the peak of one cell against the trough of the other, and the hand-over copies, which take (In1 + In2) / 16 from the N-side shunts, carry the even-order part of the N cell's current and raise its trough. With the hand-over copies replaced by ideal sources at their standing current the schematic assembly read 1.06 % at NMOS and PMOS slow, 125 C, against 2.53 %, so the hand-over accounts for most of it and the two cells' different curvature (Vdc near 0.16 V for N and 0.24 V for P) for the rest. The case stands on the pending list under vi_converter:spec:gm_flatness_thd_middle, a gating row of the study, and the specification row thd at vcm = 0.9 V will meet it on the whole converter.
- With the well at the common source the P cell's tail loop overshot by 20.2 % on the schematic netlist at NMOS slow, PMOS fast, -40 C with M16 of 8 fingers, and by 21.7 % on the extracted cell. M16 now takes 24 fingers, and the extracted cell reads at most 12.87 % in the sign-off run.
- The sizing counts the converter at 31.80 uA at typical and 47.57 uA in its binding case, the card view at 125 C with res low (report "Sizing of the converter"), just under the review's estimate of 47.7 to 49.9 uA. The rebuilt sensing inputs added the four copy amplifiers of the P side (0.75 uA at typical) and the hand-over copies, which replace the selectors' constant.
- Counted per instance, with two of each sensing input, the five drawn cells take 30407 um2 in Magic (sign-off run of adf6823), over the area row's 25000 um2. The sizing's predicted total of 20958 um2 counts each cell once.

Findings of the reviews of the one-Vdc revision and of the curvature refinement
-------------------------------------------------------------------------------

These are the findings G1 to G4 and H1 to H7 of the same document, sections "Review of the one-Vdc revision" and "Review of the curvature refinement". Their failing cases quote that document's figures, which come from hand models and from runs of the study deck outside this project, and which this project has not rerun. The cells as sized still run IC_N at 2 uA and IC_P at 3 uA with the hand-over copies, so most rows are open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - G1
     - Where the paths' curvatures differ over temperature, each selector changes cells at a point set by g, the ratio of the N copy to the P copy at node X. Runs with the N inputs of both selectors scaled gave 0.49 to 0.67 % at vcm = 0.9 V for g from 0.99 to 1.01 at fs, -40 C.
     - high
     - g is held within 1 % at every corner and at codes 1 and 10. IC of both cells and both sensing biases come from one line through VDS-matched mirrors, and the study runs its THD with g = 0.99 and 1.01.
     - In part. The study runs its THD at vcm = 0.9 V with g = 0.99 and 1.01 (rows gm_flatness_thd_g_low and gm_flatness_thd_g_high, gating). On the extracted cells as sized, ``signoff sim`` of the study read 0.21 to 2.52 % with g = 0.99 (over 1 % at four corners, worst NMOS and PMOS slow, 125 C) and 0.02 to 1.13 % with g = 1.01 (over 1 % at that corner only), against 0.07 to 1.91 % with g = 1. The standing-gap row still allows 5 %.
   * - G2
     - reference_doubled cannot break THD at any of the three common modes once both cells run at one IC, because the P cell then wins both selectors at vcm = 0.9 V.
     - medium
     - The fault stands as a listed miss against the thd row with its figures. R6 and R8 are superseded.
     - Open. The fault is not planted yet.
   * - G3
     - The study ran both cells at 3 uA, which is no DAC code, and the untrimmed sizing failed the study's 1.15 at two corners.
     - medium
     - Both triples are sized at 2 uA with a length or finger step the layout builds.
     - Open.
   * - G4
     - The budget still carried IC_P = 1.5 IC_N and a follower that no longer exists, so the typical allowance is 33 uA, not 35.
     - low
     - The budget is recounted with one IC and the binding case printed beside the allowance.
     - Open. The sizing report prints its binding case (47.57 uA at the card view, 125 C, res low) for the cells as sized.
   * - H1
     - With one IC, one copy scale and equal gm, each cell's even-order rise is fixed by its device type, 1.25 times apart, and no length, Vdc or IC closes it.
     - high
     - The N path's copy is made smaller and its triple sized for the larger cell gm, and a signal-free constant evens the standing currents at the N inputs.
     - Open.
   * - H2
     - The mismatch row judges a deck with ideal line currents and behavioural selectors, so a split error of the line and node X of a drawn selector are not in it.
     - high
     - The study's mismatch row is held at 0.85 %, and the converter's THD is judged on 30 samples once it is drawn.
     - In part. The bench gm_flatness_mismatch runs the study's THD at vcm = 0.9 V on 30 fixed-seed samples under the row gm_flatness_thd_mismatch at 0.85 %. On the extracted cells as sized, ``signoff sim`` of the bench read median 1.26 % and largest 3.20 % at tt, 25 C, 16 samples over 0.85 %. The converter's own 30 samples wait for the converter.
   * - H3
     - Offset and corner tracking add: at fs, -40 C the hand model gave 0.94 % with 8 mV between the cells and 1.12 % with g = 0.99 as well.
     - high
     - The offset cases run at the eleven corners, and the 30 samples at fs, -40 C as well as at tt.
     - In part. The 30 samples run at fs, -40 C as well as at tt (gm_flatness_mismatch): at fs, -40 C they read median 0.68 % and largest 3.22 %, 13 samples over 0.85 %, on the extracted cells as sized. The offset cases run at the eleven corners in gm_flatness_cases (H4), g = 0.99 and 1.01 there too (G1), but not the two together.
   * - H4
     - 8 mV between the cells is neither a 3 sigma bound nor two distinct cases, and the deck's balance point is not at zero.
     - medium
     - The tool computes the sigma of the offset between the cells with the copy term, and the offset cases sit 3 sigma either side of a balance point that a short sweep finds.
     - In part. ``bin/scuvi size`` adds both input pairs and the N-side and P-side copies into node X in quadrature (tests converter-between-hand, a hand sum, and converter-between-smaller, -missing and -garbled). For the cells as sized the report "Sizing of the converter" gives a sigma of 4.86 mV (pairs 2.23 and 2.44 mV, copies 3.57 mV), 14.58 mV at 3 sigma. The bench gm_flatness_cases runs the THD at vcm = 0.9 V with the P cell's input offset at 0, -1 and +1 sigma, takes the least as the balance point, and runs the two cases 3 sigma either side of it (rows gm_flatness_thd_offset_low and _high, tests least-* of benches/least.ctl and flatness-offset-bias). On the extracted cells as sized the balance point lay at zero offset at every corner, because the study deck is symmetric in the sign of the offset, and both cases read 2.16 to 3.24 %, over 1 % at every corner.
   * - H5
     - Rule 4 matched each path at the middle of its own span, while standing current and curvature act at the crossover.
     - low
     - Standing current and curvature are matched at vcm = 0.9 V, gm at the span middles.
     - Open. gm is matched at the span middles (vcm = 1.3 and 0.5 V) and predicted against the study by ``bin/scuvi predict``.
   * - H6
     - The curvature figure left out the copies, which are gated only at their standing currents while each output swings from about 0.3 to 2 times its standing current at 0.4 Vpp.
     - low
     - The rise is taken at the selector inputs with the drawn sensing cells, and the copy-gain bench adds a step over the swing at the nominal code.
     - In part. current_sense_copy_gain steps each input from 0.3 to 2 times its standing current at code 1 under the same 2 % rows. ``signoff sim`` of that bench on the extracted cells at the eleven corners read at most 1.32 % for the N-side copy over the swing (NMOS and PMOS fast, -40 C) and at most 0.69 % for the P-side copies (NMOS fast, PMOS slow, 125 C). The rise at the selector inputs is not measured by the tool yet.
   * - H7
     - The documents disagreed on which study rows exist.
     - low
     - The architecture lists the study's THD rows once with their corners.
     - Open. The study has its rows at vcm = 0.3, 0.9 and 1.5 V only.

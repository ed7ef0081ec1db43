# Benches

Every bench is a plain ngspice deck in benches/ that includes spice/whisp_macro.spice. The decks without the
sequencer drive the pins from PWL sources through the bench's own two-inverter drivers (benches/drive.inc) and take
the row timing from benches/timing.inc. macro, function and iref_off run the sequencer itself as XSPICE gates
(benches/whisp_seq.inc, build/whisp_seq_gates.spice, below). A post script in scripts/ turns the printed lines into
figures.

| bench | circuit | what it runs | post script | figures |
|---|---|---|---|---|
| ramp | whisp_rowmacro | one untilted ramp, loop opened for the margin | none | phase margin, ramp time, VDDA at release, RDY level |
| read | whisp_macro, the array extracted | both values written into a row and read back | none | read_access, read errors, sense enables that never fired |
| puf | whisp_rowmacro | the nine ramps of one row (below) | puf_figures.tcl | ones_pct, selected_pct, array_flips, unresolved_cells, selected fraction at the second tap, flip-tilt fit |
| macro | whisp_macro and the sequencer | an evaluation of all 16 rows, the response read at the host port, then a write and read of a pattern in row 0 | macro_figures.tcl | wrong_bits, rows_read, node_spread_min_v, energy |
| standby | whisp_macro | gated standby | none | standby current |
| remanence | whisp_rowmacro | one ramp, then each cell forced to the other value on its powered rail, an erase and a second ramp | none | changed_bits, forced_cells, storage nodes at the erase's end |
| function | whisp_macro, the array extracted, and the sequencer | an enrolment and an evaluation of rows 0 and 1, then a write and read of a pattern in row 1 (`make function-run`, outside CI) | function_figures.tcl | wrong_bits, selected cells, node_spread_min_v |
| iref_off | whisp_macro and the sequencer | an enrolment with the reference off, then the mask and enrolled values read at the host port | iref_off_figures.tcl | error_code, mask_rows |
| tilt | whisp_rowmacro and a row leaning to 1 | tap 3 both ways and tap 0 both ways on each row | none | tilt at release, polarity mismatch, zero tilt, column spread (1 ns before TILT_EN falls), release-to-decision window, ones at TAP=0 for each POL and the cells whose bit differs between them |
| release | whisp_rowmacro with a copy of its row whose cells carry no mismatch and cannot regenerate (below) | tap 3 both ways and tap 0 both ways, to 40 ns past release | none | tilt, polarity mismatch, zero tilt and column spread 1 ns after the column gates' drive falls through a tenth of VDD |
| sigma_d | whisp_rowmacro | a sweep of taps at both polarities at enrolment and at the four evaluation conditions (`make sigd-run`, outside CI) | sigma_d.tcl | sigma_ft, and per condition the flip tilts' mean change, spread and sigma_d |
| noise | whisp_row and whisp_rowload | .dc trip and .noise of each cell in the held state at the four evaluation conditions, .dc trip at enrolment (below) | noise_figures.tcl | bit_error (an estimate), selected_cells, sigma_noise_mv, margin_over_sigma, trip_sign_changes |

## The puf ramps

| ramp | tilt | supply and temperature |
|---|---|---|
| 0 | none | the corner's own |
| 1 | tap 3 toward 1 | 1.2 V, 27 C |
| 2 | tap 3 toward 0 | 1.2 V, 27 C |
| 3 to 6 | none | 1.08 V and 1.32 V, each at -40 C and 125 C |
| 7 | tap 7 toward 1 | 1.2 V, 27 C |
| 8 | tap 7 toward 0 | 1.2 V, 27 C |

A cell is selected when ramps 1 and 2 agree, and it flips when its untilted decision in any of ramps 0 and 3 to 6
differs from its enrolled value. Ramps 7 and 8 select at the ladder's top tap for the flip-tilt fit only. The 16
samples of a corner make one array, a row each.

A cell is resolved in a ramp when |Q - QB| is at least 0.8 VDDA at the read. Each ramp pauses as VDDA passes 0.5 and
0.7 VDD, and it ends at the first pause where every cell of the row is resolved, because a resolved cell keeps its
value for the rest of the ramp. A row still undecided at 0.7 VDD runs to 2 us and is read at RDY plus the hold,
where the sequencer drops the wordline. An unresolved cell is never a bit. It is left out of the ones fraction, it
is not selected when it is unresolved in an enrolment ramp, and a selected cell that is unresolved in an evaluation
counts as a flip. Every unresolved cell-ramp counts in unresolved_cells, whose row allows none.

A cell decides 1 when the tilt toward 1 (BL - BLB on column 0, 1 ns before release, signed) exceeds its flip tilt.
Its flip tilt is bracketed by the ramps at 1.2 V and 27 C (ramps 1, 2, 7 and 8, and ramp 0 where the corner runs
there): it lies at or above the largest tilt at which the cell decided 0 and below the smallest at which it decided
1. A cell outside tap 7 has an open bracket. The flip tilts are fitted by a normal of mean mu and spread sigma_ft,
as an interval-censored maximum-likelihood fit, and the selected fraction at a tap T follows as
Q((T - mu)/sigma_ft) + Q((T + mu)/sigma_ft). The fit is not determined when no cell is bracketed on both sides, or
when one tilt lies in every bracket.

puf_figures.tcl prints, for each sample, a `whisp_cell` line per cell (selected, enrolled value, flipped, bracket
in mV) and these figures:

| figure | meaning |
|---|---|
| ones_pct | ones among the resolved cells of ramp 0 |
| selected_pct | cells selected at the enrolment tap |
| selected_second_tap_pct | cells that agree in ramps 7 and 8 |
| array_flips | 16 times the row's flipped cells |
| unresolved_cells | cell-ramps unresolved at the read, over the nine ramps |
| tilt_mv, tilt0_mv, second_tilt_mv, second_tilt0_mv | tilts of ramps 1, 2, 7 and 8, as magnitudes |
| bracketed_cells, censored_cells, inconsistent_cells | brackets closed on both sides, open on one, and with a 0 above a 1 (left out of the fit) |
| fliptilt_mean_mv, sigma_ft_mv, tap_over_sigma_ft | the row's fit and the enrolment tilt over sigma_ft; where the row does not determine the fit a `fliptilt_fit:` line says why |

`make puf-pool` (scripts/puf_pool.tcl) pools the 16 samples of one corner of a `signoff sim` run of the bench
(PUF_RUN, default build/signoff/whisp.sim.puf; PUF_CORNER, default typical). It prints the array's selected
fractions at both taps, the counts above, the fit over all 256 brackets, T/sigma_ft with T the mean enrolment tilt,
and the selected fractions that the fit predicts at both taps.

## The sigma_d sweep

The sigma_d bench ramps one row at enrolment (the corner's process at 1.2 V, 27 C) and at each evaluation condition
(1.08 V and 1.32 V, each at -40 C and 125 C). At each condition it runs the same nine ramps: untilted, and taps 1, 3,
5 and 7, each toward 1 and toward 0. Each ramp ends and is read as in the puf bench, and each cell's flip tilt at
each condition is bracketed by that condition's own tilts, which follow the supply.

sigma_d.tcl fits the enrolment brackets of a group of runs as in the puf bench (mu, sigma_ft). At each evaluation
condition it fits the change of every cell's flip tilt from enrolment as a normal (mean change, spread), by maximum
likelihood over the pairs of brackets, with the enrolment flip tilt distributed as the enrolment fit within the
cell's own bracket. A cell outside tap 7 enters with its open bracket, weighted by the enrolment fit's tail, so it
bounds the change without a value of its own. sigma_d is the rms change, the square root of the mean change squared
plus the spread squared. The spread's upper bound is the spread at which the best log-likelihood has fallen by 1.92,
and the bound on sigma_d takes it in place of the spread. Where the brackets are coarse against the change the
spread's best value is near zero, so the bound is the figure that carries. The budget, 0.35 sigma_ft, is met where
the bound is within it and missed where sigma_d itself is not. Unresolved ramps are counted and left out of the
brackets.

| figure | meaning |
|---|---|
| fliptilt_cells, censored_cells, unresolved_cells | cells with a bracket at enrolment, those open on one side, unresolved cell-ramps |
| fliptilt_mean_mv, sigma_ft_mv | the enrolment fit |
| drift_mean_mv_N, drift_spread_mv_N, drift_spread_upper_mv_N | the change at condition N (1 to 4) |
| sigma_d_mv_N, sigma_d_ratio_N | the rms change, and over sigma_ft |
| sigma_d_bound_mv_N, sigma_d_bound_ratio_N | its bound, and over sigma_ft |
| sigma_d_worst_condition, sigma_d_ratio_worst, sigma_d_bound_ratio_worst | the condition with the largest bound (then the largest sigma_d) and its ratios |

`make sigd-run SIGD_JOBS=N` runs typical and fast with 4 samples each in one `signoff sim` of a copy of the
configuration (build/whisp_sigma_d.toml) into build/sigma_d, and `make sigd-table` prints the table of both corners.

## The release figures

The release bench reads the tilt path's own offsets once the column gates have closed. Its row copy has cells
without mismatch whose inverters take their inputs from VSS, so each storage node keeps its pull-up current and,
through MOS dummies, the opposite inverter's gate load, but the cell has no gain. Cross-coupled cells, even without
mismatch, amplify the pair at fast within 1 ns of the gates' closing, and a figure read on them holds that
amplification as well. At slow, where cross-coupled cells do not move within the window, both rows give the same
tilt within 0.03 mV and column spreads of 31.2 and 31.6 % at tap 3 (copies of the release deck, slow, sample 1). The
pair is read 1 ns after the column gates' drive falls through a tenth of VDD, and the held figures 1 ns before
TILT_EN falls.

## The noise estimate

ngspice's devices are silent in transient, so the noise of a power-up is an estimate from .noise. The bench holds the
row as it stands just before release: the rail at a quarter of VDD (the ramp bench's VDDA at release is 0.27 to
0.35 V), the wordline high, each line of a pair driven through 1 kohm (the tilt path: tap, mux, swap and column
gate), noiseless so that the pair's noise is the cell's own. At each evaluation condition (1.08 and 1.32 V by -40 and
125 C), and for the trips also at enrolment (1.2 V, 27 C):

| step | analysis | result |
|---|---|---|
| trip | .dc of a tilt common to the 16 pairs, -150 to 150 mV | each cell's flip tilt, the tilt at which the cell pushes its pair neither way (`whisp_trip`) |
| noise | .noise of V(BL) - V(BLB) with each pair at its own trip, 10 Hz to 100 GHz | the noise referred to the pair's tilt source and the held gain over 1 at each frequency (`whisp_spectrum`) |
| error | noise_figures.tcl | Q(\|flip tilt\| / sigma) for each selected cell |

Held through the source resistance rs, the pair's gain from its tilt is 1 / (1 - x), with x = rs gm, and its pole
fp is set by rs and the line capacitance. Once released, the cell regenerates at fr = fp (gain - 1) and the tilt it
must beat is its own noise current over gm. noise_figures.tcl therefore takes the referred noise density over x,
weights it by a single pole at fr and integrates it to sigma. A cell is selected when its enrolment trip lies
beyond the tap (13.4 mV, tap 3 at 1.2 V, 27 C), so that both enrolment tilts leave its value. bit_error is the mean
over the selected cells at the worst condition, margin_over_sigma the smallest flip tilt over sigma among them, and
trip_sign_changes counts the selected cells and conditions whose trip has turned over since enrolment (drift, which
the puf bench counts as flips, not noise).

The estimate leaves out the following:
- The ramp and the race itself. A static held state at one rail level stands for the decision, with the
  regeneration as a single pole, and a cold cell decides later in the ramp than that level.
- The flip tilt that final bits give. The static trip stands for it, and a cell that decides after release can
  differ (design review, M4).
- Noise below 10 Hz, which acts between enrolment and an evaluation as drift.
- The noise that the held lines carry at release (the tilt path's kT/C) and the junctions of the tilt path and the
  column I/O, since the lines carry only the addressed row's wire estimate and the 15 rows' access junctions.

## The sequencer in the benches

make synthesises rtl/whisp_seq.sv with Yosys into generic gates and flip-flops (scripts/whisp_seq.ys) and
scripts/gen_seq_gates.tcl writes them out as XSPICE digital instances, the subcircuit whisp_seq_gates in
build/whisp_seq_gates.spice. ngspice backs these up with every rejected analog step, so the digital side never runs
ahead of the circuit. benches/whisp_seq.inc wraps them for the macro.

| path | elements |
|---|---|
| clock | d_osc at 1/tck, events only |
| host pins, RDY and DOUT in | adc_bridge at VDD/2; RDY and DOUT through a sg13g2_buf_1 each |
| gates | 20 ps a gate, 100 ps clock to output a flip-flop |
| macro pins out | dac_bridge with 200 ps edges, 1 kOhm (a flip-flop's output resistance), sg13g2_buf_2 |
| host outputs | dac_bridge, observed only: BUSY, DONE, ERROR, EC0-2, TEST_FAIL, FB0-5, RDAT0-15, RVALID |

## The macro figures

The deck prints `whisp_node ROW COL BIT SPREAD` for every cell (Q > QB at its row's wordline fall, and |Q - QB|),
then reads the response at the host port one row a slot after the evaluation (`whisp_valid ROW V` and
`whisp_resp ROW COL BIT`, sampled three quarters into each 40 ns slot), and prints the status before the test and at
the end (eval_done, eval_error, test_done, test_error, test_fail, fail_bits). macro_figures.tcl turns them into:

| figure | meaning |
|---|---|
| wrong_bits | bits read that differ from their cell, a cell under VDD/2 apart at the read, 16 for a row with no valid response, 16 for an evaluation that did not end cleanly before the test, and the pattern bits read back wrong (16 if the test did not end cleanly) |
| rows_read | rows with a valid response at the host port |
| node_spread_min_v | the smallest \|Q - QB\| at wordline fall over the array |

`-rows LIST` picks the rows ramped and `-log` the log (default $SIGNOFF_DIR/run.log). iref_off_figures.tcl reads
`whisp_hostread SEL ROW V` for the mask (select 1) and enrolled values (select 2) of every row, with the error flag
and code: mask_rows counts the rows read valid.

## Scripts outside the benches

| script | use |
|---|---|
| gen_array.tcl | writes spice/whisp_array.spice (cell, row, array and the row load), one instance a cell so each has its own mismatch draw; `make` checks the committed file against it |
| gen_seq_gates.tcl | writes build/whisp_seq_gates.spice from Yosys's netlist of the sequencer (`make`) |
| puf_pool.tcl | the array's flip-tilt fit over one corner's puf samples (`make puf-pool`) |
| demo.tcl | the main job's output (`make demo`): response, mask and enrolled values of the 16 typical puf samples, sample N as row N-1 |

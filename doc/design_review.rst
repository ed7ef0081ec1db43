Design review
=============

The plan was reviewed four times before the work it covers: the whole plan, the first landing, the change to row
rails with a late tilt release, and the three landings on the row rails. The table holds every serious finding with
its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Severity is high where a locked row fails, medium
where a figure loses margin or a check can pass a fault, and low otherwise. Figures are from the schematic, and each
names its run. Rows whose test is not built or not met stand in signoff/pending as well.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 32

   * - finding
     - failing case
     - severity
     - fix
     - test or run, and status
   * - S1
     - Bitlines held through the ramp carry 20 to 40 uA a decided column, about 5 nJ an evaluation, and the cell
       current moves a 15 kOhm ladder tap by steps.
     - high
     - Each pair is set to VSS plus the skew and released before any cell decides, so no cell current reaches the
       ladder after release.
     - Bench ``macro`` (energy_nj): 0.303 to 0.307 nJ an evaluation at typical, 2 samples (design notes, 33); bench
       ``tilt`` (tilt at release).
   * - S2
     - Leakage of precharge devices and unaddressed access devices moves a floating pair by tens of mV at 125 C.
     - high
     - Unaddressed rows on clamped rails, precharge on a switched rail, release late in the ramp (L1).
     - Bench ``tilt`` at fast: release-to-decision window 3.5 to 7.4 ns. A drift figure for leakage alone is pending
       (tilt_drift).
   * - S3
     - The ramp outlasts the row window, so reads meet cells at 0.5 to 0.8 V.
     - high
     - Header gate pre-bias, RDY at 0.97 VDD, hold counted from RDY.
     - Bench ``ramp`` prints ramp time and VDDA at wordline fall at every corner: ramp 0.92 / 1.03 / 0.85 us and
       VDDA at wordline fall 0.996 to 0.997 VDD at typical / slow / fast (one sample each, current netlist). The
       ramp bench ties the other rows' rails to VSS without their switches, whose leakage at 125 C makes the
       macro's ramp longer. Bench ``macro`` compares the host port's response with Q/QB at wordline fall: 0 wrong
       bits over 256 on both samples (M1).
   * - S4
     - A storage node holds 0.15 to 0.3 V after a 200 ns clamp at 27 and -40 C, so remanence looks like margin.
     - high
     - Every discharge is an erase: all wordlines high, all bitlines and rails at VSS.
     - Bench ``ramp``: storage-node discharge. Bench ``remanence`` at slow (ss, 1.08 V, -40 C), 2 samples: each
       cell forced to the value opposite its own decision on a powered rail, then the erase and a ramp; 16 of 16
       cells forced, 0 decisions changed, storage nodes within 0.015 mV of VSS at the erase's end (project rows
       remanence_changed and remanence_forced; `signoff sim` run of this commit's deck).
   * - S5
     - A column group stayed tied to the sense amplifiers through each ramp, with 30 to 60 % more load.
     - medium
     - The column mux connects only while RD or WE.
     - Bench ``tilt`` at tap 3: column spread 1 ns before release 1.29 to 1.71 % at fast, 0.03 to 0.14 % at typical
       (2 samples each; project row tilt_column_spread, 10 %).
   * - S6
     - With WL raised by WLEN and SAE started by RD, read access omits the wordline and bitline.
     - high
     - WL = decoded ROW and (WLEN or RD); SAE from a replica.
     - Bench ``read`` with WLEN low, precharge before each RD, both values written. Met at slow on the extracted
       array, 1.68 and 1.72 ns (2 samples, `signoff sim signoff/whisp_array.toml read`); 1.63 ns on the schematic.
   * - S7
     - With IREF off the sense amplifiers read their own offsets, both passes agree and nearly every cell is
       selected, with no error.
     - high
     - RDY timeout of 100 cycles raises ERROR with no mask; an enrolment above 90 % selected or with ones outside
       10 to 90 % is refused. The replica pre-bias's detector sink is an IREF mirror unit, so with no reference the
       header stays off (design notes, 16).
     - Icarus bench (met). Bench ``iref_off`` (project rows iref_off_error and iref_off_mask), the sequencer as gates
       and the mask and enrolled rows read at the host port: ERROR code 1 (RDY timeout), no valid host read, VDDA at
       most 190 mV (typical, one hand run of the deck signoff writes, 4.4 minutes).
   * - S8
     - Only the tilted line passed the tap mux, so zero tilt had a BL/BLB offset whose sign follows POL.
     - medium
     - Identical devices on both lines at every code: dummy tap mux and a swap stage.
     - Bench ``tilt`` at tap 3: zero tilt 1 ns before release 0.14 to 0.91 mV at fast and 0.004 to 0.10 mV at
       typical over both rows (2 samples each; project row tilt_zero, 3 mV). The same bench compares the ones
       fraction at TAP=0 with POL=1 and POL=0, cell by cell (project row tilt_zero_ones_pol, 4 %, about 0.1 sigma of
       the cells' offsets near one half): at fast no cell of either sample differed (`signoff sim` run of this
       commit's deck); in CI's run of the commit before, the two fractions were equal on all six runs.
   * - S9
     - The model's short benches ran at the evaluation corner instead of enrolment conditions.
     - medium
     - Short benches at the corner's process and 1.2 V, 27 C; offsets from delvto, factuo, w and l.
     - Model bench prints each parameter's conditions. Pending (model).
   * - S10
     - Drift and noise shared one margin, and the runs priced at the plan's unit did not fit CI.
     - medium
     - One margin line, d_max + 4.75 sigma_noise <= T; a run-time table with a cap a run.
     - README results table with each bench's run time; the noise bench prints each cell's sigma and error beside
       the row's mean (noise, typical, 4 samples).
   * - Bias time
     - With two bias cycles a 24 mV tilt had reached only 20 mV at release.
     - medium
     - Bias of N_BIAS = 6 cycles; benches/timing.inc carries the sequencer's counts to the decks.
     - tests/timing.test checks the counts against the RTL (met).
   * - L1
     - At ff, 1.32 V, 125 C the other rows' stored data decided every addressed cell for any tilt within 300 mV.
     - high
     - A supply rail per row, joined to VDDA only while addressed; precharge on a switched rail; the tilt held into
       the ramp and released near a quarter of VDD.
     - Bench ``rails``: unaddressed rails 0.16 mV, but their cells' nodes 53 mV at fast, coupled from the n-well
       (design notes, 13; pending, rails_bench). puf at fast in CI.
   * - L2
     - 'timestep too small' mid-ramp in one to three of seven puf ramps and in the macro's first ramp.
     - high
     - The row rails remove the snapping unaddressed cores. The puf, tilt and sigma_d decks keep chgtol=1e-16 and
       take steps of at most 2 ns (design notes, 18); the sequencer holds ROW through the release cycle, so no row
       is half powered by a falling VDDA (design notes, 21); the macro deck at chgtol=1e-16 and vntol 0.1 mV. The
       stops that remained were diverged Newton tries (M5); the puf and macro decks integrate by the trapezoidal
       rule at a 1 ns cap (design notes, 33).
     - puf at typical, slow and fast in CI (all 48 runs ended, 16 samples a corner); both
       samples of the whole macro ran the job with 0 wrong bits (design notes, 33).
   * - R1
     - A read whose SAE never fires leaves DOUT at its old value and access_ns at 0, under the limit.
     - medium
     - A wrong or missing DOUT sets access_ns to the slot length.
     - Bench ``read``: a wrong DOUT sets access_ns to 7 ns, and an SAE that never rises within RD is counted
       (sae_missing) and sampled at RD + 4 ns. Planted fault replica_pulldown_off (the replica's dummy cells with
       their pull-down gates on VSS, so SAE never fires): 7 ns at slow on both samples, read_access fails; CI
       plants it as a [[fault]] of signoff/whisp.toml.
   * - R2
     - Zero tilt and column spread were taken while the lines were still driven.
     - medium
     - Zero tilt, column spread and polarity taken 1 ns after the column gates' drive falls on a copy of the row whose cells carry
       no mismatch (bench ``release``), besides the held figures of the tilt bench; ones fraction at TAP=0 printed
       for each POL. The column gates' own mismatch left 2 to 4 mV on a pair at release; they now close over about
       3 ns with the ladder held until they are off: zero 0.7 to 2.0 mV, column spread 10 to 23 % (still missed)
       (design notes 26).
     - Bench ``release`` at typical, slow and fast, 2 samples (project rows release_zero, release_column_spread,
       release_polarity; release_column_spread listed in signoff/pending); bench ``tilt`` (tilt_zero, tilt_zero_skew,
       tilt_column_spread, held). The figure at the decision holds the deciding cell's own swing and is printed
       only.
   * - R3
     - A reset mid-ramp with START high raised ERASE under 20 ns after RAMP fell, a 330 uA crowbar.
     - high
     - A release cycle between idle or reset and every ERASE.
     - Icarus bench case: reset mid-ramp with START high (met).
   * - R4
     - The flip-tilt fixture's cells were +10 and -10 mV with equal tilts, so a negated estimate passed.
     - low
     - Unequal tilts, a nonzero mean, one cell's signed value checked.
     - tests/puf_figures.test, case puf-figures-8 (met).
   * - R5
     - Only QB of four cells was probed, with the last fall anywhere in the run, so a held node passed.
     - medium
     - Q and QB probed, the last crossing after RAMP falls.
     - Bench ``ramp``: Q and QB of four cells of the ramped row (20.6 ns at typical).
   * - A1
     - Correlation 0.86 between fast and typical flip tilts gives sigma_d = 0.53 sigma_ft, about one expected flip.
     - high
     - sigma_d <= 0.35 sigma_ft as the budget, measured by a make target; release level, ratios and tap set by it.
     - ``make sigd-run`` (outside CI), typical and fast, 4 samples: the bound on sigma_d is at most 0.107 sigma_ft
       at typical and 0.160 at fast, met (design notes, 32); selected_flips in CI.
   * - A2
     - The shared tap-mux and swap gates (about 1 kOhm each) turn the row's BL/BLB current imbalance into 3.8 mV on
       every column, hot only.
     - high
     - Tap about 60 ohm; the shared tap-mux and swap NMOS at 10 um, about 0.15 kOhm a path; the column-gate NMOS
       at 1.0 um, which carried most of the rest (design notes, 19).
     - Bench ``tilt`` at tap 3 (project rows tilt_settle, tilt_polarity and their _skew twins). At fast the leaning
       row is 8.25 to 10.66 % apart between polarities against 10 %, missed (tilt_polarity_skew, pending; design
       notes 29); the plain row 0.07 to 0.81 %.
   * - A3
     - The run caps summed to 382 CPU-minutes, over CI's budget.
     - medium
     - Every bench re-priced at its measured time; chgtol=1e-16 where a deck stalls, reltol 1e-3 in the puf deck,
       which integrates by the trapezoidal rule at a 1 ns cap since M5 (design notes, 31 and 33); never fewer
       samples.
     - CI's wall time and each bench's time in the README.
   * - A4
     - The off column mux leaks up to 1.8 nA between the lines of a pair at ff, 125 C, using S2's budget in 30 ns.
     - high
     - The mux in the leakage budget; the release-to-decision window and its drift printed at fast.
     - Bench ``tilt`` prints window_ns at fast: 7.7 to 9.7 ns at tap 3 from release to the first cell past 0.2 V, in
       which the mux's 1.8 nA moves a 30 fF line about 0.6 mV (by hand). Its drift_mv holds the deciding cell's swing, so a
       drift figure for leakage alone is pending (tilt_drift).
   * - M1
     - The whole macro stopped at the sequencer's output events, and its one whole run printed d_cosim's 'time
       reversal' lines, so signoff voided it.
     - high
     - The sequencer runs as XSPICE gates from its Yosys netlist, which ngspice backs up with a rejected step; the
       bridges drive the buffers through 1 kOhm with 500 ps edges (design notes, 30); the deck integrates by the
       trapezoidal rule at the 1 ns cap (design notes, 33).
     - Bench ``macro`` (macro_typical, evaluation_energy), 2 samples at typical. Row 0 ran in six of six hand runs
       at 500 ps edges (three of three stopped at 200 ps; design notes, 30). The remaining stops were M5's diverged
       Newton tries; at the trapezoidal rule and the 1 ns cap both samples ran the whole job with no error line in
       42.2 and 42.8 minutes, 0 wrong bits and 0.303 to 0.307 nJ (design notes, 33). CI caps the run at 55
       minutes; in CI both samples ran in 42.5 and 42.6 minutes and both rows were met. On this change's netlist (dummy
       ring, flat array, the sequencer's last_row) sample 2 stops at 23.998 us in row 14's ramp (CI of commit 4ff217d; sample 1 met with 0
       wrong bits and 0.309 nJ), so both rows are pending again (design notes, 37). Bench ``function``
       (outside CI, design notes 39): 0 wrong bits at typical and fs, but stops at sf, slow and fast at the tilted
       passes' POL and TAP edges, and 22.4 to 22.7 minutes a run at typical; function_every_corner is pending.
   * - M2
     - Wire estimates were MIM capacitors, each a device that a layout would have to draw.
     - medium
     - Every wire estimate and bench load is the kit's cparasitic with the same value; the Miller, divider and delay
       capacitors stay cap_cmim.
     - ``grep cap_cmim spice benches scripts``: seven real capacitors in whisp_supply only. The drawn array
       (layout/whisp_array.tcl) matches its schematic with no wire estimate in it: 1944 devices and 66 ports
       (signoff/whisp_array.toml, lvs); the estimates sit apart in whisp_rowwire for the statistics benches.
   * - M3
     - The sigma_d target read Q - QB 30 ns after release and counted the latch's speed as drift.
     - high
     - Each cell's flip tilt bracketed by final bits at enrolment and at each field condition; the old figures
       withdrawn.
     - ``make sigd-run``, typical and fast, 4 samples (outside CI): sigma_ft 27.1 and 28.2 mV, the bound on
       sigma_d 0.042 to 0.107 sigma_ft at typical and 0.068 to 0.160 at fast, met; the 0.61 and 1.35 are withdrawn
       (design notes, 32).
   * - M4
     - The flip-tilt spread came from the same probe and read 14.9 mV beside a 60.9 % selection that needs about
       26 mV.
     - high
     - sigma_ft, the mean flip tilt and T/sigma_ft from final bits: the selected fractions at two taps and each
       cell's bracket.
     - Bench ``puf`` and ``make puf-pool``, the 16 typical samples of the configuration: sigma_ft 26.03 mV, mean
       flip tilt 3.71 mV, T/sigma_ft 0.515; the fit predicts 61.0 % selected against 62.5 % counted (design notes,
       32). The 14.9 mV is withdrawn.
   * - M5
     - The puf deck stopped mid-ramp on draws other than the configuration's (2 of 16 slow samples).
     - high
     - Cause found: a Newton try diverges (the kit's PSP has no limiting) in a regenerating latch or at a switching
       stack's inner node, reaches NaN, and every shorter retry starts from that NaN, since an OSDI device is
       evaluated at the last iterate (tools/osdi_trace.c; design notes, 33). The puf deck integrates by the
       trapezoidal rule at the 1 ns cap and holds the column I/O's output latches at a 0 through each operating
       point, which otherwise leaves them balanced.
     - Ramp 0 at slow, 64 samples on each of base seeds 31 and 32: 6 of 128 stopped at gear and 2 ns, 1 of 128 at
       gear and 1 ns, 3 of 128 at gear, trtol 1 and 2 ns, 1 of 128 at trapezoidal and 2 ns, none at trapezoidal and
       1 ns (before the latches' .ic, not rerun with it), for a fifth less time a ramp (design notes, 33). A rate,
       not a proof: recovered failed tries remain. In CI all 48 puf runs ended and the rows were met at every
       corner.
   * - Smaller points
     - The tilt and release rows ran at tap 4, not the enrolment tap; the release figure held the cells'
       regeneration at fast; an unresolved cell became a bit; the noise estimate took the held line's kT/C; stale
       figures; ``make demo`` said nothing for minutes.
     - medium
     - Tilt and release at tap 3, the release row's cells unable to regenerate (design notes, 27); unresolved cells
       counted in their own project row; the noise of the deciding cell at its trip against its own flip tilt
       (design notes, 28); the demo says what it runs and how long it takes.
     - Benches ``tilt``, ``release`` and ``noise`` (figures in the README); at tap 3 tilt_polarity_skew misses at
       fast (8.25 to 10.66 %, design notes 29) and release_column_spread misses at every corner, both in
       signoff/pending.

# WHISP review table

Each serious finding of the design review (S1 to S10), and the case from the second review of the plan, with the test
or run that answers it and its status now. A figure names the run that made it; all are from the schematic unless
said otherwise. "Pending" rows are in signoff/pending too.

| finding | answered by | status |
|---|---|---|
| S1 held bitlines break energy, tilt and ladder | architecture: pair set to a base near VSS plus the skew, then both lines float at RAMP; no cell current reaches the ladder (whisp_tilt opens every column TG when TILT_EN falls). Runs: bench `macro` (energy_nj, sixteen untilted ramps, the cells' own supply current included) and bench `tilt` (tilt at release, drift after it) | see results below |
| S2 floating lines drift at 125 C | bench `tilt`: drift_mv, the largest change of BL - BLB between release and VDDA = 0.45 V on a row whose wordline stays low, with whisp_rowload_alike (every unaddressed cell at 1) and whisp_rowload (pseudo-random), at every corner | see results below |
| S3 ramp outlasts the row window | whisp_supply pre-biases the header gate; bench `ramp` prints ramp_us and vdda_at_wl_fall at every corner; bench `macro` compares every bit read with Q/QB sampled at wordline fall | see results below |
| S4 remanence decides cells | every discharge is an erase (ERASE: all wordlines up, all bitlines at VSS, VDDA clamped) for 8 cycles; bench `ramp` prints discharge_ns (VDDA < 20 mV). The forced-previous-state test at -40 C is not built yet | pending (key remanence_test) |
| S5 column mux had no off state | whisp_colio's mux connects only while RD or WE; bench `tilt`: tilt_col_spread_pct, the spread of the 16 columns' tilt at release | see results below |
| S6 read access could not see the wordline | WL = decoded ROW and (WLEN or RD); SAE from a replica; bench `read` runs with WLEN low, a precharge before each RD, toggled data, a wrong DOUT counted | see results below |
| S7 a missing reference gave a false enrolment | RDY timeout (100 cycles) raises ERROR with no mask; enrolment refused above 90% selected or ones outside 10-90%: tests/whisp_seq_tb.sv (Icarus, with a behavioural macro). The run with IREF off on the transistor macro is not built yet | partly: pending (key iref_off_run) |
| S8 zero tilt depended on POL | whisp_tilt: dummy tap mux and a swap stage, identical devices on both lines at every code; bench `tilt`: zero_tilt_mv at TAP=0 with POL=1 and POL=0, and tilt_pol_mismatch_pct | see results below |
| S9 the model's parameters from the wrong conditions | the real-number model, a later issue | pending (key model) |
| S10 noise and drift shared one margin; CI did not fit | noise bench not built yet (stretch row); the README's results table gives each bench's measured run time | partly: pending (key noise_bench) |
| Second review, case 1: the tilt released before it settled | the sequencer's bias phase is N_BIAS = 6 cycles (120 ns); benches/timing.inc carries the sequencer's counts into the decks without it (tests/timing.test checks they agree); bench `tilt`: tilt_settle_pct, the tilt 1 ns before release against the ladder's own tap, in that timing, at every corner | see results below |

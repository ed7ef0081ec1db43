# WHISP review table

Each serious finding of the design review (S1 to S10), and the case from the second review of the plan, with the test
or run that answers it and its status now. A figure names the run that made it; all are from the schematic unless
said otherwise. "Pending" rows are in signoff/pending too. The tilt bench (benches/tilt.sp) was run by hand at fast; it is not yet a bench of signoff/whisp.toml (at slow and fs its first ramp did not end in 15 minutes), so its figures are from that one run.

| finding | answered by | status |
|---|---|---|
| S1 held bitlines break energy, tilt and ladder | whisp_tilt sets each pair to VSS plus the skew and opens every column TG when TILT_EN falls, so both lines float and no cell current reaches the ladder or a shared line. Runs: bench `macro` (energy_nj) and bench `tilt` (tilt at release, drift after it) | open: energy not measured (the macro run stalls, design notes 6); the tilt is held to 98.9 % at fast (pending, tilt_settled) |
| S2 floating lines drift at 125 C | bench `tilt`: drift_mv and drift_pct, the largest change of BL - BLB between release and VDDA = 0.45 V on a row whose wordline stays low, with whisp_rowload_alike (every unaddressed cell at 1) and whisp_rowload (pseudo-random), at every corner | failing: 272 mV, 1349 % of the tilt at fast (tilt bench, fast, schematic); the keepers of the architecture's fallback are not built (pending) |
| S3 ramp outlasts the row window | whisp_supply pre-biases the header gate; bench `ramp` prints ramp_us and vdda_at_wl_fall at every corner; bench `macro` compares every bit read with Q/QB sampled at wordline fall | ramp met: 0.97 / 1.09 / 1.07 us at typical / slow / fast, VDDA at wordline fall 0.992 / 0.993 / 0.985 VDD (ramp bench, schematic); the macro comparison never ran (stall, pending) |
| S4 remanence decides cells | every discharge is an erase (ERASE one cycle after RAMP falls, then all wordlines up, all bitlines at VSS, VDDA clamped) for 8 cycles; bench `ramp` prints discharge_ns and node_discharge_ns (VDDA and four storage nodes < 20 mV) | discharge 20 / 27 / 20 ns at typical / slow / fast (ramp bench); the forced-previous-state test at -40 C is not built (pending, remanence_test) |
| S5 column mux had no off state | whisp_colio's mux connects only while RD or WE; bench `tilt`: tilt_col_spread_pct, the spread of the 16 columns' tilt at release | met at fast: 0.0001 % (tilt bench) |
| S6 read access could not see the wordline | WL = decoded ROW and (WLEN or RD); SAE from a replica; bench `read` runs with WLEN low, a precharge before each RD, toggled data, a wrong DOUT counted | met on the schematic: RD to DOUT 1.58 to 1.64 ns at slow, 8 samples, no wrong DOUT (read bench) |
| S7 a missing reference gave a false enrolment | RDY timeout (100 cycles) raises ERROR with no mask; enrolment refused above 90% selected or ones outside 10-90%: tests/whisp_seq_tb.sv (Icarus, with a behavioural macro). The run with IREF off on the transistor macro is not built yet | partly: pending (key iref_off_run) |
| S8 zero tilt depended on POL | whisp_tilt: dummy tap mux and a swap stage, identical devices on both lines at every code; bench `tilt`: zero_tilt_mv at TAP=0 with POL=1 and POL=0, and tilt_pol_mismatch_pct | met at fast: 0.004 mV and 0.0006 % (tilt bench, one draw); the ones-fraction comparison of the review's test needs the puf bench (stall, pending) |
| S9 the model's parameters from the wrong conditions | the real-number model, a later issue | pending (key model) |
| S10 noise and drift shared one margin; CI did not fit | noise bench not built yet (stretch row); the README's results table gives each bench's measured run time | partly: pending (key noise_bench) |
| Second review, case 1: the tilt released before it settled | the sequencer's bias phase is N_BIAS = 6 cycles (120 ns); benches/timing.inc carries the sequencer's counts into the decks without it (tests/timing.test checks they agree); bench `tilt`: tilt_settle_pct, the tilt 1 ns before release against the ladder's own tap, in that timing, at every corner | the time constant is met (the taps settle in about 4 ns, scratch run at typical); at fast the held tilt is 98.9 % of the tap, a static drop from leakage (pending) |

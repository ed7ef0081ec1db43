# WHISP: an SRAM PUF macro with tilt preselection, IHP SG13G2

WHISP is a 16 x 16 array of 6T cells on IHP SG13G2 (sg13_lv devices, one 1.2 V supply, 1.08 to 1.32 V, -40 to
125 C) whose power-up state is a network chip's identity. The array is powered up one row at a time: only that row's
wordline is up through a 1 us ramp of the array supply, so each cell's bitline pair serves it alone. Enrolment ramps
every row twice, with the bitlines skewed toward 1 and then toward 0, and keeps only the cells whose own mismatch
beats both skews (tilt preselection); the host stores that mask. A field evaluation repeats the sixteen ramps with
zero tilt, with the same erase, bias, loading and ramp.

```
          IREF  RAMP                          VDD
            |     |                            |
      +-----v-----v------+   gate     +--------+------+
      | slope generator  |----------->| PMOS header   |--+-- VDDA (array supply)
      | starved, Miller  |<---C_M-----| NMOS clamp    |  |
      | gate pre-bias    |--> RDY     +---------------+  |
      +------------------+                               |
ROW[3:0] WLEN RD ERASE                                   v
      +-----------+  WL[15:0]  +---------------------------------------+
      | wordline  |----------->|  16 x 16 6T array (16 rows of 16)      |
      | and row   |  VDDR[15:0]|  each row on its own rail VDDR<r>      |
      | rails     |----------->+---------------------------------------+
      +-----------+             BL[15:0], BLB[15:0] |          ^
PRE_N TILT_EN ERASE TAP[2:0] POL +------------------+          |
      +------------------------v----+      +-------------------+----------+
      | precharge + tilt driver:    |      | 4:1 mux (open unless RD/WE), |
      | rppd ladder, tap mux + its  |      | 4 latch SAs, replica SAE,    |
      | dummy, TG pair per column   |      | 4 write drivers              |
      +-----------------------------+      +--------------+---------------+
                                             COL[1:0] RD WE DIN[3:0] -> DOUT[3:0]
        rtl/whisp_seq.sv (sg13g2_stdcell): erase, bias, ramp until RDY, hold, four reads a row; mask; ERROR
```

## Results

Figures are from the schematic (no block is drawn yet), each from the `signoff sim signoff/whisp.toml BENCH` run
named beside it, one ngspice thread a run, on a machine shared with other runs (times are wall times a run). Rows
not met stand in signoff/pending, which CI prints.

| row | limit | run | result | time a run |
|---|---|---|---|---|
| read_access | <= 4 ns (extracted) | read, slow, 8 samples (CI) | 1.59 to 1.65 ns, no read error, both values written into row 3 | about 2.5 min |
| ramp_stability | >= 45 deg | ramp, typical and fast | 94.5 and 90.3 deg; ramp 0.92 and 0.85 us; RDY at 0.981 and 0.980 VDD; VDDA at release 0.350 and 0.278 V; discharge 20 ns | about 2 min |
| ones_fraction | 38-62 % | puf, typical / slow / fast, 16 samples (CI) | 50.0 / 50.0 / 49.6 %, every run ended | about 5 min on a loaded machine |
| selected_fraction | >= 30 % | puf, typical, 16 samples (CI), tap 3 | 60.9 %; flip-tilt spread 14.9 mV rms pooled (it read 27.2 mV while the cells saw two thirds of the held tilt, design notes 26); tilt held at release 13.3 to 13.4 mV at tap 3 | as above |
| selected_flips | <= 1 cell | puf, typical / slow / fast, 16 samples (CI) | 0 / 0 / 0 | as above |
| evaluation_energy | <= 4 nJ | macro deck through a copy of the configuration with a 100-minute cap, typical, sample 1 (not CI) | 0.309 nJ for an evaluation of 16 rows (VDD 0.275 nJ, IREF 0.034 nJ), 19.3 pJ a row; not measured in CI, where the run is capped at 15 minutes (pending) | 65 min for the whole deck on an idle machine |
| macro_typical | 0 bits | as above, 2 samples | sample 1: 0 wrong bits (all 256 read as the cells' nodes stood; pattern and complement read back right), by scripts/macro_figures.tcl on its log, since signoff voids the run for the d_cosim shim's 'time reversal' lines; sample 2 stopped with 'timestep too small' at 11.35 us; in CI on the current netlist the two samples stopped with 'timestep too small' at 3.61 us (after row 1) and 1.71 us (row 0's reads) (pending, design notes 22 and 24) | as above |
| noise_error (stretch) | <= 1e-6 | noise, typical, 4 samples (CI) | an estimate: 0.97e-32 to 1.14e-32 at 1.08 V 125 C, tilt noise at release 1.13 mV rms, the tap 11.8 times that (plan 9.5) | seconds |
| standby_current (stretch) | <= 100 nA | standby, fast (CI) | 3294 nA, not met (the blocks' logic on VDD leaks at ff, 125 C) | under 1 min |
| iref_off_error, iref_off_mask (project) | ERROR, no mask | iref_off, typical | ERROR cause rdy_timeout, no mask | about 3 min |
| tilt_settle, tilt_polarity (project) | 90-110 %, <= 10 % | tilt, fast, 2 samples | 101.0 to 101.6 %, 0.16 to 0.98 % | about 5 min |
| tilt rows, leaning row (project) | as above | as above | 103.5 to 104.1 %, 5.6 to 6.7 % | as above |
| tilt_zero, tilt_column_spread (project) | <= 3 mV, <= 10 % | as above | held, 1 ns before TILT_EN falls: 0.16 to 0.24 mV (leaning row 0.65 to 0.77 mV), 1.5 to 2.0 %; release to first decision 3.5 to 7.4 ns | as above |
| release_zero, release_column_spread, release_polarity (project) | <= 3 mV, <= 10 %, <= 10 % | release, typical / slow / fast, 2 samples (CI) | 1 ns after the column gates' drive falls: zero 1.1 / 1.5 to 2.0 / 0.7 to 1.5 mV, spread 10.2 to 10.6 / 22.3 to 22.6 / 12.0 to 14.6 % (missed, pending), polarity 0.3 to 5.9 %; tap 4 tilt 17.9 to 19.8 mV at typical against 17.9 held (design notes 26) | 1.4 to 2.3 min |
| tilt rows at typical and slow | as above | tilt, typical and slow, 2 samples | settle 100.0 to 100.4 %, polarity under 0.8 %, column spread under 0.3 %, zero tilt under 0.07 mV | about 5 to 7 min |
| sigma_d (architecture budget, outside CI) | <= 0.35 sigma_ft | `make sigd-run SIGD_JOBS=4`, typical and fast, 4 samples | typical: 0.61 at 1.08 V -40 C, 0.14 and 0.13 at 1.08 V 125 C and 1.32 V -40 C, 1.35 at 1.32 V 125 C (sigma_ft 29.7 mV); fast: 0.47 to 0.82 with most cells clipped (the estimate does not hold there); not met | about 8 min |
| rails (not in CI) | rail within 10 mV, unaddressed nodes < 20 mV | rails, fast and typical | rail within 0.75 mV; unaddressed rails 0.16 mV, but their cells' nodes 53 mV (fast) and 65 to 82 mV (typical), coupled from the n-well on VDDA | about 2.5 min |

CI (.ci/run on a clean clone, 8 cores, this machine) ended SIGNOFF OPEN with every open item in signoff/pending and
exit 0, in 37 minutes wall time (the spec item 2190 s); signoff starts the 48 puf runs first and the macro's two
capped runs after them.

## Commands

    make demo     # the main job: an enrolment and a field evaluation of one array at typical (schematic),
                  # printing the 256-bit response, the mask, the enrolled values and the selected fraction
    make test     # what CI runs (.ci/run): build from source, the script and logic tests, `signoff run` on each
                  # configuration in signoff/, then the pending list

`make sigd-run` measures sigma_d at typical and fast, 4 samples each, outside CI (about 8 minutes a run; SIGD_JOBS=N runs N at a time).
`make` alone builds everything from source: the array netlist from its generator (scripts/gen_array.tcl) and the
sequencer as XSPICE gates for the benches (Yosys, then scripts/gen_seq_gates.tcl).

## Sign-off

The project needs `signoff`, the project's sign-off tool (on this machine at /usr/local/bin/signoff; `signoff help`
is its manual). It runs every bench of signoff/whisp.toml at the specification's corners and mismatch samples and
holds each figure to the locked rows (signoff/whisp.limits.toml, an unchanged copy of the locked file). Its last
line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet, and every part of the specification
not built yet, stands in signoff/pending, which CI prints.

## Layout of the project

| folder | what |
|---|---|
| spice/ | the five blocks, one a file, hand-written SPICE on sg13_lv devices, the kit's rppd and cap_cmim, and the kit's cparasitic for wire estimates (whisp_array.spice is generated by scripts/gen_array.tcl), and whisp_macro.spice, which wires them and is the only file benches include |
| rtl/ | the sequencer (whisp_seq.sv); make synthesises it with Yosys into the benches' XSPICE gates (build/whisp_seq_gates.spice) |
| benches/ | plain ngspice decks, one per bench of signoff/whisp.toml; timing.inc carries the sequencer's row timing into the decks that run without it |
| scripts/ | Tcl: the benches' post scripts that turn printed bits into figures, the demo, the array generator |
| tests/ | tcltest tests of the scripts on logs written for them (tests/cases/), the sequencer's Icarus bench |
| doc/ | design_review.rst (the review table), design-notes.md (each design failure, cause and fix), blocks.md (block ports), benches.md (benches and their figures) |
| signoff/ | whisp.toml, the locked limits, pending |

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
| read_access | <= 4 ns (extracted) | read, slow, 2 samples | 1.61 to 1.63 ns, no read error, both values written into row 3 (schematic; the array is not drawn yet) | about 2 min |
| ramp_stability | >= 45 deg | ramp, typical and fast | 94.5 and 90.9 deg; ramp 0.96 and 0.94 us; VDDA at release 0.35 and 0.25 V; discharge 20 ns | about 2 min |
| ones_fraction | 38-62 % | puf, typical / slow / fast, 2 samples | 50 / 46.9 / 46.9 % (judged at 16 samples in CI) | about 6.5 min |
| selected_fraction | >= 30 % | puf, typical, 2 samples, tap 3 | 43.8 % (slow 43.8, fast 40.6); at tap 4 it was 34.4 % | as above |
| selected_flips | <= 1 cell | puf, typical / slow / fast, 2 samples | 0 / 0 / 0 | as above |
| flip-tilt spread (not a row) | - | puf, typical, 2 samples | 16.6 and 17.0 mV rms, mean -1.6 and -3.0 mV; tilt at release 13.5 mV toward 1 and 13.4 mV toward 0 at tap 3. The estimate holds at tt only: at ff the cells have decided 30 ns after release, and at ss they have hardly moved | as above |
| macro_typical, evaluation_energy | 0 bits, <= 4 nJ | macro, typical, 2 samples | not measured: the whole-macro run with d_cosim is far too slow to finish (0.67 us of 36 us after 9 CPU-minutes) | over its 25-minute cap |
| standby_current (stretch) | <= 100 nA | standby, fast | 3263 nA, not met (2870 nA before the row rails; the blocks' logic on VDD leaks at ff, 125 C) | under 1 min |
| iref_off_error (project) | ERROR raised | iref_off, typical | not in the configuration: the run is as slow as the macro's | - |
| rails (project, not in CI) | rail within 10 mV, unaddressed nodes < 20 mV | rails, fast and typical | rail within 0.75 mV; unaddressed rails 0.16 mV, but their cells' nodes 53 mV (fast) and 65 to 82 mV (typical), coupled from the n-well on VDDA | about 2.5 min |
| tilt path (block bench, not in CI) | tap within 10 % | whisp_tilt alone, tap 4, 2 uA into each line | 21.6 mV against a 19.7 mV tap at fast (+9.8 %), 0 mV at TAP=0; one-sided load fails (design notes, 12) | about 10 s |

## Commands

    make demo     # the main job: an enrolment and a field evaluation of one array at typical (schematic),
                  # printing the 256-bit response, the mask, the enrolled values and the selected fraction
    make test     # what CI runs (.ci/run): build from source, the script and logic tests, `signoff run` on each
                  # configuration in signoff/, then the pending list

`make` alone builds everything from source: the array netlist from its generator (scripts/gen_array.tcl) and the
sequencer for ngspice's d_cosim (Icarus).

## Sign-off

The project needs `signoff`, the project's sign-off tool (on this machine at /usr/local/bin/signoff; `signoff help`
is its manual). It runs every bench of signoff/whisp.toml at the specification's corners and mismatch samples and
holds each figure to the locked rows (signoff/whisp.limits.toml, an unchanged copy of the locked file). Its last
line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet, and every part of the specification
not built yet, stands in signoff/pending, which CI prints.

## Layout of the project

| folder | what |
|---|---|
| spice/ | the five blocks, one a file, hand-written SPICE on sg13_lv devices and the kit's rppd and cap_cmim (whisp_array.spice is generated by scripts/gen_array.tcl), and whisp_macro.spice, which wires them and is the only file benches include |
| rtl/ | the sequencer (whisp_seq.sv) and its d_cosim wrapper for the benches (whisp_seq_cosim.sv) |
| benches/ | plain ngspice decks, one per bench of signoff/whisp.toml; timing.inc carries the sequencer's row timing into the decks that run without it |
| scripts/ | Tcl: the benches' post scripts that turn printed bits into figures, the demo, the array generator |
| tests/ | tcltest tests of the scripts on logs written for them (tests/cases/), the sequencer's Icarus bench |
| doc/ | design_review.rst (the review table), design-notes.md (each design failure, cause and fix) |
| signoff/ | whisp.toml, the locked limits, pending |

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
      | drivers   |            +---------------------------------------+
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

Every figure is from the schematic (no block is drawn yet), from `signoff sim` runs of the named bench on this
machine, one ngspice thread a run; "pending" rows stand in signoff/pending with their reasons, and CI prints them.

| row (the specification's or the project's) | limit | bench, corner, samples | result | run time a run |
|---|---|---|---|---|
| ones_fraction | 38-62 % | puf, typical/slow/fast, 16 | not measured: ngspice stalls mid-ramp in one to three of the seven ramps (design notes, 6) | about 5 min |
| selected_fraction | >= 30 % | puf, typical, 16 | not measured (same stall) | about 5 min |
| selected_flips | <= 1 cell | puf, typical/slow/fast, 16 | not measured (same stall) | about 5 min |
| read_access | <= 4 ns (extracted) | read, slow, 8 | met on the schematic: 1.58 to 1.64 ns, no read error (the extracted array is not drawn yet) | about 8 min with the other runs beside it |
| evaluation_energy | <= 4 nJ | macro, typical, 2 | not measured: the whole-array run stalls at 0.78 to 0.80 us, in the first row's ramp | stalls after about 3 min |
| macro_typical | 0 bits | macro, typical, 2 | not measured (same stall) | as above |
| ramp_stability | >= 45 deg | ramp, all five corners | met: 92.7 (typical), 106.2 (slow), 91.6 (fast) deg; the supply's ramp 0.97 / 1.09 / 1.07 us, discharge 20 / 27 / 20 ns | about 2.5 min |
| standby_current (stretch) | <= 100 nA | standby, fast | 2870 nA, not met (the blocks' logic on VDD leaks at ff, 125 C; the supply's own share is 48 nA); the reference gated by the host | under 1 min |
| noise_error (stretch) | <= 1e-6 | noise | not built yet | - |
| tilt settled at release (project, not yet in CI) | >= 99 % | tilt, fast, by hand | 98.9 % (the unaddressed rows' leakage through the column switches) | about 7 min |
| tilt polarity, column spread, zero tilt (project, not yet in CI) | 10 %, 2 %, 2 mV | tilt, fast, by hand | 0.0006 %, 0.0001 %, 0.004 mV | as above |
| leak drift (project, not yet in CI) | <= 10 % of the tilt | tilt, fast, by hand | 1349 %: a floating pair moves by up to 272 mV between release and VDDA = 0.45 V at ff, 125 C | as above |
| model, logic, flow, function rows | see the specification | - | not built yet | - |

Runs that made the figures: ramp, `signoff sim signoff/whisp.toml ramp --corner C` (typical, slow, fast); read,
`signoff sim ... read --corner slow --samples 8`; tilt, `signoff sim ... tilt --corner fast` (benches/tilt.sp, run while it was a bench of signoff/whisp.toml; at slow and fs its first ramp did not end in 15 minutes, so it was taken out of the configuration); standby, `signoff sim
... standby --corner fast`; puf and macro, `signoff sim ... puf --corner typical --samples 2` and `... macro --corner
typical --samples 2`. CI's `signoff run` repeats all of them (47 minutes wall on 8 cores for the whole of .ci/run, once, on a clean clone;
verdict SIGNOFF OPEN, not signed off); its report is build/signoff/whisp/report.json.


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
| docs/ | review.md (the design review's findings and what answers each), design-notes.md (each design failure, cause and fix) |
| signoff/ | whisp.toml, the locked limits, pending |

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

Figures are from the schematic unless marked extracted: the array is drawn (layout/whisp_array.tcl) and
signoff/whisp_array.toml judges read access on its extraction, while signoff/whisp.toml still simulates its
schematic (design notes, 37). "CI" marks a figure from the `signoff run` of .ci/run on a clean clone of this
commit; the others name their run. One ngspice thread a run, 8 runs on the 8 cores; times are
wall times a run on that loaded machine. Rows not met stand in signoff/pending, which CI prints.

| row | limit | run | result | time a run |
|---|---|---|---|---|
| read_access | <= 4 ns (extracted) | read, slow, 8 samples, extracted array (CI, whisp_array.toml) | 1.61 to 1.74 ns on the extracted array, no read error | about 4 min |
| read_access (schematic) | <= 4 ns | read, slow, 8 samples (CI, whisp.toml) | 1.63 to 1.68 ns | about 2 min |
| ramp_stability | >= 45 deg | ramp, typical / slow / fast (CI) | 94.5 / 100.8 / 90.3 deg (sf 117.2, fs 91.4); ramp 0.92 / 1.03 / 0.85 us; RDY at 0.981 / 0.981 / 0.980 VDD; VDDA at release 0.350 / 0.275 / 0.278 V. The ramp bench ties the other rows' rails to VSS without their switches, whose leakage at 125 C makes the macro's ramp longer. | about 2 min |
| ones_fraction | 38-62 % | puf, typical / slow / fast, 16 samples (CI) | 43.8 / 43.0 / 44.9 %; no run stopped (design review M5, design notes 33) | 3.2 to 3.8 / 4.2 to 4.9 / 3.2 to 3.5 min |
| selected_fraction | >= 30 % | puf, typical, 16 samples (CI), tap 3 | Enrolment uses tap 3 (13.4 mV at 1.2 V and 27 C). The selected fraction and flip figures hold at that tap, and a larger tap selects fewer cells. 62.5 %; from final bits (`make puf-pool` on CI's run) sigma_ft 26.22 mV, mean flip tilt 3.63 mV, T/sigma_ft 0.511, fit 61.3 % (fast: 63.7 % counted, fit 61.2 %, 27.04 mV, 0.512) | as above |
| selected_flips | <= 1 cell | puf, typical / slow / fast, 16 samples (CI) | 0 / 0 / 0 | as above |
| puf_unresolved (project) | 0 cell-ramps | as above | 0 / 0 / 0 | as above |
| evaluation_energy | <= 4 nJ | macro, typical, 2 samples (CI) | sample 1: 0.309 nJ over an evaluation of 26.3 us; sample 2 stopped at 23.998 us ('timestep too small'), so not measured (pending; design notes, 37) | 49 min (sample 1) |
| macro_typical | 0 bits | as above | sample 1: 0 wrong bits over 256, 16 rows read, the row pattern and its complement read back; sample 2 stopped in row 14's ramp on this netlist (the dummy ring, the flat array and the sequencer's last_row input all came in this change), so not met (pending; design notes, 37) | as above |
| noise_error (stretch) | <= 1e-6 | noise, typical, 4 samples (CI) | an estimate: 1.1e-28 to 9.0e-11 | about 10 s |
| standby_current (stretch) | <= 100 nA | standby, fast (CI) | 3294 nA, missed (the blocks' logic on VDD leaks at ff, 125 C) | under 1 min |
| iref_off_error, iref_off_mask (project) | ERROR, no mask | iref_off, typical (CI) | error code 1 (RDY timeout), 0 mask rows, VDDA at most 190 mV | 2.3 min |
| tilt_settle, tilt_polarity (project) | 90-110 %, <= 10 % | tilt, typical / slow / fast, 2 samples (CI), tap 3 | 100.0 to 100.1 / 100.0 / 101.2 to 101.3 %; 0.08 / 0.00005 / 0.81 % at most | 4.2 to 5.0 / 7.0 to 7.5 / 3.9 to 4.0 min |
| tilt_settle_skew, tilt_polarity_skew (project) | as above, leaning row | as above | 99.3 to 100.4 / 100.0 / 104.9 to 106.3 %; 1.45 / 0.006 / 8.25 to 10.66 % (missed at fast, pending) | as above |
| tilt_zero, tilt_zero_skew, tilt_column_spread (project) | <= 3 mV, <= 3 mV, <= 10 % | as above | held, 1 ns before TILT_EN falls: 0.009 / 0.00002 / 0.16 mV; leaning row 0.10 / 0.0003 / 0.91 mV; 0.14 / 0.0003 / 1.71 % | as above |
| release_zero, release_column_spread, release_polarity (project) | <= 3 mV, <= 10 %, <= 10 % | release, typical / slow / fast, 2 samples (CI), tap 3 | 1 ns after the column gates' drive falls: 1.37 / 2.27 / 0.51 mV; 16.4 to 17.4 / 31.6 to 36.9 / 8.9 to 25.9 % (missed, pending); 2.5 / 3.2 / 0.96 % | 1.3 to 2.3 min |
| sigma_d (architecture budget, outside CI) | <= 0.35 sigma_ft | `make sigd-run SIGD_JOBS=4`, typical and fast, 4 samples | bound on sigma_d 0.042 to 0.107 sigma_ft at typical (sigma_ft 27.1 mV), 0.068 to 0.160 at fast (28.2 mV); met | about 21 min |
| puf stop rate (design review M5, outside CI) | no stop | ramp 0 of the puf deck, slow, 64 samples on each of base seeds 31 and 32 | none of 128 at the trapezoidal rule and 1 ns cap, before the deck held the output latches through the operating point (not rerun with that .ic); 1 of 128 at gear and 1 ns, 6 of 128 at gear and 2 ns (design notes, 33) | 39 to 43 s |
| remanence_changed, remanence_forced (project) | 0 bits, 16 cells | remanence, slow (ss, 1.08 V, -40 C), 2 samples (CI) | 16 of 16 cells forced on both samples, 0 decisions changed, storage nodes within 0.015 mV of VSS at the erase's end (hand run of the same deck) | about 3 min |
| tilt_zero_ones_pol (project) | <= 4 % | tilt, typical / slow / fast, 2 samples (CI) | 0 % on all six runs: no cell's bit differs between POL=1 and POL=0 | as tilt |
| function_every_corner | 0 bits | function, five corners, 2 samples (`make function-run`, outside CI) | 0 wrong bits at typical and fs on both samples; stopped at sf and slow (both samples) and fast (sample 1), so not met (pending; design notes, 39) | 22.4 to 22.7 min at typical |
| drawn array (whisp_array.toml) | no DRC error, LVS match | drc, lvs, pex (CI) | no violation; 1944 devices and 66 ports match; 2475.6 um2, 829.7 fF of wiring | seconds |
| kit rules LU.b and wide-line spacing | 20 um; 0.22 / 0.24 um | `make kit-rules` on the drawn array (CI) | farthest N+ point 15.63 um from a tie; 0.240 um beside a wide Metal1 line, no wide line on Metal2 to TopMetal2 | about 1 s |
| planted faults | each caught | replica_pulldown_off (read, whisp.toml), crossing_via_dropped (lvs, whisp_array.toml) (CI) | replica_pulldown_off: read_access 7 ns on all 8 samples; crossing_via_dropped: LVS fails (nets and devices unmatched) | as their checks |
| corner crossings (outside CI) | every row | `make cross-run`: ramp, read, release at four crossings, puf at two (doc/corner-crossings.md) | every figure met; read 0.74 to 1.65 ns, phase margin 90.5 to 105.4 deg, puf 0 flips | 2 to 7 min |
| rails (not in CI) | rail within 10 mV, unaddressed nodes < 20 mV | rails, fast and typical, on the netlist of design notes 13 (not rerun since) | rail within 0.75 mV; unaddressed rails 0.16 mV, but their cells' nodes 53 mV (fast) and 65 to 82 mV (typical), coupled from the n-well on VDDA | about 2.5 min |

CI (.ci/run on a clean clone of commit 4ff217d, 8 cores, this machine) ended with SIGNOFF FAIL for whisp.toml only
because macro sample 2 stopped, in 56.5 minutes wall time (whisp.toml's spec item 2895 s); whisp_array.toml ended
SIGNOFF PASS (no ../shared/lock beside that clone, so its lock check was not applicable). The next commit lists
macro_typical and evaluation_energy in signoff/pending; it changes nothing else that a bench reads.

## Commands

    make demo     # the main job: an enrolment and a field evaluation of one array at typical (schematic),
                  # printing the 256-bit response, the mask, the enrolled values and the selected fraction
    make test     # what CI runs (.ci/run): build from source, the script and logic tests, `signoff run` on each
                  # configuration in signoff/, then the pending list

`make layout` draws the array (Magic) and `make kit-rules` measures LU.b and the wide-line spacing on it; both run
in CI. `make cross-run` runs the ramp, read and release benches at the corner crossings and `make function-run`
the function bench at the five corners, both outside CI.
`make sigd-run` measures sigma_d at typical and fast, 4 samples each, outside CI (about 21 minutes a run; SIGD_JOBS=N
runs N at a time); `make puf-pool` fits the flip tilts of one corner's 16 puf samples as one array; `make trace`
builds build/osdi_trace.so, which, preloaded into an ngspice run, prints its failed Newton tries and any device
result that is not finite (design notes, 33).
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
| layout/ | whisp_array.tcl, the Magic Tcl script that draws the cell and tiles the array with its dummy ring and ties (`make layout`, GDS in build/layout/), and whisp_array_png.py, which renders doc/whisp_array.png |
| rtl/ | the sequencer (whisp_seq.sv); make synthesises it with Yosys into the benches' XSPICE gates (build/whisp_seq_gates.spice) |
| benches/ | plain ngspice decks, one per bench of signoff/whisp.toml; timing.inc carries the sequencer's row timing into the decks that run without it |
| scripts/ | Tcl: the benches' post scripts that turn printed bits into figures, the demo, the array generator, and kit_rules.tcl, which measures the kit's LU.b and wide-line spacing on a GDS (its geometry in kit_rules.py, on KLayout's module) |
| tests/ | tcltest tests of the scripts on logs written for them (tests/cases/), the sequencer's Icarus bench |
| tools/ | osdi_trace.c, a debugging aid for ngspice runs of the kit's OSDI models (`make trace`, outside CI) |
| doc/ | design_review.rst (the review table), design-notes.md (each design failure, cause and fix), blocks.md (block ports, the drawn array), benches.md (benches and their figures), corner-crossings.md (the crossings' runs) |
| signoff/ | whisp.toml (kind models, every bench), whisp_array.toml (kind analog, the drawn array), the locked limits, pending |

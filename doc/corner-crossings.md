# Corner crossings

The corners of signoff/whisp.toml pair slow devices with low supply and cold (slow: ss, 1.08 V, -40 C) and fast
devices with high supply and hot (fast: ff, 1.32 V, 125 C), with the resistors and capacitors following the devices.
The crossings below pair them the other way. They are corners of build/whisp_crossings.toml, a copy of the
configuration with benches/crossings.toml appended, and `make cross-run` runs each block's shortest bench at every
crossing with nominal devices (`--samples 0`). They are outside CI and gate nothing; a block that failed here would
be mended and its case kept as a row, or listed in signoff/pending.

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| cross_slow_cold | ss | 1.32 V | -40 C | typical |
| cross_fast_hot_low | ff | 1.08 V | 125 C | typical |
| cross_ff_wcs | ff | 1.32 V | 125 C | wcs |
| cross_ss_bcs | ss | 1.08 V | -40 C | bcs |

Slow devices at 1.08 V and -40 C are the slow corner itself, so the slow and cold crossing is taken at the high
supply.

## Results

Run of `make cross-run` (the array extracted from layout/whisp_array.tcl, the other blocks as schematics), one run a
bench and crossing, nominal devices. These runs came before the dummy cells' storage nodes were strapped to VSS
(design notes, 38) and were not rerun since.

| block, bench | figure | cross_slow_cold | cross_fast_hot_low | cross_ff_wcs | cross_ss_bcs | limit |
|---|---|---|---|---|---|---|
| whisp_supply, ramp | phase margin | 105.4 deg | 91.6 deg | 90.5 deg | 100.8 deg | >= 45 deg |
| | ramp, RAMP to VDDA at 0.98 VDD | 1.01 us | 0.86 us | 1.06 us | 0.85 us | <= 1.25 us |
| | VDDA at wordline fall | 0.998 VDD | 0.994 VDD | 0.993 VDD | 0.997 VDD | |
| | VDDA at release | 0.359 V | 0.243 V | 0.250 V | 0.327 V | |
| | storage nodes below 20 mV after RAMP falls | 20.5 ns | 20.7 ns | 20.6 ns | 20.7 ns | <= 150 ns |
| whisp_wl, whisp_colio, whisp_array, read | RD to DOUT | 0.95 ns | 1.02 ns | 0.74 ns | 1.65 ns | <= 4 ns |
| | SAE differential | 626 mV | 452 mV | 516 mV | 576 mV | >= 120 mV |
| | read errors | 0 | 0 | 0 | 0 | 0 |
| whisp_tilt, release | tilt at release, tap 3, toward 1 / toward 0 | 14.23 / 14.23 mV | 9.48 / 9.48 mV | 11.12 / 11.13 mV | 11.13 / 11.14 mV | |
| | polarity mismatch | 0.006 % | 0.020 % | 0.099 % | 0.064 % | <= 10 % |
| | zero tilt at release | < 0.001 mV | < 0.001 mV | < 0.001 mV | < 0.001 mV | <= 3 mV |

The ramp bench ties the other rows' rails to VSS without their switches, whose leakage at 125 C makes the macro's
ramp longer.

The array's power-up was run at the two passive crossings as well, with mismatch (`signoff sim
build/whisp_crossings.toml puf --corner cross_ff_wcs,cross_ss_bcs --samples 2`, the puf bench's nine ramps, enrolment
at 1.2 V and 27 C and the field ramps at 1.08 and 1.32 V by -40 and 125 C, as in CI):

| bench | figure | cross_ff_wcs | cross_ss_bcs | limit |
|---|---|---|---|---|
| puf, 2 samples | ones fraction, mean | 46.9 % | 46.9 % | 38 to 62 % |
| | selected fraction, mean | 71.9 % | 62.5 % | >= 30 % |
| | selected cells that flipped | 0 | 0 | <= 1 an array |
| | cell-ramps unresolved at the read | 0 | 0 | 0 |
| | tilt at tap 3 | 13.40 to 13.43 mV | 13.51 to 13.52 mV | |

No block stopped working or missed a row at any crossing, so no case was added to the configuration.

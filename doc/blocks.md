# Blocks

## Array supply (whisp_supply)
| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply |
| VDDA | out | array supply, ramped from 0 while RAMP is high, clamped to VSS while it is low |
| RAMP | in | ramp request from the sequencer |
| IREF | in | 1 uA reference, sourced into the pin by the host |
| RDY | out | high once VDDA has passed about 0.98 VDD in a ramp |

A PMOS header (12/1 um) feeds VDDA. While RAMP is low an unstarved pull-up holds the header gate G at VDD, and an
NMOS clamp holds VDDA at VSS once G is within about a threshold of VDD, so header and clamp never conduct together.
The IREF mirror's diode sits on the pin at every time, so the pin keeps its operating voltage and no pin charge
dumps into the mirror when a ramp starts; the mirrors' output branches are switched off outside RAMP.

When RAMP rises, a fast pull-down drops G toward the header's turn-on while the clamp still holds VDDA. A replica of
the header with an IREF-mirrored detector sink stops the pull-down (latched for the rest of the ramp) and releases
the clamp. From there a starved sink pulls IREF out of G, the 0.9 pF Miller capacitor from VDDA to G holds G still,
and VDDA ramps at about IREF / C_M, about 1.3 V/us (ramp 0.92 us at typical). With no reference the detector sink carries nothing, the
pre-bias stops at once, the header stays off and the sequencer's RDY timeout raises ERROR.

RDY comes from a comparator of two capacitive dividers of kit MIM, VDDA by 3/4 against the delayed RAMP level by
0.975 x 3/4, with no static current; both taps are reset to VSS while RAMP is low, through stacked switches. Its
NMOS pair is 4u/2u. A second stage turns the pair's output into a logic level, and RDY is the NOR of that stage
and a delayed RAMP, so it stays low whenever RAMP is low.

When RAMP falls, G's last rise couples through C_M into VDDA before the clamp comes on: the ramp bench prints the
kick (about 0.1 V for a few ns). whisp_supply_core brings the Miller capacitor's gate-side plate (GM) out apart from
G, so that the ramp bench can break the loop for its phase margin; whisp_supply joins them.

## Array (whisp_array)
| port | direction | function |
|---|---|---|
| BL0 to BL15, BLB0 to BLB15 | inout | bitline pair of each column; Q of a cell is on its BL side |
| WL0 to WL15 | in | wordline of each row |
| VDDR0 to VDDR15 | supply | each row's own rail, joined to VDDA only while the row is addressed |
| VNW | supply | n-well of every pull-up, tied to VDDA in the macro |
| VSS | supply | ground and substrate |

The 6T cell (spice/whisp_array.spice) has pull-ups of 0.15/0.13 um, pull-downs of 0.30/0.13 um and access devices
of 0.15/0.13 um. layout/whisp_array.tcl draws it in Magic and tiles the 16 x 16 array with a ring of dummy cells
(`make layout`, build/layout/whisp_array.gds). The NMOS sit at the cell's edges and the pull-ups in an n-well strip
down the middle of each column. The wordline is gate poly along the row, the rail and VSS are Metal1 and the
bitlines Metal2. The Q and QB halves are mirror images. The one crossing of the storage wires cannot be mirrored, so
one node hops over the other on Metal2 (about 0.06 fF), and the node that hops alternates in a checkerboard, which
leaves every bitline pair with the same load. Neighbouring columns are mirrored, and rows are mirrored in pairs that
share a VSS line, never a rail.

The dummy rows sit on the real bitlines with wordline and rail at VSS, so each line carries two more erased cells.
The dummy columns share their row's wordline, so each wordline drives 18 cells. Every dummy's storage nodes are
strapped to VSS in Metal1 (design notes, 38). Rows of substrate ties (VSS) and
n-well ties (VNW) run above and below the ring, and Metal2 VSS straps run down both sides. Every port is labelled on
metal in the top cell.

| figure (signoff run of signoff/whisp_array.toml, extracted layout) | value |
|---|---|
| cell pitch | 4.00 x 1.69 um (6.76 um2) |
| 16 x 16 cells | 64.00 x 27.04 um |
| with the dummy ring | 72.00 x 30.42 um |
| whole array with tie rows and straps (area_um2) | 2475.6 um2 |
| wiring capacitance, all nets (wiring_fF) | 829.7 fF |
| one bitline, wire only | 5.35 fF (0.47 fF of it to VSS) |
| one wordline, wire only | 8.03 fF |
| one row rail, wire only | 22.1 fF (14.9 fF of it to VSS) |
| DRC, the kit's deck | no violation |
| LVS | 1944 devices and 66 ports match |
| farthest N+ point from a substrate tie (scripts/kit_rules.tcl) | 15.63 um, limit 20 um (LU.b) |
| smallest space beside a wide Metal1 line (scripts/kit_rules.tcl) | 0.240 um, limit 0.22 um; no wide line on Metal2 to TopMetal2 within reach |

The statistics benches (puf, tilt, release, noise, remanence) still carry the schematic's wire estimates and a load
of 15 erased rows (whisp_rowwire, whisp_rowload): 3.6 fF for the wordline and the rail, and 4.3 fF of wire on each
bitline. The drawn array puts 17 erased rows on each bitline (the dummy rows), 5.35 fF of wire, 8.0 fF on a
wordline and 22.1 fF on a rail. The read bench of signoff/whisp_array.toml simulates the extraction, and the
benches of signoff/whisp.toml simulate the array's schematic.

![The lower left corner of the drawn array](whisp_array.png)

doc/whisp_array.png is rendered from the GDS by layout/whisp_array_png.py (`make layout-png`).

## Sequencer (whisp_seq)
rtl/whisp_seq.sv, in sg13g2_stdcell. The sequencer is clocked at 50 MHz (20 ns). Its row timing and the RDY timeout
of 100 cycles (2 us) count that clock, so a faster clock shortens the timeout below the ramp.

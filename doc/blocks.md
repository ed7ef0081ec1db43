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

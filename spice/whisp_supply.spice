.subckt whisp_supply VDD VSS VDDA RAMP IREF RDY

.subckt whisp_supply_core VDD VSS VDDA RAMP IREF RDY G GM
* --- RAMP buffering: RB (RAMP low), RD (RAMP high), RD2 (RAMP high, two stages later, for the reference divider).
* Logic at minimum width; PMOS at L=0.3 (its off-state leakage at ff 125 C is a fifth of L=0.13), NMOS at the
* minimum L, which leaks least in this kit (halo), about 2 nA each at ff 125 C: about 20 such off devices set the
* supply's gated-standby share from VDD (48 nA at fast, benches/ramp.sp); the reference adds its own 1 uA in
* standby while the host keeps it on (see IREF above).
XI1P RB RAMP VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XI1N RB RAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P RD RB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XI2N RD RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* I3 is slow to fall (L=4u pull-down into 10 fF), so RD2 rises some ns after RB has opened the divider resets;
* a minimum device in series keeps the long one's hot leakage (about 8 nA) out of gated standby.
XI3P RB3 RD VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XI3N RB3 RD I3S VSS sg13_lv_nmos w=0.15u l=0.13u
XI3L I3S RD VSS VSS sg13_lv_nmos w=0.15u l=4u
XCD3 RB3 VSS cap_cmim w=2.58u l=2.58u
* RD2 drives the reference divider (about 100 fF in series): twice minimum, it settles in a few ns.
XI4P RD2 RB3 VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XI4N RD2 RB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* --- Header: L=1u (off-state leakage at ff 125 C about 0.9 nA/um, against 1.6 at L=0.5). W=12u: past the knee it
* still carries IREF through C_M, and at W=3u that tail held VDDA 5 mV short of VDD for 0.4 us (design notes, 15).
XMH VDDA G VDD VDD sg13_lv_pmos w=12u l=1u
* --- Unstarved pull-up: turns the header off within a few ns of RAMP falling, against the Miller capacitor.
XMPU G RD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* --- Clamp: on only when RAMP=0 and G is high. W=2u pulls the array (about 2 pF) below 20 mV in tens of ns.
XMCL VDDA CG VSS VSS sg13_lv_nmos w=2u l=0.13u
* NAND(RB, G): the G-side PMOS stronger than the G-side NMOS stack, so N1 falls only once G is within about
* |Vtp| of VDD (header off). In the ramp RB=0 opens the NMOS stack, so a mid-rail G costs no current.
XNA1P N1 RB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XNA2P N1 G VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XNA1N N1 RB NS VSS sg13_lv_nmos w=0.15u l=0.13u
XNA2N NS G VSS VSS sg13_lv_nmos w=0.15u l=0.25u
* CG = NAND(N1, FEB): the clamp is on while RAMP=0 with the header off, and also while the pre-bias pulls G
* down, so that G's fall does not couple through C_M into a floating VDDA.
XI5P1 CG N1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XI5P2 CG FEB VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XI5N1 CG N1 CN VSS sg13_lv_nmos w=0.3u l=0.13u
XI5N2 CN FEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* --- IREF mirror: the diode sits on the pin at every time (no switch and no reset between pin and gate line), so
* the pin never leaves its operating voltage and nothing dumps when RAMP rises, whatever the pin's capacitance.
* The earlier design opened the diode outside RAMP: the pin rose to the source's compliance (about VDD + Vtn) and
* its charge (0.13 pC at 100 fF, 1.6 pC at 1 pF) dumped into the mirror at RAMP's rise; the sink then pulled G
* several times too hard (RDY 0.23 us after RAMP at 1 pF, against 0.97 us with the pin held) and the solver
* stalled at RAMP's rise. Mirror unit 1u/2u: 2 um2 keeps the sink's delvto sigma near 2.8 mV; the gate line
* (the pin: four units, about 100 fF, plus the pin's own) stays charged, so the sinks carry IREF as soon as their
* switches close.
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=1u l=2u
* Starved sink, 1:1: the Miller current IREF that sets the slope. The series switch (minimum L) keeps the long
* sink, which is biased on at every time, out of gated standby (only the switch's off leakage, about 2 nA at ff
* 125 C with VDD across it).
XMS GS IREF VSS VSS sg13_lv_nmos w=1u l=2u
XMSS G RD GS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- Miller capacitor C_M: 0.9 pF. The sink carries a little more than IREF (its drain sits higher than the
* diode's), so the slope is about 1.15 V/us and RAMP to VDDA >= 0.98 VDD is about 1.0 us at typical. Top plate
* on G, bottom plate (its substrate parasitic) on VDDA.
XCM GM VDDA cap_cmim w=24.5u l=24.5u

* --- Switched supply CVDD for the replica and the comparator: on only while RAMP=1 (gate RB). In gated standby
* their off-state paths (about 50 nA at ff 125 C) sit behind this one off PMOS (L=0.3u: about 3 nA). About 10 mV
* drop at the few uA they draw, so the replica still matches the header.
XMCV CVDD RB VDD VDD sg13_lv_pmos w=1u l=0.3u
* --- Switched replica pre-bias. XMR: a copy of the header (same W and L), gate on G. Its detector sink, switched in
* only while FE is high (XMDW, minimum size, so FE's edge does not couple into DR), sets the turn-on point: DR rises
* when the header carries about IREF. DR is reset low while RAMP=0.
* detector sink from IREF, not VDD: with no reference DR rises at once, G stays high and RDY times out (design notes, 16)
XMR DR G CVDD VDD sg13_lv_pmos w=12u l=1u
XMDW DR FE DS VSS sg13_lv_nmos w=0.15u l=0.13u
XMDET DS IREF VSS VSS sg13_lv_nmos w=1u l=2u
XMDRD DR RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Pre-bias enable, latched: A = NOR(DR, B), B = NOR(RB, A), FE = NOR(B, RB). FE is high from RAMP rising until
* DR first rises, and stays low for the rest of the ramp even when the replica's current dips below its sink.
XLAP1 LA1 DR VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XLAP2 A B LA1 VDD sg13_lv_pmos w=0.3u l=0.3u
XLAN1 A DR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLAN2 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLBP1 LB1 RB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XLBP2 B A LB1 VDD sg13_lv_pmos w=0.3u l=0.3u
XLBN1 B RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLBN2 B A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNOP1 FN1 B VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XNOP2 FE RB FN1 VDD sg13_lv_pmos w=0.3u l=0.3u
XNON1 FE B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNON2 FE RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI7P FEB FE VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XI7N FEB FE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Fast pull-down: about 10 uA (the L=1u device limits it), so G drops |Vtp| in about 20 ns (the clamp holds
* VDDA meanwhile) and overshoots the replica's stop point by little.
XMF1 G FE FM VSS sg13_lv_nmos w=0.3u l=0.13u
XMF2 FM FE VSS VSS sg13_lv_nmos w=0.15u l=1u

* --- Ready comparator. Dividers of kit cmim: TA = 3/4 VDDA; TB = 0.731 RD2 (0.975 x 3/4 of VDD: 0.5% above the
* 0.97 that RDY must guarantee, for the comparator's offset and the taps' parasitics at every corner). Equal total
* capacitance on both taps (400 fF) and equal devices on them, so their parasitics nearly cancel in the ratio;
* no static current. Both taps are reset to VSS while RAMP=0.
XC1 TA VDDA cap_cmim w=14.14u l=14.14u
XC2 TA VSS cap_cmim w=8.165u l=8.165u
XC3 TB RD2 cap_cmim w=13.96u l=13.96u
XC4 TB VSS cap_cmim w=8.466u l=8.466u
* tap resets stacked: one minimum device leaked 10.6 nA off a tap at ff 125 C, so RDY never came (design notes, 20)
XMRA TA RB MRA VSS sg13_lv_nmos w=0.15u l=0.13u
XMRA2 MRA RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMRB TB RB MRB VSS sg13_lv_nmos w=0.15u l=0.13u
XMRB2 MRB RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* NMOS pair 4u/2u: delvto sigma 1.4 mV at TA, 0.15% of VDDA; at 1u/0.5u the trip spread 0.981 to 0.995 over
* three samples, past where VDDA's tail reaches in time (design notes, 15). Mirror load, tail 1 uA from the IREF
* mirror (biased at every time; while RAMP=0 its pair's gates are reset to VSS and its load sits on the switched-off
* CVDD, so it draws nothing). OUT is high once TA > TB.
XMT TAIL IREF VSS VSS sg13_lv_nmos w=1u l=2u
XM1 X TA TAIL VSS sg13_lv_nmos w=4u l=2u
XM2 OUT TB TAIL VSS sg13_lv_nmos w=4u l=2u
XMP1 X X CVDD VDD sg13_lv_pmos w=1u l=1u
XMP2 OUT X CVDD VDD sg13_lv_pmos w=1u l=1u
XMOD OUT RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Second stage: the pair's output sits near its tail (about 0.5 V) when low, so a PMOS common-source stage with a
* 1 uA sink turns it into a logic level; O2 is high until VDDA passes the trip. The sink's series switch keeps it
* out of gated standby.
XMCS O2 OUT CVDD VDD sg13_lv_pmos w=1u l=1u
XMCN O2S IREF VSS VSS sg13_lv_nmos w=1u l=2u
XMCW O2 RD O2S VSS sg13_lv_nmos w=0.3u l=0.13u
* RB4: RD2 inverted with a slow fall (L=8u pull-down into 20 fF, minimum switch in series for standby), so RDY is
* enabled some 10 ns after the reference tap TB is set; until then the pair, with both taps low, reads nothing.
XI8P RB4 RD2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XI8N RB4 RD2 I8S VSS sg13_lv_nmos w=0.15u l=0.13u
XI8L I8S RD2 VSS VSS sg13_lv_nmos w=0.15u l=8u
XCD8 RB4 VSS cap_cmim w=3.65u l=3.65u
* RDY = NOR(O2, RB4): low whenever RAMP is low (O2 floats in gated standby; the NOR's stacks keep that from
* drawing current).
XNRP1 RN1 O2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XNRP2 RDY RB4 RN1 VDD sg13_lv_pmos w=0.6u l=0.3u
XNRN1 RDY O2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNRN2 RDY RB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* --- Wire estimates (kit cparasitic): VDDA from the header to the array edge, about 100 um of Metal3 (15 fF);
* the header gate net, about 20 um (3 fF).
XCWV VDDA VSS cparasitic c=15.5f
XCWG G VSS cparasitic c=3.21f
.ends whisp_supply_core

* The Miller loop closed: the capacitor's gate-side plate on the header gate.
XCORE VDD VSS VDDA RAMP IREF RDY G G whisp_supply_core
.ends whisp_supply

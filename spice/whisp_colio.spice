* whisp_colio: column I/O of the WHISP array. 4:1 transmission-gate column mux per group of four columns, data-line
* precharge on the sense-amplifier side, four latch-type sense amplifiers fired by a replica timing path, an output
* latch per bit, and four write drivers.
*
* Column k belongs to group j = k div 4; COL[1:0] picks column 4j+COL. Q of a cell is on its BL side: a stored 1
* reads as BL high, BLB low, and DOUT_j = 1.
*
* Mux (design review S5): a mux device conducts only while RD or WE is high. With both low, every NMOS gate is at VSS
* and every PMOS gate at VDD, so during a ramp all 16 columns carry the same off pair and no column sees the sense
* amplifier or the write driver. The data lines DL_j / DLB_j (sense-amplifier side) sit at VSS while RD and WE are
* low, so the off mux feeds the floating pairs of a ramp little leakage (S2); a pulse at the start of RD or WE
* precharges and equalises them to VDD as the mux opens, before the wordline rises. The bitlines themselves are
* precharged by whisp_tilt.
*
* Sense enable (design review S6): SAE = RD and (dummy bitline discharged). The dummy path starts at RD and copies the
* wordline driver's path from RD (NOR2, inverter, NAND3, NAND2 driver, as in whisp_wl) with the same loads, into a
* replica wordline of 32 access gates and the row's wire estimate. It opens two dummy cells (the cell's access and
* pull-down devices, Q held at 0) onto a dummy bitline with the load of 16 cells plus the column's other loads. The
* dummy bitline falls two cells' current against one column's charge, so it reaches the detector's trip (about
* VDD/2) when a real bitline pair has split by about a quarter of that; the detector tracks VDD, process and
* temperature with the real wordline and bitline.
*
* Read: RD high -> mux on, data lines released and pulsed to VDD for about 200 ps; the selected pair follows its
* bitlines; SAE fires; the
* StrongARM resolves, the NOR latch behind two inverters takes the result, DOUT_j follows. RD low -> SAE low, the SA
* outputs reset high, which the latch ignores: DOUT_j holds until the next read.
* Write: WE high, after the same pulse, with DIN_j = 1 pulls DLB_j (so BLB of the selected column) to VSS, DIN_j = 0
* pulls DL_j; the other line stays at its precharge level. RD or WE low -> the mux closes at once, and the data lines
* return to VSS once END has fallen too.
*
* Units: L = 0.13 um wherever a device only switches; the sense amplifier's matched devices are longer for offset
* (delvto sigma: lv nmos 3.9 mV um / sqrt(WL), lv pmos 2.2 mV um / sqrt(WL)). Junction areas from the model (as=0).
* wire estimates are the kit's cparasitic

* ---- Gates used below (sizes given at each instance) ---------------------------------------------------------------
.subckt whisp_colio_inv A Y VDD VSS wn=0.5u wp=1.0u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends whisp_colio_inv

.subckt whisp_colio_nand2 A B Y VDD VSS wn=1.0u wp=1.0u
* A is the input next to the output.
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A M VSS sg13_lv_nmos w={wn} l=0.13u
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends whisp_colio_nand2

.subckt whisp_colio_nand3 A B C Y VDD VSS wn=1.5u wp=1.0u
* A is the input next to the output, C the one next to VSS.
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w={wn} l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w={wn} l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends whisp_colio_nand3

.subckt whisp_colio_nor2 A B Y VDD VSS wn=0.5u wp=2.0u
* A is the input whose PMOS sits next to VDD.
XPA M A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B M VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends whisp_colio_nor2

* ---- One group: four columns, mux, data-line precharge, write driver, sense amplifier, output latch -----------------
.subckt whisp_colio_group BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ PCB DLZ WEI SAE DIN DOUT VDD VSS
* Mux: one transmission gate per line. While RD and WE are low the data lines sit at VSS and the bitlines float near
* VSS (ramp) or sit at VDD (precharged): the NMOS is the device that leaks into a floating pair near VSS, so it is
* 0.3/0.13 um: minimum L leaks least on this kit (lv nmos at ff 125 C, Vds 0.1 V: 0.68 nA at 0.3/0.13 um, 7 nA at
* 0.5/0.3 um), the same leg as whisp_tilt's erase device. The PMOS, whose gate is then at VDD far above both its
* sides, leaks 0.07 nA; 0.5/0.13 um passes the bitline near VDD onto the data line (about 15 fF with the SA's gates)
* on a read. Write: NMOS and PMOS together pull a bitline (about 30 fF) to VSS within a nanosecond at slow.
XTN0 BL0 SEL0 DL VSS sg13_lv_nmos w=0.3u l=0.13u
XTP0 BL0 SELB0 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTN1 BL1 SEL1 DL VSS sg13_lv_nmos w=0.3u l=0.13u
XTP1 BL1 SELB1 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTN2 BL2 SEL2 DL VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 BL2 SELB2 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XTN3 BL3 SEL3 DL VSS sg13_lv_nmos w=0.3u l=0.13u
XTP3 BL3 SELB3 DL VDD sg13_lv_pmos w=0.5u l=0.13u
XUN0 BLB0 SEL0 DLB VSS sg13_lv_nmos w=0.3u l=0.13u
XUP0 BLB0 SELB0 DLB VDD sg13_lv_pmos w=0.5u l=0.13u
XUN1 BLB1 SEL1 DLB VSS sg13_lv_nmos w=0.3u l=0.13u
XUP1 BLB1 SELB1 DLB VDD sg13_lv_pmos w=0.5u l=0.13u
XUN2 BLB2 SEL2 DLB VSS sg13_lv_nmos w=0.3u l=0.13u
XUP2 BLB2 SELB2 DLB VDD sg13_lv_pmos w=0.5u l=0.13u
XUN3 BLB3 SEL3 DLB VSS sg13_lv_nmos w=0.3u l=0.13u
XUP3 BLB3 SELB3 DLB VDD sg13_lv_pmos w=0.5u l=0.13u
* Data lines while RD and WE are low: held at VSS (DLZ high, NMOS 0.5/0.13 um), not at VDD. A data line at VDD
* behind the off mux fed each floating bitline of a ramp 5.4 nA on average at ff 125 C, up to 3.8 nA more on one
* line of a pair than the other (8 samples): 64 mV of differential drift in 0.5 us on 30 fF (design review S2).
* At VSS with the mux above: 0.56 to 0.75 nA a line on average, worst pair difference 1.8 nA (30 mV in 0.5 us), the
* same order as whisp_tilt's erase leg (0.3/0.13 um NMOS) on each line.
XZL DL DLZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XZR DLB DLZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Data-line precharge and equaliser: a pulse (PCB low, about 200 ps at slow) as RD or WE rises and the mux opens
* takes the data lines, and with them the selected bitlines, back to VDD and to each other, so the charge the data
* lines take from the precharged bitlines is replaced before the wordline rises. PMOS 2.0/0.13 um: 15 fF to VDD in
* about 30 ps; equaliser 1.0/0.13 um.
XPCL DL PCB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPCR DLB PCB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPEQ DL PCB DLB VDD sg13_lv_pmos w=1.0u l=0.13u
* Write driver: a two-NMOS stack a line, WE next to the data line and the data bit next to VSS, so with WE low both
* data lines see the same off device whatever DIN is (data next to the line gave a 2 mV DIN-dependent offset).
* 1.0/0.13 um each: the stack and the mux NMOS pull a bitline to VSS against the cell's 0.15 um pull-up in a few
* hundred ps at slow.
XIDN DIN DINB VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XWB1 DLB WEI WB VSS sg13_lv_nmos w=1.0u l=0.13u
XWB2 WB DIN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XWL1 DL WEI WS VSS sg13_lv_nmos w=1.0u l=0.13u
XWL2 WS DINB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Sense amplifier: StrongARM latch. DL high (a stored 1) discharges X first, so OUTB falls and OUT stays high.
* Offset budget 15 mV sigma; measured 8.5 mV at slow (36 samples, the whole block with its own control and replica,
* offset bench of the column-I/O work). A first cut of 2.0/0.26 um inputs and 1.0/0.2 um latch devices measured
* 14.3 mV at slow (40 samples, group alone), too close to the budget.
* Input pair 4.0/0.3 um: delvto sigma of the pair 4.5 mV. Its gate charge pulls both data lines and the selected
* bitlines down together as the tail turns on, alike on both sides. Tail 3.0/0.13 um: the decision is a
* few tens of ps at slow with its gate at VDD.
XS1 X DL T VSS sg13_lv_nmos w=4.0u l=0.3u
XS2 XB DLB T VSS sg13_lv_nmos w=4.0u l=0.3u
XST T SAE VSS VSS sg13_lv_nmos w=3.0u l=0.13u
* Cross-coupled pair: NMOS 2.0/0.3 um (pair sigma 7.1 mV) and PMOS 1.5/0.3 um (4.6 mV); their mismatch reaches the
* input divided by the input pair's gain before the latch takes over.
XS3 OUTB OUT X VSS sg13_lv_nmos w=2.0u l=0.3u
XS4 OUT OUTB XB VSS sg13_lv_nmos w=2.0u l=0.3u
XS5 OUTB OUT VDD VDD sg13_lv_pmos w=1.5u l=0.3u
XS6 OUT OUTB VDD VDD sg13_lv_pmos w=1.5u l=0.3u
* Reset of outputs and inner nodes while SAE is low: 0.5/0.13 um each restores about 5 fF within 200 ps; X/XB reset
* keeps memory of the last decision out of the next.
XR1 OUTB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR2 OUT SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR3 X SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR4 XB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* Output latch. The SA outputs first drive equal inverters (0.3/0.6 um), whose input load does not depend on the
* stored bit: a NAND latch on OUT/OUTB directly loads the two outputs unequally by its state, a hysteresis of about
* 11 mV at slow (measured, see the design notes). SET = not OUTB and RST = not OUT are low while the SA is reset; the
* NOR2 latch (0.5 / 1.0 um series P) then holds, so DOUT keeps its value until the next read.
XBS OUTB SET VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XBR OUT RST VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XLQ RST QB Q VDD VSS whisp_colio_nor2 wn=0.5u wp=1.0u
XLQB SET Q QB VDD VSS whisp_colio_nor2 wn=0.5u wp=1.0u
* Output driver: about 10 fF of wire to the sequencer's input bridge plus the next gate; 1.0/2.0 um gives edges of
* about 100 ps. A dummy of the same size on Q keeps the latch's two nodes equally loaded.
XDO QB DOUT VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
XDQ Q QD VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
.ends whisp_colio_group

* ---- Block -------------------------------------------------------------------------------------------------------------
.subckt whisp_colio VDD VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3

* Enable: EN = RD or WE. NOR2 (0.5 / 2.0 um series P) and an inverter of 1.0/2.0 um that drives the delay line and
* three gates below.
XENO RD WE ENB VDD VSS whisp_colio_nor2 wn=0.5u wp=2.0u
XENI ENB EN VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
* Delay line: END is EN delayed by four minimum inverters (0.3/0.6 um): about 200 ps at slow, the width of the
* data-line precharge pulse.
XED1 EN ED1 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XED2 ED1 ED2 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XED3 ED2 ENDB VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XED4 ENDB END VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
* PCB = not(EN and not END): low for the pulse after EN rises, never when EN falls. NAND2 2.0/2.0 um for 8
* precharge and 4 equaliser gates (about 25 fF). At slow (offset bench, nominal) PCB is below VDD/2 from RD + 0.36
* to RD + 0.58 ns, reaching 0.24 V, and the replica wordline crosses VDD/2 at RD + 0.49 ns: the pulse ends as the
* cells start to pull, about 0.4 ns before SAE, so it only trims the start of the bitline split.
XPCB EN ENDB PCB VDD VSS whisp_colio_nand2 wn=2.0u wp=2.0u
* ENS = EN and END (NOR2 of ENB and ENDB, 0.5 / 1.0 um series P): the write stack waits for the pulse to end.
XENS ENB ENDB ENS VDD VSS whisp_colio_nor2 wn=0.5u wp=1.0u
* DLZ = not(EN or END): data lines held at VSS only after the mux has closed (END falls three gates after EN, the
* mux two). 0.5 / 2.0 um series P for 8 pull-down gates.
XDLZ EN END DLZ VDD VSS whisp_colio_nor2 wn=0.5u wp=2.0u
* Write enable: WEI = WE and ENS (NAND2 0.5/0.5 um, inverter 1.0/2.0 um for the 8 write-stack gates, about 10 fF),
* so the write stack waits for the precharge pulse to end and the mux to open.
XWE1 WE ENS WEB VDD VSS whisp_colio_nand2 wn=0.5u wp=0.5u
XWE2 WEB WEI VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
* RD buffer: RDI gates the dummy-bitline precharge and the SAE NAND; 0.5/1.0 um then 1.0/2.0 um.
XRD1 RD RDB VDD VSS whisp_colio_inv wn=0.5u wp=1.0u
XRD2 RDB RDI VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
* Column address: true and complement of each bit; each line feeds two NAND3 inputs. 0.3/0.6 um.
XCA0 COL0 CB0 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XCA1 COL1 CB1 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XCT0 CB0 CT0 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XCT1 CB1 CT1 VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
* Select: SELB_c = not(COL = c and EN) drives 8 mux PMOS gates (PMOS off while EN is low); an inverter gives SEL_c
* for the 8 mux NMOS gates. NAND3 1.5 um series N / 1.0 um P, inverter 1.0/2.0 um: about 8 fF each line, each
* group 4 columns across (wire estimate 2 fF a line).
XDS0 EN CB1 CB0 SELB0 VDD VSS whisp_colio_nand3 wn=1.5u wp=1.0u
XDS1 EN CB1 CT0 SELB1 VDD VSS whisp_colio_nand3 wn=1.5u wp=1.0u
XDS2 EN CT1 CB0 SELB2 VDD VSS whisp_colio_nand3 wn=1.5u wp=1.0u
XDS3 EN CT1 CT0 SELB3 VDD VSS whisp_colio_nand3 wn=1.5u wp=1.0u
XIS0 SELB0 SEL0 VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
XIS1 SELB1 SEL1 VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
XIS2 SELB2 SEL2 VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
XIS3 SELB3 SEL3 VDD VSS whisp_colio_inv wn=1.0u wp=2.0u
XCWS0 SEL0 VSS cparasitic c=2.17f
XCWS1 SEL1 VSS cparasitic c=2.17f
XCWS2 SEL2 VSS cparasitic c=2.17f
XCWS3 SEL3 VSS cparasitic c=2.17f
XCWSB0 SELB0 VSS cparasitic c=2.17f
XCWSB1 SELB1 VSS cparasitic c=2.17f
XCWSB2 SELB2 VSS cparasitic c=2.17f
XCWSB3 SELB3 VSS cparasitic c=2.17f

* ---- Replica timing path ----------------------------------------------------------------------------------------
* Copy of whisp_wl's path from RD, same devices and loads: NOR2 (WLEN input held low), EN inverter with 15 more NAND3
* inputs and its 4 fF wire estimate, the row NAND3 (predecode inputs held high), the NAND2 driver (ERASE_N held high).
XRW1 VSS RD RENB VDD VSS whisp_colio_nor2 wn=0.5u wp=2.0u
XRW2 RENB REN VDD VSS whisp_colio_inv wn=1.5u wp=3.0u
XRWL1 VSS REN VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=15
XRWL2 VDD REN VDD VDD sg13_lv_pmos w=1.0u l=0.13u m=15
XCWREN REN VSS cparasitic c=4.25f
XRW3 VDD VDD REN RN VDD VSS whisp_colio_nand3 wn=1.5u wp=1.0u
XRW4 RN VDD RWL VDD VSS whisp_colio_nand2 wn=2.0u wp=2.0u
* Replica wordline: the 2 dummy cells' access gates, 30 more access gates as in a row, and the row's wordline wire
* estimate (3.4 fF).
XRWG VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=0.13u m=30
XCWRWL RWL VSS cparasitic c=3.62f
* Dummy cells: whisp_cell's access (0.15/0.13) and pull-down (0.30/0.13) in series, pull-down gate at VDD so Q is a
* held 0. Two, each its own instance (own mismatch draw), so the dummy bitline falls at twice a cell's rate.
XDA0 DBL RWL DQ0 VSS sg13_lv_nmos w=0.15u l=0.13u
XDN0 DQ0 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDA1 DBL RWL DQ1 VSS sg13_lv_nmos w=0.15u l=0.13u
XDN1 DQ1 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* Dummy bitline load: 14 more access devices off (gate at VSS, storage side at VDD: no leakage adds to the
* discharge), the array's bitline wire estimate (16 x 0.25 fF), and one off mux pair as on every real column.
XDL DBL VSS VDD VSS sg13_lv_nmos w=0.15u l=0.13u m=14
XCWDBL DBL VSS cparasitic c=4.3f
XDTN DBL VSS VDD VSS sg13_lv_nmos w=0.3u l=0.13u
XDTP DBL VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* The precharge and tilt devices on each real bitline (whisp_tilt), copied off: column TG of n 1.0/0.13 and p
* 0.15/0.13 um and erase NMOS 0.3/0.13 um; their far side at VDD, so the idle (precharged) dummy line leaks through
* none of them.
* The dummy line's own precharge below stands for whisp_tilt's precharge PMOS and equaliser (0.4 + 0.4 um).
XDCN DBL VSS VDD VSS sg13_lv_nmos w=1.0u l=0.13u
XDCP DBL VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XDE DBL VSS VDD VSS sg13_lv_nmos w=0.3u l=0.13u
* Dummy-bitline precharge while RD is low: 0.8/0.13 um, the junction of the real line's precharge and equaliser, and
* restores the line in about 100 ps.
XDPC DBL RDI VDD VDD sg13_lv_pmos w=0.8u l=0.13u
* Detector: an inverter with a balanced trip (0.3/0.6 um), then SAE = RDI and DBLI (NAND2 1.0/1.0 um) and the
* SAE driver (2.0/4.0 um) for 4 tails, 16 reset gates and the wire across four groups (wire estimate 4 fF).
XDD DBL DBLI VDD VSS whisp_colio_inv wn=0.3u wp=0.6u
XDSN DBLI RDI SAEB VDD VSS whisp_colio_nand2 wn=1.0u wp=1.0u
XDSE SAEB SAE VDD VSS whisp_colio_inv wn=2.0u wp=4.0u
XCWSAE SAE VSS cparasitic c=4.25f

* ---- Groups --------------------------------------------------------------------------------------------------------
XG0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 PCB DLZ WEI SAE DIN0 DOUT0 VDD VSS
+ whisp_colio_group
XG1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 PCB DLZ WEI SAE DIN1 DOUT1 VDD VSS
+ whisp_colio_group
XG2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 PCB DLZ WEI SAE DIN2 DOUT2 VDD VSS
+ whisp_colio_group
XG3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 PCB DLZ WEI SAE DIN3 DOUT3 VDD
+ VSS whisp_colio_group
.ends whisp_colio

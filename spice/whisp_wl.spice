* wordlines on VDD, so each access device joins its node to its bitline from the first millivolt of VDDA
.subckt whisp_wl ROW0 ROW1 ROW2 ROW3 WLEN RD ERASE VDDA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VDD VSS
* Input inverters: each ROW pin sees one inverter and two predecoder gates; 0.5/1.0 um is ample for 4 gate loads.
XPI0 RB0 ROW0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI0 RB0 ROW0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI1 RB1 ROW1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI1 RB1 ROW1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI2 RB2 ROW2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI2 RB2 ROW2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI3 RB3 ROW3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI3 RB3 ROW3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ERASE_N: drives the 16 row drivers' NAND2 inputs (about 16 x 1.5 fF plus wire): 1.0/2.0 um.
XPE ERN ERASE VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNE ERN ERASE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* EN = WLEN or RD: NOR2 (series P 2.0 um each, N 0.5 um) then an inverter driving 16 NAND3 inputs: 1.5/3.0 um.
XPO1 ENM WLEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPO2 ENB RD ENM VDD sg13_lv_pmos w=2.0u l=0.13u
XNO1 ENB WLEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNO2 ENB RD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPEN EN ENB VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XNEN EN ENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* Predecoders: PA<k> = (ROW[1:0] = k), PB<k> = (ROW[3:2] = k). NAND2 (N series 1.0 um, P 1.0 um) and an
* inverter (1.0/2.0 um) that drives 4 NAND3 inputs and the predecode wire.
XPPA0a PAN0 RB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPA0b PAN0 RB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA0a PAN0 RB0 PAM0 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPA0b PAM0 RB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQA0 PA0 PAN0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQA0 PA0 PAN0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPA1a PAN1 ROW0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPA1b PAN1 RB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA1a PAN1 ROW0 PAM1 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPA1b PAM1 RB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQA1 PA1 PAN1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQA1 PA1 PAN1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPA2a PAN2 RB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPA2b PAN2 ROW1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA2a PAN2 RB0 PAM2 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPA2b PAM2 ROW1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQA2 PA2 PAN2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQA2 PA2 PAN2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPA3a PAN3 ROW0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPA3b PAN3 ROW1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPA3a PAN3 ROW0 PAM3 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPA3b PAM3 ROW1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQA3 PA3 PAN3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQA3 PA3 PAN3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPB0a PBN0 RB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPB0b PBN0 RB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB0a PBN0 RB2 PBM0 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPB0b PBM0 RB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQB0 PB0 PBN0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQB0 PB0 PBN0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPB1a PBN1 ROW2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPB1b PBN1 RB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB1a PBN1 ROW2 PBM1 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPB1b PBM1 RB3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQB1 PB1 PBN1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQB1 PB1 PBN1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPB2a PBN2 RB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPB2b PBN2 ROW3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB2a PBN2 RB2 PBM2 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPB2b PBM2 ROW3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQB2 PB2 PBN2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQB2 PB2 PBN2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPPB3a PBN3 ROW2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPPB3b PBN3 ROW3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNPB3a PBN3 ROW2 PBM3 VSS sg13_lv_nmos w=1.0u l=0.13u
XNPB3b PBM3 ROW3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPQB3 PB3 PBN3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNQB3 PB3 PBN3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Wire estimates (kit cparasitic): EN and ERASE_N run past 16 rows, about 20 um of Metal2 at 0.2 fF/um
* (4 fF); each predecode line the same.
XCWEN EN VSS cparasitic c=4.25f
XCWERN ERN VSS cparasitic c=4.25f
XCWPA0 PA0 VSS cparasitic c=4.25f
XCWPA1 PA1 VSS cparasitic c=4.25f
XCWPA2 PA2 VSS cparasitic c=4.25f
XCWPA3 PA3 VSS cparasitic c=4.25f
XCWPB0 PB0 VSS cparasitic c=4.25f
XCWPB1 PB1 VSS cparasitic c=4.25f
XCWPB2 PB2 VSS cparasitic c=4.25f
XCWPB3 PB3 VSS cparasitic c=4.25f
* Row drivers. NAND3 (N series 1.5 um each for three in series, P 1.0 um each) gives n_r, low when row r is
* addressed and enabled; the NAND2 driver (N series 2.0 um, P 2.0 um each) raises WL<r> when n_r is low or ERASE
* is high. The wordline is 32 access gates (about 7 fF) and 3.4 fF of wire, so 2 um of P edges it in tens of ps.
XPR0a N0 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR0b N0 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR0c N0 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR0a N0 PA0 M0a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR0b M0a PB0 M0b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR0c M0b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD0a WL0 N0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD0b WL0 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND0a WL0 N0 D0 VSS sg13_lv_nmos w=2.0u l=0.13u
XND0b D0 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR1a N1 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR1b N1 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR1c N1 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR1a N1 PA1 M1a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR1b M1a PB0 M1b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR1c M1b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD1a WL1 N1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD1b WL1 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND1a WL1 N1 D1 VSS sg13_lv_nmos w=2.0u l=0.13u
XND1b D1 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR2a N2 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR2b N2 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR2c N2 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR2a N2 PA2 M2a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR2b M2a PB0 M2b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR2c M2b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD2a WL2 N2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD2b WL2 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND2a WL2 N2 D2 VSS sg13_lv_nmos w=2.0u l=0.13u
XND2b D2 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR3a N3 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR3b N3 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR3c N3 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR3a N3 PA3 M3a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR3b M3a PB0 M3b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR3c M3b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD3a WL3 N3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD3b WL3 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND3a WL3 N3 D3 VSS sg13_lv_nmos w=2.0u l=0.13u
XND3b D3 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR4a N4 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR4b N4 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR4c N4 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR4a N4 PA0 M4a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR4b M4a PB1 M4b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR4c M4b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD4a WL4 N4 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD4b WL4 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND4a WL4 N4 D4 VSS sg13_lv_nmos w=2.0u l=0.13u
XND4b D4 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR5a N5 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR5b N5 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR5c N5 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR5a N5 PA1 M5a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR5b M5a PB1 M5b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR5c M5b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD5a WL5 N5 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD5b WL5 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND5a WL5 N5 D5 VSS sg13_lv_nmos w=2.0u l=0.13u
XND5b D5 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR6a N6 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR6b N6 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR6c N6 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR6a N6 PA2 M6a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR6b M6a PB1 M6b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR6c M6b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD6a WL6 N6 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD6b WL6 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND6a WL6 N6 D6 VSS sg13_lv_nmos w=2.0u l=0.13u
XND6b D6 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR7a N7 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR7b N7 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR7c N7 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR7a N7 PA3 M7a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR7b M7a PB1 M7b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR7c M7b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD7a WL7 N7 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD7b WL7 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND7a WL7 N7 D7 VSS sg13_lv_nmos w=2.0u l=0.13u
XND7b D7 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR8a N8 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR8b N8 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR8c N8 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR8a N8 PA0 M8a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR8b M8a PB2 M8b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR8c M8b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD8a WL8 N8 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD8b WL8 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND8a WL8 N8 D8 VSS sg13_lv_nmos w=2.0u l=0.13u
XND8b D8 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR9a N9 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR9b N9 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR9c N9 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR9a N9 PA1 M9a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR9b M9a PB2 M9b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR9c M9b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD9a WL9 N9 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD9b WL9 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND9a WL9 N9 D9 VSS sg13_lv_nmos w=2.0u l=0.13u
XND9b D9 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR10a N10 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR10b N10 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR10c N10 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR10a N10 PA2 M10a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR10b M10a PB2 M10b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR10c M10b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD10a WL10 N10 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD10b WL10 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND10a WL10 N10 D10 VSS sg13_lv_nmos w=2.0u l=0.13u
XND10b D10 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR11a N11 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR11b N11 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR11c N11 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR11a N11 PA3 M11a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR11b M11a PB2 M11b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR11c M11b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD11a WL11 N11 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD11b WL11 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND11a WL11 N11 D11 VSS sg13_lv_nmos w=2.0u l=0.13u
XND11b D11 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR12a N12 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR12b N12 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR12c N12 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR12a N12 PA0 M12a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR12b M12a PB3 M12b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR12c M12b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD12a WL12 N12 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD12b WL12 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND12a WL12 N12 D12 VSS sg13_lv_nmos w=2.0u l=0.13u
XND12b D12 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR13a N13 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR13b N13 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR13c N13 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR13a N13 PA1 M13a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR13b M13a PB3 M13b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR13c M13b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD13a WL13 N13 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD13b WL13 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND13a WL13 N13 D13 VSS sg13_lv_nmos w=2.0u l=0.13u
XND13b D13 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR14a N14 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR14b N14 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR14c N14 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR14a N14 PA2 M14a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR14b M14a PB3 M14b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR14c M14b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD14a WL14 N14 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD14b WL14 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND14a WL14 N14 D14 VSS sg13_lv_nmos w=2.0u l=0.13u
XND14b D14 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPR15a N15 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR15b N15 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPR15c N15 EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNR15a N15 PA3 M15a VSS sg13_lv_nmos w=1.5u l=0.13u
XNR15b M15a PB3 M15b VSS sg13_lv_nmos w=1.5u l=0.13u
XNR15c M15b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPD15a WL15 N15 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPD15b WL15 ERN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XND15a WL15 N15 D15 VSS sg13_lv_nmos w=2.0u l=0.13u
XND15b D15 ERN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
* Row rails. The TG's NMOS carries the low part of the ramp, where a PMOS passes nothing, and its PMOS the top,
* where the NMOS runs out of overdrive; both are sized for the row's ramp current (about 30 uA at release, more
* while cells resolve) at under 10 mV of drop mid-ramp, where both are weakest. The PMOS sits in a well on VDDA
* (VDDR never rises above it) so it has no body effect mid-ramp.
* Select NAND3 (N 1.0 um each, P 1.0 um) and inverter (1.0/2.0 um): they switch only between ramps.
* Clamp NMOS 1.0 um: holds an off rail against the off TG's leakage (well under 1 uA at ff, 125 C) within a mV.
XPS0a RN0 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS0b RN0 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS0c RN0 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS0a RN0 PA0 S0a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS0b S0a PB0 S0b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS0c S0b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS0 RS0 RN0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS0 RS0 RN0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT0 VDDA RS0 VDDR0 VSS sg13_lv_nmos w=10u l=0.13u
XPT0 VDDA RN0 VDDR0 VDDA sg13_lv_pmos w=20u l=0.13u
XNC0 VDDR0 RN0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS1a RN1 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS1b RN1 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS1c RN1 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS1a RN1 PA1 S1a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS1b S1a PB0 S1b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS1c S1b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS1 RS1 RN1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS1 RS1 RN1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT1 VDDA RS1 VDDR1 VSS sg13_lv_nmos w=10u l=0.13u
XPT1 VDDA RN1 VDDR1 VDDA sg13_lv_pmos w=20u l=0.13u
XNC1 VDDR1 RN1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS2a RN2 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS2b RN2 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS2c RN2 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS2a RN2 PA2 S2a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS2b S2a PB0 S2b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS2c S2b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS2 RS2 RN2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS2 RS2 RN2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT2 VDDA RS2 VDDR2 VSS sg13_lv_nmos w=10u l=0.13u
XPT2 VDDA RN2 VDDR2 VDDA sg13_lv_pmos w=20u l=0.13u
XNC2 VDDR2 RN2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS3a RN3 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS3b RN3 PB0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS3c RN3 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS3a RN3 PA3 S3a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS3b S3a PB0 S3b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS3c S3b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS3 RS3 RN3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS3 RS3 RN3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT3 VDDA RS3 VDDR3 VSS sg13_lv_nmos w=10u l=0.13u
XPT3 VDDA RN3 VDDR3 VDDA sg13_lv_pmos w=20u l=0.13u
XNC3 VDDR3 RN3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS4a RN4 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS4b RN4 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS4c RN4 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS4a RN4 PA0 S4a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS4b S4a PB1 S4b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS4c S4b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS4 RS4 RN4 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS4 RS4 RN4 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT4 VDDA RS4 VDDR4 VSS sg13_lv_nmos w=10u l=0.13u
XPT4 VDDA RN4 VDDR4 VDDA sg13_lv_pmos w=20u l=0.13u
XNC4 VDDR4 RN4 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS5a RN5 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS5b RN5 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS5c RN5 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS5a RN5 PA1 S5a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS5b S5a PB1 S5b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS5c S5b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS5 RS5 RN5 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS5 RS5 RN5 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT5 VDDA RS5 VDDR5 VSS sg13_lv_nmos w=10u l=0.13u
XPT5 VDDA RN5 VDDR5 VDDA sg13_lv_pmos w=20u l=0.13u
XNC5 VDDR5 RN5 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS6a RN6 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS6b RN6 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS6c RN6 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS6a RN6 PA2 S6a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS6b S6a PB1 S6b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS6c S6b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS6 RS6 RN6 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS6 RS6 RN6 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT6 VDDA RS6 VDDR6 VSS sg13_lv_nmos w=10u l=0.13u
XPT6 VDDA RN6 VDDR6 VDDA sg13_lv_pmos w=20u l=0.13u
XNC6 VDDR6 RN6 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS7a RN7 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS7b RN7 PB1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS7c RN7 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS7a RN7 PA3 S7a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS7b S7a PB1 S7b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS7c S7b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS7 RS7 RN7 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS7 RS7 RN7 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT7 VDDA RS7 VDDR7 VSS sg13_lv_nmos w=10u l=0.13u
XPT7 VDDA RN7 VDDR7 VDDA sg13_lv_pmos w=20u l=0.13u
XNC7 VDDR7 RN7 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS8a RN8 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS8b RN8 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS8c RN8 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS8a RN8 PA0 S8a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS8b S8a PB2 S8b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS8c S8b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS8 RS8 RN8 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS8 RS8 RN8 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT8 VDDA RS8 VDDR8 VSS sg13_lv_nmos w=10u l=0.13u
XPT8 VDDA RN8 VDDR8 VDDA sg13_lv_pmos w=20u l=0.13u
XNC8 VDDR8 RN8 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS9a RN9 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS9b RN9 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS9c RN9 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS9a RN9 PA1 S9a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS9b S9a PB2 S9b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS9c S9b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS9 RS9 RN9 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS9 RS9 RN9 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT9 VDDA RS9 VDDR9 VSS sg13_lv_nmos w=10u l=0.13u
XPT9 VDDA RN9 VDDR9 VDDA sg13_lv_pmos w=20u l=0.13u
XNC9 VDDR9 RN9 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS10a RN10 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS10b RN10 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS10c RN10 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS10a RN10 PA2 S10a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS10b S10a PB2 S10b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS10c S10b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS10 RS10 RN10 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS10 RS10 RN10 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT10 VDDA RS10 VDDR10 VSS sg13_lv_nmos w=10u l=0.13u
XPT10 VDDA RN10 VDDR10 VDDA sg13_lv_pmos w=20u l=0.13u
XNC10 VDDR10 RN10 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS11a RN11 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS11b RN11 PB2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS11c RN11 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS11a RN11 PA3 S11a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS11b S11a PB2 S11b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS11c S11b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS11 RS11 RN11 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS11 RS11 RN11 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT11 VDDA RS11 VDDR11 VSS sg13_lv_nmos w=10u l=0.13u
XPT11 VDDA RN11 VDDR11 VDDA sg13_lv_pmos w=20u l=0.13u
XNC11 VDDR11 RN11 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS12a RN12 PA0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS12b RN12 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS12c RN12 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS12a RN12 PA0 S12a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS12b S12a PB3 S12b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS12c S12b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS12 RS12 RN12 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS12 RS12 RN12 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT12 VDDA RS12 VDDR12 VSS sg13_lv_nmos w=10u l=0.13u
XPT12 VDDA RN12 VDDR12 VDDA sg13_lv_pmos w=20u l=0.13u
XNC12 VDDR12 RN12 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS13a RN13 PA1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS13b RN13 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS13c RN13 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS13a RN13 PA1 S13a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS13b S13a PB3 S13b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS13c S13b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS13 RS13 RN13 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS13 RS13 RN13 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT13 VDDA RS13 VDDR13 VSS sg13_lv_nmos w=10u l=0.13u
XPT13 VDDA RN13 VDDR13 VDDA sg13_lv_pmos w=20u l=0.13u
XNC13 VDDR13 RN13 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS14a RN14 PA2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS14b RN14 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS14c RN14 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS14a RN14 PA2 S14a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS14b S14a PB3 S14b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS14c S14b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS14 RS14 RN14 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS14 RS14 RN14 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT14 VDDA RS14 VDDR14 VSS sg13_lv_nmos w=10u l=0.13u
XPT14 VDDA RN14 VDDR14 VDDA sg13_lv_pmos w=20u l=0.13u
XNC14 VDDR14 RN14 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS15a RN15 PA3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS15b RN15 PB3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPS15c RN15 ERN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS15a RN15 PA3 S15a VSS sg13_lv_nmos w=1.0u l=0.13u
XNS15b S15a PB3 S15b VSS sg13_lv_nmos w=1.0u l=0.13u
XNS15c S15b ERN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPRS15 RS15 RN15 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNRS15 RS15 RN15 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XNT15 VDDA RS15 VDDR15 VSS sg13_lv_nmos w=10u l=0.13u
XPT15 VDDA RN15 VDDR15 VDDA sg13_lv_pmos w=20u l=0.13u
XNC15 VDDR15 RN15 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends whisp_wl

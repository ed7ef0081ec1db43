* whisp_tilt bitline precharge, erase legs and tilt driver
.subckt whisp_tilt VDD VSS PRE_N TILT_EN ERASE TAP0 TAP1 TAP2 POL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15

* control inverters, a few gates each
XPI_TENN TENN TILT_EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI_TENN TENN TILT_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI_POLN POLN POL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI_POLN POLN POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI_TB0 TB0 TAP0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI_TB0 TB0 TAP0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI_TB1 TB1 TAP1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI_TB1 TB1 TAP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI_TB2 TB2 TAP2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNI_TB2 TB2 TAP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* column gate drive, 32 gates and 35 um of wire
XPI_TEN TEN TENN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
* pull-down 0.15/0.5 um: the gates close over about 3 ns, so their channel charge drains to the held side
* With a fast edge each n gate left its charge on its line, and its threshold's spread made 2 to 4 mV between
* the lines of a pair and 27 to 43 % across the columns (design notes, 26).
XNI_TEN TEN TENN VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XPI_TENB TENB TEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNI_TENB TENB TEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* TEN sensed low, for the ladder: a strong n against a minimum p puts its trip under the gates' threshold
XPI_TENX TENX TEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNI_TENX TENX TEN VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPI_TEND TEND TENX VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNI_TEND TEND TENX VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tap decoder
XPD0a SN0 TB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD0b SN0 TB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD0c SN0 TB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND0a SN0 TB0 D0a VSS sg13_lv_nmos w=1.0u l=0.13u
XND0b D0a TB1 D0b VSS sg13_lv_nmos w=1.0u l=0.13u
XND0c D0b TB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS0 S0 SN0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS0 S0 SN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD1a SN1 TAP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD1b SN1 TB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD1c SN1 TB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND1a SN1 TAP0 D1a VSS sg13_lv_nmos w=1.0u l=0.13u
XND1b D1a TB1 D1b VSS sg13_lv_nmos w=1.0u l=0.13u
XND1c D1b TB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS1 S1 SN1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS1 S1 SN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD2a SN2 TB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD2b SN2 TAP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD2c SN2 TB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND2a SN2 TB0 D2a VSS sg13_lv_nmos w=1.0u l=0.13u
XND2b D2a TAP1 D2b VSS sg13_lv_nmos w=1.0u l=0.13u
XND2c D2b TB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS2 S2 SN2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS2 S2 SN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD3a SN3 TAP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD3b SN3 TAP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD3c SN3 TB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND3a SN3 TAP0 D3a VSS sg13_lv_nmos w=1.0u l=0.13u
XND3b D3a TAP1 D3b VSS sg13_lv_nmos w=1.0u l=0.13u
XND3c D3b TB2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS3 S3 SN3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS3 S3 SN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD4a SN4 TB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD4b SN4 TB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD4c SN4 TAP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND4a SN4 TB0 D4a VSS sg13_lv_nmos w=1.0u l=0.13u
XND4b D4a TB1 D4b VSS sg13_lv_nmos w=1.0u l=0.13u
XND4c D4b TAP2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS4 S4 SN4 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS4 S4 SN4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD5a SN5 TAP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD5b SN5 TB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD5c SN5 TAP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND5a SN5 TAP0 D5a VSS sg13_lv_nmos w=1.0u l=0.13u
XND5b D5a TB1 D5b VSS sg13_lv_nmos w=1.0u l=0.13u
XND5c D5b TAP2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS5 S5 SN5 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS5 S5 SN5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD6a SN6 TB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD6b SN6 TAP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD6c SN6 TAP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND6a SN6 TB0 D6a VSS sg13_lv_nmos w=1.0u l=0.13u
XND6b D6a TAP1 D6b VSS sg13_lv_nmos w=1.0u l=0.13u
XND6c D6b TAP2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS6 S6 SN6 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS6 S6 SN6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD7a SN7 TAP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD7b SN7 TAP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD7c SN7 TAP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XND7a SN7 TAP0 D7a VSS sg13_lv_nmos w=1.0u l=0.13u
XND7b D7a TAP1 D7b VSS sg13_lv_nmos w=1.0u l=0.13u
XND7c D7b TAP2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPS7 S7 SN7 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNS7 S7 SN7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ladder enable, the gates' drive still up and a nonzero tap
* The ladder stays on until the gates are closed: off with TILT_EN, the lines followed the tap to VSS.
XPL1 LADN TEND VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XPL2 LADN SN0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XNL1 LADN TEND LADM VSS sg13_lv_nmos w=1.0u l=0.13u
XNL2 LADM SN0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* ladder, about 310 uA at 1.2 V
* head 30 um: about 65 ohm, 1.6% of the string
XPLAD LTOP LADN VDD VDD sg13_lv_pmos w=30u l=0.13u
* top 14 sq
XRTOP LTOP T7 VSS rppd w=2.0u l=28.3u
* steps 30/1.4 um, 14.5 ohm each: 4.5 mV at 1.2 V, tap 4 about 60 ohm
* The steps are wide and short, so their contacts are a sixth of each step and do not scale with the
* sheet; tap 4 still stays within 1.6% of 14.8 mV a volt over the res corners.
XRS7 T7 T6 VSS rppd w=30u l=1.4u
XRS6 T6 T5 VSS rppd w=30u l=1.4u
XRS5 T5 T4 VSS rppd w=30u l=1.4u
XRS4 T4 T3 VSS rppd w=30u l=1.4u
XRS3 T3 T2 VSS rppd w=30u l=1.4u
XRS2 T2 T1 VSS rppd w=30u l=1.4u
XRS1 T1 VSS VSS rppd w=30u l=1.4u

* tap mux to TT, dummy mux to TBS
* n 10 um: about 70 ohm near vss, about 0.15 kohm a path with the swap; at 5 um a row leaning
* one way put 1.7 mV on every column at fast, 15 % between the polarities (design notes, 19)
XNM0 VSS S0 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM0 VSS SN0 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD0 VSS S0 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD0 VSS SN0 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM1 T1 S1 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM1 T1 SN1 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD1 VSS S1 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD1 VSS SN1 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM2 T2 S2 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM2 T2 SN2 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD2 VSS S2 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD2 VSS SN2 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM3 T3 S3 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM3 T3 SN3 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD3 VSS S3 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD3 VSS SN3 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM4 T4 S4 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM4 T4 SN4 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD4 VSS S4 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD4 VSS SN4 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM5 T5 S5 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM5 T5 SN5 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD5 VSS S5 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD5 VSS SN5 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM6 T6 S6 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM6 T6 SN6 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD6 VSS S6 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD6 VSS SN6 TBS VDD sg13_lv_pmos w=2.0u l=0.13u
XNM7 T7 S7 TT VSS sg13_lv_nmos w=10.0u l=0.13u
XPM7 T7 SN7 TT VDD sg13_lv_pmos w=2.0u l=0.13u
XNMD7 VSS S7 TBS VSS sg13_lv_nmos w=10.0u l=0.13u
XPMD7 VSS SN7 TBS VDD sg13_lv_pmos w=2.0u l=0.13u

* swap by pol, same gates as the mux
XNW_TT_LBL TT POL LBL VSS sg13_lv_nmos w=10.0u l=0.13u
XPW_TT_LBL TT POLN LBL VDD sg13_lv_pmos w=2.0u l=0.13u
XNW_TBS_LBLB TBS POL LBLB VSS sg13_lv_nmos w=10.0u l=0.13u
XPW_TBS_LBLB TBS POLN LBLB VDD sg13_lv_pmos w=2.0u l=0.13u
XNW_TBS_LBL TBS POLN LBL VSS sg13_lv_nmos w=10.0u l=0.13u
XPW_TBS_LBL TBS POL LBL VDD sg13_lv_pmos w=2.0u l=0.13u
XNW_TT_LBLB TT POLN LBLB VSS sg13_lv_nmos w=10.0u l=0.13u
XPW_TT_LBLB TT POL LBLB VDD sg13_lv_pmos w=2.0u l=0.13u

* tilt line wire, 35 um of metal2
XCWL1 LBL VSS cparasitic c=7.34f
XCWL2 LBLB VSS cparasitic c=7.34f

* precharge rail, joined to vdd only while pre_n is low
* header, two 16 um in series: 32 lines of 30 fF in a few ns at slow
* Stacked to halve its leakage into the clamped rail, about 45 nA at ff, 125 C against 98 nA for one 8 um.
XPPR1 PRM PRE_N VDD VDD sg13_lv_pmos w=16u l=0.13u
XPPR2 PRAIL PRE_N PRM VDD sg13_lv_pmos w=16u l=0.13u
* clamp 0.3 um, against the header's leakage
* The rail is clamped during reads too, so a precharged line leaks a few nA into it at ff, 125 C,
* alike on both lines of a pair.
XNPR PRAIL PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* per column
* column gates n 1.0 um, about 0.45 kohm near vss
* At 0.15 um each gate dropped its own cell's one-sided pull-up current, about 0.4 uA, to about 1 mV
* more on one line than the other, 12 % between the polarities at fast on a row leaning one way.
* The p side passes nothing this near vss, so it stays at 0.15 um. Keep both equal to the copies on
* the column i/o's dummy line.
* erase legs 0.3 um, 0.7 nA at ff, 125 C
* precharge and equaliser 0.4 um
XNC_BL0 BL0 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL0 BL0 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL0 BL0 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL0 BL0 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB0 BLB0 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB0 BLB0 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB0 BLB0 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB0 BLB0 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_0 BL0 PRE_N BLB0 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL1 BL1 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL1 BL1 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL1 BL1 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL1 BL1 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB1 BLB1 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB1 BLB1 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB1 BLB1 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB1 BLB1 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_1 BL1 PRE_N BLB1 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL2 BL2 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL2 BL2 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL2 BL2 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL2 BL2 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB2 BLB2 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB2 BLB2 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB2 BLB2 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB2 BLB2 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_2 BL2 PRE_N BLB2 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL3 BL3 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL3 BL3 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL3 BL3 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL3 BL3 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB3 BLB3 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB3 BLB3 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB3 BLB3 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB3 BLB3 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_3 BL3 PRE_N BLB3 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL4 BL4 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL4 BL4 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL4 BL4 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL4 BL4 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB4 BLB4 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB4 BLB4 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB4 BLB4 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB4 BLB4 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_4 BL4 PRE_N BLB4 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL5 BL5 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL5 BL5 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL5 BL5 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL5 BL5 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB5 BLB5 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB5 BLB5 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB5 BLB5 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB5 BLB5 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_5 BL5 PRE_N BLB5 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL6 BL6 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL6 BL6 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL6 BL6 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL6 BL6 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB6 BLB6 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB6 BLB6 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB6 BLB6 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB6 BLB6 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_6 BL6 PRE_N BLB6 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL7 BL7 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL7 BL7 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL7 BL7 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL7 BL7 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB7 BLB7 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB7 BLB7 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB7 BLB7 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB7 BLB7 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_7 BL7 PRE_N BLB7 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL8 BL8 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL8 BL8 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL8 BL8 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL8 BL8 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB8 BLB8 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB8 BLB8 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB8 BLB8 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB8 BLB8 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_8 BL8 PRE_N BLB8 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL9 BL9 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL9 BL9 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL9 BL9 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL9 BL9 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB9 BLB9 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB9 BLB9 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB9 BLB9 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB9 BLB9 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_9 BL9 PRE_N BLB9 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL10 BL10 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL10 BL10 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL10 BL10 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL10 BL10 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB10 BLB10 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB10 BLB10 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB10 BLB10 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB10 BLB10 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_10 BL10 PRE_N BLB10 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL11 BL11 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL11 BL11 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL11 BL11 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL11 BL11 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB11 BLB11 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB11 BLB11 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB11 BLB11 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB11 BLB11 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_11 BL11 PRE_N BLB11 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL12 BL12 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL12 BL12 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL12 BL12 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL12 BL12 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB12 BLB12 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB12 BLB12 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB12 BLB12 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB12 BLB12 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_12 BL12 PRE_N BLB12 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL13 BL13 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL13 BL13 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL13 BL13 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL13 BL13 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB13 BLB13 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB13 BLB13 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB13 BLB13 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB13 BLB13 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_13 BL13 PRE_N BLB13 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL14 BL14 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL14 BL14 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL14 BL14 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL14 BL14 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB14 BLB14 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB14 BLB14 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB14 BLB14 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB14 BLB14 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_14 BL14 PRE_N BLB14 VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BL15 BL15 TEN LBL VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BL15 BL15 TENB LBL VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BL15 BL15 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BL15 BL15 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XNC_BLB15 BLB15 TEN LBLB VSS sg13_lv_nmos w=1.0u l=0.13u
XPC_BLB15 BLB15 TENB LBLB VDD sg13_lv_pmos w=0.15u l=0.13u
XNE_BLB15 BLB15 ERASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP_BLB15 BLB15 PRE_N PRAIL VDD sg13_lv_pmos w=0.4u l=0.13u
XPQ_15 BL15 PRE_N BLB15 VDD sg13_lv_pmos w=0.4u l=0.13u
.ends whisp_tilt

* n-well on VDDA, so no rail forward-biases a junction
.include whisp_array.spice
.include whisp_supply.spice
.include whisp_wl.spice
.include whisp_tilt.spice
.include whisp_colio.spice

.subckt whisp_core VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15
XSUP VDD VSS VDDA RAMP IREF RDY whisp_supply
XWL ROW0 ROW1 ROW2 ROW3 WLEN RD ERASE VDDA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VDD VSS whisp_wl
XTILT VDD VSS PRE_N TILT_EN ERASE TAP0 TAP1 TAP2 POL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 whisp_tilt
XCIO VDD VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 whisp_colio
* Wire estimate: VDDA spread over the array and to the header, about 150 um of wide Metal3 (30 fF, kit cparasitic).
XCVA VDDA VSS cparasitic c=31.1f
.ends whisp_core

* The whole macro: 16 x 16 cells.
.subckt whisp_macro VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
XCORE VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 whisp_core
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VDDA VSS whisp_array
.ends whisp_macro

* The wordlines of the 15 rows that the one-row variant leaves out: each keeps a row's wordline load, 32 access
* gates and the wire, about 10 fF (kit cparasitic), so the decoder sees its real load.
.subckt whisp_wlloads WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
XCWL1 WL1 VSS cparasitic c=10.6f
XCWL2 WL2 VSS cparasitic c=10.6f
XCWL3 WL3 VSS cparasitic c=10.6f
XCWL4 WL4 VSS cparasitic c=10.6f
XCWL5 WL5 VSS cparasitic c=10.6f
XCWL6 WL6 VSS cparasitic c=10.6f
XCWL7 WL7 VSS cparasitic c=10.6f
XCWL8 WL8 VSS cparasitic c=10.6f
XCWL9 WL9 VSS cparasitic c=10.6f
XCWL10 WL10 VSS cparasitic c=10.6f
XCWL11 WL11 VSS cparasitic c=10.6f
XCWL12 WL12 VSS cparasitic c=10.6f
XCWL13 WL13 VSS cparasitic c=10.6f
XCWL14 WL14 VSS cparasitic c=10.6f
XCWL15 WL15 VSS cparasitic c=10.6f
.ends whisp_wlloads

* The rails of the 15 rows that the one-row variant leaves out: each keeps a row's rail load, the rail wire and
* 16 cells' junctions, about 6.6 fF (kit cparasitic), so each off rail's clamp and TG see their real load.
.subckt whisp_railloads VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VSS
XCVR1 VDDR1 VSS cparasitic c=6.95f
XCVR2 VDDR2 VSS cparasitic c=6.95f
XCVR3 VDDR3 VSS cparasitic c=6.95f
XCVR4 VDDR4 VSS cparasitic c=6.95f
XCVR5 VDDR5 VSS cparasitic c=6.95f
XCVR6 VDDR6 VSS cparasitic c=6.95f
XCVR7 VDDR7 VSS cparasitic c=6.95f
XCVR8 VDDR8 VSS cparasitic c=6.95f
XCVR9 VDDR9 VSS cparasitic c=6.95f
XCVR10 VDDR10 VSS cparasitic c=6.95f
XCVR11 VDDR11 VSS cparasitic c=6.95f
XCVR12 VDDR12 VSS cparasitic c=6.95f
XCVR13 VDDR13 VSS cparasitic c=6.95f
XCVR14 VDDR14 VSS cparasitic c=6.95f
XCVR15 VDDR15 VSS cparasitic c=6.95f
.ends whisp_railloads

* One row of the macro for the statistics benches: row 0 as transistors (whisp_row on WL0 and VDDR0), the 15
* unaddressed rows as whisp_rowload (erased cells on clamped rails, as the bitlines see them); WL1 to WL15 on
* whisp_wlloads and VDDR1 to VDDR15 on whisp_railloads.
.subckt whisp_rowmacro VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
XCORE VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 whisp_core
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDDR0 VDDA VSS whisp_row
XROWW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDDR0 VSS whisp_rowwire
XLOAD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VSS whisp_rowload
XWLL WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS whisp_wlloads
XVRL VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VSS whisp_railloads
.ends whisp_rowmacro

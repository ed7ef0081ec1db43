WHISP release: the tilt path's own offsets after TILT_EN falls, on a row of cells that cannot regenerate (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=3 pol=1
* as in the puf bench (design notes, 18); an option set in .control is lost at reset
.option chgtol=1e-16 reltol=1e-3
* mismatch-free cell that cannot regenerate, bench only
* Its inverters' inputs sit at VSS, so each storage node keeps its pull-up current and its loads but the cell has
* no gain: cross-coupled cells, even mismatch-free, amplify the pair at fast within 1 ns of the gates' closing. The
* dummies put the opposite inverter's gate load back on each node.
.subckt whisp_cell_open BL BLB WL VDDC VNW VSS
XPL Q VSS VDDC VNW sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
XPR QB VSS VDDC VNW sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
XNL Q VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
XNR QB VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
XGPL VDDC Q VDDC VNW sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
XGPR VDDC QB VDDC VNW sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
XGNL VSS Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
XGNR VSS QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
XAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
.ends whisp_cell_open

.subckt whisp_row_open BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDDR VNW VSS
XC0 BL0 BLB0 WL VDDR VNW VSS whisp_cell_open
XC1 BL1 BLB1 WL VDDR VNW VSS whisp_cell_open
XC2 BL2 BLB2 WL VDDR VNW VSS whisp_cell_open
XC3 BL3 BLB3 WL VDDR VNW VSS whisp_cell_open
XC4 BL4 BLB4 WL VDDR VNW VSS whisp_cell_open
XC5 BL5 BLB5 WL VDDR VNW VSS whisp_cell_open
XC6 BL6 BLB6 WL VDDR VNW VSS whisp_cell_open
XC7 BL7 BLB7 WL VDDR VNW VSS whisp_cell_open
XC8 BL8 BLB8 WL VDDR VNW VSS whisp_cell_open
XC9 BL9 BLB9 WL VDDR VNW VSS whisp_cell_open
XC10 BL10 BLB10 WL VDDR VNW VSS whisp_cell_open
XC11 BL11 BLB11 WL VDDR VNW VSS whisp_cell_open
XC12 BL12 BLB12 WL VDDR VNW VSS whisp_cell_open
XC13 BL13 BLB13 WL VDDR VNW VSS whisp_cell_open
XC14 BL14 BLB14 WL VDDR VNW VSS whisp_cell_open
XC15 BL15 BLB15 WL VDDR VNW VSS whisp_cell_open
XCWL WL VSS cparasitic c=3.62f
XCVR VDDR VSS cparasitic c=3.62f
XCB0 BL0 VSS cparasitic c=0.318f
XCBB0 BLB0 VSS cparasitic c=0.318f
XCB1 BL1 VSS cparasitic c=0.318f
XCBB1 BLB1 VSS cparasitic c=0.318f
XCB2 BL2 VSS cparasitic c=0.318f
XCBB2 BLB2 VSS cparasitic c=0.318f
XCB3 BL3 VSS cparasitic c=0.318f
XCBB3 BLB3 VSS cparasitic c=0.318f
XCB4 BL4 VSS cparasitic c=0.318f
XCBB4 BLB4 VSS cparasitic c=0.318f
XCB5 BL5 VSS cparasitic c=0.318f
XCBB5 BLB5 VSS cparasitic c=0.318f
XCB6 BL6 VSS cparasitic c=0.318f
XCBB6 BLB6 VSS cparasitic c=0.318f
XCB7 BL7 VSS cparasitic c=0.318f
XCBB7 BLB7 VSS cparasitic c=0.318f
XCB8 BL8 VSS cparasitic c=0.318f
XCBB8 BLB8 VSS cparasitic c=0.318f
XCB9 BL9 VSS cparasitic c=0.318f
XCBB9 BLB9 VSS cparasitic c=0.318f
XCB10 BL10 VSS cparasitic c=0.318f
XCBB10 BLB10 VSS cparasitic c=0.318f
XCB11 BL11 VSS cparasitic c=0.318f
XCBB11 BLB11 VSS cparasitic c=0.318f
XCB12 BL12 VSS cparasitic c=0.318f
XCBB12 BLB12 VSS cparasitic c=0.318f
XCB13 BL13 VSS cparasitic c=0.318f
XCBB13 BLB13 VSS cparasitic c=0.318f
XCB14 BL14 VSS cparasitic c=0.318f
XCBB14 BLB14 VSS cparasitic c=0.318f
XCB15 BL15 VSS cparasitic c=0.318f
XCBB15 BLB15 VSS cparasitic c=0.318f
.ends whisp_row_open

.subckt whisp_rowmacro_open VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
XCORE VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 whisp_core
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDDR0 VDDA VSS whisp_row_open
XLOAD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VSS whisp_rowload
XWLL WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS whisp_wlloads
XVRL VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VSS whisp_railloads
.ends whisp_rowmacro_open

* supply and reference
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref

* pin drivers
VERA ERAL 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+100p} 0)
VTEN TENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd} {t_rel} {vdd} {t_rel+100p} 0)
VWLEN WLENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd})
VRAMP RAMPL 0 pwl(0 0 {t_ramp} 0 {t_ramp+100p} {vdd})
VTAP0 TAP0L 0 {vdd*(tap%2)}
VTAP1 TAP1L 0 {vdd*(floor(tap/2)%2)}
VTAP2 TAP2L 0 {vdd*(floor(tap/4)%2)}
VPOL POLL 0 {vdd*pol}
VLO LO 0 0
VHI HI 0 {vdd}
XD1 ERAL ERASE VDD 0 whisp_bench_drv
XD2 TENL TILT_EN VDD 0 whisp_bench_drv
XD3 WLENL WLEN VDD 0 whisp_bench_drv
XD4 RAMPL RAMP VDD 0 whisp_bench_drv
XD5 TAP0L TAP0 VDD 0 whisp_bench_drv
XD6 TAP1L TAP1 VDD 0 whisp_bench_drv
XD7 TAP2L TAP2 VDD 0 whisp_bench_drv
XD8 POLL POL VDD 0 whisp_bench_drv
XD9 HI PRE_N VDD 0 whisp_bench_drv
XD10 LO ROWL VDD 0 whisp_bench_drv
XD11 LO CTLL VDD 0 whisp_bench_drv

* row 0 addressed, column i/o idle
XE VDD 0 IREF RAMP RDY ERASE ROWL ROWL ROWL ROWL WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUT0 DOUT1 DOUT2 DOUT3 whisp_rowmacro_open

* next stage, about 10 fF a pin
XCRDY RDY 0 cparasitic c=10.6f
XCD0 DOUT0 0 cparasitic c=10.6f
XCD1 DOUT1 0 cparasitic c=10.6f
XCD2 DOUT2 0 cparasitic c=10.6f
XCD3 DOUT3 0 cparasitic c=10.6f

.control
set num_threads=1
option noinit
save v(vdd) v(xe.xcore.xtilt.ten)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xe.bl$c) v(xe.blb$c)
end

* ramps: tap 3 toward 1 and toward 0, then tap 0 with pol 1 and pol 0
compose tapv values 3 3 0 0
compose polv values 1 0 1 0
let trel = cs_t_rel - 1n
let tmean = vector(2)*0
let hmean = vector(2)*0
let spread = 0
let zrel = 0
let zheld = 0
let stalled = 0
let toffv = vector(2)*0
let k = 0
repeat 4
  let tapnow = tapv[k]
  let polnow = polv[k]
  if k > 0
    alterparam tap = $&tapnow
    alterparam pol = $&polnow
    reset
  end
  tran 2n 0.56u
  let tend = time[length(time) - 1]
  if tend lt 0.56u - 1n
    let stalled = stalled + 1
  end
  let sgn = 2*polnow - 1
* 1 ns after the column gates' drive falls through a tenth of VDD, the cells unable to act
  let vten = 0.1*v(vdd)[0]
  meas tran tgoff when v(xe.xcore.xtilt.ten)=$&vten fall=1
  let trelp = tgoff + 1n
  let toff = tgoff - cs_t_rel
  let cmin = 1
  let cmax = -1
  let psum = 0
  let hsum = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dbl = v(xe.bl$c) - v(xe.blb$c)
    meas tran d0 find dbl at=$&trel
    meas tran dp find dbl at=$&trelp
    let tp = dp*sgn
    let cmin = cmin*(cmin le tp) + tp*(cmin gt tp)
    let cmax = cmax*(cmax ge tp) + tp*(cmax lt tp)
    let psum = psum + tp
    let hsum = hsum + d0*sgn
    if k ge 2
      let z0 = abs(dp)
      let zrel = zrel*(zrel ge z0) + z0*(zrel lt z0)
      let z1 = abs(d0)
      let zheld = zheld*(zheld ge z1) + z1*(zheld lt z1)
    end
  end
  if k lt 2
    let toffv[k] = 1e9*toff
    let tmean[k] = psum/16
    let hmean[k] = hsum/16
    let sp = 100*(cmax - cmin)/(psum/16)
    let spread = spread*(spread ge sp) + sp*(spread lt sp)
  end
  let k = k + 1
end

* figures
let tilt1_rel_mv = 1000*tmean[0]
let tilt0_rel_mv = 1000*tmean[1]
let tilt1_held_mv = 1000*hmean[0]
let tilt0_held_mv = 1000*hmean[1]
let rel_pol_mismatch_pct = 100*abs(tmean[1]/tmean[0] - 1)
let rel_col_spread_pct = spread
let rel_zero_mv = 1000*zrel
let held_zero_mv = 1000*zheld
print tilt1_rel_mv tilt0_rel_mv tilt1_held_mv tilt0_held_mv rel_pol_mismatch_pct rel_col_spread_pct rel_zero_mv held_zero_mv
let toff_ns = toffv[0]*(toffv[0] ge toffv[1]) + toffv[1]*(toffv[0] lt toffv[1])
print stalled toff_ns
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro with a copy of its row whose cells are mismatch-free and cannot regenerate; 1 ns after the column gates' drive falls"
.endc
.end

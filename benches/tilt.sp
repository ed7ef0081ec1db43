WHISP tilt: the tilt driver holding row 0 through the ramp and its late release (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=3 pol=1
* as in the puf bench (design notes, 18); an option set in .control is lost at reset
.option chgtol=1e-16 reltol=1e-3

* skewed cell, bench only
* The Q pull-up is four times the kit minimum, well past the pull-up mismatch, so every cell of the row leans to 1
* and the row's pull-up current into the held lines is one-sided.
.subckt whisp_cell_skew BL BLB WL VDDC VNW VSS
XPL Q QB VDDC VNW sg13_lv_pmos w=0.6u l=0.13u
XPR QB Q VDDC VNW sg13_lv_pmos w=0.15u l=0.13u
XNL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends whisp_cell_skew

.subckt whisp_row_skew BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDDR VNW VSS
XC0 BL0 BLB0 WL VDDR VNW VSS whisp_cell_skew
XC1 BL1 BLB1 WL VDDR VNW VSS whisp_cell_skew
XC2 BL2 BLB2 WL VDDR VNW VSS whisp_cell_skew
XC3 BL3 BLB3 WL VDDR VNW VSS whisp_cell_skew
XC4 BL4 BLB4 WL VDDR VNW VSS whisp_cell_skew
XC5 BL5 BLB5 WL VDDR VNW VSS whisp_cell_skew
XC6 BL6 BLB6 WL VDDR VNW VSS whisp_cell_skew
XC7 BL7 BLB7 WL VDDR VNW VSS whisp_cell_skew
XC8 BL8 BLB8 WL VDDR VNW VSS whisp_cell_skew
XC9 BL9 BLB9 WL VDDR VNW VSS whisp_cell_skew
XC10 BL10 BLB10 WL VDDR VNW VSS whisp_cell_skew
XC11 BL11 BLB11 WL VDDR VNW VSS whisp_cell_skew
XC12 BL12 BLB12 WL VDDR VNW VSS whisp_cell_skew
XC13 BL13 BLB13 WL VDDR VNW VSS whisp_cell_skew
XC14 BL14 BLB14 WL VDDR VNW VSS whisp_cell_skew
XC15 BL15 BLB15 WL VDDR VNW VSS whisp_cell_skew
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
.ends whisp_row_skew

.subckt whisp_rowmacro_skew VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3
XCORE VDD VSS IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VDDR0 VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 whisp_core
XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDDR0 VDDA VSS whisp_row_skew
XLOAD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VSS whisp_rowload
XWLL WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS whisp_wlloads
XVRL VDDR1 VDDR2 VDDR3 VDDR4 VDDR5 VDDR6 VDDR7 VDDR8 VDDR9 VDDR10 VDDR11 VDDR12 VDDR13 VDDR14 VDDR15 VSS whisp_railloads
.ends whisp_rowmacro_skew

* supply and reference, one each row
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref
XIREFS IREFS VDDI whisp_bench_iref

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

* row 0 addressed on both macros, column i/o idle
XM VDD 0 IREF RAMP RDY ERASE ROWL ROWL ROWL ROWL WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUT0 DOUT1 DOUT2 DOUT3 whisp_rowmacro
XS VDD 0 IREFS RAMP RDYS ERASE ROWL ROWL ROWL ROWL WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUTS0 DOUTS1 DOUTS2 DOUTS3 whisp_rowmacro_skew

* next stage, about 10 fF a pin
XCRDY RDY 0 cparasitic c=10.6f
XCD0 DOUT0 0 cparasitic c=10.6f
XCD1 DOUT1 0 cparasitic c=10.6f
XCD2 DOUT2 0 cparasitic c=10.6f
XCD3 DOUT3 0 cparasitic c=10.6f
XCRDYS RDYS 0 cparasitic c=10.6f
XCDS0 DOUTS0 0 cparasitic c=10.6f
XCDS1 DOUTS1 0 cparasitic c=10.6f
XCDS2 DOUTS2 0 cparasitic c=10.6f
XCDS3 DOUTS3 0 cparasitic c=10.6f

.control
set num_threads=1
option noinit
save v(xm.xcore.xtilt.t3) v(xs.xcore.xtilt.t3)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xm.bl$c) v(xm.blb$c) v(xs.bl$c) v(xs.blb$c)
  set nm = "xm.xrow.xc$c"
  set ns = "xs.xrow.xc$c"
  save v({$nm}.q) v({$nm}.qb) v({$ns}.q) v({$ns}.qb)
end

* ramps: tap 3 toward 1 and toward 0, then tap 0 with pol 1 and pol 0
* the enrolment tap; the ladder node read below must follow it
compose tapv values 3 3 0 0
compose polv values 1 0 1 0
let trel = cs_t_rel - 1n

* per row, index 0 the plain row and 1 the skewed row
let tcol0 = vector(4)*0
let tmean = vector(4)*0
let tladder = vector(4)*0
let spread = vector(2)*0
let zrel = vector(2)*0
let zdec = vector(2)*0
let wmin = vector(2)*0 + 1
let dmax = vector(2)*0
let ones = vector(2)*0
let ones1 = vector(2)*0
* the plain row's bits at TAP=0 with pol 1, against which pol 0 is compared cell by cell
let zbit = vector(16)*0
let zdiff = 0
let undecided = 0
let stalled = 0

let k = 0
repeat 4
  let tapnow = tapv[k]
  let polnow = polv[k]
  if k > 0
    alterparam tap = $&tapnow
    alterparam pol = $&polnow
    reset
  end
* tstep caps the internal step, so keep it coarse
  tran 2n 0.95u
* a stalled ramp still leaves its points up to the stall
  let tend = time[length(time) - 1]
  if tend lt 0.95u - 1n
    let stalled = stalled + 1
  end
  let sgn = 2*polnow - 1
  let r = 0
  foreach inst xm xs

*   first decision of the row
    let tdec = 1
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nd = "{$inst}.xrow.xc$c"
      let dq = abs(v({$nd}.q) - v({$nd}.qb))
      let tc = vecmin(time + (dq le 0.2))
      let tdec = tdec*(tdec le tc) + tc*(tdec gt tc)
    end
    if tdec gt tend
      let undecided = undecided + 1
      let tdec = tend
    end
    let w = tdec - cs_t_rel
    let wmin[r] = wmin[r]*(wmin[r] le w) + w*(wmin[r] gt w)

*   tilt at release and drift to the decision
*   The drift starts 1 ns before release, so it holds the column gates' charge injection too.
    let cmin = 1
    let cmax = -1
    let csum = 0
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let dbl = v({$inst}.bl$c) - v({$inst}.blb$c)
      meas tran d0 find dbl at=$&trel
      meas tran d1 find dbl at=$&tdec
      let tc = d0*sgn
      if $c eq 0
        if k lt 2
          let tcol0[2*r + k] = tc
        end
      end
      let cmin = cmin*(cmin le tc) + tc*(cmin gt tc)
      let cmax = cmax*(cmax ge tc) + tc*(cmax lt tc)
      let csum = csum + tc
      let dd = abs(d1 - d0)
      let dmax[r] = dmax[r]*(dmax[r] ge dd) + dd*(dmax[r] lt dd)
      if k ge 2
        let z0 = abs(d0)
        let z1 = abs(d1)
        let zrel[r] = zrel[r]*(zrel[r] ge z0) + z0*(zrel[r] lt z0)
        let zdec[r] = zdec[r]*(zdec[r] ge z1) + z1*(zdec[r] lt z1)
        set nd = "{$inst}.xrow.xc$c"
        meas tran qe find v({$nd}.q) at=$&tend
        meas tran qbe find v({$nd}.qb) at=$&tend
        let ones[r] = ones[r] + (qe gt qbe)
        if k eq 2
          let ones1[r] = ones1[r] + (qe gt qbe)
          if r eq 0
            let zbit[$c] = qe gt qbe
          end
        end
        if k eq 3
          if r eq 0
            let zdiff = zdiff + ((qe gt qbe) ne zbit[$c])
          end
        end
      end
    end
    if k lt 2
      let tmean[2*r + k] = csum/16
      let sp = 100*(cmax - cmin)/(csum/16)
      let spread[r] = spread[r]*(spread[r] ge sp) + sp*(spread[r] lt sp)
      meas tran tl find v({$inst}.xcore.xtilt.t3) at=$&trel
      let tladder[2*r + k] = tl
    end
    let r = r + 1
  end
  let k = k + 1
end

* figures
let s1 = 100*tmean[0]/tladder[0]
let s0 = 100*tmean[1]/tladder[1]
let tilt1_mv = 1000*tcol0[0]
let tilt0_mv = 1000*tcol0[1]
let tilt1_cols_mv = 1000*tmean[0]
let tilt0_cols_mv = 1000*tmean[1]
let tilt_mean_mv = 500*(tmean[0] + tmean[1])
let tilt_offset_mv = 500*(tmean[0] - tmean[1])
let tilt_pol_mismatch_pct = 100*abs(tmean[1]/tmean[0] - 1)
let tilt_settle_pct = s1*(abs(s1 - 100) ge abs(s0 - 100)) + s0*(abs(s1 - 100) lt abs(s0 - 100))
let tap_mv = 1000*tladder[0]
let col_spread_pct = spread[0]
let zero_tilt_mv = 1000*zrel[0]
let zero_tilt_dec_mv = 1000*zdec[0]
let window_ns = 1e9*wmin[0]
let drift_mv = 1000*dmax[0]
let ones_zero_pct = 100*ones[0]/32
let ones_zero_pol1_pct = 100*ones1[0]/16
let ones_zero_pol0_pct = 100*(ones[0] - ones1[0])/16
print tilt1_mv tilt0_mv tilt1_cols_mv tilt0_cols_mv tilt_mean_mv tilt_offset_mv tilt_pol_mismatch_pct
print tilt_settle_pct tap_mv col_spread_pct zero_tilt_mv zero_tilt_dec_mv window_ns drift_mv ones_zero_pct
let ones_zero_pol_diff_pct = abs(ones_zero_pol1_pct - ones_zero_pol0_pct)
let ones_zero_pol_cells = zdiff
print ones_zero_pol1_pct ones_zero_pol0_pct ones_zero_pol_diff_pct ones_zero_pol_cells

let s1 = 100*tmean[2]/tladder[2]
let s0 = 100*tmean[3]/tladder[3]
let tilt1_skew_mv = 1000*tcol0[2]
let tilt0_skew_mv = 1000*tcol0[3]
let tilt1_cols_skew_mv = 1000*tmean[2]
let tilt0_cols_skew_mv = 1000*tmean[3]
let tilt_mean_skew_mv = 500*(tmean[2] + tmean[3])
let tilt_offset_skew_mv = 500*(tmean[2] - tmean[3])
let tilt_pol_mismatch_skew_pct = 100*abs(tmean[3]/tmean[2] - 1)
let tilt_settle_skew_pct = s1*(abs(s1 - 100) ge abs(s0 - 100)) + s0*(abs(s1 - 100) lt abs(s0 - 100))
let col_spread_skew_pct = spread[1]
let zero_tilt_skew_mv = 1000*zrel[1]
let zero_tilt_dec_skew_mv = 1000*zdec[1]
let window_skew_ns = 1e9*wmin[1]
let drift_skew_mv = 1000*dmax[1]
let ones_zero_skew_pct = 100*ones[1]/32
print tilt1_skew_mv tilt0_skew_mv tilt1_cols_skew_mv tilt0_cols_skew_mv tilt_mean_skew_mv tilt_offset_skew_mv
print tilt_pol_mismatch_skew_pct tilt_settle_skew_pct col_spread_skew_pct zero_tilt_skew_mv zero_tilt_dec_skew_mv
print window_skew_ns drift_skew_mv ones_zero_skew_pct
* these two live in the constants plot, so they get a print of their own
print undecided stalled
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro and a skewed copy of its row; release at t_rel"
.endc
.end

WHISP tilt: the tilt driver on the bitlines, in the sequencer's timing (schematic)
* Three one-row macros on one supply and one set of pins (whisp_rowmacro and whisp_rowmacro_alike, each with its own
* cells and loads). XA has its wordline up (WLEN) as in a ramp, so the tilt is set on bitlines that carry their cells;
* XB (every unaddressed cell holding 1) and XC (the fixed pseudo-random pattern) keep the addressed row's wordline low
* (their ROW pins select row 1, whose load is only a wire), so nothing but leakage moves their floating pairs.
* Sequencer timing (benches/timing.inc): erase 8 cycles, bias 6 cycles (TILT_EN up), then TILT_EN down and RAMP up on
* one edge. Four ramps: TAP=4 toward 1, TAP=4 toward 0, TAP=0 with POL=1, TAP=0 with POL=0. Figures:
*   tilt_settle_pct      the tilt on BL0/BLB0 1 ns before release, as a share of the ladder's own tap (issue: the bias
*                        phase must leave the tilt settled: N_BIAS = 6)
*   tilt_col_spread_pct  (max - min) / mean of the 16 columns' tilts at release (design review S5)
*   tilt_pol_mismatch_pct |tilt toward 0 / tilt toward 1 - 1| (the architecture's 10%)
*   zero_tilt_mv         the largest |BL - BLB| at release with TAP=0, POL=1 or 0 (design review S8)
*   drift_mv             the largest change of BL - BLB on XB and XC between release and VDDA = 0.45 V, where the
*                        cells decide (design review S2); drift_pct is it as a share of the enrolment tilt
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=4 pol=1
.csparam cs_t_rel={t_ramp-1n}
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref
XIREFB IREFB VDDI whisp_bench_iref
XIREFC IREFC VDDI whisp_bench_iref
VERA ERAL 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+100p} 0)
VTEN TENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd} {t_ramp} {vdd} {t_ramp+100p} 0)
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
XD10 LO LOW VDD 0 whisp_bench_drv
XD11 HI HIGH VDD 0 whisp_bench_drv
XA VDD 0 IREF RAMP RDYA ERASE LOW LOW LOW LOW WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL LOW LOW LOW LOW
+ LOW LOW LOW LOW DA0 DA1 DA2 DA3 whisp_rowmacro
XB VDD 0 IREFB RAMP RDYB ERASE HIGH LOW LOW LOW WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL LOW LOW LOW LOW
+ LOW LOW LOW LOW DB0 DB1 DB2 DB3 whisp_rowmacro_alike
XC VDD 0 IREFC RAMP RDYC ERASE HIGH LOW LOW LOW WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL LOW LOW LOW LOW
+ LOW LOW LOW LOW DC0 DC1 DC2 DC3 whisp_rowmacro
* Next stage on the outputs: about 10 fF of wire each (kit MIM).
XCRA RDYA 0 cap_cmim w=2.6u l=2.6u
XCRB RDYB 0 cap_cmim w=2.6u l=2.6u
XCRC RDYC 0 cap_cmim w=2.6u l=2.6u
XCDA0 DA0 0 cap_cmim w=2.6u l=2.6u
XCDA1 DA1 0 cap_cmim w=2.6u l=2.6u
XCDA2 DA2 0 cap_cmim w=2.6u l=2.6u
XCDA3 DA3 0 cap_cmim w=2.6u l=2.6u
XCDB0 DB0 0 cap_cmim w=2.6u l=2.6u
XCDB1 DB1 0 cap_cmim w=2.6u l=2.6u
XCDB2 DB2 0 cap_cmim w=2.6u l=2.6u
XCDB3 DB3 0 cap_cmim w=2.6u l=2.6u
XCDC0 DC0 0 cap_cmim w=2.6u l=2.6u
XCDC1 DC1 0 cap_cmim w=2.6u l=2.6u
XCDC2 DC2 0 cap_cmim w=2.6u l=2.6u
XCDC3 DC3 0 cap_cmim w=2.6u l=2.6u
.control
set num_threads=1
option noinit
* Save only what the figures read.
save v(xc.vdda) v(xa.xcore.xtilt.t4)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xa.bl$c) v(xa.blb$c) v(xb.bl$c) v(xb.blb$c) v(xc.bl$c) v(xc.blb$c)
end
compose tapv values 4 4 0 0
compose polv values 1 0 1 0
let tl = vector(2)*0
let zmax = 0
let dmax = 0
let smax = 0
let settle = 100
let k = 0
repeat 4
  let tapnow = tapv[k]
  let polnow = polv[k]
  if k > 0
    alterparam tap = $&tapnow
    alterparam pol = $&polnow
    reset
  end
  tran 2n 900n
  meas tran tdec when v(xc.vdda)=0.45 rise=1
  let cmin = 1
  let cmax = -1
  let csum = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dtl = v(xa.bl$c) - v(xa.blb$c)
    meas tran trl find dtl at=$&cs_t_rel
    let trl = trl*(2*polnow - 1)
    let cmin = cmin*(cmin lt trl) + trl*(cmin ge trl)
    let cmax = cmax*(cmax gt trl) + trl*(cmax le trl)
    let csum = csum + trl
    if k ge 2
      let zmax = zmax*(zmax ge abs(trl)) + abs(trl)*(zmax lt abs(trl))
    end
    foreach inst xb xc
      let dd = v({$inst}.bl$c) - v({$inst}.blb$c)
      meas tran d0 find dd at=$&cs_t_rel
      meas tran d1 find dd at=$&tdec
      let dr = abs(d1 - d0)
      let dmax = dmax*(dmax ge dr) + dr*(dmax lt dr)
    end
  end
  if k lt 2
    let tl[k] = csum/16
    let spread = 100*(cmax - cmin)/(csum/16)
    let smax = smax*(smax ge spread) + spread*(smax lt spread)
    meas tran ttap find v(xa.xcore.xtilt.t4) at=$&cs_t_rel
    let st = 100*abs(csum/16)/ttap
    let settle = settle*(settle le st) + st*(settle gt st)
  end
  let k = k + 1
end
let tilt_settle_pct = settle
let tilt_col_spread_pct = smax
let tilt_pol_mismatch_pct = 100*abs(tl[1]/tl[0] - 1)
let zero_tilt_mv = 1000*zmax
let drift_mv = 1000*dmax
let drift_pct = 100*dmax/tl[0]
let tilt_mv = 1000*tl[0]
print tilt_mv tilt_settle_pct tilt_col_spread_pct tilt_pol_mismatch_pct zero_tilt_mv drift_mv drift_pct
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro and whisp_rowmacro_alike; TAP 4 and 0"
.endc
.end

WHISP puf: one row's enrolment and field evaluations (schematic)
* ramps: 0 untilted at the corner, 1 and 2 toward 1 and 0 at 1.2 V 27 C, 3 to 6 untilted at 1.08/1.32 V by -40/125 C
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=0 pol=0
* mid-ramp 'timestep too small' at the default charge floor, and with 5 ns steps (design notes, 18)
.option chgtol=1e-16 reltol=1e-3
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
XM VDD 0 IREF RAMP RDY ERASE ROWL ROWL ROWL ROWL WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUT0 DOUT1 DOUT2 DOUT3 whisp_rowmacro
* next stage, about 10 fF a pin
XCRDY RDY 0 cparasitic c=10.6f
XCD0 DOUT0 0 cparasitic c=10.6f
XCD1 DOUT1 0 cparasitic c=10.6f
XCD2 DOUT2 0 cparasitic c=10.6f
XCD3 DOUT3 0 cparasitic c=10.6f
.control
set num_threads=1
option noinit
save v(vdd) v(xm.vdda) v(rdy) v(xm.bl0) v(xm.blb0)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  save v({$nd}.q) v({$nd}.qb)
end
* ramp conditions, set one by one because compose reads '27 -40' as one expression
let vsv = vector(7)
let tsv = vector(7)
let vsv[1] = 1.2
let tsv[1] = 27
let vsv[2] = 1.2
let tsv[2] = 27
let vsv[3] = 1.08
let tsv[3] = -40
let vsv[4] = 1.08
let tsv[4] = 125
let vsv[5] = 1.32
let tsv[5] = -40
let vsv[6] = 1.32
let tsv[6] = 125
* enrolment tap 3, 13.4 mV: half the flip-tilt spread at typical since the column gates widened (design notes, 19)
let tap_enrol = 3
* flip-tilt probe, 30 ns after release
let tprobe = cs_t_rel + 30n
compose tapv values 0 1 1 0 0 0 0
compose polv values 0 1 0 0 0 0 0
let unres = 0
let tilt1 = 0
let tilt0 = 0
let vown = 0
let k = 0
repeat 7
  if k > 0
    let vnow = vsv[k]
    let tnow = tsv[k]
    let tapnow = tapv[k]*tap_enrol
    let polnow = polv[k]
    alterparam vdd = $&vnow
    alterparam tap = $&tapnow
    alterparam pol = $&polnow
    reset
    option temp = $&tnow
  end
* tstep caps the internal step; RDY plus the hold ends by 1.7 us at typical, so 0.3 us to spare
  tran 2n 2u
  let vsup = v(vdd)[0]
  if k eq 0
    let vown = vsup
  end
  let vhalf = vsup/2
  meas tran trdy when v(rdy)=$&vhalf rise=1
* decision read where the sequencer drops the wordline
  let tsamp = trdy + cs_t_hold
* tilt on column 0, 1 ns before release
  let trel = cs_t_rel - 1n
  if k eq 1
    let dbl = v(xm.bl0) - v(xm.blb0)
    meas tran tilt1 find dbl at=$&trel
  end
  if k eq 2
    let dbl = v(xm.blb0) - v(xm.bl0)
    meas tran tilt0 find dbl at=$&trel
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xrow.xc$c"
    meas tran qv find v({$nd}.q) at=$&tsamp
    meas tran qbv find v({$nd}.qb) at=$&tsamp
    let bit = qv gt qbv
    let spread = abs(qv - qbv)
    if spread lt 0.8*vsup
      let unres = unres + 1
    end
    echo "whisp_bit $&k $c $&bit"
    if k ge 1
      if k le 2
        let dqv = v({$nd}.q) - v({$nd}.qb)
        meas tran dq find dqv at=$&tprobe
        echo "whisp_dq $&k $c $&dq"
      end
    end
  end
  let k = k + 1
end
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; enrolment at 1.2 V 27 C, tap $&tap_enrol"
let unresolved = unres
let vdd_own = vown
let tilt_mv = 1000*tilt1
let tilt0_mv = 1000*tilt0
print unresolved vdd_own tilt_mv tilt0_mv
.endc
.end

WHISP puf: one row's enrolment and field evaluations (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.csparam cs_t_bias={t_bias}
.param tap=0 pol=0
* mid-ramp 'timestep too small' at the default charge floor (design notes, 18)
* trapezoidal: a diverged Newton try leaves NaN that every retry starts from; trap and the 1 ns cap stopped none of
* 128 slow ramps, gear at 1 ns one (design notes, 33)
.option chgtol=1e-16 reltol=1e-3 method=trap
* the output latches held at a 0 through each operating point: left balanced there, they regenerate tens of ns into
* the ramp and stopped typical sample 7 (design notes, 33)
.ic v(xm.xcore.xcio.xg0.q)=0 v(xm.xcore.xcio.xg0.qb)={vdd} v(xm.xcore.xcio.xg1.q)=0 v(xm.xcore.xcio.xg1.qb)={vdd}
.ic v(xm.xcore.xcio.xg2.q)=0 v(xm.xcore.xcio.xg2.qb)={vdd} v(xm.xcore.xcio.xg3.q)=0 v(xm.xcore.xcio.xg3.qb)={vdd}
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

* ramp 0 untilted at the corner, 1 and 2 the enrolment, 3 to 6 untilted in the field, 7 and 8 the second tap
* conditions set one by one because compose reads '27 -40' as one expression
let vsv = vector(9)
let tsv = vector(9)
let k = 1
repeat 8
  let vsv[k] = 1.2
  let tsv[k] = 27
  let k = k + 1
end
let vsv[3] = 1.08
let tsv[3] = -40
let vsv[4] = 1.08
let tsv[4] = 125
let vsv[5] = 1.32
let tsv[5] = -40
let vsv[6] = 1.32
let tsv[6] = 125

* enrolment tap 3, 13.4 mV: 0.51 of the 26.0 mV flip-tilt spread from final bits at typical (design notes, 32)
let tap_enrol = 3
* the ladder's top tap, a second bracket for the flip-tilt fit
let tap_second = 7
let tapv = 0*vector(9)
let tapv[1] = tap_enrol
let tapv[2] = tap_enrol
let tapv[7] = tap_second
let tapv[8] = tap_second
compose polv values 0 1 0 0 0 0 0 1 0

* A ramp pauses as VDDA passes each ratio of VDD below and ends at the first pause where every cell is resolved
* (|Q - QB| at least 0.8 VDDA), since the rest of the ramp runs at the 1 ns step cap and decides nothing; a row
* still undecided at the last pause runs to 2 us and is read at RDY + hold, where the sequencer drops the wordline.
compose ratios values 0.5 0.7
let stages = length(ratios)
let k = 0
repeat 9

* levels by alter, not alterparam and reset: reset parses the netlist again, about 5 s a ramp
  if k > 0
    let vnow = vsv[k]
    let tnow = tsv[k]
    let tapnow = tapv[k]
    let tap0 = vnow*(tapnow - 2*floor(tapnow/2))
    let tap1 = vnow*(floor(tapnow/2) - 2*floor(tapnow/4))
    let tap2 = vnow*floor(tapnow/4)
    let polnow = vnow*polv[k]
    let tb = cs_t_bias
    let tbe = cs_t_bias + 100p
    let tr = cs_t_ramp
    let tre = cs_t_ramp + 100p
    let tl = cs_t_rel
    let tle = cs_t_rel + 100p
    alter VDD dc = $&vnow
    alter VDDI dc = $&vnow
    alter VHI dc = $&vnow
    alter @VERA[pwl] = [ 0 $&vnow $&tb $&vnow $&tbe 0 ]
    alter @VTEN[pwl] = [ 0 0 $&tb 0 $&tbe $&vnow $&tl $&vnow $&tle 0 ]
    alter @VWLEN[pwl] = [ 0 0 $&tb 0 $&tbe $&vnow ]
    alter @VRAMP[pwl] = [ 0 0 $&tr 0 $&tre $&vnow ]
    alter VTAP0 dc = $&tap0
    alter VTAP1 dc = $&tap1
    alter VTAP2 dc = $&tap2
    alter VPOL dc = $&polnow
    option temp = $&tnow
  end

* ramp 0 runs at the corner's supply, known once the transient has begun
  let vcheck = ratios[0]*vsv[k]
  if k eq 0
    let vcheck = 0
  end
  delete all
  stop when v(xm.vdda) > $&vcheck when time > $&cs_t_rel
* the log's next analysis temperature is this ramp's
  echo "whisp_start $&k"
* tstep caps the internal step; RDY plus the hold ends by 1.7 us at typical, so 0.3 us to spare
* 1 ns cap: at 2 ns a late cell's regeneration still failed Newton (design notes, 33)
  tran 1n 2u
  let vsup = v(vdd)[0]
  if k eq 0
    let vsv[0] = vsup
    let vcheck = ratios[0]*vsup
    delete all
    stop when v(xm.vdda) > $&vcheck when time > $&cs_t_rel
    resume
  end

  let stage = 0
  let early = 1
  while stage lt stages
    let last = length(time) - 1
    let vdda_now = v(xm.vdda)[last]
    let undecided = 0
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nd = "xm.xrow.xc$c"
      let dqlast = abs(v({$nd}.q)[last] - v({$nd}.qb)[last])
      if dqlast lt 0.8*vdda_now
        let undecided = undecided + 1
      end
    end
    if undecided eq 0
      break
    end
    let stage = stage + 1
    delete all
    if stage lt stages
      let vcheck = ratios[stage]*vsup
      stop when v(xm.vdda) > $&vcheck when time > $&cs_t_rel
    else
      let early = 0
    end
    resume
  end
  let tread = time[last]
* a ramp that never paused is read at RDY + hold like one still undecided
  if tread gt 1.99u
    let early = 0
  end
  if early eq 0
    let vhalf = vsup/2
    meas tran trdy when v(rdy)=$&vhalf rise=1
    let tread = trdy + cs_t_hold
  end

* a ramp that ended early is read at its last point, where a find would fall outside the interval
  if early
    let vddar = v(xm.vdda)[last]
  else
    meas tran vddar find v(xm.vdda) at=$&tread
  end

* tilt on column 0, 1 ns before release, positive toward 1
  let trel = cs_t_rel - 1n
  let dbl = v(xm.bl0) - v(xm.blb0)
  meas tran tilt find dbl at=$&trel
  let tapcur = tapv[k]
  let polcur = polv[k]
  echo "whisp_ramp $&k $&vsup $&tapcur $&polcur $&tilt $&vddar $&tread $&early"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xrow.xc$c"
    if early
      let qv = v({$nd}.q)[last]
      let qbv = v({$nd}.qb)[last]
    else
      meas tran qv find v({$nd}.q) at=$&tread
      meas tran qbv find v({$nd}.qb) at=$&tread
    end
    let bit = qv gt qbv
    let spread = abs(qv - qbv)
    echo "whisp_bit $&k $c $&bit $&spread"
  end
  let k = k + 1
end
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; enrolment at 1.2 V 27 C, tap $&tap_enrol, second tap $&tap_second"
.endc
.end

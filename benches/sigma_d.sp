WHISP sigma_d: flip tilts bracketed by a sweep of taps at enrolment and in the field, one row (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.csparam cs_t_bias={t_bias}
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

* conditions: 0 enrolment, 1 to 4 the field corners
let vsv = vector(5)
let tsv = vector(5)
let vsv[0] = 1.2
let tsv[0] = 27
let vsv[1] = 1.08
let tsv[1] = -40
let vsv[2] = 1.08
let tsv[2] = 125
let vsv[3] = 1.32
let tsv[3] = -40
let vsv[4] = 1.32
let tsv[4] = 125

* the sweep, the same at every condition: untilted, then taps 1, 3, 5 and 7 toward 1 and toward 0
compose tapv values 0 1 1 3 3 5 5 7 7
compose polv values 0 1 0 1 0 1 0 1 0
let ramps = length(tapv)

* pauses as in the puf bench: the ramp ends at the first where every cell is resolved
compose ratios values 0.5 0.7
let stages = length(ratios)

let n = 0
repeat 5
  let vnow = vsv[n]
  let tnow = tsv[n]
  let k = 0
  while k lt ramps

* levels by alter, not alterparam and reset: reset parses the netlist again, about 5 s a ramp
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

    let vcheck = ratios[0]*vnow
    delete all
    stop when v(xm.vdda) > $&vcheck when time > $&cs_t_rel
* the log's next analysis temperature is this ramp's
    echo "whisp_start $&n $&k"
    tran 2n 2u
    let vsup = v(vdd)[0]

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
    echo "whisp_ramp $&n $&k $&vsup $&tapcur $&polcur $&tilt $&vddar $&tread $&early"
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
      echo "whisp_bit $&n $&k $c $&bit $&spread"
    end
    let k = k + 1
  end
  let n = n + 1
end
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; enrolment at 1.2 V 27 C, taps 0, 1, 3, 5 and 7 both ways"
.endc
.end

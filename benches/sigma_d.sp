WHISP sigma_d: flip-tilt drift from enrolment to the field conditions, one row (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=0 pol=0
* storage charges sit below the default charge floor; ramps stall at 1e-14, and an option set in .control is lost at reset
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
save v(vdd) v(xm.vdda) v(xm.bl0) v(xm.blb0)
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

* same tap and probe as the puf bench
let tap_enrol = 3
let tprobe = cs_t_rel + 30n
let trel = cs_t_rel - 1n
* only the probe is measured, so the ramp stops 10 ns after it and the decision itself is never simulated
let tstop = tprobe + 10n

let n = 0
repeat 5
  let vnow = vsv[n]
  let tnow = tsv[n]
* pside, not pol: after a tran a vector named like a node (pol, vdd) reads the node's waveform
  let pside = 1
  repeat 2
    alterparam vdd = $&vnow
    alterparam tap = $&tap_enrol
    alterparam pol = $&pside
    reset
    option temp = $&tnow
    tran 2n $&tstop
    let vsup = v(vdd)[0]
    meas tran vddap find v(xm.vdda) at=$&tprobe
    if pside eq 1
      let dbl = v(xm.bl0) - v(xm.blb0)
    else
      let dbl = v(xm.blb0) - v(xm.bl0)
    end
    meas tran tilt find dbl at=$&trel
    echo "whisp_cond $&n $&pside $&vsup $&tnow $&tilt $&vddap"
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nd = "xm.xrow.xc$c"
      let dqv = v({$nd}.q) - v({$nd}.qb)
      meas tran dq find dqv at=$&tprobe
      echo "whisp_dq $&n $&pside $c $&dq"
    end
    let pside = pside - 1
  end
  let n = n + 1
end
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; enrolment at 1.2 V 27 C, tap $&tap_enrol, probe 30 ns after release"
.endc
.end

WHISP rails: the row rails through one ramp of row 5 on the whole macro (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
* The transient stopped mid-ramp with 'timestep too small' at typical (seed 1) as the row's cells snapped; the
* charge floor below the cells' storage charge cleared it.
.options chgtol=1e-16
* Supply, and the reference from its own bench source (benches/drive.inc).
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref
* Bench logic waveforms (100 ps edges) through whisp_bench_drv to the pins.
VERA ERAL 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+100p} 0)
VTEN TENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd} {t_rel} {vdd} {t_rel+100p} 0)
VWLEN WLENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd})
VRAMP RAMPL 0 pwl(0 0 {t_ramp} 0 {t_ramp+100p} {vdd})
VLO LO 0 0
VHI HI 0 {vdd}
XD1 ERAL ERASE VDD 0 whisp_bench_drv
XD2 TENL TILT_EN VDD 0 whisp_bench_drv
XD3 WLENL WLEN VDD 0 whisp_bench_drv
XD4 RAMPL RAMP VDD 0 whisp_bench_drv
XD5 HI PRE_N VDD 0 whisp_bench_drv
XD6 HI ROWH VDD 0 whisp_bench_drv
XD7 LO ROWL VDD 0 whisp_bench_drv
XD8 LO CTLL VDD 0 whisp_bench_drv
* ROW=5; TAP=0 and POL=0 (zero tilt, the same devices on); COL=0, RD=WE=0, DIN=0.
XM VDD 0 IREF RAMP RDY ERASE ROWH ROWL ROWH ROWL WLEN PRE_N TILT_EN CTLL CTLL CTLL CTLL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUT0 DOUT1 DOUT2 DOUT3 whisp_macro
* Next stage on the outputs: the sequencer's input bridges, about 10 fF of wire each (kit MIM).
XCRDY RDY 0 cparasitic c=10.6f
XCD0 DOUT0 0 cparasitic c=10.6f
XCD1 DOUT1 0 cparasitic c=10.6f
XCD2 DOUT2 0 cparasitic c=10.6f
XCD3 DOUT3 0 cparasitic c=10.6f
.control
set num_threads=1
option noinit
save v(vdd) v(xm.vdda) v(rdy) v(tilt_en)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.vddr{$r}"
  save v({$nd})
end
foreach r 4 6
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}_xc{$c}"
    save v({$nd}_q) v({$nd}_qb)
  end
end
tran 5n 1.85u
let vsup = v(vdd)[0]
let vhalf = vsup/2
meas tran trdy when v(rdy)=$&vhalf rise=1
meas tran trel when v(tilt_en)=$&vhalf fall=1
let tstart = cs_t_ramp
let tend = trdy + cs_t_hold

* tracking of the addressed rail
let dtrack = abs(v(xm.vdda) - v(xm.vddr5))
meas tran track max dtrack from=$&tstart to=$&tend

* unaddressed rails and the cells beside row 5
let off = 0
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.vddr{$r}"
  meas tran vmax max v({$nd}) from=$&tstart to=$&tend
  if vmax gt off
    let off = vmax
  end
end
let railmax = off
foreach r 4 6
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}_xc{$c}"
    meas tran vmax max v({$nd}_q) from=$&tstart to=$&tend
    if vmax gt off
      let off = vmax
    end
    meas tran vmax max v({$nd}_qb) from=$&tstart to=$&tend
    if vmax gt off
      let off = vmax
    end
  end
end

meas tran vrel find v(xm.vdda) at=$&trel
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro; row 5, TAP 0, release at RAMP + 12 cycles"
let rail_track_mv = 1000*track
let rail_off_mv = 1000*off
let rail_off_rails_mv = 1000*railmax
let vdda_release_v = vrel
let release_after_ramp_ns = 1e9*(trel - cs_t_ramp)
print rail_track_mv rail_off_mv rail_off_rails_mv vdda_release_v release_after_ramp_ns
.endc
.end

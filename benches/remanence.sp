WHISP remanence: each cell's previous state forced against its own decision, then an erase and a ramp (schematic)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
* as the puf deck (design notes, 18 and 33)
.option chgtol=1e-16 reltol=1e-3 method=trap
.ic v(xm.xcore.xcio.xg0.q)=0 v(xm.xcore.xcio.xg0.qb)={vdd} v(xm.xcore.xcio.xg1.q)=0 v(xm.xcore.xcio.xg1.qb)={vdd}
.ic v(xm.xcore.xcio.xg2.q)=0 v(xm.xcore.xcio.xg2.qb)={vdd} v(xm.xcore.xcio.xg3.q)=0 v(xm.xcore.xcio.xg3.qb)={vdd}

* second ramp: the row first held powered with its data forced for t_force, as after a read; RAMP falls 20 ns
* later and the erase starts 20 ns after that, the sequencer's release cycle
.param t_force=20n t_off={t_force + 40n}
.csparam cs_t_force={t_force} cs_t_off={t_off} cs_t_bias={t_bias}

* supply and reference
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref

* pin drivers, first ramp: erase, bias, ramp untilted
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
XD5 LO TAP0 VDD 0 whisp_bench_drv
XD6 LO TAP1 VDD 0 whisp_bench_drv
XD7 LO TAP2 VDD 0 whisp_bench_drv
XD8 LO POL VDD 0 whisp_bench_drv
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

* bench forcing of the storage nodes, off in the first ramp; 40 uA a node flips a cell within a nanosecond
IFQ0 0 xm.xrow.xc0.q pwl(0 0 1n 0)
IFQB0 0 xm.xrow.xc0.qb pwl(0 0 1n 0)
IFQ1 0 xm.xrow.xc1.q pwl(0 0 1n 0)
IFQB1 0 xm.xrow.xc1.qb pwl(0 0 1n 0)
IFQ2 0 xm.xrow.xc2.q pwl(0 0 1n 0)
IFQB2 0 xm.xrow.xc2.qb pwl(0 0 1n 0)
IFQ3 0 xm.xrow.xc3.q pwl(0 0 1n 0)
IFQB3 0 xm.xrow.xc3.qb pwl(0 0 1n 0)
IFQ4 0 xm.xrow.xc4.q pwl(0 0 1n 0)
IFQB4 0 xm.xrow.xc4.qb pwl(0 0 1n 0)
IFQ5 0 xm.xrow.xc5.q pwl(0 0 1n 0)
IFQB5 0 xm.xrow.xc5.qb pwl(0 0 1n 0)
IFQ6 0 xm.xrow.xc6.q pwl(0 0 1n 0)
IFQB6 0 xm.xrow.xc6.qb pwl(0 0 1n 0)
IFQ7 0 xm.xrow.xc7.q pwl(0 0 1n 0)
IFQB7 0 xm.xrow.xc7.qb pwl(0 0 1n 0)
IFQ8 0 xm.xrow.xc8.q pwl(0 0 1n 0)
IFQB8 0 xm.xrow.xc8.qb pwl(0 0 1n 0)
IFQ9 0 xm.xrow.xc9.q pwl(0 0 1n 0)
IFQB9 0 xm.xrow.xc9.qb pwl(0 0 1n 0)
IFQ10 0 xm.xrow.xc10.q pwl(0 0 1n 0)
IFQB10 0 xm.xrow.xc10.qb pwl(0 0 1n 0)
IFQ11 0 xm.xrow.xc11.q pwl(0 0 1n 0)
IFQB11 0 xm.xrow.xc11.qb pwl(0 0 1n 0)
IFQ12 0 xm.xrow.xc12.q pwl(0 0 1n 0)
IFQB12 0 xm.xrow.xc12.qb pwl(0 0 1n 0)
IFQ13 0 xm.xrow.xc13.q pwl(0 0 1n 0)
IFQB13 0 xm.xrow.xc13.qb pwl(0 0 1n 0)
IFQ14 0 xm.xrow.xc14.q pwl(0 0 1n 0)
IFQB14 0 xm.xrow.xc14.qb pwl(0 0 1n 0)
IFQ15 0 xm.xrow.xc15.q pwl(0 0 1n 0)
IFQB15 0 xm.xrow.xc15.qb pwl(0 0 1n 0)

.control
set num_threads=1
option noinit
save v(vdd) v(xm.vdda) v(rdy) v(erase)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  save v({$nd}.q) v({$nd}.qb)
end
* decisions of the first ramp, made before any plot so that both ramps see them
let dec = vector(16)

* first ramp: each cell's own decision at RDY plus the hold
tran 1n 2u
let vsup = v(vdd)[0]
let vhalf = vsup/2
meas tran trdy when v(rdy)=$&vhalf rise=1
let tread = trdy + cs_t_hold
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  meas tran qv find v({$nd}.q) at=$&tread
  meas tran qbv find v({$nd}.qb) at=$&tread
  let dec[$c] = qv gt qbv
  let spread = abs(qv - qbv)
  let bit = dec[$c]
  echo "whisp_first $c $&bit $&spread"
end

* second ramp: forced to the other value, then the same erase, bias and ramp shifted by t_off
* a 5 ns push flips a cell, then it holds the forced value on its own rail until t_force
let tf = 5n
let tfe = 6n
let to = cs_t_off
let tb = cs_t_off + cs_t_bias
let tbe = tb + 100p
let tr = cs_t_off + cs_t_ramp
let tre = tr + 100p
let tl = cs_t_off + cs_t_rel
let tle = tl + 100p
let tra = cs_t_force + 20n
let trae = tra + 100p
let toe = to + 100p
alter @VERA[pwl] = [ 0 0 $&to 0 $&toe $&vsup $&tb $&vsup $&tbe 0 ]
alter @VTEN[pwl] = [ 0 0 $&tb 0 $&tbe $&vsup $&tl $&vsup $&tle 0 ]
alter @VWLEN[pwl] = [ 0 0 $&tb 0 $&tbe $&vsup ]
alter @VRAMP[pwl] = [ 0 $&vsup $&tra $&vsup $&trae 0 $&tr 0 $&tre $&vsup ]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let iq = 40u*(1 - 2*dec[$c])
  let iqb = -iq
  alter @IFQ{$c}[pwl] = [ 0 $&iq $&tf $&iq $&tfe 0 ]
  alter @IFQB{$c}[pwl] = [ 0 $&iqb $&tf $&iqb $&tfe 0 ]
end
let tend = 2u + cs_t_off
tran 1n $&tend
* a new plot: the first ramp's scalars are gone, dec lives in const
let vsup = v(vdd)[0]
let vhalf = vsup/2
let tr = cs_t_off + cs_t_ramp

* forcing took, and the erase's residue
let tchk = cs_t_force - 1n
let tclr = cs_t_off + cs_t_bias - 1n
let forced = 0
let residue = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  meas tran qv find v({$nd}.q) at=$&tchk
  meas tran qbv find v({$nd}.qb) at=$&tchk
  let before = qv gt qbv
  let forced = forced + (before ne dec[$c])
  meas tran qe find v({$nd}.q) at=$&tclr
  meas tran qbe find v({$nd}.qb) at=$&tclr
  let residue = max(residue, max(abs(qe), abs(qbe)))
end

meas tran trdy when v(rdy)=$&vhalf rise=1 td=$&tr
let tread = trdy + cs_t_hold
let changed = 0
let spread_min = 10
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  meas tran qv find v({$nd}.q) at=$&tread
  meas tran qbv find v({$nd}.qb) at=$&tread
  let bit = qv gt qbv
  let spread = abs(qv - qbv)
  let spread_min = min(spread_min, spread)
  let changed = changed + (bit ne dec[$c])
  echo "whisp_second $c $&bit $&spread"
end
let forced_cells = forced
let changed_bits = changed
let residue_mv = residue*1e3
let spread_min_mv = spread_min*1e3
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; both ramps at the corner's supply and temperature"
print forced_cells changed_bits residue_mv spread_min_mv vsup
.endc
.end

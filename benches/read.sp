WHISP read: a written row read back, RD at the macro pin to DOUT (schematic)
* row 3 holds its rail through the bench; each written cell starts at the value it is not written
.include spice/whisp_macro.spice

VDD vdd 0 {vdd}
VSS vss 0 0
* bench supply apart from the macro's
VDDB vddb 0 {vdd}
* reference, 1 uA mirror
IBIAS pbias 0 1u
XPBD pbias pbias vddb vddb sg13_lv_pmos w=2u l=2u
XPBO iref pbias vddb vddb sg13_lv_pmos w=2u l=2u
XCIREF iref 0 cparasitic c=101f
* static pins, supply up
XBRAMP ramp vddb vddb vss sg13g2_buf_2
XBERASE erase vss vddb vss sg13g2_buf_2
XBTILT_EN tilt_en vss vddb vss sg13g2_buf_2
XBTAP0 tap0 vss vddb vss sg13g2_buf_2
XBTAP1 tap1 vss vddb vss sg13g2_buf_2
XBTAP2 tap2 vss vddb vss sg13g2_buf_2
XBPOL pol vss vddb vss sg13g2_buf_2
* switching pins through kit buffers
VROW0 row0_s 0 {vdd}
XBROW0 row0 row0_s vddb vss sg13g2_buf_2
VROW1 row1_s 0 {vdd}
XBROW1 row1 row1_s vddb vss sg13g2_buf_2
VROW2 row2_s 0 0
XBROW2 row2 row2_s vddb vss sg13g2_buf_2
VROW3 row3_s 0 0
XBROW3 row3 row3_s vddb vss sg13g2_buf_2
VWLEN wlen_s 0 PWL(0n 0 3n 0 3.1n {vdd} 5.5n {vdd} 5.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 13n 0 13.1n {vdd} 15.5n {vdd} 15.6n 0)
XBWLEN wlen wlen_s vddb vss sg13g2_buf_2
VPRE_N pre_n_s 0 PWL(0n 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0 17n 0 17.1n {vdd} 23n {vdd} 23.1n 0 24n 0 24.1n {vdd} 30n {vdd} 30.1n 0 31n 0 31.1n {vdd} 37n {vdd} 37.1n 0)
XBPRE_N pre_n pre_n_s vddb vss sg13g2_buf_2
VRD rd_s 0 PWL(0n 0 18n 0 18.1n {vdd} 22.5n {vdd} 22.6n 0 25n 0 25.1n {vdd} 29.5n {vdd} 29.6n 0 32n 0 32.1n {vdd} 36.5n {vdd} 36.6n 0)
XBRD rd rd_s vddb vss sg13g2_buf_2
VWE we_s 0 PWL(0n 0 3n 0 3.1n {vdd} 5.5n {vdd} 5.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 13n 0 13.1n {vdd} 15.5n {vdd} 15.6n 0)
XBWE we we_s vddb vss sg13g2_buf_2
VCOL0 col0_s 0 PWL(0n 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 24n 0 24.1n {vdd})
XBCOL0 col0 col0_s vddb vss sg13g2_buf_2
VCOL1 col1_s 0 PWL(0n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 31n 0 31.1n {vdd})
XBCOL1 col1 col1_s vddb vss sg13g2_buf_2
VDIN0 din0_s 0 PWL(0n 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd})
XBDIN0 din0 din0_s vddb vss sg13g2_buf_2
VDIN1 din1_s 0 PWL(0n 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0)
XBDIN1 din1 din1_s vddb vss sg13g2_buf_2
VDIN2 din2_s 0 PWL(0n 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd})
XBDIN2 din2 din2_s vddb vss sg13g2_buf_2
VDIN3 din3_s 0 PWL(0n 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0)
XBDIN3 din3 din3_s vddb vss sg13g2_buf_2

X1 vdd vss iref ramp rdy erase row0 row1 row2 row3 wlen pre_n tilt_en tap0 tap1 tap2 pol col0 col1 rd we
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 whisp_macro
* dout wire and next gate
XCW0 dout0 vss cparasitic c=10.4f
XLD0 dl0 dout0 vddb vss sg13g2_inv_1
XCW1 dout1 vss cparasitic c=10.4f
XLD1 dl1 dout1 vddb vss sg13g2_inv_1
XCW2 dout2 vss cparasitic c=10.4f
XLD2 dl2 dout2 vddb vss sg13g2_inv_1
XCW3 dout3 vss cparasitic c=10.4f
XLD3 dl3 dout3 vddb vss sg13g2_inv_1

* row 3 starts in a known state, or the operating point is metastable
* rshunt gives the comparator's capacitor-only nodes a dc path; without it 3 of 8 slow samples failed the op
.option klu rshunt=1e12
.ic v(x1.xarr.xr3_xc0_q)=0 v(x1.xarr.xr3_xc0_qb)={vdd}
.ic v(x1.xarr.xr3_xc1_q)={vdd} v(x1.xarr.xr3_xc1_qb)=0
.ic v(x1.xarr.xr3_xc2_q)=0 v(x1.xarr.xr3_xc2_qb)={vdd}
.ic v(x1.xarr.xr3_xc3_q)=0 v(x1.xarr.xr3_xc3_qb)={vdd}
.ic v(x1.xarr.xr3_xc4_q)={vdd} v(x1.xarr.xr3_xc4_qb)=0
.ic v(x1.xarr.xr3_xc5_q)=0 v(x1.xarr.xr3_xc5_qb)={vdd}
.ic v(x1.xarr.xr3_xc6_q)=0 v(x1.xarr.xr3_xc6_qb)={vdd}
.ic v(x1.xarr.xr3_xc7_q)={vdd} v(x1.xarr.xr3_xc7_qb)=0
.ic v(x1.xarr.xr3_xc8_q)=0 v(x1.xarr.xr3_xc8_qb)={vdd}
.ic v(x1.xarr.xr3_xc9_q)={vdd} v(x1.xarr.xr3_xc9_qb)=0
.ic v(x1.xarr.xr3_xc10_q)=0 v(x1.xarr.xr3_xc10_qb)={vdd}
.ic v(x1.xarr.xr3_xc11_q)=0 v(x1.xarr.xr3_xc11_qb)={vdd}
.ic v(x1.xarr.xr3_xc12_q)={vdd} v(x1.xarr.xr3_xc12_qb)=0
.ic v(x1.xarr.xr3_xc13_q)=0 v(x1.xarr.xr3_xc13_qb)={vdd}
.ic v(x1.xarr.xr3_xc14_q)=0 v(x1.xarr.xr3_xc14_qb)={vdd}
.ic v(x1.xarr.xr3_xc15_q)={vdd} v(x1.xarr.xr3_xc15_qb)=0
.csparam vhalf={vdd/2}
.control
set num_threads=1
save v(x1.xarr.xr3_xc0_q) v(x1.xarr.xr3_xc1_q) v(x1.vdda) i(vdd) v(rd) v(x1.xcore.xcio.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(x1.bl0) v(x1.blb0) v(x1.bl1) v(x1.blb1) v(x1.bl3) v(x1.blb3) v(x1.bl4) v(x1.blb4) v(x1.bl5) v(x1.blb5) v(x1.bl7) v(x1.blb7) v(x1.bl8) v(x1.blb8) v(x1.bl9) v(x1.blb9) v(x1.bl11) v(x1.blb11) v(x1.bl12) v(x1.blb12) v(x1.bl13) v(x1.blb13) v(x1.bl15) v(x1.blb15)
tran 200p 38n
let half = vhalf
* the starting state took, so the writes that follow are seen to flip cells
meas tran q0 find v(x1.xarr.xr3_xc0_q) at=0.1n
meas tran q1 find v(x1.xarr.xr3_xc1_q) at=0.1n
let start_ok = (q0 lt half) * (q1 gt half)
let errs = 0
let acc = 0
let saen = 0
let diff = 10
let edges = 0
* a sense enable that never fires within RD is sampled at RD + 4 ns, and its stale DOUT counts as wrong
let sae_missing = 0
* read 1: row 3, column 0 of each group, expect DOUT3..0 = 0101
meas tran trd when v(rd)=$&half rise=1
let tsae = trd + 4n
meas tran sae_top max v(x1.xcore.xcio.sae) from=$&trd to=$&tsae
if sae_top > half
  meas tran tsae when v(x1.xcore.xcio.sae)=$&half rise=1
else
  let sae_missing = sae_missing + 1
end
let saen = max(saen, tsae - trd)
meas tran dv find v(x1.bl0) at=$&tsae
meas tran dvb find v(x1.blb0) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout0) at=$&trd
meas tran post find v(dout0) at=23.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout0)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl4) at=$&tsae
meas tran dvb find v(x1.blb4) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout1) at=$&trd
meas tran post find v(dout1) at=23.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout1)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl8) at=$&tsae
meas tran dvb find v(x1.blb8) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout2) at=$&trd
meas tran post find v(dout2) at=23.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout2)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl12) at=$&tsae
meas tran dvb find v(x1.blb12) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout3) at=$&trd
meas tran post find v(dout3) at=23.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout3)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
* read 2: row 3, column 1 of each group, expect DOUT3..0 = 1010
meas tran trd when v(rd)=$&half rise=2
let tsae = trd + 4n
meas tran sae_top max v(x1.xcore.xcio.sae) from=$&trd to=$&tsae
if sae_top > half
  meas tran tsae when v(x1.xcore.xcio.sae)=$&half rise=2
else
  let sae_missing = sae_missing + 1
end
let saen = max(saen, tsae - trd)
meas tran dv find v(x1.bl1) at=$&tsae
meas tran dvb find v(x1.blb1) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout0) at=$&trd
meas tran post find v(dout0) at=30.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout0)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl5) at=$&tsae
meas tran dvb find v(x1.blb5) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout1) at=$&trd
meas tran post find v(dout1) at=30.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout1)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl9) at=$&tsae
meas tran dvb find v(x1.blb9) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout2) at=$&trd
meas tran post find v(dout2) at=30.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout2)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl13) at=$&tsae
meas tran dvb find v(x1.blb13) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout3) at=$&trd
meas tran post find v(dout3) at=30.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout3)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
* read 3: row 3, column 3 of each group, expect DOUT3..0 = 0101
meas tran trd when v(rd)=$&half rise=3
let tsae = trd + 4n
meas tran sae_top max v(x1.xcore.xcio.sae) from=$&trd to=$&tsae
if sae_top > half
  meas tran tsae when v(x1.xcore.xcio.sae)=$&half rise=3
else
  let sae_missing = sae_missing + 1
end
let saen = max(saen, tsae - trd)
meas tran dv find v(x1.bl3) at=$&tsae
meas tran dvb find v(x1.blb3) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout0) at=$&trd
meas tran post find v(dout0) at=37.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout0)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl7) at=$&tsae
meas tran dvb find v(x1.blb7) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout1) at=$&trd
meas tran post find v(dout1) at=37.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout1)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl11) at=$&tsae
meas tran dvb find v(x1.blb11) at=$&tsae
let diff = min(diff, 1 * (dv - dvb))
meas tran pre find v(dout2) at=$&trd
meas tran post find v(dout2) at=37.7n
let ok = post gt half
let tog = pre lt half
if ok
  if tog
    meas tran tq when v(dout2)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran dv find v(x1.bl15) at=$&tsae
meas tran dvb find v(x1.blb15) at=$&tsae
let diff = min(diff, -1 * (dv - dvb))
meas tran pre find v(dout3) at=$&trd
meas tran post find v(dout3) at=37.7n
let ok = post lt half
let tog = pre gt half
if ok
  if tog
    meas tran tq when v(dout3)=$&half cross=1 td=$&trd
    let acc = max(acc, tq - trd)
    let edges = edges + 1
  end
else
  let errs = errs + 1
end
meas tran vdda_v find v(x1.vdda) at=17n
let pvdd = -i(vdd)*2*half
meas tran ered integ pvdd from=24n to=31n
let read_pj = ered*1e12
* a wrong or missing DOUT costs the whole 7 ns slot
if errs > 0
  let acc = max(acc, 7n)
end
let access_ns = acc * 1e9
let sae_ns = saen * 1e9
let sae_diff_mv = diff * 1e3
let read_errors = errs
echo "netlist: spice/whisp_macro.spice whisp_macro, the array as its extraction where whisp_array has a layout, else its schematic"
print read_errors access_ns sae_diff_mv sae_ns sae_missing edges vdda_v read_pj start_ok
.endc
.end

WHISP function: the whole macro and its sequencer, two rows enrolled and evaluated and a row test (schematic)
* each cell's node pair sampled at its wordline fall in every ramp, against what the host reads at the port
.include spice/whisp_macro.spice
.include benches/whisp_seq.inc
.include benches/timing.inc
.include benches/drive.inc
* solver settings of the macro deck (design notes, 22, 31 and 33)
.option chgtol=1e-16 method=trap

* supplies: macro, sequencer buffers, reference
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref

* host: enrol rows 0 and 1 at the enrolment tap, read the port, evaluate them, read again, then test row 1
.param enrol_tap=3 last_row=1 t_enrol=115n t_end=14.6u
.csparam cs_tck={tck} cs_t_end={t_end} cs_enrol_tap={enrol_tap} cs_last_row={last_row}
VRST RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
VSTART0 START0 0 pwl(0 0 {t_enrol} 0 {t_enrol+0.1n} {vdd} {t_enrol+40n} {vdd} {t_enrol+40.1n} 0)
VTC0 TC0 0 {vdd*(enrol_tap%2)}
VTC1 TC1 0 {vdd*(floor(enrol_tap/2)%2)}
VTC2 TC2 0 {vdd*(floor(enrol_tap/4)%2)}
VLR0 LR0 0 {vdd*(last_row%2)}
VLR1 LR1 0 {vdd*(floor(last_row/2)%2)}
VLR2 LR2 0 {vdd*(floor(last_row/4)%2)}
VLR3 LR3 0 {vdd*(floor(last_row/8)%2)}
VRR1 RR1 0 0
VRR2 RR2 0 0
VRR3 RR3 0 0

* The host starts the evaluation and the test seven cycles after the last operation's DONE rose, so no run waits
* through a margin sized for the slowest corner. Slots 1 to 6 after the enrolment read selects 1, 1, 2, 2, 0, 0 of
* rows 0, 1, 0, 1, 0, 1, and slots 1 and 2 after the evaluation read select 0 of rows 0 and 1. Row 1 is addressed at
* the test's start, which latches it.
vhostc hostc 0 0.5
ahclk hostc hclk host_clk
.model host_clk d_osc(cntl_array=[0 1] freq_array=[{1/tck} {1/tck}] duty_cycle=0.5 init_phase=0 rise_delay=1p
+ fall_delay=1p)
ahin [DONE START0] [hdone hstart0] host_adc
.model host_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* operations ended, counted on DONE
an0 hn0n hdone null null hn0 hn0n host_dff
axn [hn1 hn0] hn1d host_xor
an1 hn1d hdone null null hn1 hn1n host_dff

* cycles since DONE rose, held at 7, cleared while DONE is low
aa01 [hs0 hs1] hs01 host_and
aall [hs01 hs2] hall host_and
axs1 [hs1 hs0] hi1 host_xor
axs2 [hs2 hs01] hi2 host_xor
aos0 [hs0n hall] hm0 host_or
aos1 [hi1 hall] hm1 host_or
aos2 [hi2 hall] hm2 host_or
ads0 [hm0 hdone] hd0 host_and
ads1 [hm1 hdone] hd1 host_and
ads2 [hm2 hdone] hd2 host_and
as0 hd0 hclk null null hs0 hs0n host_dff
as1 hd1 hclk null null hs1 hs1n host_dff
as2 hd2 hclk null null hs2 hs2n host_dff

* start, op and port address
axmid [hn0 hn1] hmid host_xor
asnext [hall hmid] hnext host_and
astart [hstart0 hnext] hstart host_or
aop0 [hn0n hn1n] hop0 host_and
aop1 [hn1 hn0n] hop1 host_and
arr0 [hs0n hall] hrr0 host_or
afirst [hn0 hn1n] hfirst host_and
ax01 [hs0 hs1] hx01 host_xor
ar12 [hx01 hs2n] hr12 host_and
ars0 [hr12 hfirst] hrs0 host_and
ar3 [hs01 hs2n] hr3 host_and
ar4 [hs2 hs1n hs0n] hr4 host_and
ar34 [hr3 hr4] hr34 host_or
ars1 [hr34 hfirst] hrs1 host_and
ahout [hstart hop0 hop1 hrr0 hrs0 hrs1] [START OP0 OP1 RR0 RS0 RS1] host_dac
.model host_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p input_load=1f
.model host_and d_and rise_delay=20p fall_delay=20p input_load=0
.model host_or d_or rise_delay=20p fall_delay=20p input_load=0
.model host_xor d_xor rise_delay=20p fall_delay=20p input_load=0
.model host_dff d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 data_load=0 clk_load=0 set_load=0
+ reset_load=0

XS VDDL 0 RST_N START OP0 OP1 TC0 TC1 TC2 LR0 LR1 LR2 LR3 RR0 RR1 RR2 RR3 RS0 RS1 RDY DOUT0 DOUT1 DOUT2 DOUT3
+ RAMP ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3
+ BUSY DONE ERROR EC0 EC1 EC2 TEST_FAIL FB0 FB1 FB2 FB3 FB4 FB5
+ RDAT0 RDAT1 RDAT2 RDAT3 RDAT4 RDAT5 RDAT6 RDAT7 RDAT8 RDAT9 RDAT10 RDAT11 RDAT12 RDAT13 RDAT14 RDAT15 RVALID
+ whisp_seq_io
XM VDDM 0 IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 whisp_macro
.include benches/arraywire.inc

.control
set num_threads=1
option noinit
option klu reltol=1e-3 vntol=1e-4
save v(vddm) v(wlen) v(done) v(error) v(rvalid) v(test_fail) v(xm.vdda)
save v(row0) v(row1) v(row2) v(row3) v(tap0) v(tap1) v(tap2) v(pol)
save v(ec0) v(ec1) v(ec2) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(rdat{$b})
end
foreach r 0 1
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}_xc{$c}"
    save v({$nd}_q) v({$nd}_qb)
  end
end
* xtrtol: XSPICE lowers trtol to 1; 7 is ngspice's default
set xtrtol=7
* 1 ns cap: at 2 ns the macro's row 1 ramp stopped in a late cell's regeneration (design notes, 31 and 33)
tran 1n $&cs_t_end 0 1n
let vsup = v(vddm)[0]
let vhalf = vsup/2

* every wordline fall of a ramp: its row, tap and polarity, and the node pairs of the row
* falls 1 to 6 are the passes toward 1 and toward 0 and the evaluation, rows 0 and 1 each
let n = 1
foreach pass 0 1 2
  foreach r 0 1
    meas tran twl when v(wlen)=$&vhalf fall=$&n
    let code = 0
    let w = 1
    foreach b 0 1 2 3
      meas tran av find v(row{$b}) at=$&twl
      let code = code + w*(av gt vhalf)
      let w = 2*w
    end
    let tapv = 0
    let w = 1
    foreach b 0 1 2
      meas tran tv find v(tap{$b}) at=$&twl
      let tapv = tapv + w*(tv gt vhalf)
      let w = 2*w
    end
    meas tran pv find v(pol) at=$&twl
    let polv = pv gt vhalf
    echo "whisp_fall $pass $r $&code $&tapv $&polv"
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set nd = "xm.xarr.xr{$r}_xc{$c}"
      meas tran qv find v({$nd}_q) at=$&twl
      meas tran qbv find v({$nd}_qb) at=$&twl
      let bit = qv gt qbv
      let spread = abs(qv - qbv)
      echo "whisp_node $pass $r $c $&bit $&spread"
    end
    let n = n + 1
  end
end

* the port in the middle of each host slot, from DONE's rise: read 1 after the enrolment, read 2 after the evaluation
meas tran t_done1 when v(done)=$&vhalf rise=1
meas tran t_done2 when v(done)=$&vhalf rise=2
let k = 1
foreach sel 1 2 0
  foreach r 0 1
    let tr = t_done1 + (k + 0.5)*cs_tck
    meas tran vv find v(rvalid) at=$&tr
    let valid = vv gt vhalf
    echo "whisp_valid 1 $sel $r $&valid"
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran dv find v(rdat{$c}) at=$&tr
      let bit = dv gt vhalf
      echo "whisp_port 1 $sel $r $c $&bit"
    end
    let k = k + 1
  end
end
let k = 1
foreach r 0 1
  let tr = t_done2 + (k + 0.5)*cs_tck
  meas tran vv find v(rvalid) at=$&tr
  let valid = vv gt vhalf
  echo "whisp_valid 2 0 $r $&valid"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran dv find v(rdat{$c}) at=$&tr
    let bit = dv gt vhalf
    echo "whisp_port 2 0 $r $c $&bit"
  end
  let k = k + 1
end

* status as each operation ended, the test's at the end
let t_check1 = t_done1 + cs_tck/2
let t_check2 = t_done2 + cs_tck/2
let t_check3 = cs_t_end - 10n
meas tran d1 find v(done) at=$&t_check1
meas tran e1 find v(error) at=$&t_check1
meas tran d2 find v(done) at=$&t_check2
meas tran e2 find v(error) at=$&t_check2
meas tran d3 find v(done) at=$&t_check3
meas tran e3 find v(error) at=$&t_check3
meas tran tf find v(test_fail) at=$&t_check3
let enrol_done = d1 gt vhalf
let enrol_error = e1 gt vhalf
let eval_done = d2 gt vhalf
let eval_error = e2 gt vhalf
let test_done = d3 gt vhalf
let test_error = e3 gt vhalf
let test_fail = tf gt vhalf
let error_code = 0
let w = 1
foreach b 0 1 2
  meas tran cv find v(ec{$b}) at=$&t_check3
  let error_code = error_code + w*(cv gt vhalf)
  let w = 2*w
end
let fail_bits = 0
let w = 1
foreach b 0 1 2 3 4 5
  meas tran fv find v(fb{$b}) at=$&t_check3
  let fail_bits = fail_bits + w*(fv gt vhalf)
  let w = 2*w
end
print enrol_done enrol_error eval_done eval_error test_done test_error test_fail fail_bits error_code

* when each operation ended, for the end time's margin
meas tran t_done3 when v(done)=$&vhalf rise=3
let enrol_done_us = t_done1*1e6
let eval_done_us = t_done2*1e6
let test_done_us = t_done3*1e6
let enrol_tap = cs_enrol_tap
let last_row = cs_last_row
let test_row = 1
print enrol_done_us eval_done_us test_done_us enrol_tap last_row test_row vsup
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro with rtl/whisp_seq.sv as XSPICE gates (build/whisp_seq_gates.spice)"
.endc
.end

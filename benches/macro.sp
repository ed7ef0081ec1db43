WHISP macro: the whole macro and its sequencer at typical (schematic)
* cells sampled at each row's wordline fall; the response read back through the sequencer's host port
.include spice/whisp_macro.spice
.include benches/whisp_seq.inc
.include benches/timing.inc
.include benches/drive.inc
* stalls at RAMP's fall at the default charge floor, and in the pattern test at 1e-15 (design notes, 22)
* trapezoidal: a third fewer points than gear at the edges, and both whole runs ended (design notes, 33)
.option chgtol=1e-16 method=trap

* supplies: macro, sequencer buffers, reference
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref

* host: evaluate at 115 ns, read the response row by row from t_read, then test row 0 at t_test
* the evaluation ended at 28.1 us in scratch runs at typical (design notes, 22); a read slot is two cycles
.param t_read=28.6u t_slot=40n t_test=29.4u t_end=32.9u
.csparam cs_t_read={t_read} cs_t_slot={t_slot} cs_t_test={t_test} cs_t_end={t_end}
VRST RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
VSTART START 0 pwl(0 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0 {t_test} 0 {t_test+0.1n} {vdd} {t_test+40n} {vdd} {t_test+40.1n} 0)
VOP0 OP0 0 0
VOP1 OP1 0 pwl(0 0 {t_test-100n} 0 {t_test-99.9n} {vdd})
VTC0 TC0 0 0
VTC1 TC1 0 0
VTC2 TC2 0 {vdd}
* read address: row k from t_read + k slots, row 0 again after the last
VRR0 RR0 0 pulse(0 {vdd} {t_read+t_slot} 0.1n 0.1n {t_slot-0.1n} {2*t_slot} 8)
VRR1 RR1 0 pulse(0 {vdd} {t_read+2*t_slot} 0.1n 0.1n {2*t_slot-0.1n} {4*t_slot} 4)
VRR2 RR2 0 pulse(0 {vdd} {t_read+4*t_slot} 0.1n 0.1n {4*t_slot-0.1n} {8*t_slot} 2)
VRR3 RR3 0 pulse(0 {vdd} {t_read+8*t_slot} 0.1n 0.1n {8*t_slot-0.1n} {16*t_slot} 1)
VRS0 RS0 0 0
VRS1 RS1 0 0
XS VDDL 0 RST_N START OP0 OP1 TC0 TC1 TC2 VDDL VDDL VDDL VDDL RR0 RR1 RR2 RR3 RS0 RS1 RDY DOUT0 DOUT1 DOUT2 DOUT3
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
* klu, reltol 1e-3 and vntol 0.1 mV for the whole array
option klu reltol=1e-3 vntol=1e-4
save v(vddm) v(vddi) v(wlen) v(done) v(error) v(start) v(rdy) i(vddm) i(vddi) v(xm.vdda)
save v(test_fail) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(rvalid)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(rdat{$b})
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}_xc{$c}"
    save v({$nd}_q) v({$nd}_qb)
  end
end
* xtrtol: XSPICE lowers trtol to 1; 7 is ngspice's default
set xtrtol=7
* 1 ns cap: at 2 ns row 1's ramp stopped in a late cell's regeneration (design notes, 31 and 33)
tran 1n $&cs_t_end 0 1n
let vsup = v(vddm)[0]
let vhalf = vsup/2

* every cell's node pair at its row's wordline fall (WLEN falls once a row in an evaluation)
let n = 1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran twl when v(wlen)=$&vhalf fall=$&n
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}_xc{$c}"
    meas tran qv find v({$nd}_q) at=$&twl
    meas tran qbv find v({$nd}_qb) at=$&twl
    let bit = qv gt qbv
    let spread = abs(qv - qbv)
    echo "whisp_node $r $c $&bit $&spread"
  end
  let n = n + 1
end

* the response as the host reads it, late in each read slot
let k = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tr = cs_t_read + (k + 0.75)*cs_t_slot
  meas tran vv find v(rvalid) at=$&tr
  let valid = vv gt vhalf
  echo "whisp_valid $r $&valid"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran dv find v(rdat{$c}) at=$&tr
    let bit = dv gt vhalf
    echo "whisp_resp $r $c $&bit"
  end
  let k = k + 1
end

* status before the test, and at the end
let tpre = cs_t_test - 10n
let tlast = cs_t_end - 10n
meas tran d0 find v(done) at=$&tpre
meas tran e0 find v(error) at=$&tpre
meas tran d1 find v(done) at=$&tlast
meas tran e1 find v(error) at=$&tlast
meas tran tf find v(test_fail) at=$&tlast
let eval_done = d0 gt vhalf
let eval_error = e0 gt vhalf
let test_done = d1 gt vhalf
let test_error = e1 gt vhalf
let test_fail = tf gt vhalf
let fail_bits = 0
let w = 1
foreach b 0 1 2 3 4 5
  meas tran fv find v(fb{$b}) at=$&tlast
  let fail_bits = fail_bits + w*(fv gt vhalf)
  let w = 2*w
end
print eval_done eval_error test_done test_error test_fail fail_bits

* energy of the evaluation, from its START to the sequencer's DONE
meas tran t_eval_start when v(start)=$&vhalf rise=1
meas tran t_eval_done when v(done)=$&vhalf rise=1
let pvdd = -i(vddm)*v(vddm)
let pref = -i(vddi)*v(vddi)
meas tran e_vdd integ pvdd from=$&t_eval_start to=$&t_eval_done
meas tran e_ref integ pref from=$&t_eval_start to=$&t_eval_done
let energy_nj = (e_vdd + e_ref)*1e9
let energy_vdd_nj = e_vdd*1e9
let energy_iref_nj = e_ref*1e9
let energy_row_pj = energy_nj*1000/16
let eval_us = (t_eval_done - t_eval_start)*1e6
print energy_nj energy_vdd_nj energy_iref_nj energy_row_pj eval_us vsup
echo "netlist: spice/whisp_macro.spice whisp_macro, the array as its extraction where whisp_array has a layout, with rtl/whisp_seq.sv as XSPICE gates (build/whisp_seq_gates.spice)"
.endc
.end

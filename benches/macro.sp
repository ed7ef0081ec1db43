WHISP macro: the whole macro and its sequencer at typical (schematic)
* cells sampled at each row's wordline fall; the sequencer's reads and its row test are in its own log lines
.include spice/whisp_macro.spice
.include benches/whisp_seq.inc
.include benches/timing.inc
.include benches/drive.inc
* stalls at RAMP's fall at the default charge floor, and in the pattern test at 1e-15 (design notes, 22)
.option chgtol=1e-16
* supplies: macro, sequencer buffers, reference
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref
* host: evaluate at 115 ns, row test of row 0 at t_test
* the evaluation ended at 28.1 us and the test took 2.7 us in scratch runs at typical (design notes, 22)
.param t_test=29u
VRST RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
VSTART START 0 pwl(0 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0 {t_test} 0 {t_test+0.1n} {vdd} {t_test+40n} {vdd} {t_test+40.1n} 0)
VOP0 OP0 0 0
VOP1 OP1 0 pwl(0 0 {t_test-100n} 0 {t_test-99.9n} {vdd})
VEC0 EC0 0 0
VEC1 EC1 0 0
VEC2 EC2 0 {vdd}
XS VDDL 0 RST_N START OP0 OP1 EC0 EC1 EC2 RDY DOUT0 DOUT1 DOUT2 DOUT3
+ RAMP ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3
+ BUSY DONE ERROR TEST_FAIL whisp_seq_io
XM VDDM 0 IREF RAMP RDY ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 whisp_macro
.control
set num_threads=1
option noinit
* klu, reltol 1e-3 and vntol 0.1 mV for the whole array
option klu reltol=1e-3 vntol=1e-4
save v(vddm) v(vddi) v(wlen) v(done) v(start) v(rdy) i(vddm) i(vddi) v(xm.vdda)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}.xc{$c}"
    save v({$nd}.q) v({$nd}.qb)
  end
end
* One analysis only (d_cosim runs Icarus once). xtrtol: XSPICE lowers trtol to 1; 7 is ngspice's default.
set xtrtol=7
tran 1n 32.5u 0 2n
let vsup = v(vddm)[0]
let vhalf = vsup/2
* Every cell's node pair at its row's wordline fall: WLEN's fall in that row's slot (WLEN is high only from bias to
* the end of the hold, once a row in an evaluation).
let n = 1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran twl when v(wlen)=$&vhalf fall=$&n
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xarr.xr{$r}.xc{$c}"
    meas tran qv find v({$nd}.q) at=$&twl
    meas tran qbv find v({$nd}.qb) at=$&twl
    let bit = qv gt qbv
    let spread = abs(qv - qbv)
    echo "whisp_node $r $c $&bit $&spread"
  end
  let n = n + 1
end
* Energy of the evaluation: from its START to the sequencer's DONE.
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
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro with rtl/whisp_seq.sv in d_cosim"
.endc
.end

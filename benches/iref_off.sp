WHISP iref_off: an enrolment with the reference off must end in error (schematic)
.include spice/whisp_macro.spice
.include benches/whisp_seq.inc
.include benches/drive.inc
.include benches/timing.inc
* stopped at 0.67 us at the default charge floor with the sequencer as gates (design notes, 30)
.option chgtol=1e-16
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}
* reference off: the source's output resistance and pin capacitance, no current
* (the bench source with its supply at 0 still pushed 1 uA through its ideal source)
RIREF IREF 0 20meg
XCIREF IREF 0 cparasitic c=101f

* host: enrol at 115 ns with tap code 4, then read the mask (select 1) and the enrolled values (select 2) of every
* row from t_read, one cycle a row
.param t_read=2.65u t_slot=20n t_end=3.35u
.csparam cs_t_read={t_read} cs_t_slot={t_slot} cs_t_end={t_end}
VRST RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
VSTART START 0 pwl(0 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0)
VOP0 OP0 0 {vdd}
VOP1 OP1 0 0
VTC0 TC0 0 0
VTC1 TC1 0 0
VTC2 TC2 0 {vdd}
VRR0 RR0 0 pulse(0 {vdd} {t_read+t_slot} 0.1n 0.1n {t_slot-0.1n} {2*t_slot} 16)
VRR1 RR1 0 pulse(0 {vdd} {t_read+2*t_slot} 0.1n 0.1n {2*t_slot-0.1n} {4*t_slot} 8)
VRR2 RR2 0 pulse(0 {vdd} {t_read+4*t_slot} 0.1n 0.1n {4*t_slot-0.1n} {8*t_slot} 4)
VRR3 RR3 0 pulse(0 {vdd} {t_read+8*t_slot} 0.1n 0.1n {8*t_slot-0.1n} {16*t_slot} 2)
VRS0 RS0 0 pwl(0 0 {t_read} 0 {t_read+0.1n} {vdd} {t_read+16*t_slot} {vdd} {t_read+16*t_slot+0.1n} 0)
VRS1 RS1 0 pwl(0 0 {t_read+16*t_slot} 0 {t_read+16*t_slot+0.1n} {vdd})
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
option klu reltol=1e-3
save v(vddl) v(done) v(error) v(busy) v(rdy) v(xm.vdda) v(ec0) v(ec1) v(ec2) v(rvalid)
* xtrtol: XSPICE lowers trtol to 1; 7 is ngspice's default
set xtrtol=7
tran 1n $&cs_t_end 0 2n
let vhalf = v(vddl)[0]/2

* status before the host reads
let tpre = cs_t_read - 10n
meas tran err_end find v(error) at=$&tpre
meas tran done_end find v(done) at=$&tpre
let error_flag = err_end gt vhalf
let done_flag = done_end gt vhalf
let code = 0
let w = 1
foreach b 0 1 2
  meas tran cv find v(ec{$b}) at=$&tpre
  let code = code + w*(cv gt vhalf)
  let w = 2*w
end
let error_code_read = code

* mask rows, then enrolled rows, at the host port
let k = 0
foreach sel 1 2
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tr = cs_t_read + (k + 0.75)*cs_t_slot
    meas tran vv find v(rvalid) at=$&tr
    let valid = vv gt vhalf
    echo "whisp_hostread $sel $r $&valid"
    let k = k + 1
  end
end
meas tran vdda_max max v(xm.vdda)
let vdda_max_mv = vdda_max*1000
print error_flag done_flag error_code_read vdda_max_mv
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro with rtl/whisp_seq.sv as XSPICE gates, reference off"
.endc
.end

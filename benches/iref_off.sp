WHISP iref_off: an enrolment with the reference off must end in error (schematic)
.include spice/whisp_macro.spice
.include benches/whisp_seq.inc
.include benches/drive.inc
.include benches/timing.inc
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}
* reference off: the source's output resistance and pin capacitance, no current
* (the bench source with its supply at 0 still pushed 1 uA through its ideal source)
RIREF IREF 0 20meg
XCIREF IREF 0 cparasitic c=101f
* host: enrol at 115 ns, tap code 4
VRST RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
VSTART START 0 pwl(0 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0)
VOP0 OP0 0 {vdd}
VOP1 OP1 0 0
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
option klu reltol=1e-3
save v(vddl) v(done) v(error) v(busy) v(rdy) v(xm.vdda)
set xtrtol=7
tran 1n 3.2u 0 2n
let vhalf = v(vddl)[0]/2
meas tran err_end find v(error) at=3.19u
meas tran done_end find v(done) at=3.19u
meas tran vdda_max max v(xm.vdda)
let error_flag = err_end gt vhalf
let done_flag = done_end gt vhalf
let vdda_max_mv = vdda_max*1000
print error_flag done_flag vdda_max_mv
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro with rtl/whisp_seq.sv in d_cosim, reference off"
.endc
.end

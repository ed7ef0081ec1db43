* needs build/whisp_seq_cosim.vvp (make); a deck run by hand includes the kit's sg13g2_stdcell.spice itself
* VDD is the buffers' own supply; the clock period tck comes from benches/timing.inc

.subckt whisp_seq_io VDD VSS RST_N START OP0 OP1 ECODE0 ECODE1 ECODE2 RDY DOUT0 DOUT1 DOUT2 DOUT3
+ RAMP ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3
+ BUSY DONE ERROR TEST_FAIL

* receivers: one buf_1 input each, a flop pin's load; host controls go to the bridge directly
xrrdy  irdy  RDY    VDD VSS sg13g2_buf_1
xrdo0  ido0  DOUT0  VDD VSS sg13g2_buf_1
xrdo1  ido1  DOUT1  VDD VSS sg13g2_buf_1
xrdo2  ido2  DOUT2  VDD VSS sg13g2_buf_1
xrdo3  ido3  DOUT3  VDD VSS sg13g2_buf_1

* bench clock as digital events only: an analog clock edge cost the whole array a dozen time points
vclk ckc VSS 0.5
aclk ckc dclk seq_clk
.model seq_clk d_osc(cntl_array=[0 1] freq_array=[{1/tck} {1/tck}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* to digital at half the supply, no undefined band
aadc [RST_N START OP0 OP1 ECODE0 ECODE1 ECODE2 irdy ido0 ido1 ido2 ido3]
+ [drst dstr dop0 dop1 dec0 dec1 dec2 drdy ddo0 ddo1 ddo2 ddo3] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* one input and one output vector; delay 100 ps, about a sg13g2 flop's clock to output
aseq [dclk drst dstr dop0 dop1 dec0 dec1 dec2 drdy ddo0 ddo1 ddo2 ddo3]
+ [qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3 qbusy qdone qerror qtest_fail] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/whisp_seq_cosim.vvp"] delay=100p

* 200 ps edges: at 80 ps the whole-macro run stopped at the first reads (design notes, 17)
adac [qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3 qbusy qdone qerror qtest_fail]
+ [oramp oerase orow0 orow1 orow2 orow3 owlen opre_n otilt_en otap0 otap1 otap2 opol ocol0 ocol1 ord owe
+ odin0 odin1 odin2 odin3 BUSY DONE ERROR TEST_FAIL] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p input_load=1f

* buf_2 on every macro input; status outputs straight from the bridge
xdramp  RAMP    oramp    VDD VSS sg13g2_buf_2
xderase ERASE   oerase   VDD VSS sg13g2_buf_2
xdrow0  ROW0    orow0    VDD VSS sg13g2_buf_2
xdrow1  ROW1    orow1    VDD VSS sg13g2_buf_2
xdrow2  ROW2    orow2    VDD VSS sg13g2_buf_2
xdrow3  ROW3    orow3    VDD VSS sg13g2_buf_2
xdwlen  WLEN    owlen    VDD VSS sg13g2_buf_2
xdpre   PRE_N   opre_n   VDD VSS sg13g2_buf_2
xdtilt  TILT_EN otilt_en VDD VSS sg13g2_buf_2
xdtap0  TAP0    otap0    VDD VSS sg13g2_buf_2
xdtap1  TAP1    otap1    VDD VSS sg13g2_buf_2
xdtap2  TAP2    otap2    VDD VSS sg13g2_buf_2
xdpol   POL     opol     VDD VSS sg13g2_buf_2
xdcol0  COL0    ocol0    VDD VSS sg13g2_buf_2
xdcol1  COL1    ocol1    VDD VSS sg13g2_buf_2
xdrd    RD      ord      VDD VSS sg13g2_buf_2
xdwe    WE      owe      VDD VSS sg13g2_buf_2
xddin0  DIN0    odin0    VDD VSS sg13g2_buf_2
xddin1  DIN1    odin1    VDD VSS sg13g2_buf_2
xddin2  DIN2    odin2    VDD VSS sg13g2_buf_2
xddin3  DIN3    odin3    VDD VSS sg13g2_buf_2
.ends whisp_seq_io

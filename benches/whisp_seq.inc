* needs build/whisp_seq_gates.spice (make); a deck run by hand includes the kit's sg13g2_stdcell.spice itself
* VDD is the buffers' own supply; the clock period tck comes from benches/timing.inc
.include ../build/whisp_seq_gates.spice

.subckt whisp_seq_io VDD VSS RST_N START OP0 OP1 TC0 TC1 TC2 LR0 LR1 LR2 LR3 RR0 RR1 RR2 RR3 RS0 RS1
+ RDY DOUT0 DOUT1 DOUT2 DOUT3
+ RAMP ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3
+ BUSY DONE ERROR EC0 EC1 EC2 TEST_FAIL FB0 FB1 FB2 FB3 FB4 FB5
+ RDAT0 RDAT1 RDAT2 RDAT3 RDAT4 RDAT5 RDAT6 RDAT7 RDAT8 RDAT9 RDAT10 RDAT11 RDAT12 RDAT13 RDAT14 RDAT15 RVALID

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
aadc [RST_N START OP0 OP1 TC0 TC1 TC2 LR0 LR1 LR2 LR3 RR0 RR1 RR2 RR3 RS0 RS1 irdy ido0 ido1 ido2 ido3]
+ [drst dstr dop0 dop1 dtc0 dtc1 dtc2 dlr0 dlr1 dlr2 dlr3 drr0 drr1 drr2 drr3 drs0 drs1 drdy ddo0 ddo1 ddo2 ddo3] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* the sequencer as XSPICE gates, which ngspice backs up with a rejected step (d_cosim cannot)
xseq dclk drst dstr dop0 dop1 dtc0 dtc1 dtc2 dlr0 dlr1 dlr2 dlr3 drr0 drr1 drr2 drr3 drs0 drs1 drdy ddo0 ddo1 ddo2 ddo3
+ qbusy qdone qerror qec0 qec1 qec2 qtest_fail qfb0 qfb1 qfb2 qfb3 qfb4 qfb5
+ qrd0 qrd1 qrd2 qrd3 qrd4 qrd5 qrd6 qrd7 qrd8 qrd9 qrd10 qrd11 qrd12 qrd13 qrd14 qrd15 qrvalid
+ qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3 whisp_seq_gates

* 500 ps edges: at 200 ps three of three row-0 runs stopped at an edge, at 500 ps and 1 ns none of six (design notes, 30)
adac [qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3]
+ [oramp oerase orow0 orow1 orow2 orow3 owlen opre_n otilt_en otap0 otap1 otap2 opol ocol0 ocol1 ord owe
+ odin0 odin1 odin2 odin3] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p input_load=1f

* host status and read port, observed only
ahost [qbusy qdone qerror qec0 qec1 qec2 qtest_fail qfb0 qfb1 qfb2 qfb3 qfb4 qfb5
+ qrd0 qrd1 qrd2 qrd3 qrd4 qrd5 qrd6 qrd7 qrd8 qrd9 qrd10 qrd11 qrd12 qrd13 qrd14 qrd15 qrvalid]
+ [BUSY DONE ERROR EC0 EC1 EC2 TEST_FAIL FB0 FB1 FB2 FB3 FB4 FB5
+ RDAT0 RDAT1 RDAT2 RDAT3 RDAT4 RDAT5 RDAT6 RDAT7 RDAT8 RDAT9 RDAT10 RDAT11 RDAT12 RDAT13 RDAT14 RDAT15 RVALID] seq_dac

* source resistance of a flop's output: a bridge straight into a gate stopped the whole macro at its edges
* (design notes, 27)
rsramp  oramp    sramp    1k
rserase oerase   serase   1k
rsrow0  orow0    srow0    1k
rsrow1  orow1    srow1    1k
rsrow2  orow2    srow2    1k
rsrow3  orow3    srow3    1k
rswlen  owlen    swlen    1k
rspre   opre_n   spre_n   1k
rstilt  otilt_en stilt_en 1k
rstap0  otap0    stap0    1k
rstap1  otap1    stap1    1k
rstap2  otap2    stap2    1k
rspol   opol     spol     1k
rscol0  ocol0    scol0    1k
rscol1  ocol1    scol1    1k
rsrd    ord      srd      1k
rswe    owe      swe      1k
rsdin0  odin0    sdin0    1k
rsdin1  odin1    sdin1    1k
rsdin2  odin2    sdin2    1k
rsdin3  odin3    sdin3    1k

* buf_2 on every macro input
xdramp  RAMP    sramp    VDD VSS sg13g2_buf_2
xderase ERASE   serase   VDD VSS sg13g2_buf_2
xdrow0  ROW0    srow0    VDD VSS sg13g2_buf_2
xdrow1  ROW1    srow1    VDD VSS sg13g2_buf_2
xdrow2  ROW2    srow2    VDD VSS sg13g2_buf_2
xdrow3  ROW3    srow3    VDD VSS sg13g2_buf_2
xdwlen  WLEN    swlen    VDD VSS sg13g2_buf_2
xdpre   PRE_N   spre_n   VDD VSS sg13g2_buf_2
xdtilt  TILT_EN stilt_en VDD VSS sg13g2_buf_2
xdtap0  TAP0    stap0    VDD VSS sg13g2_buf_2
xdtap1  TAP1    stap1    VDD VSS sg13g2_buf_2
xdtap2  TAP2    stap2    VDD VSS sg13g2_buf_2
xdpol   POL     spol     VDD VSS sg13g2_buf_2
xdcol0  COL0    scol0    VDD VSS sg13g2_buf_2
xdcol1  COL1    scol1    VDD VSS sg13g2_buf_2
xdrd    RD      srd      VDD VSS sg13g2_buf_2
xdwe    WE      swe      VDD VSS sg13g2_buf_2
xddin0  DIN0    sdin0    VDD VSS sg13g2_buf_2
xddin1  DIN1    sdin1    VDD VSS sg13g2_buf_2
xddin2  DIN2    sdin2    VDD VSS sg13g2_buf_2
xddin3  DIN3    sdin3    VDD VSS sg13g2_buf_2
.ends whisp_seq_io

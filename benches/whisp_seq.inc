* WHISP sequencer I/O for the transistor benches: the sequencer's RTL in ngspice's d_cosim (Icarus), its bridges, and
* the kit's stdcell buffers as transistors on every pin, so each macro input is driven, and each macro output loaded,
* by real sg13g2 cells with real edges.
*
* Build first, from the project root: make -f mk/rtl.mk seq-cosim   (build/whisp_seq_cosim.vvp from rtl/)
* signoff links the sim_args path below into each run folder ($ROOT is the project root).
* The deck supplies the stdcell netlist: signoff puts the kit's cells it finds (sg13g2_*) into cells.spice; a deck run
* by hand .includes $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice itself.
*
* Ports
*   VDD VSS                    supply of the buffers (the sequencer's logic supply; a bench that measures the macro's
*                              energy gives it its own source, so the logic is not counted with the macro)
*   CLK                        bench clock, an analog pulse with real edges through a source impedance (20 ns)
*   RST_N START OP0 OP1        host controls: reset (low at time 0), start (rising edge), op (0 evaluate, 1 enrol,
*   ECODE0-2                   2 test), enrolment tap code (nonzero)
*   RDY DOUT0-3                from the macro
*   RAMP ... DIN3              to the macro, in the order of whisp_macro's ports
*   BUSY DONE ERROR TEST_FAIL  status to the bench
*
* The RTL prints WHISP_* lines in the ngspice log (rtl/whisp_seq_cosim.sv lists them): WHISP_PASS for each raw row
* read, WHISP_RESPONSE / WHISP_MASK / WHISP_ENROLLED when an operation ends valid, WHISP_ERROR, WHISP_TEST_PASS or
* WHISP_TEST_FAIL n=..., WHISP_DONE.

.subckt whisp_seq_io VDD VSS CLK RST_N START OP0 OP1 ECODE0 ECODE1 ECODE2 RDY DOUT0 DOUT1 DOUT2 DOUT3
+ RAMP ERASE ROW0 ROW1 ROW2 ROW3 WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL COL0 COL1 RD WE DIN0 DIN1 DIN2 DIN3
+ BUSY DONE ERROR TEST_FAIL

* Receivers: the clock and the macro's outputs each see one stdcell input (buf_1: the input load of a flop's D or
* clock pin is about one minimum gate), so the macro's RDY and DOUT drivers carry their real next stage and the
* clock edge that the logic sees is a gate's; the bridges read the buffers' restored outputs. The host controls are
* static bench levels and go to the bridge directly (a buffer on each would cost device evaluations at every time
* point and show nothing).
xrclk  iclk  CLK    VDD VSS sg13g2_buf_1
xrrdy  irdy  RDY    VDD VSS sg13g2_buf_1
xrdo0  ido0  DOUT0  VDD VSS sg13g2_buf_1
xrdo1  ido1  DOUT1  VDD VSS sg13g2_buf_1
xrdo2  ido2  DOUT2  VDD VSS sg13g2_buf_1
xrdo3  ido3  DOUT3  VDD VSS sg13g2_buf_1

* Analog to digital at half the supply, no undefined band (in_low = in_high), 50 ps: a buffer output is a full-swing
* edge of a few tens of ps, so the threshold only sets the instant, and no X reaches the RTL.
aadc [iclk RST_N START OP0 OP1 ECODE0 ECODE1 ECODE2 irdy ido0 ido1 ido2 ido3]
+ [dclk drst dstr dop0 dop1 dec0 dec1 dec2 drdy ddo0 ddo1 ddo2 ddo3] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* The sequencer: one input vector and one output vector (rtl/whisp_seq_cosim.sv gives the bit order). delay is the
* clock-to-output time of the RTL's flops as seen here: 100 ps, about a sg13g2 flop's at typical.
aseq [dclk drst dstr dop0 dop1 dec0 dec1 dec2 drdy ddo0 ddo1 ddo2 ddo3]
+ [qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3 qbusy qdone qerror qtest_fail] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/whisp_seq_cosim.vvp"] delay=100p

* Digital to analog: 80 ps edges into the drivers' inputs (about a flop output's slew into a buffer).
adac [qramp qerase qrow0 qrow1 qrow2 qrow3 qwlen qpre_n qtilt_en qtap0 qtap1 qtap2 qpol qcol0 qcol1 qrd qwe
+ qdin0 qdin1 qdin2 qdin3 qbusy qdone qerror qtest_fail]
+ [oramp oerase orow0 orow1 orow2 orow3 owlen opre_n otilt_en otap0 otap1 otap2 opol ocol0 ocol1 ord owe
+ odin0 odin1 odin2 odin3 BUSY DONE ERROR TEST_FAIL] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p input_load=1f

* Drivers: buf_2 on every macro input (each pin's load is a few gates and a short wire inside the macro; buf_2 drives
* 20 fF in well under 100 ps). The status outputs go to the bench from the bridge.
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

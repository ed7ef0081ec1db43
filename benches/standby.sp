WHISP standby: gated standby current of the whole macro (schematic)
* The whole macro (whisp_macro) held in the sequencer's idle state: RAMP low (header off, VDDA clamped), ERASE,
* TILT_EN, WLEN, RD and WE low, PRE_N high (bitlines not precharged), the ladder and the SAE chain off. The current is
* read from a settled transient, not from an operating point (a failed .op falls back to a transient one and can
* leave latches unsettled): the macro first runs an erase (ERASE high for 8 cycles, as after every pass), then idles
* for 2 us, and the current is averaged over the last 500 ns.
*   current_na     the macro's supply current, from VDD (the reference gated by the host, see below)
*   vdda_mv        VDDA at the end (the clamp's hold)
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* Gated standby: the host gates its reference in idle (the supply's reference diode sits on the pin at all times,
* so an ungated 1 uA would flow through it); the pin is left on the source's 20 Mohm output resistance.
RIREF IREF 0 20meg
VERA ERAL 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+100p} 0)
VLO LO 0 0
VHI HI 0 {vdd}
XD1 ERAL ERASE VDDB 0 whisp_bench_drv
XD2 HI PRE_N VDDB 0 whisp_bench_drv
XD3 LO LOW VDDB 0 whisp_bench_drv
XM VDD 0 IREF LOW RDY ERASE LOW LOW LOW LOW LOW PRE_N LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW DOUT0 DOUT1 DOUT2 DOUT3 whisp_macro
* Next stage on the outputs: about 10 fF of wire each (kit MIM).
XCRDY RDY 0 cparasitic c=10.6f
XCD0 DOUT0 0 cparasitic c=10.6f
XCD1 DOUT1 0 cparasitic c=10.6f
XCD2 DOUT2 0 cparasitic c=10.6f
XCD3 DOUT3 0 cparasitic c=10.6f
.control
set num_threads=1
option noinit
save i(vdd) v(xm.vdda)
tran 10n 2.2u 0 20n
meas tran imacro avg i(vdd) from=1.7u to=2.2u
meas tran vdda_end find v(xm.vdda) at=2.2u
let current_na = -imacro*1e9
let vdda_mv = vdda_end*1000
print current_na vdda_mv
echo "netlist: schematic, spice/whisp_macro.spice whisp_macro, idle after an erase"
.endc
.end

* WHISP bench drivers: the bench's own pin drivers for the decks that do not run the sequencer.
* Each macro input is fed from a bench logic waveform (0 or 1, PWL with 100 ps edges) through two inverters of kit
* devices on the bench's VDD, sized like a kit x2 buffer (N 0.74 um, P 1.12 um), so the pin sees a real source
* impedance, real edges and levels that follow the corner's supply. These are the bench's, not the IP's.
.subckt whisp_bench_drv IN OUT VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 OUT MID VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 OUT MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends whisp_bench_drv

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

* The reference current IREF (1 uA, the supply's nominal) as the bench's Norton source: 1 uA drawn from its own
* supply VDDI (the reference's energy is VDDI's current times its voltage), a 20 Mohm output resistance (a bench
* element standing for the source's finite output impedance: 25 nA less at the pin's 0.5 V), 100 fF of kit MIM as
* the pin's capacitance, and a kit NMOS diode (gate and drain on the pin, source on VDDI) that holds the pin near
* VDDI + Vtn while the supply's input is switched off (RAMP low), as a real source's compliance would; below VDDI it
* is off. The mid-ramp stall of design note 6 remains with this source (docs/design-notes.md, notes 2 and 6).
.subckt whisp_bench_iref IREF VDDI
IREF VDDI IREF 1u
RSH IREF 0 20meg
XCIREF IREF 0 cap_cmim w=8.16u l=8.16u
XCLAMP IREF IREF VDDI 0 sg13_lv_nmos w=0.5u l=0.5u
.ends whisp_bench_iref

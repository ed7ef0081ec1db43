* pin driver, sized like a kit x2 buffer
.subckt whisp_bench_drv IN OUT VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 MID IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 OUT MID VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 OUT MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends whisp_bench_drv

* host reference, 1 uA from its own supply VDDI
* 20 Mohm stands for the source's output impedance and 100 fF for the pin; the diode holds the pin near
* VDDI + Vtn, as a real source's compliance would, if nothing sinks the current.
.subckt whisp_bench_iref IREF VDDI
IREF VDDI IREF 1u
RSH IREF 0 20meg
XCIREF IREF 0 cparasitic c=101f
XCLAMP IREF IREF VDDI 0 sg13_lv_nmos w=0.5u l=0.5u
.ends whisp_bench_iref

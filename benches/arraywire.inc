* the schematic array's wire estimates on the nets of macro instance xm; an extracted array brings its own wiring
XARRW xm.bl0 xm.bl1 xm.bl2 xm.bl3 xm.bl4 xm.bl5 xm.bl6 xm.bl7 xm.bl8 xm.bl9 xm.bl10 xm.bl11 xm.bl12 xm.bl13 xm.bl14
+ xm.bl15 xm.blb0 xm.blb1 xm.blb2 xm.blb3 xm.blb4 xm.blb5 xm.blb6 xm.blb7 xm.blb8 xm.blb9 xm.blb10 xm.blb11
+ xm.blb12 xm.blb13 xm.blb14 xm.blb15 xm.wl0 xm.wl1 xm.wl2 xm.wl3 xm.wl4 xm.wl5 xm.wl6 xm.wl7 xm.wl8 xm.wl9 xm.wl10
+ xm.wl11 xm.wl12 xm.wl13 xm.wl14 xm.wl15 xm.vddr0 xm.vddr1 xm.vddr2 xm.vddr3 xm.vddr4 xm.vddr5 xm.vddr6 xm.vddr7
+ xm.vddr8 xm.vddr9 xm.vddr10 xm.vddr11 xm.vddr12 xm.vddr13 xm.vddr14 xm.vddr15 0 whisp_arraywire

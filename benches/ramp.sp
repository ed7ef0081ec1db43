WHISP ramp: the array supply ramping the addressed row, RDY, discharge and the Miller loop's phase margin (schematic)
* the addressed row's rail is VDDA and the others VSS by wire here; the rail switches are measured by the rails bench
.include spice/whisp_supply.spice
.include spice/whisp_array.spice
.include benches/timing.inc
.param tr=200n twlf=1.45u tf=1.6u te=1.62u trl={tr+n_rel*tck}
.csparam cs_trl={trl}
* rshunt: the -40 C operating point fails on nodes that only capacitors and off devices touch
.option rshunt=1e12
* supplies
VDDS vdds 0 {vdd}
VDDI vddi 0 {vdd}
VDDB vddb 0 {vdd}
* ramp pin through 1 kohm
VRMP rampi 0 PWL(0 0 {tr} 0 {tr+100p} {vdd} {tf} {vdd} {tf+100p} 0)
XRRMP rampi ramp 0 rppd w=1u l=3.7u
* reference, 1 uA mirror
IBIAS pbias 0 1u
XPBD pbias pbias vddb vddb sg13_lv_pmos w=2u l=2u
XPBO iref pbias vddi vddi sg13_lv_pmos w=2u l=2u
XCIREF iref 0 cparasitic c=101f
* block under test
XSUP vdds 0 vdda ramp iref rdy whisp_supply
* rdy next stage
XBRDY rdyo rdy vddb 0 sg13g2_buf_1
XCRDY rdyo 0 cparasitic c=6.32f
* erase, then a 10 mV tilt held into the ramp and released n_rel cycles after RAMP
VBLEN blen 0 PWL(0 {vdd} {trl} {vdd} {trl+100p} 0 {te} 0 {te+100p} {vdd})
VTILT vtilt 0 PWL(0 0 160n 0 160.1n 10m {trl} 10m {trl+100p} 0)
VWLA wla 0 PWL(0 {vdd} {twlf} {vdd} {twlf+100p} 0 {te} 0 {te+100p} {vdd})
VWLU wlu 0 PWL(0 {vdd} 160n {vdd} 160.1n 0 {te} 0 {te+100p} {vdd})
* ---- Phase margin of the Miller loop, mid-ramp (schematic, small-signal, Tian's method) ----
* A second copy of the circuit, whisp_supply_core (whisp_supply with the Miller capacitor's gate-side plate GM
* brought out apart from the header gate G; whisp_supply joins them), on a copy of the array load; the loop is
* broken between GM and G by VZ (series voltage injection) and IZ (current injection into G). Return ratio:
* Tv = -v(GM)/v(G) with VZ driven, Ti = i(VZ)/(1 - i(VZ)) with IZ driven, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Operating point, set in .control after the transient: RAMP high, IREF on, VDDA at VDD/2 held by a DC servo on G
* (ESV through LSV, 1 GH at the AC runs: open at the loop's frequencies; gain 0 and 1 uH during the transient, so
* the copy sits still), and the header carrying the current that the transient's header carries when its VDDA
* crosses VDD/2 (IMID, a DC sink on VDDA with no AC admittance, set to that current less the cells' own DC draw);
* the copy's cells hold QB high, as in the ramp (keepers below).
VDDX vddx 0 {vdd}
VRAC rampaci 0 {vdd}
XRRAC rampaci rampac 0 rppd w=1u l=3.7u
IBAC pbac 0 1u
XPBDAC pbac pbac vddb vddb sg13_lv_pmos w=2u l=2u
XPBOAC irefac pbac vddx vddx sg13_lv_pmos w=2u l=2u
XCIAC irefac 0 cparasitic c=101f
XSAC vddx 0 vddac rampac irefac rdyac gac gmac whisp_supply_core
XBRAC rdyoac rdyac vddb 0 sg13g2_buf_1
XCRAC rdyoac 0 cparasitic c=6.32f
VZ gac gmac DC 0 AC 0
IZ 0 gac DC 0 AC 0
LSV gac gsv 1u
ESV gsv vg0 vddac vmid 0
VG0 vg0 0 0.7
VMID vmid 0 {vdd/2}
IMID vddac 0 DC 0
VWLAC wlac 0 {vdd}
* Bitlines: one 25 fF kit cparasitic each (the floating line a cell of the addressed row charges, wire and
* junctions of 16 rows); the bench's erase and tilt devices (kit NMOS) set them: at VSS while ERASE, then BL at
* VSS and BLB at the tilt level until RAMP rises, then both float.
XCBL0 bl0 0 cparasitic c=25.6f
XCBLB0 blb0 0 cparasitic c=25.6f
XEBL0 bl0 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB0 blb0 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL1 bl1 0 cparasitic c=25.6f
XCBLB1 blb1 0 cparasitic c=25.6f
XEBL1 bl1 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB1 blb1 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL2 bl2 0 cparasitic c=25.6f
XCBLB2 blb2 0 cparasitic c=25.6f
XEBL2 bl2 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB2 blb2 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL3 bl3 0 cparasitic c=25.6f
XCBLB3 blb3 0 cparasitic c=25.6f
XEBL3 bl3 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB3 blb3 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL4 bl4 0 cparasitic c=25.6f
XCBLB4 blb4 0 cparasitic c=25.6f
XEBL4 bl4 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB4 blb4 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL5 bl5 0 cparasitic c=25.6f
XCBLB5 blb5 0 cparasitic c=25.6f
XEBL5 bl5 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB5 blb5 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL6 bl6 0 cparasitic c=25.6f
XCBLB6 blb6 0 cparasitic c=25.6f
XEBL6 bl6 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB6 blb6 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL7 bl7 0 cparasitic c=25.6f
XCBLB7 blb7 0 cparasitic c=25.6f
XEBL7 bl7 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB7 blb7 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL8 bl8 0 cparasitic c=25.6f
XCBLB8 blb8 0 cparasitic c=25.6f
XEBL8 bl8 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB8 blb8 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL9 bl9 0 cparasitic c=25.6f
XCBLB9 blb9 0 cparasitic c=25.6f
XEBL9 bl9 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB9 blb9 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL10 bl10 0 cparasitic c=25.6f
XCBLB10 blb10 0 cparasitic c=25.6f
XEBL10 bl10 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB10 blb10 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL11 bl11 0 cparasitic c=25.6f
XCBLB11 blb11 0 cparasitic c=25.6f
XEBL11 bl11 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB11 blb11 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL12 bl12 0 cparasitic c=25.6f
XCBLB12 blb12 0 cparasitic c=25.6f
XEBL12 bl12 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB12 blb12 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL13 bl13 0 cparasitic c=25.6f
XCBLB13 blb13 0 cparasitic c=25.6f
XEBL13 bl13 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB13 blb13 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL14 bl14 0 cparasitic c=25.6f
XCBLB14 blb14 0 cparasitic c=25.6f
XEBL14 bl14 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB14 blb14 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
XCBL15 bl15 0 cparasitic c=25.6f
XCBLB15 blb15 0 cparasitic c=25.6f
XEBL15 bl15 blen 0 0 sg13_lv_nmos w=0.3u l=0.13u
XEBLB15 blb15 blen vtilt 0 sg13_lv_nmos w=0.3u l=0.13u
* Wordlines through kit stdcell buffers: WL0 is the addressed row; the other 15 rise only to erase.
XBW0 wl0 wla vddb 0 sg13g2_buf_2
XBW1 wl1 wlu vddb 0 sg13g2_buf_2
XBW2 wl2 wlu vddb 0 sg13g2_buf_2
XBW3 wl3 wlu vddb 0 sg13g2_buf_2
XBW4 wl4 wlu vddb 0 sg13g2_buf_2
XBW5 wl5 wlu vddb 0 sg13g2_buf_2
XBW6 wl6 wlu vddb 0 sg13g2_buf_2
XBW7 wl7 wlu vddb 0 sg13g2_buf_2
XBW8 wl8 wlu vddb 0 sg13g2_buf_2
XBW9 wl9 wlu vddb 0 sg13g2_buf_2
XBW10 wl10 wlu vddb 0 sg13g2_buf_2
XBW11 wl11 wlu vddb 0 sg13g2_buf_2
XBW12 wl12 wlu vddb 0 sg13g2_buf_2
XBW13 wl13 wlu vddb 0 sg13g2_buf_2
XBW14 wl14 wlu vddb 0 sg13g2_buf_2
XBW15 wl15 wlu vddb 0 sg13g2_buf_2
XARR bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 whisp_array
* The AC copy's load: the addressed row (whisp_row, WL0 high through a kit buffer) and the other 15 rows as the
* project's row load (whisp_rowload: their VDDA and bitline load), with the same 25 fF bitline caps.
XBWAC0 wlac0 wlac vddb 0 sg13g2_buf_2
XCBLAC0 blac0 0 cparasitic c=25.6f
XCBLBAC0 blbac0 0 cparasitic c=25.6f
XCBLAC1 blac1 0 cparasitic c=25.6f
XCBLBAC1 blbac1 0 cparasitic c=25.6f
XCBLAC2 blac2 0 cparasitic c=25.6f
XCBLBAC2 blbac2 0 cparasitic c=25.6f
XCBLAC3 blac3 0 cparasitic c=25.6f
XCBLBAC3 blbac3 0 cparasitic c=25.6f
XCBLAC4 blac4 0 cparasitic c=25.6f
XCBLBAC4 blbac4 0 cparasitic c=25.6f
XCBLAC5 blac5 0 cparasitic c=25.6f
XCBLBAC5 blbac5 0 cparasitic c=25.6f
XCBLAC6 blac6 0 cparasitic c=25.6f
XCBLBAC6 blbac6 0 cparasitic c=25.6f
XCBLAC7 blac7 0 cparasitic c=25.6f
XCBLBAC7 blbac7 0 cparasitic c=25.6f
XCBLAC8 blac8 0 cparasitic c=25.6f
XCBLBAC8 blbac8 0 cparasitic c=25.6f
XCBLAC9 blac9 0 cparasitic c=25.6f
XCBLBAC9 blbac9 0 cparasitic c=25.6f
XCBLAC10 blac10 0 cparasitic c=25.6f
XCBLBAC10 blbac10 0 cparasitic c=25.6f
XCBLAC11 blac11 0 cparasitic c=25.6f
XCBLBAC11 blbac11 0 cparasitic c=25.6f
XCBLAC12 blac12 0 cparasitic c=25.6f
XCBLBAC12 blbac12 0 cparasitic c=25.6f
XCBLAC13 blac13 0 cparasitic c=25.6f
XCBLBAC13 blbac13 0 cparasitic c=25.6f
XCBLAC14 blac14 0 cparasitic c=25.6f
XCBLBAC14 blbac14 0 cparasitic c=25.6f
XCBLAC15 blac15 0 cparasitic c=25.6f
XCBLBAC15 blbac15 0 cparasitic c=25.6f
XROWAC blac0 blac1 blac2 blac3 blac4 blac5 blac6 blac7 blac8 blac9 blac10 blac11 blac12 blac13 blac14 blac15 blbac0 blbac1 blbac2 blbac3 blbac4 blbac5 blbac6 blbac7 blbac8 blbac9 blbac10 blbac11 blbac12 blbac13 blbac14 blbac15 wlac0 vddac vddac 0 whisp_row
XRWAC blac0 blac1 blac2 blac3 blac4 blac5 blac6 blac7 blac8 blac9 blac10 blac11 blac12 blac13 blac14 blac15 blbac0 blbac1 blbac2 blbac3 blbac4 blbac5 blbac6 blbac7 blbac8 blbac9 blbac10 blbac11 blbac12 blbac13 blbac14 blbac15 wlac0 vddac 0 whisp_rowwire
XLDAC blac0 blac1 blac2 blac3 blac4 blac5 blac6 blac7 blac8 blac9 blac10 blac11 blac12 blac13 blac14 blac15 blbac0 blbac1 blbac2 blbac3 blbac4 blbac5 blbac6 blbac7 blbac8 blbac9 blbac10 blbac11 blbac12 blbac13 blbac14 blbac15 0 whisp_rowload
* State keepers for the AC copy's DC solution: a mismatch-free latch solved at DC lands on its symmetric point,
* where it draws a crowbar current that the ramp's resolved cells do not. Bench resistors from each Q to VSS and
* each QB to VDDA (100 kohm a cell, 6.67 kohm for the row load's m=15 latches) leave only the state the transient
* gives (QB high); in that state they carry no current, and between nodes that move together they load nothing.
RKQ0 xrowac.xc0.q 0 100k
RKQB0 xrowac.xc0.qb vddac 100k
RKQ1 xrowac.xc1.q 0 100k
RKQB1 xrowac.xc1.qb vddac 100k
RKQ2 xrowac.xc2.q 0 100k
RKQB2 xrowac.xc2.qb vddac 100k
RKQ3 xrowac.xc3.q 0 100k
RKQB3 xrowac.xc3.qb vddac 100k
RKQ4 xrowac.xc4.q 0 100k
RKQB4 xrowac.xc4.qb vddac 100k
RKQ5 xrowac.xc5.q 0 100k
RKQB5 xrowac.xc5.qb vddac 100k
RKQ6 xrowac.xc6.q 0 100k
RKQB6 xrowac.xc6.qb vddac 100k
RKQ7 xrowac.xc7.q 0 100k
RKQB7 xrowac.xc7.qb vddac 100k
RKQ8 xrowac.xc8.q 0 100k
RKQB8 xrowac.xc8.qb vddac 100k
RKQ9 xrowac.xc9.q 0 100k
RKQB9 xrowac.xc9.qb vddac 100k
RKQ10 xrowac.xc10.q 0 100k
RKQB10 xrowac.xc10.qb vddac 100k
RKQ11 xrowac.xc11.q 0 100k
RKQB11 xrowac.xc11.qb vddac 100k
RKQ12 xrowac.xc12.q 0 100k
RKQB12 xrowac.xc12.qb vddac 100k
RKQ13 xrowac.xc13.q 0 100k
RKQB13 xrowac.xc13.qb vddac 100k
RKQ14 xrowac.xc14.q 0 100k
RKQB14 xrowac.xc14.qb vddac 100k
RKQ15 xrowac.xc15.q 0 100k
RKQB15 xrowac.xc15.qb vddac 100k
.control
set num_threads=1
save v(xrowac.xc0.qb) v(vdda) v(ramp) v(rdy) v(vdds) i(vdds) i(vddi) @n.xsup.xcore.xmh.nsg13_lv_pmos[ids] v(xarr.xr0_xc0_q) v(xarr.xr0_xc0_qb) v(xarr.xr0_xc5_q) v(xarr.xr0_xc5_qb) v(xarr.xr0_xc10_q) v(xarr.xr0_xc10_qb) v(xarr.xr0_xc15_q) v(xarr.xr0_xc15_qb) v(gac) v(gmac) v(vddac) i(vz) @n.xsac.xmh.nsg13_lv_pmos[ids]
tran 1n 1.8u
set trplot = $curplot
meas tran vddv find v(vdds) at=10n
let vh = vddv/2
let v98 = vddv*0.98
meas tran t_rise when v(ramp)=$&vh rise=1
meas tran t98 when v(vdda)=$&v98 rise=1
let ramp_us = (t98 - t_rise)*1e6
meas tran t_rdy when v(rdy)=$&vh rise=1
meas tran v_at_rdy find v(vdda) at=$&t_rdy
let rdy_share = v_at_rdy/vddv
let t_wl = t_rdy + 200n
meas tran v_at_wl find v(vdda) at=$&t_wl
let vdda_at_wl_fall = v_at_wl/vddv
meas tran t_fall when v(ramp)=$&vh fall=1
meas tran t_dis when v(vdda)=0.02 fall=last
let discharge_ns = (t_dis - t_fall)*1e9
* last time any probed storage node is above 20 mV after RAMP falls
let tlast = t_fall
foreach c 0 5 10 15
  let tlast = max(tlast, vecmax((v(xarr.xr0_xc{$c}_q) gt 0.02)*(time gt t_fall)*time))
  let tlast = max(tlast, vecmax((v(xarr.xr0_xc{$c}_qb) gt 0.02)*(time gt t_fall)*time))
end
let node_discharge_ns = (tlast - t_fall)*1e9
let trel_here = cs_trl
meas tran vdda_release_v find v(vdda) at=$&trel_here
meas tran vmax_ramp max v(vdda) from=$&t_rise to=$&t_fall
let vdda_overshoot_mv = (vmax_ramp - vddv)*1000
let t_k = t_fall + 50n
meas tran vmax_fall max v(vdda) from=$&t_fall to=$&t_k
let vdda_kick_mv = (vmax_fall - vddv)*1000
let t_e = t_fall + 150n
let igen = -i(vdds) - @n.xsup.xcore.xmh.nsg13_lv_pmos[ids] - i(vddi)
meas tran q_gen integ igen from=$&t_rise to=$&t_e
let supply_pj = q_gen*vddv*1e12
let istb = -i(vdds) - i(vddi)
meas tran i_stb avg istb from=120n to=190n
let supply_standby_na = i_stb*1e9
meas tran i_stbv avg i(vdds) from=120n to=190n
let supply_standby_vdd_na = -i_stbv*1e9
meas tran t_half when v(vdda)=$&vh rise=1
meas tran i_mid find @n.xsup.xcore.xmh.nsg13_lv_pmos[ids] at=$&t_half
let header_mid_ua = i_mid*1e6
print ramp_us rdy_share vdda_at_wl_fall vdda_release_v discharge_ns node_discharge_ns vdda_overshoot_mv vdda_kick_mv supply_pj supply_standby_na supply_standby_vdd_na header_mid_ua
* Mid-ramp operating point of the AC copy: servo on, a first DC solution to see the cells' own draw, then IMID.
alter lsv = 1e9
alter @esv[gain] = 30
alter @imid[dc] = $&i_mid
op
let i_cells = @n.xsac.xmh.nsg13_lv_pmos[ids] - {$trplot}.i_mid
let i_set = {$trplot}.i_mid - i_cells
if i_set < 0
  let i_set = 0
end
let cells_dc_ua = i_cells*1e6
print cells_dc_ua
alter @imid[dc] = $&i_set
op
let op_vdda_share = v(vddac)/{$trplot}.vddv
let op_header_ua = @n.xsac.xmh.nsg13_lv_pmos[ids]*1e6
let op_cell_qb = v(xrowac.xc0.qb)/v(vddac)
print op_vdda_share op_header_ua op_cell_qb
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 20 1k 10g
let tv = -v(gmac)/v(gac)
set tvplot = $curplot
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1k 10g
let ti = i(vz)/(1 - i(vz))
let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
meas ac f_c when tmag=1 fall=last
meas ac ph_c find tph at=$&f_c
let phase_margin_deg = 180 + ph_c
let loop_peak_db = vecmax(db(tl))
let crossover_mhz = f_c/1e6
print phase_margin_deg crossover_mhz loop_peak_db
.endc
.end

WHISP puf: one row's enrolment and field evaluations (schematic)
* One addressed row as transistors (whisp_rowmacro: row 0 on WL0, the other 15 rows as whisp_rowload), with every
* other block of the macro, so the bitlines see the tilt driver, the column mux and the decoder as in the array.
* A run is one mismatch draw of the row; 16 runs make one 256-cell array (signoff's samples).
* Seven row ramps, each its own transient from an erased macro, in the sequencer's phase timing (benches/timing.inc:
* erase 8 cycles, bias with TILT_EN 6 cycles, then RAMP up and TILT_EN down on one edge; the decision is read at RDY
* plus N_HOLD cycles, when the sequencer drops the wordline):
*   1  untilted at the corner's own supply and temperature: the response (ones_pct);
*   2  enrolment toward 1 (POL=1, TAP=tap_enrol) at 1.2 V and 27 C;
*   3  enrolment toward 0 (POL=0, TAP=tap_enrol) at 1.2 V and 27 C: selected where 2 and 3 agree (selected_pct);
*   4-7 untilted at 1.08 V and 1.32 V by -40 C and 125 C: a selected cell that differs from its enrolled value in any
*      of 1 and 4-7 counts once (array_flips, printed as 16 times the row's count).
* Each ramp prints one line a cell, 'whisp_bit RAMP CELL BIT' (RAMP 0 to 6 as above), and the enrolment ramps
* 'whisp_dq RAMP CELL VOLTS'; scripts/puf_figures.tcl, the post script, turns them into the figures.
* Beside them, the analog figure: each cell's flip tilt, estimated from the enrolment ramps as the tilt at which the
* storage-node difference, taken when VDDA passes 0.45 V, would cross zero (linear in the tilt there); an estimate.
.include spice/whisp_macro.spice
.include benches/drive.inc
.include benches/timing.inc
.param tap=0 pol=0
* Supply, and the reference from its own bench source (benches/drive.inc).
VDD VDD 0 {vdd}
VDDI VDDI 0 {vdd}
XIREF IREF VDDI whisp_bench_iref
* Bench logic waveforms (100 ps edges) through whisp_bench_drv to the pins.
VERA ERAL 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+100p} 0)
VTEN TENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd} {t_ramp} {vdd} {t_ramp+100p} 0)
VWLEN WLENL 0 pwl(0 0 {t_bias} 0 {t_bias+100p} {vdd})
VRAMP RAMPL 0 pwl(0 0 {t_ramp} 0 {t_ramp+100p} {vdd})
VTAP0 TAP0L 0 {vdd*(tap%2)}
VTAP1 TAP1L 0 {vdd*(floor(tap/2)%2)}
VTAP2 TAP2L 0 {vdd*(floor(tap/4)%2)}
VPOL POLL 0 {vdd*pol}
VLO LO 0 0
VHI HI 0 {vdd}
XD1 ERAL ERASE VDD 0 whisp_bench_drv
XD2 TENL TILT_EN VDD 0 whisp_bench_drv
XD3 WLENL WLEN VDD 0 whisp_bench_drv
XD4 RAMPL RAMP VDD 0 whisp_bench_drv
XD5 TAP0L TAP0 VDD 0 whisp_bench_drv
XD6 TAP1L TAP1 VDD 0 whisp_bench_drv
XD7 TAP2L TAP2 VDD 0 whisp_bench_drv
XD8 POLL POL VDD 0 whisp_bench_drv
XD9 HI PRE_N VDD 0 whisp_bench_drv
XD10 LO ROWL VDD 0 whisp_bench_drv
XD11 LO CTLL VDD 0 whisp_bench_drv
* ROW=0, COL=0, RD=WE=0, DIN=0 all from one driver each for the row and for the rest (static during ramps).
XM VDD 0 IREF RAMP RDY ERASE ROWL ROWL ROWL ROWL WLEN PRE_N TILT_EN TAP0 TAP1 TAP2 POL CTLL CTLL CTLL CTLL
+ CTLL CTLL CTLL CTLL DOUT0 DOUT1 DOUT2 DOUT3 whisp_rowmacro
* Next stage on the outputs: the sequencer's input bridges, about 10 fF of wire each (kit MIM).
XCRDY RDY 0 cap_cmim w=2.6u l=2.6u
XCD0 DOUT0 0 cap_cmim w=2.6u l=2.6u
XCD1 DOUT1 0 cap_cmim w=2.6u l=2.6u
XCD2 DOUT2 0 cap_cmim w=2.6u l=2.6u
XCD3 DOUT3 0 cap_cmim w=2.6u l=2.6u
.control
set num_threads=1
option noinit
* Save only what the figures read.
save v(vdd) v(xm.vdda) v(rdy) v(xm.bl0) v(xm.blb0)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nd = "xm.xrow.xc$c"
  save v({$nd}.q) v({$nd}.qb)
end
* Conditions of the seven ramps: index 0 is the corner as loaded (its own vdd and temperature, set by the run).
* (set one by one: compose reads '27 -40' as one expression)
let vsv = vector(7)
let tsv = vector(7)
let vsv[1] = 1.2
let tsv[1] = 27
let vsv[2] = 1.2
let tsv[2] = 27
let vsv[3] = 1.08
let tsv[3] = -40
let vsv[4] = 1.08
let tsv[4] = 125
let vsv[5] = 1.32
let tsv[5] = -40
let vsv[6] = 1.32
let tsv[6] = 125
* Enrolment tap: 4 steps of the ladder (about 18 mV at 1.2 V, near 0.8 sigma of the flip tilt; docs/design-notes.md).
let tap_enrol = 4
compose tapv values 0 1 1 0 0 0 0
compose polv values 0 1 0 0 0 0 0
let unres = 0
let tilt1 = 0
let tilt0 = 0
let vown = 0
let k = 0
repeat 7
  if k > 0
    let vnow = vsv[k]
    let tnow = tsv[k]
    let tapnow = tapv[k]*tap_enrol
    let polnow = polv[k]
    alterparam vdd = $&vnow
    alterparam tap = $&tapnow
    alterparam pol = $&polnow
    reset
    option temp = $&tnow
  end
* tstep 5 ns: ngspice caps its internal step at tstep, and the ramp needs no finer print grid.
  tran 5n 1.85u
  let vsup = v(vdd)[0]
  if k eq 0
    let vown = vsup
  end
  let vhalf = vsup/2
  meas tran trdy when v(rdy)=$&vhalf rise=1
* The sequencer drops the wordline N_HOLD = 10 cycles (200 ns) after RDY; the decision is read there.
  let tsamp = trdy + cs_t_hold
* The tilt at release, measured on column 0 1 ns before TILT_EN falls.
  let trel = cs_t_ramp - 1n
  if k eq 1
    let dbl = v(xm.bl0) - v(xm.blb0)
    meas tran tilt1 find dbl at=$&trel
  end
  if k eq 2
    let dbl = v(xm.blb0) - v(xm.bl0)
    meas tran tilt0 find dbl at=$&trel
  end
  if k ge 1
    if k le 2
      meas tran tprobe when v(xm.vdda)=0.45 rise=1
    end
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nd = "xm.xrow.xc$c"
    meas tran qv find v({$nd}.q) at=$&tsamp
    meas tran qbv find v({$nd}.qb) at=$&tsamp
    let bit = qv gt qbv
    let spread = abs(qv - qbv)
    if spread lt 0.8*vsup
      let unres = unres + 1
    end
    echo "whisp_bit $&k $c $&bit"
    if k ge 1
      if k le 2
        let dqv = v({$nd}.q) - v({$nd}.qb)
        meas tran dq find dqv at=$&tprobe
        echo "whisp_dq $&k $c $&dq"
      end
    end
  end
  let k = k + 1
end
echo "netlist: schematic, spice/whisp_macro.spice whisp_rowmacro; enrolment at 1.2 V 27 C, tap $&tap_enrol"
let unresolved = unres
let vdd_own = vown
let tilt_mv = 1000*tilt1
let tilt0_mv = 1000*tilt0
print unresolved vdd_own tilt_mv tilt0_mv
* The figures (ones_pct, selected_pct, array_flips, the flip-tilt estimate) are computed from the whisp_bit and
* whisp_dq lines by scripts/puf_figures.tcl, the bench's post script.
.endc
.end

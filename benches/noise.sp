WHISP noise: each cell's own noise at its trip, referred to the tilt over its regeneration (schematic, estimate)
.include spice/whisp_macro.spice
.include benches/drive.inc
* An estimate. A static held state at one rail level stands for the race, with the regeneration as one pole, and
* the static trip for the flip tilt that final bits give; noise below 10 Hz, the held lines' own noise and the
* junctions of the tilt path and the column i/o are left out.

* tap 3 at 1.2 V 27 C, the enrolment tilt (puf bench, tilt1 at typical); a cell is selected beyond it
.param tap_mv=13.4
* release level, VDDA about a quarter of VDD (ramp bench, vdda_release_v 0.27 to 0.35 V)
.param vrel={0.25*vdd}
* tilt path as a source impedance: tap, mux, swap and column gate, about 1 kohm a line
* noiseless, so that the pair's noise is the cell's own
.param rs=1k
.csparam cs_tap_mv={tap_mv} cs_rs={rs}
* The trip is a null of a few microvolts across the source resistors at -40 C, so operating points are solved tight.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* row rail from the TG, n-well on VDDA
VREL VRS 0 {vrel}
RREL VRS VDDR 200
VNW VNW 0 {vrel}
VHI HI 0 {vdd}
VDDW VDDW 0 {vdd}
XDWL HI WL VDDW 0 whisp_bench_drv

* common sweep, then one offset a column to hold each cell at its own trip
VTS TS 0 0
VT0 TS T0 dc 0 ac 1
VT1 TS T1 dc 0 ac 1
VT2 TS T2 dc 0 ac 1
VT3 TS T3 dc 0 ac 1
VT4 TS T4 dc 0 ac 1
VT5 TS T5 dc 0 ac 1
VT6 TS T6 dc 0 ac 1
VT7 TS T7 dc 0 ac 1
VT8 TS T8 dc 0 ac 1
VT9 TS T9 dc 0 ac 1
VT10 TS T10 dc 0 ac 1
VT11 TS T11 dc 0 ac 1
VT12 TS T12 dc 0 ac 1
VT13 TS T13 dc 0 ac 1
VT14 TS T14 dc 0 ac 1
VT15 TS T15 dc 0 ac 1
RS0 T0 BL0 {rs} noisy=0
RS1 T1 BL1 {rs} noisy=0
RS2 T2 BL2 {rs} noisy=0
RS3 T3 BL3 {rs} noisy=0
RS4 T4 BL4 {rs} noisy=0
RS5 T5 BL5 {rs} noisy=0
RS6 T6 BL6 {rs} noisy=0
RS7 T7 BL7 {rs} noisy=0
RS8 T8 BL8 {rs} noisy=0
RS9 T9 BL9 {rs} noisy=0
RS10 T10 BL10 {rs} noisy=0
RS11 T11 BL11 {rs} noisy=0
RS12 T12 BL12 {rs} noisy=0
RS13 T13 BL13 {rs} noisy=0
RS14 T14 BL14 {rs} noisy=0
RS15 T15 BL15 {rs} noisy=0
RB0 0 BLB0 {rs} noisy=0
RB1 0 BLB1 {rs} noisy=0
RB2 0 BLB2 {rs} noisy=0
RB3 0 BLB3 {rs} noisy=0
RB4 0 BLB4 {rs} noisy=0
RB5 0 BLB5 {rs} noisy=0
RB6 0 BLB6 {rs} noisy=0
RB7 0 BLB7 {rs} noisy=0
RB8 0 BLB8 {rs} noisy=0
RB9 0 BLB9 {rs} noisy=0
RB10 0 BLB10 {rs} noisy=0
RB11 0 BLB11 {rs} noisy=0
RB12 0 BLB12 {rs} noisy=0
RB13 0 BLB13 {rs} noisy=0
RB14 0 BLB14 {rs} noisy=0
RB15 0 BLB15 {rs} noisy=0

XROW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDDR VNW 0 whisp_row
XROWW BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDDR 0 whisp_rowwire
XLOAD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 0 whisp_rowload

.control
set num_threads=1
option noinit

* evaluation conditions 0 to 3, then enrolment
let vsv = vector(5)
let tsv = vector(5)
let vsv[0] = 1.08
let tsv[0] = -40
let vsv[1] = 1.08
let tsv[1] = 125
let vsv[2] = 1.32
let tsv[2] = -40
let vsv[3] = 1.32
let tsv[3] = 125
let vsv[4] = 1.2
let tsv[4] = 27
let k = 0
repeat 5
  let vnow = vsv[k]
  let tnow = tsv[k]
  let vr = 0.25*vnow
  alter VREL dc = $&vr
  alter VNW dc = $&vr
  alter VHI dc = $&vnow
  alter VDDW dc = $&vnow
  alter VTS dc = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter VT{$c} dc = 0
  end

* trip, the cell's own flip tilt: the tilt at which it pushes its pair neither way, so the two source resistors
* drop alike; a cell that does not cross inside the sweep keeps the 1 V placed here, which the script refuses
  option temp = $&tnow
  dc VTS -0.15 0.15 0.5m
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trip{$c} = 1
    let dqv = v(bl{$c}) - v(blb{$c}) - v(ts)
    meas dc trip{$c} when dqv=0 cross=1
    let trp = trip{$c}
    echo "whisp_trip $&k $c $&vnow $&tnow $&trp"
  end

* noise of the pair with every pair at its trip, referred to its own tilt source, and the held gain over 1
  if k lt 4
    alter VTS dc = 0
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let trn = -trip{$c}
      alter VT{$c} dc = $&trn
    end
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      option temp = $&tnow
      noise v(bl{$c}, blb{$c}) VT{$c} dec 10 10 100g
      setplot previous
      let excess = onoise_spectrum/inoise_spectrum - 1
      let ix = 0
      while ix lt length(frequency)
        let fi = frequency[ix]
        let ni = inoise_spectrum[ix]
        let ei = excess[ix]
        echo "whisp_spectrum $&k $c $&fi $&ni $&ei"
        let ix = ix + 1
      end
    end
  end
  let k = k + 1
end
echo "netlist: schematic, spice/whisp_array.spice whisp_row and whisp_rowload; held state at a quarter of VDD, tilt path as $&cs_rs ohm a line (noiseless); noise 10 Hz to 100 GHz"
let tap_mv = cs_tap_mv
print tap_mv
.endc
.end

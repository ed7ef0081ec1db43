# WHISP design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the run that made them;
all are schematic runs unless said otherwise.

## 1. The first tilt step forced every cell
**Seen:** with a ladder step of 8.9 mV and the enrolment at tap 6 (53 mV), every cell of the row followed the tilt:
both enrolment ramps gave all ones and all zeros (scratch run of benches/puf.sp at typical, seed 3).
**Cause:** the step was set from a flip-tilt spread of 62 mV rms measured with the bitlines started by an initial
condition (two rows, 32 cells, bisection of a per-column tilt). Through the real driver the pair's tilt is set on
bitlines that carry the driver's and the column mux's junctions and, with the wordline up during bias, the cells'
storage nodes; the cell's mismatch current is then integrated on more charge, and the flip tilt in volts shrinks:
the linear estimate of benches/puf.sp gave 19 mV rms on the same seed.
**Fix:** step 4.5 mV (rppd step resistors 1.0 x 0.9 um), enrolment at tap 4 (about 18 mV, near 0.8 of the spread).
The step is now set from the flip-tilt spread measured on the whole row as the puf bench runs it.

## 2. The bench's reference stalled the transient
**Seen:** 'Timestep too small ... trouble with node iref' (or the mirror's gate node) in one to three of the seven
ramps of benches/puf.sp at typical, at different instants from RAMP's rise to mid-ramp; tighter charge and current
tolerances, gear or trapezoidal integration and a larger gmin did not clear it; a 1 ns step limit did, at twice the
run time.
**Cause:** the supply switches its reference input off outside RAMP and on at RAMP's rise. Behind the pin the bench
had an ideal 1 uA source (or a 1:1 kit PMOS mirror, which also left the supply short of current near the top of its
compliance: RDY at 1.23 us against 0.95 us). A current source with no conductance of its own makes the pin's voltage
hang on the supply's switches alone; a first try at a compliance clamp (a PMOS diode wired the wrong way round)
also fed the pin extra current and made the ramp three times too fast (RDY 0.27 us after RAMP).
**Fix, in part:** the bench's reference is a Norton source: 1 uA from its own supply VDDI, 20 Mohm of output
resistance, 100 fF of pin capacitance and an NMOS diode to VDDI as its compliance (benches/drive.inc,
whisp_bench_iref); the supply now holds its pin at the diode voltage. The stall at RAMP's rise is gone; the
mid-ramp one is not (note 6).

## 3. ngspice control-language traps met in the decks
- `compose v values 27 -40` reads '27 -40' as one expression (-13): the first puf run enrolled at -13 C without an
  error. The decks set such vectors element by element.
- `$c.q` in a node name is read as the variable `c.q`: node names are built as `{$nd}.q`.
- The transient's print step also caps ngspice's internal step: `tran 1n` forced 1850 steps a ramp; the ramps use
  5 ns (the decisions are read by interpolation at RDY + 200 ns, long after they settle).
- A deck that runs the sequencer in d_cosim runs exactly one analysis: Icarus can't be started twice in one run.

## 4. The sequencer through d_cosim (from its first cut)
- The RTL never ran, with no error: Icarus's bridge gives a vector's first node to its most significant bit, so the
  clock landed on the wrong bit. Both vectors are declared ascending ([0:N]).
- XSPICE lowers trtol to 1; `set xtrtol=7` keeps ngspice's default and ran 1.38 times faster with the same edges.

## 5. The whole-array bench spent its time on the clock's corners
**Seen:** the macro bench (whole array, supply, sequencer in d_cosim) took about 100 s for its first 0.7 us, and
1,350 time points; with the sequencer held in reset (no output moving) it was the same, and with the clock stopped it
took 26 s and 400 points (scratch runs of benches/macro.sp at typical).
**Cause:** a PULSE source's every corner is a breakpoint, after which ngspice restarts from a tiny step and grows it
again: about 20 points an edge, each a solution of the whole array.
**Fix:** the bench's clock is a 50 MHz sine squared up by its own two-inverter driver of kit devices, then 500 ohm
of kit rppd into the sequencer's clock pin: real edges, no corners; in a short trial it took 400 time points to
0.43 us where the PULSE clock took about 1,350 to 0.7 us. Also KLU and ngspice's default reltol (1e-3) in
that deck alone (in the same short trial it got further in less time than the default solver at 1e-4; no full run
has finished, so the readouts were never compared).

## 6. ngspice stalled mid-ramp once the real supply drove the array
**Seen:** 'Timestep too small' with the whole macro (benches/macro.sp, first ramp, at 0.77 us, VDDA 0.46 V, every
sample) and in one to three of the seven ramps of each puf run (0.59 to 0.86 us), reported at the reference pin or
'cause unrecorded'. A dump of every node at the stall (scratch run of the macro deck at typical, sample 1) shows the
supply's nodes moving smoothly and the unaddressed cells' storage nodes snapping (75 mV in the last 14 ps step),
with VDDA near 0.46 V. With a stiff stand-in for the supply (an ideal ramp behind 20 ohm) the same row, tilt driver
and loads ran all seven ramps without a stall.
**Tried, none cleared it (scratch runs, typical):** a 2 pF decoupling capacitor on VDDA; rshunt 1e12; gmin 1e-10;
tighter chgtol and abstol; looser abstol and vntol with itl4 = 100; first-order gear (maxord = 1); trapezoidal
integration; a 1 ns or 2 ns step limit; KLU; 0.2 fF wire estimates on each storage node; small capacitors on the
supply's floating latch and pull-down nodes; the supply holding its reference pin at the diode voltage (which did
clear the stall at RAMP's rise and made the slope independent of the pin's capacitance).
**Cause:** the unaddressed rows' cells powered up with the addressed one and snapped on storage charges below
ngspice's default charge floor (chgtol 1e-14 C); with every row on one supply the other rows' data also decided the
addressed cell at 125 C (note 10).
**Fix:** a supply rail per row (note 10) removes the snapping cores, and chgtol=1e-16 in the puf and macro decks.
With the rails alone, one puf sample at typical still stalled in its third ramp at 0.72 us ('trouble with node
iref', `signoff sim ... puf --corner typical --samples 2`), so both decks keep chgtol=1e-16.

## 7. The array supply's first cut (from its own bench, benches/ramp.sp, schematic)
- VDDA driven to -0.47 V at RAMP's rise: the pre-bias pulled the header gate down while VDDA floated and C_M coupled
  it. Fix: the clamp stays on during the pre-bias.
- The slope 25 % fast: mid-ramp the replica's current hovered near its detector's sink and the fast pull-down came
  back on. Fix: the pre-bias enable is latched (one shot a ramp).
- The latch set at RAMP's rise, so no pre-bias: the detector sink's long gate was driven by the enable and its edge
  coupled into the replica node. Fix: a small switch takes the enable; the long sink's gate is tied high.
- A 12 uA header spike at the start: charge from the reference pin overshot the mirror's bias. Fix: the detector's
  sink is no longer taken from the mirror; later the mirror diode was put on the pin at all times (note 2).
- RDY at 0.959 VDD: the comparator pair's gate capacitance moved the divider taps by 35 mV. Fix: 400 fF taps, a
  smaller pair, reset released before the reference rises. RDY early: the comparator's low output sits at its tail
  voltage. Fix: a second, PMOS common-source stage. A RDY glitch at RAMP's rise after gating the comparator's supply.
  Fix: RDY enabled by a signal delayed about 10 ns.
- Standby 91 nA at fast: the comparator's and replica's leakage. Fix: a switched supply for both and stacked
  switches: 48 nA from VDD at fast (ramp bench).
- A relaxation oscillation: a pull-down on the gate triggered by RDY stepped VDDA down through C_M, which dropped
  RDY again. Fix: removed.
- ERASE on the edge where RAMP falls: the header, still on, and the cells drew a 330 uA crowbar and the header gate
  went to -0.37 V. Fix: the sequencer's release cycle (RAMP low, ERASE low) before every erase that follows a ramp.
- Open: when RAMP falls, the gate's last rise after the header is off couples through C_M into VDDA before the clamp
  comes on: VDDA 0.1 to 0.24 V above VDD for a few ns (vdda_kick_mv in the ramp bench).
- Bench mechanics: the phase-margin copy needs its cells held in the ramp's state (without it the mismatch-free
  cells sit at their symmetric point and the crowbar crushes the loop gain), rshunt for the -40 C operating point,
  and the servo switched out during the transient.

## 8. The sequencer's release cycle (from its Icarus bench)
- The release cycle showed the next pass's TAP/POL at the change of pass, because the pass counter advances on the
  edge where RAMP falls. Fix: TAP/POL are held from the output flops in the release states.

## 9. The column I/O's first cut (from its own scratch benches and benches/read.sp, schematic)
- Sense-amplifier hysteresis of about 11 mV at slow: a NAND latch on the SA outputs loaded them unequally with the
  stored bit. Fix: equal inverters between the SA and a NOR latch (offset with mismatch off from +11 to about 1 mV).
- An offset of about 2 mV that followed DIN: the write stack's DIN device sat next to the data line. Fix: the WE
  device next to the data line.
- Offset sigma 14.3 mV at slow, at the budget: first sizes too small. Fix: inputs 4.0/0.3 um, latch NMOS 2.0/0.3,
  latch PMOS 1.5/0.3, tail 3.0/0.13: sigma 8.5 mV at slow over 36 samples (scratch offset bench, a 2 mV staircase).
- Leakage into the floating bitlines during a ramp (design review S2): with the data lines held at VDD, the off mux
  fed each bitline 5.4 nA on average at fast, 125 C, up to 3.8 nA between the lines of a pair (64 mV of drift in
  0.5 us on 30 fF). Fix: data lines idle at VSS, precharged by a pulse at RD or WE; now 0.56 to 0.75 nA a line,
  1.8 nA worst between a pair. A longer-L mux NMOS leaked more on this kit at ff, 125 C, so it stays 0.3/0.13 um.
  Still over the budget; see leak_drift in signoff/pending.
- The mux opened only after the precharge pulse, with SAE: the SA read the data lines' own precharge mismatch (one
  sample -47 mV, sigma 13.4 mV). Fix: the mux opens on RD or WE at once, the pulse alongside it.
- A weak precharge pulse (a 1.0/1.0 um NAND2 reached only 0.26 V). Fix: NAND2 2.0/2.0 um, precharge PMOS 2.0 um,
  equaliser 1.0 um.
- The read bench's operating point failed at slow with 500 ohm source resistors, and in 3 of 8 samples at the
  supply comparator's capacitor-only nodes. Fix: the stdcell buffers alone are the source impedance, and rshunt.

## 10. The other rows decided the addressed cell at 125 C
**Seen:** at ff, 1.32 V, 125 C, with all 16 rows on VDDA and the pair floating from RAMP's rise, every addressed
cell followed the stored data of the other rows for any tilt within 300 mV (scratch runs of the first landing).
**Cause:** an off access device leaks about 1 nA and a precharge PMOS with VDD across it about 7 nA into a line near
VSS at that corner, against a few pA at 27 C.
**Fix:** each row has its own rail VDDR0 to VDDR15, joined to VDDA by a transmission gate only while the row is
addressed and ERASE is low, and clamped to VSS otherwise, so the unaddressed cells stay erased. The precharge
devices sit on a rail that a header joins to VDD only while PRE_N is low (one line at 0.1 V now leaks 1.5 nA at
fast, of which the precharge PMOS is 54 pA against 6.6 nA before; the tilt driver's block bench). The tilt is held
into the ramp and released N_REL = 12 cycles after RAMP, at VDDA 0.35 V at typical and 0.25 V at fast (ramp
bench, `signoff sim signoff/whisp.toml ramp --corner typical|fast`).

## 11. Row rails broke the read bench's order
**Seen:** the read bench wrote rows 3, 12 and 9 and then read them; with row rails a row loses its data as soon as
another row is addressed.
**Fix:** the bench writes and reads three words of one row (3), and each written cell starts at the opposite value,
so a written 0 is checked as well as a written 1. A wrong or missing DOUT now sets access_ns to the 7 ns slot.

## 12. The tilt missed its tap on a one-sided load
**Seen:** on the tilt driver's block bench (32 lines of 30 fF, 2 uA into every BL and nothing into BLB, tap 4),
BL - BLB was 37.2 mV at POL=1 and 4.1 mV at POL=0 at fast against a 19.7 mV tap, and 15.6 mV at TAP=0. With 2 uA
into both lines of every pair both polarities gave 21.6 mV, 9.8 % over the tap, and zero tilt at TAP=0.
**Cause:** 32 uA of one-sided current crosses the shared tap-mux and swap gates (about 250 ohm, 8 mV) and each
column gate (about 3 kOhm, 6 mV).
**Status:** a real row splits each cell's current between BL and BLB, so only the row's imbalance crosses the shared
gates. The tilt bench on the macro with a row of skewed data, which judges this, is not rebuilt yet (tilt_bench in
signoff/pending).

## 13. Unaddressed cells follow the n-well up the ramp
**Seen:** with every unaddressed rail held at 0.14 to 0.16 mV, the storage nodes of the unaddressed cells of rows 4
and 6 still reached 53 mV at fast and 65 to 82 mV at typical late in the ramp, against 20 mV (rails bench,
`signoff sim` on a copy of the configuration with the rails bench, fast and typical).
**Cause:** the unpowered cells' PMOS gate and drain capacitance to the n-well, which sits on VDDA and ramps with it.
With the well on VDD instead the figure fell to 0.12 mV (scratch copy of the typical deck, seed 2).
**Status:** open. The well stays on VDDA, so the addressed row's PMOS see no body bias during the race; the choices
are a well per row on its own rail, or the well on VDD with its effect on the statistics measured (rails_bench in
signoff/pending).

## 14. The flip-tilt probe saw decided cells, and tap 4 left little yield margin
**Seen:** with the late release the puf bench's flip-tilt estimate, taken as VDDA passed 0.45 V, failed at fast:
every cell had decided by then (|Q - QB| near 0.45 V), so the two enrolment ramps gave no slope. At tap 4 the
selected fraction was 34.4 % at typical over 2 samples (25 and 43.8 %), for a spread of 16.3 to 16.7 mV rms.
**Fix:** the probe is 30 ns after release, and a cell decided the same way in both ramps gets no estimate. The
enrolment tap is 3 (13.5 mV at release), about 0.8 of the spread: 43.8 % selected at typical, 0 flips at typical,
slow and fast over 2 samples (`signoff sim signoff/whisp.toml puf --corner C --samples 2`). The estimate holds at tt
only; at ff the cells decide within 30 ns of release and at ss they hardly move, so the spread at those processes
is not measured yet (sigma_d in signoff/pending).

## 15. RDY came late or never: the trip sat on VDDA's tail
**Seen:** in CI's puf runs, 18 of 48 gave no figure: the decision read at RDY plus the hold fell past the end of the
transient. At typical, sample 8, RDY rose 1.22 us after RAMP with VDDA at 0.993 VDD; VDDA was at 0.97 VDD by 0.93
us and crept toward VDD for the rest (scratch copy of the puf deck, ramp 0 only). Over samples 3, 5 and 8 the trip
lay at 0.981, 0.988 and 0.995 of VDD, and VDDA ended near 0.995 VDD, so a 3-sigma comparator never trips.
**Cause:** past the knee the header still carries IREF through C_M while its gate falls at IREF / C_M, so a 3 um
header held VDDA a few mV short of VDD for 0.4 us; a 1u/0.5u pair gave the comparator about 0.6 % of VDDA of offset
sigma, and the trip sat on that tail.
**Fix:** header and replica 12 um (VDDA at 0.99 VDD about 0.13 us sooner, 0.9995 VDD by 2 us), comparator pair
4u/2u: trip at 0.9825 to 0.986 of VDD over the same three samples, RDY 0.94 to 1.01 us after RAMP. The ramp bench
after the change: ramp 0.905 / 0.847 us, phase margin 94.6 / 90.2 deg, rdy_share 0.981 / 0.980, VDDA at release
0.363 / 0.283 V (typical / fast, `signoff sim signoff/whisp.toml ramp --corner typical,fast`). The puf deck runs to
2 us, 0.3 us past the typical RDY plus hold.

## 16. The reference-off run enrolled
**Seen:** the IREF-off deck ramped VDDA to VDD in about 1.9 us, RDY came before the 100-cycle timeout and the first
pass read ffff (`signoff sim` of a copy of the configuration with the iref_off bench, typical).
**Cause:** the bench, not the macro: its reference was the bench source with its supply at 0 V, whose ideal current
source still pushed 1 uA into the pin. Separately, the replica pre-bias's detector sink was a long NMOS with its gate
on VDD, so with no reference the pre-bias would still have pulled the header gate down to about 1 uA of header
current; this case was reasoned, not run.
**Fix:** the deck's reference is now the pin's 20 Mohm and 100 fF with no current, and the detector sink is an IREF
mirror unit (1u/2u), so with no reference DR rises at once and the header stays off. The run ends in ERROR with
cause rdy_timeout at 2.44 us, WHISP_DONE error=1, no mask and no enrolled row, VDDA at most 188 mV (iref_off,
typical, schematic, d_cosim). The ramp bench after the change: ramp 0.920 / 0.855 us, phase margin 94.6 / 90.2 deg,
VDDA at release 0.350 / 0.278 V (typical / fast).

## 17. The whole-macro run: the clock, and a stall at the sequencer's output events
**Seen:** with the analog clock (a squared sine through a driver and a buf_1) the macro took 446 s for its first 4 us
(4540 time points, 50156 iterations); its last run in CI never finished in 25 minutes. With the clock as digital
events (an XSPICE d_osc into d_cosim) the same deck ran about 2.3 times as fast on the same loaded machine (1.77 us in 303 s against 2.4 us in 953 s), but every variant tried stopped with
'timestep too small' during row 0, either mid-ramp with a 10 ns step limit (a deciding cell crossing 0.15 V a step)
or, with 2 ns and chgtol=1e-16, at 1.69 to 1.77 us, 100 ps after a clock edge, during the reads (the d_cosim output
delay). The analog-clock deck passed the same reads. A clock inside the Icarus model stalled the same way and is not
used (d_cosim expects the co-simulator's outputs at input times).
**Cause:** the bridges' 80 ps output edges into the buf_2 drivers. With 200 ps edges the same deck passed row 0's
reads (2.4 us in 343 s on a loaded machine, 4324 time points, 3.1 iterations a point), while a 1 ns d_cosim delay
still stopped at 1.73 us. The buf_2 outputs keep the stdcell's own edges. The DOUT latches of the column I/O come out
of the operating point metastable (0.53 to 0.83 V); holding them with .ic did not move the stall.
**Status:** open for run time: at that rate the whole 36 us takes over an hour a run on a loaded machine, against
the 25-minute cap, so macro_typical and evaluation_energy stay in signoff/pending.

## 18. The puf deck still stalled with the row rails
**Seen:** with the row rails and the default charge floor, 4 of 12 puf runs (3 corners, 4 samples) stopped
mid-ramp with 'timestep too small' at VDDA near 0.5 V; at chgtol=1e-15 slow sample 3 still stopped, and at
chgtol=1e-16 with reltol=1e-3 and 5 ns steps it stopped too (1 of 12). method=trap stopped slow sample 2 (1 of 12),
and itl4=50 stopped slow samples 6 and 7 (2 of 8). The case of slow sample 3 could be rerun alone in 100 s, and
every variant passed it, so one case decides nothing; the stall moves with small changes of the step history.
**Cause:** the step cut to 6e-21 s while the addressed cells regenerate; which step fails shifts with the history.
The row-load cores of the first landing are gone, so the stall lives in the addressed row or its drivers.
**Fix:** steps of at most 2 ns (tstep 2n), chgtol=1e-16 and reltol=1e-3: 8 of 8 slow runs ended, at 5 to 6 minutes a
run on a loaded machine (`signoff sim` of a copy of the configuration with that deck, slow, 8 samples). reltol=1e-3
gave the same 16 bits as 1e-4 on four settings of one ramp, in 0.6 of the time.
**Afterwards:** with the supply changes of notes 16 and 20 the same settings stopped slow samples 3 and 8 of 16 (at
0.957 us of the first ramp, and at 0.283 us as RAMP rises); typical and fast ended 16 of 16 (`signoff sim
signoff/whisp.toml puf --corner typical,slow,fast --samples 16`). The stall is still open (signoff/pending).

## 19. A row leaning one way pulled both polarities off their tap
**Seen:** on the rebuilt tilt bench (row 0 and a bench copy of the row whose cells all lean to 1, tap 4, fast,
2 samples), the leaning row's tilt at release was 22.2 mV toward 1 and 18.8 mV toward 0 against a 19.8 mV tap: 15.1
to 15.5 % between the polarities and 110.7 % of the tap, against 10 %. The plain row was within 1.6 to 3.7 %.
**Cause:** the row's one-sided pull-up current crosses the shared tap-mux and swap gates (N 5 um, about 0.3 kOhm a
path) on its way to the ladder, the drop adding to one polarity and taking from the other (design review, A2).
**Fix (attempt 1):** those NMOS at 10 um: 11.4 to 12.6 % and 107.6 to 108.4 % at fast, the plain row 1.5 to 2.8 %
and 102.4 to 103.5 % (`signoff sim signoff/whisp.toml tilt --corner fast --samples 2`). At typical and slow before
the change every tilt figure was within budget (typical: 0.4 %, skewed row 2.3 %). The rest is likely the column
gates (3 kOhm, each carrying its own cell's current); tilt_polarity_skew stays pending at fast.
**Fix (attempt 2):** the drops at release were measured first (scratch deck, fast, seed 1, leaning row, tap 4, the
0.15 um column gates): of 2.2 mV between the polarities, the column gates gave 1.36 mV, the swap gates 0.36 mV, the
tap mux 0.35 mV and the ladder tap 0.15 mV. Near VSS only a gate's NMOS conducts, so the column-gate NMOS went from
0.15 to 1.0 um (the PMOS stays at 0.15 um, and the column I/O's dummy copy follows). At fast the leaning row is now
5.6 to 6.7 % apart and 103.5 to 104.1 % of its tap, the plain row 0.16 to 0.98 % and 101.0 to 101.6 %, zero tilt
0.16 to 0.77 mV (`signoff sim signoff/whisp.toml tilt --corner fast --samples 2`); typical and slow stay within
0.7 % (same bench, 2 samples each), and read_access at slow is 1.658 to 1.675 ns (read, 2 samples; 1.61 to 1.66 ns
before). The release-to-decision window at fast shortened to 3.5 to 7.4 ns (7.1 to 8.5 ns before); its cause was
not traced, and the wider gates' charge at turn-off is one suspect.
The flip-tilt spread at typical grew with the change, from 11.8 to 27.2 mV rms pooled over 16 samples (puf, typical),
so tap 3 (13.4 mV) is now about half of it and selects 74.6 % of the cells; the tap is left for sigma_d to set.

## 20. RDY never came at ff, 1.08 V, 125 C
**Seen:** fast sample 8 of the puf bench gave no figure: in its ramp at 1.08 V and 125 C, VDDA settled at 0.995 VDD
and RDY never rose. At the end of the ramp the comparator's taps read TA 0.736 V and TB 0.755 V, against 0.806 and
0.790 V from the dividers' ratios (scratch copy of that run, one ramp).
**Cause:** the taps' reset switches, one minimum NMOS each, leak while RAMP is high. The draw gave TA's switch a
threshold of 0.22 V against 0.35 V for TB's, so it leaked 10.6 nA against 0.9 nA and TA fell 47 mV in the ramp. The
1u/0.5u pair did no better. Gate currents were near 0.1 pA.
**Fix:** each reset is two minimum NMOS in series. In the same ramp RDY rose 0.87 us after RAMP, with TA 0.775 V
above TB 0.761 V at the end. The added devices change the draw, so this is not the identical sample.

## 21. The sequencer addressed the next row while VDDA was still falling
**Seen:** a scratch copy of the macro deck (typical, sample 1, default charge floor, 2 ns steps) stopped with
'timestep too small' at 1.854 us, 4 ns after row 0's last read. A dump of every node there showed row 1's storage
nodes near 1 V, with row 1 not yet ramped.
**Cause:** the last read of a row set the next row address in the same edge that dropped RAMP, so the decoder joined
the next row's rail to VDDA for the whole release cycle while the clamp was still pulling VDDA down from VDD. The
next row half powered up before its erase.
**Fix:** ROW is held through the release cycle with TAP and POL, and the next row is addressed with its first ERASE.
The Icarus bench now fails if ROW moves outside an erase; on the old RTL it failed at every row's end. The same deck
then passed 1.854 us.

## 22. The whole-macro run: where its time goes
**Seen:** with the row held through the release (note 21) the macro deck at the default charge floor still stopped
at RAMP's fall after row 0 (1.850 to 1.856 us, scratch copies at typical, sample 1), with vntol 0.1 mV, with abstol
0.1 nA and with trapezoidal integration; with 1 ns bridge edges it stopped in the reads at 1.77 us, and with 4 ns
steps mid-ramp at 0.87 us. chgtol 1e-15 and 1e-16 passed it, and bypass changed nothing. Counted in iterations
(chgtol 1e-15, vntol 0.1 mV, 2 ns steps): 4,600 for row 0 up to 1.75 us, in its reads, 2,200 for the next 90 ns of reads,
1,900 for RAMP's fall and the start of the erase. A read costs about 1,000 iterations, so the 64 reads and the
pattern's 16 accesses cost about as much as the 16 ramps. On this machine an iteration of the whole array takes
0.011 s with three other runs on the machine and about 0.02 s with every core busy.
**Cause:** run time is set by the 2,450 PSP devices evaluated at every iteration and by the reads' fast edges, not by
a solver setting; the setting only decides whether RAMP's fall passes.
**Whole runs:** at chgtol 1e-15 the deck evaluated all 16 rows (the sequencer's DONE at 28.14 us, every one of the
256 bits read as its cell's nodes stood, 0.306 nJ for the evaluation) and then stopped 10 ns after the pattern
test's START at 32.02 us, after 39 minutes on a loaded machine (scratch copy of the deck, typical, sample 1). The test
run alone stopped in its ramp at 0.84 us at 1e-15 and passed at 1e-16 (pattern and complement read back right, 2.7 us,
10 minutes). At 1e-16 a whole run reached row 8 (15.7 us) in 36 minutes before it was stopped.
**Status:** chgtol 1e-16 and vntol 0.1 mV in the deck, the test started at 29 us and the run ended at 32.5 us. A
whole run at 1e-16 needs about an hour of one core on a loaded machine (15.7 us in 36 minutes), against the
architecture's 25 minutes, so the bench is capped at 15 minutes in CI and macro_typical and evaluation_energy stay
pending.
**Afterwards:** the committed deck through a copy of the configuration with a 100-minute cap (typical, 2 samples):
sample 1 ran the whole job in 65 minutes on an idle machine, with every one of the 256 bits read right, the pattern
and its complement read back right and 0.309 nJ for the evaluation (scripts/macro_figures.tcl on its log); sample 2
stopped with 'timestep too small' at 11.35 us (cause unrecorded). signoff voided sample 1 as well, for the 31 lines
'Error: time reversal ... in Icarus Shim VPI!' that ngspice's d_cosim shim prints, and then carries on, whenever
ngspice backs up a step after Icarus has advanced.

## 23. A second try of a stopped ramp does not count
A ramp of the puf deck that stopped with 'timestep too small' passed when its transient was run once more with a
1 ns step cap (slow samples 3 and 8 on the netlist of note 20). signoff voids any run whose log holds an ngspice
error, whatever the deck does after it (checked with a throw-away bench through a copy of the configuration), so
the deck keeps one transient a ramp. The output latches of the column I/O start each ramp of the puf deck at their
metastable balance, since the operating point finds it; a .nodeset that starts them held cleared slow sample 8 but
not sample 3, and is not in the deck. With the column gates of note 19 all 16 slow samples ran clean
(`signoff sim signoff/whisp.toml puf --corner slow --samples 16`).

## 24. The whole-macro run: larger steps, third attempt
**Seen:** the committed macro deck and variants of it, run by hand on one thread from 0 to 2.3 us (row 0, its reads
and the next erase; typical, sample 1, schematic; the machine shared with one to five other runs):

| setting | result | iterations | points | wall |
|---|---|---|---|---|
| committed: chgtol 1e-16, trtol 7, 2 ns steps | ends; two time-reversal lines at the next ERASE (1.89 us) | 13,281 | 4,276 | 4.8 min |
| default chgtol | stops at RAMP's fall, 1.8501 us | 11,866 | 1,550 | 2.2 min |
| default, and rshunt 1e12, gmin 1e-10, itl4 60, an undefined band of 0.35 to 0.65 VDD in the bridge or maxevtiter 100 | the same stop (the same counts for itl4, band and maxevtiter) | | | |
| default, 400 ps bridge edges | stops at 1.85033 us | | | |
| default, d_cosim delay 300 ps | stops at a read edge, 1.7703 us | | | |
| default, IREF held by a source | stops at 1.7901 us | | | |
| default, every cap_cmim as an ideal C | stops at 1.858 us | | | |
| default, trtol 1 | ends | 10,581 | 3,235 | 3.9 min |
| default, trtol 3 | ends | 7,563 | 2,422 | 3.0 min |
| default, trtol 3, 5 ns steps | ends, with a time-reversal line | 6,370 | 1,793 | 2.3 min |
| default, trtol 3, 10 ns steps | stops at 1.8101 us | | | |
| default, cshunt 0.1 fF | ends | 6,241 | 1,978 | 2.1 min |
| default, cshunt 0.5 fF | ends, with a time-reversal line | 6,222 | 2,001 | 2.2 min |

The three that ended cleanly were run whole through copies of the configuration (110-minute cap, typical, 2
samples): trtol 1 printed a time-reversal line at every row, sample 2 stopped in row 4 and sample 1 was stopped
after five rows; trtol 3 stopped at the end of row 1 (3.616 us) and mid-ramp in row 0 (0.867 us); cshunt 0.1 fF
stopped at the end of row 1 in both (3.594 and 3.377 us, the second after two time-reversal lines).
Where the committed setting spends row 0's 3,347 accepted points: reads 1,468, erase and bias 474, tilt, ramp and
hold 723 (mostly at the 2 ns cap), release and the next erase 536. An iteration of the whole macro costs 18 to
21 ms (about 2,700 PSP devices, about 7.5 us each; the matrix factor is under 5% of it). The puf deck's ramp costs
1,313 points, 1,000 of them at its 2 ns cap, at 8.5 ms an iteration; with 10 ns steps it took 39% fewer
iterations and gave the same bits, but slow sample 1 stopped in the RDY comparator's transition, with cshunt 0.1 fF
typical sample 2 stopped mid-ramp, and with reltol 1e-4 all six ran in 330 s a run against 290 s in CI.
**Cause:** not found. Every setting that lets ngspice take larger steps stops somewhere else in the run, and the
stop reports its trouble at the first free node of the netlist (IREF, and the RDY receiver's first node once IREF
was held by a source), so the Newton failure takes in the whole solution at once, not one net; steps cut to 1e-21 s
do not recover it.
**Status:** the committed setting stays (it ran the whole job once, note 22). A whole run needs about an hour of a
core, about three times the architecture's 25 minutes, and signoff starts the macro only after the 48 puf runs and
the reads (31 minutes into CI), so macro_typical and evaluation_energy stay in signoff/pending after this third
attempt (notes 17, 22 and this one).
**Afterwards:** with the tilt release of note 26 the CI run's two macro samples stopped with 'timestep too small' at
3.6101 us (RAMP's fall after row 1) and 1.7101 us (a read edge of row 0), where the CI run on the netlist before it
read rows 0 to 3 and 0 to 4 in its 15 minutes; the stall still moves with any change of the circuit.

## 25. A ramp without the cells does not isolate the leakage drift
**Seen:** to separate the leakage of the lines (column mux, precharge, erase legs) from the deciding cell's own swing
in the release-to-decision window, a fifth ramp of the tilt bench held the wordline low (tap 4 toward 1, fast, 2
samples, `signoff sim` of the bench with that ramp added): the pair lost 18.6 to 20.9 mV of its 19.9 mV tilt within
the window. A hand run of that ramp (fast, sample 1) shows why: as TILT_EN falls, BL goes from +19.6 to -43.8 mV
and BLB from 0 to -52.3 mV in 1 ns, the column gates' charge on lines that carry no cell, so the pair keeps 8.5 mV,
which then decays to 4.5 mV in 70 ns as the lines return toward VSS.
**Cause:** without the cell the line is a few fF, so the ramp measures the 1.0 um column gates' injection into a
lighter line than in use, not the leakage.
**Status:** the ramp is not in the bench; tilt_drift stays in signoff/pending. The bench's drift_mv, from 1 ns
before release to the first decision, holds the injection into the loaded lines with the cell's swing.

## 26. The tilt path's offsets after release
**Seen:** the tilt bench took zero tilt and column spread 1 ns before TILT_EN falls, while the lines are still held
(design review R2). Taken after release on the plain row they hold the deciding cell's own pull (up to 45 mV at
fast), so a bench of its own (benches/release.sp) holds a copy of the row whose cells carry no mismatch (mm_ok=0)
and reads the pair 1 ns after the column gates' drive falls through a tenth of VDD (`signoff sim` of the
configuration with the bench, typical, slow and fast, 2 samples): the tap 4 tilt falls from 17.9 to 11.9 to 13.0 mV
at typical (15.9 to 10.3 to 10.8 at slow, 20.1 to 18.4 to 20.6 at fast), the 16 columns spread 27 to 43 % of their
mean, and at TAP=0 a pair holds up to 1.9 to 2.5 mV (slow), 2.8 to 3.1 (typical) and 3.7 to 4.4 mV (fast); the
polarities stay within 0.3 to 4.8 %.
**Cause:** the column gates' own mismatch. With the tilt block's column gates drawn without mismatch (a copy of
whisp_tilt through a copy of the configuration, typical and fast, 2 samples) the spread is 4.7 to 8.5 % and the zero
0.4 to 1.4 mV; without the erase legs' mismatch they stay at 20 to 30 % and 1.8 to 3.3 mV; with no mismatch in the
whole block, 3.7 to 9.3 % and 0.2 to 1.1 mV. As TILT_EN falls each n gate (1.0/0.13 um) leaves its channel charge on
a line of about 10 fF, and its threshold's spread sets how much.
**Tried:** (1) a charge dummy on each line (n 0.5 um, drain and source on the line, gate on TENB; tilt bench with the
mismatch-free row, fast, 2 samples): zero 4.1 mV and spread 50 %, no better. (2) the column gates' drive falling
slowly (its pull-down n 0.15/0.5 and 0.15/1.0 um, a 2.6 to 5.6 ns fall to a tenth of VDD; release bench, typical
and fast, 2 samples): the pair keeps no tilt at all (-0.1 to -0.6 mV), since TILT_EN turns the ladder off while the
gates still conduct and the lines follow the tap to VSS. Neither is in the netlist. (3) the wire estimates' MIM
mismatch off on the row (typical and fast): zero 2.7 to 4.2 mV and spread 31 to 42 %, unchanged.
**Fix (attempt 3):** the ladder's enable taken from the gates' drive sensed low (TEND, an inverter with a strong n
and a minimum p, then one more), so the ladder stays on until the gates are closed, and the gates' drive pulled down
by an n of 0.15/0.5 um (about 3 ns to a tenth of VDD). Release bench (2 samples): the tap 4 tilt after release is
17.9 to 19.8 mV at typical against 17.9 held (14.4 to 14.5 against 15.9 at slow; 29.4 to 31.8 against 20.1 at fast,
where the mismatch-free cells already regenerate 1 ns after the slower edge), zero at TAP=0 1.1 mV (typical), 1.5
to 2.0 (slow), 0.7 to 1.5 mV (fast), polarity 0.3 to 5.9 %, column spread 10.2 to 10.6 % (typical), 22.3 to 22.6 %
(slow), 12.0 to 14.6 % (fast). Tilt bench at fast: settle 101 to 102 %, polarity 0.15 to 1.6 %, leaning row 7.5 to
7.7 %, window 7.4 to 8.6 ns. puf at typical, 2 samples: ones 46.9 %, selected 46.9 % (the tilt the cells see is
now the tap's, not two thirds of it), no flips.
**Status:** release_zero and release_polarity met; release_column_spread still missed (signoff/pending).

## 27. The release figures at the enrolment tap
**Seen:** with the release and tilt benches at tap 3, the release bench's mismatch-free cross-coupled cells read 18.7
to 21.8 mV at fast 1 ns after the column gates' drive fell, against 15.0 to 15.1 mV held (release, fast, 2
samples). A dump of the row (scratch copy, fast, sample 1) shows the pair's difference growing by about 5 mV/ns
from the moment the gates close.
**Cause:** a cross-coupled cell amplifies its pair as soon as the pair floats, mismatch or not. At fast the gates
close within 0.5 ns while the cells already act, so no read instant holds the tilt path alone.
**Fix:** the bench's cells cannot regenerate. Their inverter inputs are at VSS, and MOS dummies put the opposite
inverter's gate load back on each storage node, so each node keeps its pull-up current and loads. At slow, where
cross-coupled cells do not move in the window, both rows give 11.094 and 11.097 mV and spreads of 31.6 and 31.2 %
(scratch copies of the deck, slow, sample 1).
**Found with it:** after release the pair keeps 74 to 77 % of its held tilt at fast, 94 to 96 % at typical and 90
to 93 % at slow (release, 2 samples each). At fast the ladder enable (TEND) falls while TEN is still at 0.30 to
0.37 V, where the column-gate NMOS still conduct below threshold at ff and 125 C; the tap lines collapse to VSS
within 0.5 ns and each line follows them through its own gate, and the spread rises from 1.4 to 18 % between 2.25
and 3.0 ns after TILT_EN falls (scratch copy, fast, sample 1). Holding the ladder about 2 ns longer (150 fF on TENX,
scratch only) kept the spread near 7 % at the read point, but once the ladder went off the spread grew to 50 % within
6 ns as the lines leaked through the closed gates, so it is no fix. At slow the spread forms 1.0 to 2.5 ns after
TILT_EN falls, with the ladder still on: TEN's fall pulls both lines down by 10 to 30 mV, and each gate's threshold
sets when its line stops being restored.
**Status:** release_column_spread stays missed at 16.4 to 17.4 % (typical), 31.6 to 36.9 % (slow) and 8.9 to 25.9 %
(fast). A cure must keep the gates' closing and the later leakage off the pair's difference, for example tap lines
held at their levels until the decision; that is a change of the tilt driver and is not made.

## 28. The noise estimate took the held line, not the deciding cell
**Seen:** held through 1 kohm, the cells' Q = QB trips were 0.0 to 0.7 mV, and the gain from the tilt to Q - QB was
1.00001 to 1.004 (noise, typical, 4 samples, before the change).
**Cause:** through the tilt path a cell hardly moves its own nodes; its offset shows as the current it pushes into
its pair.
**Fix:** the trip is the tilt at which that current difference is zero. The pair's noise, with noiseless source
resistors and referred to the tilt, is divided by rs·gm and weighted by the released cell's regeneration pole.
Trips now span -78 to 68 mV. At typical sigma is at most 2.06 to 2.28 mV, the smallest margin 6.0 to 10.9 sigma,
and bit_error 1.1e-28 to 9.0e-11, as an estimate (noise, typical, 4 samples; rerun with the same figures before the
merge).

## 29. The leaning row misses its polarity at the enrolment tap
**Seen:** at tap 3 at fast, tilt_polarity_skew is 8.25 and 10.66 % (tilt, fast, 2 samples), against 7.5 to 7.7 % at
tap 4.
**Cause:** the row's one-sided current leaves a common offset of 0.65 to 0.86 mV through the column and shared gates
(note 19). It does not scale with the tap.
**Status:** open (signoff/pending); the tilt driver was not changed.

## 30. The whole-macro run: the sequencer as gates, and the stops at its edges
**Seen:** the sequencer ran in d_cosim, which cannot abandon a step that ngspice rejects, so Icarus ran ahead of the
circuit and printed 'time reversal' lines, and every stop of the whole macro outside a ramp fell at a clock edge
plus the d_cosim delay (note 24, design review M1).
**Change:** the sequencer now runs as XSPICE gates and flip-flops that ngspice backs up with every rejected step:
Yosys synthesises rtl/whisp_seq.sv into generic cells (scripts/whisp_seq.ys) and scripts/gen_seq_gates.tcl writes
them as one subcircuit (4,377 cells, 595 flip-flops), built by make. The bridges drive the buf_2 drivers through
1 kOhm, a flip-flop's output resistance. The macro and iref_off decks read the response, mask and status at the
sequencer's host port. No 'time reversal' line can occur, since no co-simulator runs.
**The stops stayed:** with 200 ps bridge edges, row 0 (0 to 2.4 us, typical, hand runs of the deck signoff writes,
one thread) stopped with 'timestep too small' at 1.6311 us (sample 1) and 1.6911 us (sample 2), 100 ps after a
clock edge where RD and PRE_N rise together, the same in both signoff runs of the macro; sample 3 stopped at
0.3111 us, where ERASE falls. With the clock from a gated XSPICE NAND instead of d_osc, samples 1 and 2 both stopped
at 0.3112 us. Without the 1 kOhm resistors sample 1 stopped at 1.6511 us. The stops report 'cause unrecorded' or
'trouble with node iref', the first node of the netlist; at the last accepted point every node stood within the
rails and the two buffer inputs were at 0.47 V, about to switch (a dump of every node, sample 1, default charge
floor).
**Edges:** with 500 ps bridge edges samples 1, 2 and 4 ran the row 0 window to its end, and with 1 ns edges sample 1
ran to 1.7 us (the end of its shorter window) and samples 2 and 3 to 2.4 us: none of six stopped, against three of
three at 200 ps. The deck keeps 500 ps. At the default charge
floor (500 ps) samples 1 and 2 stopped at 1.6313 and 1.6913 us, and with method=trap at 1.6313 and 1.69135 us; at
chgtol 1e-15 sample 1 passed.
**Where the time goes:** counted by stopping the row 0 window at its phase edges (500 ps, chgtol 1e-16, sample 1):
13,656 iterations and 3,391 accepted points (942 rejected) for 2.4 us, of which 7,254 iterations in the four reads
and the release and next erase (1.55 to 1.9 us), 1,215 from release to the decisions and 716 for the rest of the
ramp at the 2 ns cap. An edge costs 30 to 60 accepted points. At chgtol 1e-15 the window took 10,383 iterations; the
host port's bridges made no difference (13,653 without them). perf on the first 0.45 us put 43 % of the time in
PSP's evaluation and 10 % in string compares inside ngspice's handling of the XSPICE digital instances. At 14 to
20 ms an iteration the whole run (32.9 us) needs about 180,000 iterations, about 50 to 60 minutes of a core.
**The whole run:** through a copy of the configuration with a 110-minute cap (typical, 2 samples, schematic, 500 ps
edges, chgtol 1e-16), sample 1 stopped at 2.5376 us in row 1's ramp with 'trouble with node iref', the stop of
design review M5, and sample 2 at 7.769 us after 16.8 minutes (about 2.2 minutes of a core a microsecond). No
'time reversal' line was printed. macro_typical and evaluation_energy stay open (signoff/pending); the configuration
caps the bench at 15 minutes, which reaches about 6.5 us.

## 31. The puf deck stopped in a late cell's regeneration
**Seen:** on draws other than the configuration's the puf deck stopped mid-ramp at slow with 'trouble with node
iref' (design review M5). A copy of the deck with ramp 0 only, at slow, stopped 2 of 64 samples from base seed 31
(`signoff sim` of a copy of the configuration, `--seed 31`): sample 310006 at 0.8936 us and 310053 at 0.9896 us.
**Cause:** dumps of every node up to both stops show the row's last-deciding cell (column 14 in both draws)
regenerating at VDDA 0.66 to 0.67 V, QB rising from 0.45 to 0.55 to 0.57 V and Q falling from 0.09 to 0.066 to
0.079 V, while the solver took 2 ns steps, the cap, at reltol 1e-3. The Q-side access device's drain-source voltage
crossed zero two to three accepted points before the stop, and the step that failed follows a rise of QB by 44 to
57 mV in about 1.1 ns, so a step was as long as the cell's own regeneration. The reference line held its level;
'iref' is only the first node named. Every shorter retry of the stopping step failed as well, down to 1.25e-21 to
2.5e-21 s. ngspice's debug lines (`set ngdebug`, sample 320013 of base seed 32) show the first Newton iteration of
the operating point turning the solution NaN, recovered by gmin stepping, but they stop after ten, so whether the
stopping step went NaN is not known; which device fails there was not found, and a trap on invalid floating-point
operations fires inside PSP's evaluation from the start of the run, so it cannot single the step out.
**Change:** the puf deck's step cap is 1 ns, with reltol 1e-3 kept; the macro deck's cap is 1 ns as well. Ramp 0 at
slow, 64 samples a base seed, through a copy of the configuration (`signoff sim ... --seed N -j 2`, 8 runs on the
8 cores; time is the mean wall time a sample):

| deck | seed 31 | seed 32 | time a sample |
|---|---|---|---|
| reltol 1e-3, 2 ns cap (before) | 2 of 64 | 4 of 64 | 44 s |
| reltol 1e-4, 2 ns cap | 2 of 64 | not run | 68 s |
| reltol 1e-4, 1 ns cap | 1 of 64 | not run | 77 s |
| reltol 1e-3, 1 ns cap (the deck) | 0 of 64 | 1 of 64 | 51 to 54 s |
| reltol 1e-3, 0.5 ns cap | 1 of 64, at 6.45 ns, before the ramp | not run | 67 s |

**Status:** over the two seeds the rate fell from 6 of 128 to 1 of 128 for about 16 % more time, but the
configuration's own 16 slow samples at the 1 ns cap stopped twice in ramp 0 (samples 4 and 15, at 1.0325 and
0.9918 us) and once in ramp 7 (sample 4, 0.3199 us, before release), and the 0.5 ns cap stopped one draw at 6.45 ns,
before any ramp: every setting moves the stops among the draws, and none cures them. With the 1 ns cap, 3 of 144
ramp-0 draws stopped against 6 of 128 at 2 ns. In CI the two voided slow samples leave ones_fraction,
selected_flips and puf_unresolved unjudged at slow; the other 14 give 41.1 % ones, 0 flips and 0 unresolved cells
(`signoff sim signoff/whisp.toml puf --corner slow --samples 16`, about 6 to 7 minutes a sample). All stay in
signoff/pending with puf_stop_rate.
**The whole macro at 1 ns:** through a copy of the configuration with a 110-minute cap (typical, 2 samples,
schematic, the macro deck with the 1 ns cap), sample 2 ran the whole job with no error line in 66.5 minutes on a
loaded machine: wrong_bits 0 over the 256 bits and 16 rows read, the pattern test passed, and the evaluation took
0.309 nJ (VDD 0.276, IREF 0.033 nJ; 19.3 pJ a row) over 27.1 us. Sample 1 passed row 1's ramp, where it had
stopped at 2 ns (2.5376 us), finished the evaluation at 26.4 us (0.318 nJ: VDD 0.287, IREF 0.032 nJ) and stopped
at 30.10 us in the pattern test with 'timestep too small' (cause unrecorded), so signoff voids it.

## 32. The flip-tilt spread from final bits
**Seen:** the puf bench's flip-tilt spread, read from Q - QB 30 ns after release, gave 14.9 mV beside a 60.9 %
selection at tap 3 that needs about 26 mV, and the sigma_d target read the same probe, so the latch's speed counted
as drift (design review M3 and M4). Its figures (sigma_ft 14.9 mV; sigma_d 0.61 and 1.35 sigma_ft) are withdrawn.
**Change:** a cell's flip tilt is bracketed by its final bits: the puf bench adds ramps at tap 7 toward 1 and toward
0, and the brackets of a row, or of the 16 rows of a corner (`make puf-pool`), are fitted by an interval-censored
normal (mu, sigma_ft). The sigma_d target brackets every cell at enrolment and at each evaluation condition with taps
1, 3, 5 and 7 at both polarities, and judges the budget on the profile-likelihood bound of the change's spread.
**Figures:** the 16 typical samples of the configuration pooled as one array (`signoff sim signoff/whisp.toml puf
--corner typical,fast --samples 16`, then `make puf-pool`, schematic, about 4 minutes a sample): 197 of 256 cells
bracketed on both sides and 59 on one, none inconsistent or unresolved; mu 3.71 mV, sigma_ft 26.03 mV, and the
enrolment tilt of 13.41 mV is 0.515 sigma_ft. The fit predicts 61.0 % selected at tap 3 and 23.4 % at tap 7, where
62.5 % and 23.0 % were counted; no selected cell flipped.
sigma_d, 4 samples a corner (`make sigd-run SIGD_JOBS=4`, schematic, about 21 minutes a run with 4 at a time):

| corner | sigma_ft | condition | sigma_d | bound | bound / sigma_ft |
|---|---|---|---|---|---|
| typical | 27.12 mV | 1.08 V -40 C | 0.42 mV | 1.15 mV | 0.042 |
| typical | | 1.08 V 125 C | 1.49 mV | 2.92 mV | 0.107 |
| typical | | 1.32 V -40 C | 1.08 mV | 2.33 mV | 0.086 |
| typical | | 1.32 V 125 C | 0.99 mV | 2.00 mV | 0.074 |
| fast | 28.21 mV | 1.08 V -40 C | 0.76 mV | 1.90 mV | 0.068 |
| fast | | 1.08 V 125 C | 1.92 mV | 3.79 mV | 0.135 |
| fast | | 1.32 V -40 C | 2.18 mV | 3.52 mV | 0.125 |
| fast | | 1.32 V 125 C | 3.19 mV | 4.50 mV | 0.160 |

Every bound is within the budget of 0.35 sigma_ft (16 of 64 cells censored at each corner, none unresolved). The
sweep's deck keeps the 2 ns step cap of note 31's 'before'; none of its 8 runs stopped.
**The tap:** it stays at 3. At 0.515 sigma_ft the fit predicts 61 % selected, twice the 30 % the specification
asks, and a selected cell's flip tilt lies at least T from zero, about 3.2 times the largest bound on sigma_d
(0.160 sigma_ft, fast, 1.32 V 125 C); a higher tap would select fewer cells for a margin these figures do not ask
for.

## 33. The stops were diverged Newton tries that every retry started from
**Seen:** the puf deck's mid-ramp stops at slow ('trouble with node iref', 1 of 128 ramp-0 draws at the 1 ns cap
and 2 of the configuration's 16 slow samples, note 31) and the whole macro's stops at edges and in row 1's ramp
(notes 24, 30 and 31), which no solver setting had cured.
**Cause:** found with tools/osdi_trace.c (`make trace`), a wrapper of the kit's OSDI eval loaded into ngspice by
LD_PRELOAD outside CI, which prints each transient try of 100 or more Newton iterations (ngspice's floor) and each
device result that is not finite. On the stopped ramp of draw 320013 (slow, gear, 2 ns cap, stop at 0.98757 us)
the 2 ns step converged in 30 iterations and the truncation test rejected it; the 1.1 ns retry cycled on the deciding
cell (QB between 0.59 and 0.66 V, Q between 18 and 51 mV, period four) for twelve iterations, jumped to volts and
then to 1e6 V, where PSP returned NaN. Every shorter retry started from that NaN solution, since an OSDI device is
evaluated at the last iterate and not at a predicted point, so all of them failed down to 2.5e-21 s and the message
named the netlist's first node. The kit's PSP has no limiting of its own, so nothing keeps an iterate near the rails.
Newton failed this way in two places: in a regenerating latch (the deciding cell at slow; the column I/O's output
latch, which the operating point leaves balanced, 6.6 ns into draw 310044 at a 0.5 ns cap), and at the inner node of
a stack whose gate switches (the supply's RB4 stage and RDY NOR at RAMP's rise, 0.29 to 0.33 us; in the macro the
row decoder's NAND3 stacks at ERASE's fall, 0.3116 us at a 5 ns cap, with iterates at 30 V). A failed try that stays
finite is retried from a usable point: passing runs at gear and 2 ns held up to two such tries each.
**Stop rates:** ramp 0 of the puf deck at slow, 64 draws on each base seed (`signoff sim` of a copy of the
configuration, `--seed N`, six at a time; time is the mean wall time a run):

| deck | seed 31 | seed 32 | time a ramp |
|---|---|---|---|
| gear, 2 ns cap (before note 31) | 2 of 64 | 4 of 64 | 45 s |
| gear, 1 ns cap (the deck of note 31) | 0 of 64 | 1 of 64 | 51 to 54 s |
| gear, trtol 1, 2 ns cap | 2 of 64 | 1 of 64 | 52 to 55 s |
| trapezoidal, 2 ns cap | 1 of 64 | 0 of 64 | 30 to 32 s |
| trapezoidal, 1 ns cap (the deck, before the latches' .ic below) | 0 of 64 | 0 of 64 | 39 to 43 s |

Screens on fewer draws of seed 32, with the failed tries counted by the wrapper: trtol 1 at a 5 ns cap, 37 failed
tries and 2 stops in 32 draws; trtol 3 at 2 ns, 27 and 1; trtol 1 at the default charge floor, 62 and 1; charge
floors of 1e-17 and 1e-18 C at 5 ns, stops in 3 and 1 of 6; a 0.5 ns cap at gear, none in 8, for 58 to 70 s a ramp.
`option nodedamping` changed nothing: ngspice applies it to operating points only.
**Change:** the puf deck integrates by the trapezoidal rule at the 1 ns cap (charge floor 1e-16 C and reltol 1e-3
kept). The sigma_d deck keeps gear at 2 ns, on which its 8 runs of note 32 ended. With the configuration's own 16
slow samples (`signoff sim signoff/whisp.toml puf --corner slow --samples 16`, schematic) every run ended: 42.6 % ones,
62.5 % selected, 0 flips and 0 unresolved cell-ramps. CI's first run of this deck then stopped typical sample 7 at
46.8 ns into ramp 7 ('trouble with node ctll'): the operating point leaves the column I/O's output latches balanced,
and one regenerated there. The deck now holds each latch at a 0 through every operating point (.ic, released at
t = 0); a .nodeset left the latch near balance and a failed try remained, while with the .ic that sample ran its nine
ramps with no failed try (hand runs of CI's deck, one thread).
**The whole macro:** row 0 and its reads (0 to 2.1 us, typical, sample 1, one thread) took 4,154 accepted points and
14,713 iterations in 271 s at gear and the 1 ns cap, 3,131 and 12,393 in 234 s at gear and 2 ns, and 2,187 and
8,259 in 145 s at trapezoidal and 2 ns; most points fall in the first 4 ns after each clock edge of the reads (60 to
170 points an edge), where the trapezoidal rule's smaller truncation error allows longer steps. At 5 ns the run stopped
at ERASE's fall, 0.3111 us (sample 1, at gear and at trtol 1; the failed try went through the decoder stacks above),
and at a read edge, 1.6711 us (sample 2, trtol 1); at trapezoidal and 2 ns the whole run stopped in row 1's ramp
(2.5134 us, a late cell's regeneration). The macro deck now integrates by the
trapezoidal rule at the 1 ns cap; through a copy of the configuration (typical, 2 samples, schematic, with six puf
runs on the other cores) both samples ran the whole job with no error line in 42.2 and 42.8 minutes: 0 wrong bits
over 256, 16 rows read, the pattern test passed, and 0.303 to 0.307 nJ for the evaluation (VDD 0.270 to 0.276, IREF
0.032 to 0.033 nJ; 18.9 to 19.2 pJ a row). The configuration caps the bench at 55 minutes. In CI (clean clone
of commit 77ef17e, 44 minutes wall time) both samples ran in 42.5 and 42.6 minutes with the same figures, and
macro_typical, evaluation_energy and the puf rows at every corner were met; no puf run stopped.
**Status:** none of 128 draws stopped, against 1 of 128 before, for a fifth less time a ramp (the latches' .ic came
later and was not run over these draws). That is a rate, not a proof: at trapezoidal and 1 ns, 5 of 8 draws picked
for their stops elsewhere still held one or two failed tries, which recovered. What would close it, a retry from the last accepted point or limiting in the device model, lies in
ngspice and the kit's model, not in this project.

## 34. The read figure could not see a sense enable that never fired
**Seen:** with the planted fault replica_pulldown_off (the replica's dummy pull-downs gated by VSS, so the dummy
bitline never falls and SAE never rises) signoff gave read_access no value at all: 'the measure tsae, dv, dvb found
nothing' (`signoff sim signoff/whisp.toml read --corner slow --samples 2` on a patched copy). A run with no value is
a failed run, not a caught fault.
**Cause:** the deck timed each read from SAE's rise with a `meas ... when`, which fails when SAE never crosses, and
every later measure of that read rests on it.
**Fix:** each read first takes SAE's peak within RD; only when it passes VDD/2 is its rise timed, otherwise the read
counts in sae_missing and is sampled at RD + 4 ns, where its stale DOUT is wrong and costs the 7 ns slot. With the
fault both slow samples gave 7 ns (read_access fails); without it 1.628 and 1.631 ns on the schematic, as before.

## 35. The extracted array renames every cell's nodes
**Seen:** the drawn array (layout/whisp_array.tcl) extracts flat: row 3, column 0's Q is xr3_xc0_q, not xr3.xc0.q.
The read deck's `.ic` on the hierarchical names would then be ignored without a word (a scratch deck with an `.ic`
on a missing node ran clean), so the row would start at the values it is about to be written and a write that
failed would still read back right.
**Fix:** the read, macro, ramp and rails decks name the cells as the extraction does, and the read deck checks that
the starting state took (start_ok, from two cells at 0.1 ns), so a wrong name fails on a missing vector instead. The
array's extraction has 1944 devices (the 256 cells and a ring of 68 dummy cells) and 8742 capacitors
(`signoff extract signoff/whisp_array.toml whisp_array`).

## 36. The remanence bench forced nothing on its first run
**Seen:** the first runs of benches/remanence.sp at slow reported no changed decision, but no cell had held the
opposite value before the erase (forced_cells 0 of 16), and storage nodes reached 1.84 V during the push.
**Cause:** the forcing current's sign: a SPICE current source drives its current into its second node, so the push
pressed each cell further into its own state.
**Fix:** the push is reversed and lasts 5 ns, after which each cell holds the forced value on its own rail until RAMP
falls. Both samples then held 16 of 16 cells forced, and after the erase and ramp 0 decisions changed, with the
storage nodes within 0.015 mV of VSS at the erase's end. The row remanence_forced keeps the bench from passing
on a push that does not take.

## 37. The whole macro on the extracted array did not finish
**Seen:** with the drawn array's layout key in signoff/whisp.toml, so that the macro bench simulated the extraction
(1944 devices and 8742 capacitors in place of the schematic's 1536 devices), sample 2 stopped at 25.899 us ('timestep
too small', named at node iref; row 15's ramp, 44 minutes in) and sample 1 had not finished when the bench's
55-minute cap ended it (`signoff sim signoff/whisp.toml macro --corner typical --samples 2`, typical, with up to
seven other runs on the machine). On the schematic both samples had ended in 42.5 and 42.6 minutes in CI.
**Cause:** not traced. The stop lies where note 33's stops lay, in a deciding row's ramp; the extraction adds the
dummy ring's 408 devices and the coupling capacitors between every pair of neighbouring nets, which make each
time point dearer and change the Newton path. One stop in 31 ramps says little about a rate (note 33).
**Status:** the dummy cells' storage nodes were found floating (note 38) and are now strapped; the extraction was
rerun once with them strapped, and both samples were stopped at 52 minutes unfinished to free the cores, so its run
time is still over the cap. signoff/whisp.toml keeps the array's schematic, and signoff/whisp_array.toml judges read
access on the extraction: 1.68 and 1.72 ns at
slow on 2 samples (`signoff sim signoff/whisp_array.toml read --corner slow --samples 2`). The array's schematic is
typed out flat by scripts/gen_array.tcl with the extraction's node names (xr3_xc0_q), so every deck probes both
netlists alike. The macro on the extraction stays open in signoff/pending (array_extracted_macro) until its stop
rate and run time are measured and cut.
On the schematic with the strapped dummies and no array wire estimates, sample 1 ran the whole job in 46 minutes
with 0 wrong bits (0.298 nJ) and sample 2 stopped at 5.498 us ('cause unrecorded'); the trace showed the try running
away on bitlines BLB9 and BLB11 (-1e7 V), first reported by the dummy rows' access devices on them. The schematic's
wire estimates, which the drawn comparison keeps out of whisp_array, were then put back on the macro's own nets by
the whole-macro decks (whisp_arraywire in benches/macro.sp, function.sp and iref_off.sp), as the netlist that CI had
run clean carried them. In CI on that netlist (commit 4ff217d) sample 1 again ran the whole job with 0 wrong bits
(0.309 nJ, 49 minutes), and sample 2 stopped later, at 23.998 us in row 14's ramp ('trouble with node iref'). A run of the
same deck with the dummy ring left out of the simulated array (a scratch copy, typical, 2 samples) then ran sample 2
clean with 0 wrong bits and stopped sample 1 at 31.836 us ('cause unrecorded', in the pattern test). So the ring is
not the one cause: this session also changed the sequencer's netlist (last_row) and typed the array out flat, and
any such change moves where a diverged try falls (note 33). macro_typical and evaluation_energy stand in
signoff/pending until the stop rate of the whole-macro deck is measured over more draws and cut.

## 38. The dummy cells' floating storage nodes stopped the whole macro at sf and slow
**Seen:** with the dummy ring in the array's netlist, the function bench stopped ('timestep too small', named at node
iref or 'cause unrecorded') in both sf samples at 0.465 and 0.466 us, as RAMP rose in the first ramp, and in both
slow samples at 1.87 and 1.94 us (`make function-run`, schematic); typical and fast ran.
**Cause:** tools/osdi_trace.c on the sf run (`make trace`, sf sample 1 cut at 0.6 us) named the devices of dummy
cells in the diverging tries: xdr7's access and pull-down with a source at -5e8 V, then xdl12's devices at NaN in every
retry. A dummy's storage nodes sat behind off devices only (rail, bitlines and, in the dummy rows, the wordline all at
VSS), so at -40 C nothing but femtoamps of leakage held them, and a Newton step on such a node can run away; the real
cells' nodes are cleared by every erase and never float that long.
**Fix:** every dummy's storage nodes are strapped to VSS over its rail segment (layout/whisp_array.tcl), and the
netlist generator ties them to VSS alike. DRC and LVS pass as before (1944 devices, 66 ports); the wiring drops to
829.7 fF. The same sf cut and the slow sample cut at 2.2 us then ran past the old stops with no failed try there
(hand runs of the decks signoff wrote, with the new array netlist).

## 39. The function bench stops at sf, slow and fast, and is over its time
**Seen:** benches/function.sp (rows 0 and 1 enrolled at tap 3 and evaluated, then row 1's pattern test, with the
sequencer's new last_row input at 1) read 0 wrong bits on both samples at typical (22.4 and 22.7 minutes a run with
six to eight other runs on the machine) and at fs. It stopped ('timestep too small') on both sf samples at 5.47 and
7.21 us, both slow samples at 3.58 and 7.28 us and fast sample 1 at 12.43 us; fast sample 2 was not finished
(`make function-run` and the helper's runs of the same deck, schematic with the strapped dummies of note 38).
**Cause:** traced only at slow sample 1 (tools/osdi_trace.c): the first try that ran away, at 3.58113 us, was on the
POL line as it fell for the pass toward 0, in the sequencer's POL buffer and the tilt block's POL inverter (3.5e7 and
5.7e7 V); the 7.28 us stop lies where TAP and POL return to 0 at the enrolment's end. These are the stack and edge
runaways of note 33, now at the tilted passes' control edges, which the macro bench (untilted) never switches.
**Status:** the bench is outside CI (mk/function.mk), and function_every_corner stays in signoff/pending. A 0.5 ns
step cap did not cure a slow case and cost half as much time again; the bridges' edges and the POL and TAP paths are
next.

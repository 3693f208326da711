# Hawq

Hawq is a quadrature injection-locked clock multiplier for the receive side of
a four-lane 8 Gb/s serial link, on the ASAP7 predictive FinFET kit at 0.7 V.
A forwarded reference of 400 to 600 MHz is multiplied by 8 into four phases at
3.2 to 4.8 GHz (4.0 GHz nominal) for the lanes' half-rate samplers. The output
comes from a two-stage differential ring that is injection locked by one short
pulse per reference period. The pulse goes into the I half or the Q half of the
ring, in either polarity, which selects the quadrant of the output phase, so
each quadrant of deskew needs only the linear middle of the ring's detuning
curve. A matched replica ring, locked to the reference by a bang-bang loop,
carries the main ring along with voltage and temperature drift and clocks the
logic.

## Block diagram

Every box except the logic is a hand-written SPICE cell in `cells/`; the top
netlist `netlist/hawq.sp` connects them.

```
 refp/refn --> [refbuf] --ref--+--> [pulsegen] --inj_ip/in/qp/qn--> [ring (main)] --ip/in/qp/qn--> [outbuf x4] --> ck0 ck90 ck180 ck270
                               |        |  pck (pulse centre)         |        |tap (I or Q half)     (40 fF lane load each)
                               |        +---------------------------> [bbpd B] <-+
                               |                                          | dec_main
                               |                                   [div8 main] --> ckword --+
                               +--> [bbpd A] <-- ckl -- [div8 rep] <-- [ring (replica)]     |
                               |         | dec_rep         |                                |
  [bias] --> nbias, pbias      |         v                 v  ckl (logic clock)             |
              (both rings)     +--ref--> [ logic: window counters, bang-bang loop, base-code  <--+
                                            path, lock and loss-of-reference detection ]
                                            | range, band, code and detune of each ring, quad, inj_en, det_sel
```

## Results

Every figure below comes from a transistor schematic simulated in ngspice 45
at the corner named, unless it says otherwise. The corners are tt (0.70 V,
25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C), with ideal resistors and
capacitors spread by 20% along with the process. The logic's power comes from
OpenSTA on its Yosys netlist with the kit's Liberty and the activity of a
gate-level replay of the loop run's logic ports. The random jitter is a model
estimate from the impulse sensitivity function and `.noise`, as the
specification asks, and no block is drawn. The loop, osc and crossings
figures come from the sign-off run of `make test` on a clean clone of commit
9e50569, and the model and quad figures from runs of their own, named in
their sections.

| Row of the specification | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `range_low`, lowest frequency (GHz) | at most 3.2 | 2.24 | 2.12 | 2.43 | osc |
| `range_high`, highest frequency (GHz) | at least 4.8 | 7.24 | 7.06 | 7.26 | osc |
| `band_overlap` (%) | at least 15 | 77.5 | 74.9 | 79.7 | osc |
| `lock_typical`, `lock_corners` (ns) | at most 100 | 20.0 | 10.0 | 22.0 | loop |
| `power` (mW) | at most 12 at tt | 2.50 | | | loop |
| `model_agreement`, worse of the phase and code steps (%) | at most 20 | 15.9 | 15.2 | 56.3 (missed) | loop |
| `logic_bench` failed checks, `logic_reset` unknown outputs | 0 | 0 and 0 | | | logic (RTL) |
| `missing_edge`, reference cycles from a missing edge to `lock` falling | at most 8 | 3 | | | logic (RTL) |
| `random_jitter`, 10 kHz to 250 MHz at 4 GHz, model estimate (ps rms) | at most 4 at tt | 24.89 (missed) | 17.66 | 29.76 | model |
| `quadrature`, spacing error before trim over 20 seeds (ps) | at most 8 | 13.59 (missed, 6 seeds missed) | 10.78 (5 missed) | 9.20 (14 missed) | quad |

The project's own rows are met as well. The table below gives them.

| Project row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `replica_polarity`, bbpd A decisions against `ckl`'s offset | 0 | 0 | 0 | 0 | loop |
| `loop_settle_track`, falls of `track` in the settling run | 0 | 0 | 0 | 0 | loop (behavioural rings, RTL) |
| `loop_settle_excursion`, replica's mean code from its target (LSB) | at most 3 | 0.94 | 0.84 | 0.93 | loop (behavioural rings, RTL) |
| `loop_settle_following`, main code from its target (LSB) | at most 3 | 2.86 | 2.46 | 1.56 | loop (behavioural rings, RTL) |
| `loop_prestep_drift`, mean phase a cycle before the step (ps) | at most 1 | 0.13 | 0.21 | 0.25 | loop |
| `loop_step_jump`, step read back to the first pulse (ps) | -38.4 to -25.6 | -32.98 | -36.87 | -32.24 | loop |
| `loop_correction`, share of the first period's jump undone | 0.9 to 1.1 | 1.003 | 0.988 | 0.988 | loop |
| `logic_annotated`, logic pins annotated from the replay (%) | at least 90 | 100.0 | 100.0 | 100.0 | loop (gate level) |
| `ring_supply_sensitivity` at 4 GHz (GHz/V) | at most 0.5 | 0.005 | 0.441 | 0.105 | osc |
| `crossing_range_low`, `crossing_range_high` (GHz), worst crossing | at most 3.1, at least 5.0 | | 2.65, 5.09 | 2.83, 6.16 | crossings |
| `crossing_band_overlap` (%), worst crossing | at least 15 | | 50.8 | 77.6 | crossings |
| `crossing_pulse_min`, `crossing_pulse_max` (ps) | 25 to 40 | | 29.9 to 35.9 | 29.2 to 36.1 | crossings |

The random jitter, the quadrature and the model's agreement on the code step
at ff miss their rows, and each stands in `signoff/pending` with its best
figure. The planted logic fault, the main ring's follow with its sign
flipped (`tests/faults/logic_follow_sign_flipped.patch`), fails the logic
bench with 48 failed checks, and the sign-off run's `faults` check passed. Every other row of the specification is not built yet and stands
there with its reason, as do the parts not built (the calibration sequence,
the cocotb bench of the logic against the model, the deskew, supply and spur
benches, the logic's OpenROAD flow, layout and the datasheet).

### Closed loop

The loop bench runs in two parts, as the specification allows when the
whole loop on transistors would take over 30 minutes a corner. Both runs
are fitted at the corner by the model's characterisation and by runs of
both rings in the top netlist.

The settling run has behavioural rings and dividers and the logic in
`d_cosim` under Icarus. The main ring is injection locked by the fitted
correction curve, and its frequency follows its code and detune on the
fitted tuning. Between reference cycles 400 and 1600 of 2000 both rings slow
by 4 LSB together, as a temperature drift would, so the replica's integral
must move and the main code must follow it. The maximum step is 2 ps. The
run fails on any fall of `track` after it first rises, on the replica's
mean code more than 3 LSB from the code that holds it on 4 GHz, and on the
main code more than 3 LSB from its own.

The transistor run is the whole IP, every analog block as transistors and
the logic in `d_cosim`, at a 500 MHz reference fed through 50 ohm with
30 ps edges and four 40 fF lane loads. It starts in lock. The settling
run's end codes are preset and reach the rings from reset, injection is on
from the start, and the first reference edge is placed where the main
ring's pulse lands on its lock phase at those codes. After 15 reference
periods the reference is delayed by 32 ps (45 degrees of the output), and
26 periods later the main code is stepped by one LSB. The drift before the
step, the jump and the correction are judged. `lock_ns` is the time from
the step until the mean phase of the 8 output edges of each reference
period stays within 2 ps of its final value and has drifted by less than
1 ps over the 10 cycles that follow. The model runs the same phase step
and code step at the detune of the run's own pulse phase before the step,
and `step_error_pct` is the worse of the two, each normalised to its step
and compared from the first period after it. Run: the sign-off run of
`make test` on a clean clone of commit 9e50569 (bench `loop`; `make run`
at tt also draws the plot below).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, and replica and main codes at the start and end of the settling run | 12; 566 to 574, 568 to 571 | 12; 557 to 565, 557 to 560 | 7; 523 to 531, 527 to 530 |
| `track` first rises (µs), falls after it | 0.271, 0 | 0.271, 0 | 0.271, 0 |
| Replica's mean-code excursion, main code's worst and mean following error (LSB) | 0.94; 2.86, -1.67 | 0.84; 2.46, -1.35 | 0.93; 1.56, -0.51 |
| Replica's offset at bbpd A once tracking, rms (ps) | 12.4 | 12.1 | 13.2 |
| Drift of the mean phase before the step (ps a cycle) | +0.134 | -0.213 | +0.250 |
| Jump read back to the first pulse, and the first period after the step (ps) | -32.98, -26.84 | -36.87, -23.03 | -32.24, -27.99 |
| Correction, and its share of the first period's jump (ps) | 26.93, 1.003 | 22.76, 0.988 | 27.65, 0.988 |
| `lock_ns` (limit 100), and drift over the 10 held cycles (ps) | 20.0, +0.57 | 10.0, +0.65 | 22.0, +0.31 |
| `replica_polarity_errors` (early and late decisions judged) | 0 (2, 38) | 0 (36, 2) | 0 (46, 4) |
| `step_error_pct` for the phase step and the code step (%) | 3.8, 15.9 | 5.5, 15.2 | 4.2, 56.3 |
| Analog and logic power (mW) | 2.081, 0.417 | 1.812, 0.345 | 2.469, 0.554 |
| `power_mw` (limit 12 at tt), logic pins annotated (%) | 2.50, 100.0 | 2.16, 100.0 | 3.02, 100.0 |
| CPU time: characterisation, top runs, settling, placement, transistor run; whole bench (minutes) | 2.8, 1.7, 4.5, 0.4, 14.6; 24.0 | 2.4, 1.5, 3.8, 0.3, 12.7; 20.8 | 3.1, 1.8, 3.9, 0.5, 19.5; 28.9 |

The main code follows the drift about 1.7 LSB behind at tt, the lag of the
integral's time constant of 512 cycles on a ramp of 1 LSB in 300 cycles, so
the 3 LSB row has its thinnest margin there (`doc/notes/loop_settle_drift.rst`).
The polarity check delays the reference by 0.5, 0.5, 0.5, -0.75 and
-0.75 ns before the step, which add up to whole `ckl` periods, and judges
every decision of bbpd A against `ckl`'s offset at the detector's pins. At
tt and ss only two decisions of one sign clear the margins, the least the
check accepts. At ss the ring's frequency still settles from its initial
conditions at the first pulse, so the phase closes over five periods; it
has settled long before the step (`loop_start_in_lock` in
`signoff/pending`). At ff the transistor run's main ring moves a further
0.13 ps a period three to five periods after the code step, which the
model's immediate frequency step does not, and the code step misses its
agreement there (`doc/notes/loop_code_step_ff.rst`). The logic's power
comes from a gate-level replay with 100% of its pins annotated, 0.42 mW at
tt against 0.76 mW from OpenSTA's default activity before
(`doc/notes/loop_logic_power.rst`).

![Closed-loop lock transient at tt](doc/plots/lock_tt.png)

The plot is drawn by `benches/plot_lock.py` from the tt loop run of the same
sign-off run. The phase is read against the reference with its delays taken
out, so the 32 ps step shows as the ring's phase climbing by the step
within about 20 ns, and the code step at 84 ns as a drop of about 1 ps.

### Quadrants

Injection steered into each half of the ring in each polarity moves the output
by a quarter period. The run steps the phase code by one quadrant every 40 ns
from 24 ns and reads the mean phase of the 8 edges of `ck0` against the reference over
the last 8 cycles of each slot. Run: `make quadrants` at tt
(`benches/loop.py --quadrants`, schematic, preset band 11 and code 486).

| Quadrant (injected half and polarity) | Mean phase of `ck0` against the reference (ps, modulo 250) | Step to the next quadrant (quarter periods) |
|---|---|---|
| 0 (I, positive) | 98.87 | -0.987 |
| 1 (Q, positive) | 37.16 | -1.010 |
| 2 (I, negative) | 224.03 | -0.994 |
| 3 (Q, negative) | 161.89 | -1.008 |

These figures are from the first-cut ring and pulse generator and were not
run again on the present cells. Each quadrant step moves the output a quarter period earlier, within 1.3% of
a quarter (0.8 ps). The run locked in every quadrant without help from the
logic, which only steps the phase code. CPU time of the run: 64.3 minutes
for 184 ns.

### Ring oscillator

The ring with its loads in the IP (four output buffers with lane loads, the
divider and the detector pins), at codes 0, 512 and 1023 of every band, at
the current range that the search chooses: the lowest whose band 8 at code
512 reaches 3.3 GHz. Run: `signoff sim signoff/hawq.toml osc
--corner C` (bench `osc`, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Range chosen, and band 8 at code 512 there (GHz) | 2, 3.97 | 2, 3.89 | 1, 4.17 |
| Range, lowest band code 0 to highest band code 1023 (GHz) | 2.24 to 7.24 | 2.12 to 7.06 | 2.43 to 7.26 |
| Least overlap of adjacent bands (% of a band's span) | 77.5 | 74.9 | 79.7 |
| Band step at code 512, smallest to largest (%) | 3.7 to 7.7 | 3.4 to 8.8 | 3.4 to 6.8 |
| Base DAC span, least over the bands (% of code 512) | 36.2 | 34.1 | 36.0 |
| Detune DAC span (% at 4 GHz) | 9.13 | 8.57 | 14.55 |
| Supply sensitivity at 4 GHz (GHz/V; the project's limit 0.5) | 0.005 | 0.441 | 0.105 |
| Code headroom at 3.2, 4.0 and 4.8 GHz (codes) | 453, 489, 438 | 469, 454, 402 | 477, 484, 490 |
| Start-up from power-up, band 0 code 0 (ns) | 3.67 | 9.19 | 2.79 |
| Start-up from power-up, band 15 code 1023 (ns) | 2.37 | 4.10 | 1.81 |
| Fastest `ckl` that the search can choose (GHz) | 0.948 | 0.923 | 0.973 |
| Ring supply power at 4 GHz (mW) | 0.83 | 0.64 | 0.77 |
| CPU time (minutes) | 14.1 | 16.3 | 14.6 |

![Ring tuning at tt, ss and ff](doc/plots/tuning.png)

The plot is drawn by `benches/plot_tuning.py` from the band tables of the
same three osc runs (`make tuning` draws it again from the runs of the last
`make test`).

The supply sensitivity comes down from 1.28 to 1.51 GHz/V on the first cut
to within 0.5 GHz/V at every corner, because the tails' reference is held at
the tails' drain voltage and the PMOS sources are cascoded from `pbias`
(`doc/notes/ring_supply_sensitivity.rst`). Its margin is smallest at ss.
The detune DAC spans 8.6 to 14.6% at 4 GHz, far more than the lock range
(0.7 to 1.4% either way), so its LSB is not yet the 1/64 of the smallest
lock range that the plan asks for (`ring_dac_units` in `signoff/pending`).

### Reference path

The reference buffer and the pulse generator with their loads in the IP and
the IP's bias cell, fed through 50 ohm with 30 ps edges: at 400 and 600 MHz
with common modes of 0.30 and 0.45 V, at 500 MHz in each quadrant and with
injection off, and with the supply 10 mV up and down. The pulse's width
comes from a resistor into a gate load and a short inverter chain, and one
pulse is steered to the selected injection input by a pass gate. Run:
`signoff sim signoff/hawq.toml refpulse --corner C` (bench `refpulse`,
schematic). `signoff run` leaves this bench out, since no row of the
specification reads its figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pulse width, least to most over the cases (ps) | 31.3 to 31.6 | 38.2 to 38.7 | 26.8 to 26.9 |
| Reference crossing to the pulse's rising edge, 500 MHz (ps) | 49.5 | 68.3 | 37.0 |
| `pck` rising edge against the pulse centre, worst (ps) | +0.47 | +0.46 | +0.53 |
| Spread of the pulse delay over the four outputs (ps) | 0.0005 | 0.0002 | 0.0002 |
| Duty cycle of `ref` (%) | 50.02 | 50.05 | 50.03 |
| Pulses per reference edge | 1 | 1 | 1 |
| Idle or disabled injection output, highest (mV) | 2.5 | 2.0 | 3.1 |
| Pulse centre against the supply, reference path (ps/mV) | -0.119 | -0.150 | -0.079 |
| Power of `refbuf` and `pulsegen` at 500 MHz (uW) | 12.8 and 3.8 | 12.7 and 3.7 | 16.6 and 4.5 |
| CPU time (minutes) | 6.4 | 6.4 | 7.1 |

`pck` clocks bbpd B within 0.6 ps of the pulse centre at every corner. The
width is 1.23 times wider at ss than at tt, because its resistor and the
transistors both slow down there, and this adds to the spread of the
injection strength (see Injection).

### Crossings

Every block runs its shortest bench at the four crossings: ss at -40 C and
0.665 V, ff at 0.665 V and 125 C, ss with passives at 0.8, and ff with
passives at 1.2. The `crossings` bench runs the ring's current ranges, the
bands that bracket 3.1 and 5.0 GHz and the pulse generator there, and its
figures are the project's rows at ss and ff. `make crossing-blocks` runs the
reference path (`refpulse_crossings`) and the divider, detector and buffer
(`blocks_crossing`) at ss and ff. The divider is driven at the band edges of
5.0 and 3.1 GHz, the detector with 5 mV of input whose sign flips between
clock edges, and the buffer at both band edges with a 40 fF lane load. All
runs are schematic, on the cells of commit 87dc61a.

| Crossing | Range chosen | Lowest and highest frequency (GHz) | Least overlap (%) | Fastest `ckl` (GHz) | Pulse width (ps) | `pck` against the pulse centre (ps) |
|---|---|---|---|---|---|---|
| ss, -40 C, 0.665 V | 3 | 1.79 to 5.09 | 50.8 | 0.641 | 35.7 to 35.9 | +0.37 |
| ff, 125 C, 0.665 V | 0 | 2.83 to 7.90 | 80.4 | 1.035 | 29.1 to 29.2 | +0.39 |
| ss, passives at 0.8 | 0 | 2.65 to 7.91 | 81.3 | 1.024 | 29.5 to 29.9 | +0.45 |
| ff, passives at 1.2 | 3 | 1.82 to 6.16 | 77.6 | 0.814 | 36.1 to 36.2 | +0.77 |

The bands cover 3.1 to 5.0 GHz at every crossing, and the pulse width stays
within 25 to 40 ps. Slow and cold the top band reaches 5.09 GHz at the
highest range, the thinnest margin of the plan. The fastest `ckl` that any
setting the search can choose is 1.035 GHz, fast and hot, so the logic must
close timing at 0.97 ns. The pulse widths come from the `crossings` bench
and the `refpulse_crossings` sweep, and `pck` from the latter.

The next table gives the divider, detector and buffer figures.

| Crossing | div8 ratio at 5.0 and 3.1 GHz | bbpd decision fall and rise (ps) | outbuf duty at 5.0 and 3.1 GHz (%) |
|---|---|---|---|
| ss, -40 C, 0.665 V | 8.0006 and 8.0010 | 125.2 and 102.9 | 51.03 and 50.84 |
| ff, 125 C, 0.665 V | 8.0005 and 8.0007 | 65.4 and 49.9 | 50.60 and 50.58 |
| ss, passives at 0.8 | 8.0003 and 8.0005 | 93.3 and 70.2 | 49.68 and 49.90 |
| ff, passives at 1.2 | 8.0011 and 8.0015 | 80.7 and 67.4 | 51.34 and 51.22 |

The three blocks work at every crossing. The divider divides by 8, the
detector's decisions reach both rails, and the buffer's duty cycle stays
within 1.4% of half. CPU time: 13.0 and 14.0 minutes for `crossings` at ss
and ff, 4.0 and 3.9 for `refpulse_crossings`, and 0.43 and 0.45 for
`blocks_crossing`.

### Injection

The main ring alone, with its loads in the IP (four buffers with lane loads,
the divider and bbpd B), is injected in quadrant 0 by the pulse generator
from the reference buffer. A reference 2.5% above and then 2.5% below an
eighth of its free-running frequency makes it slip through every phase in a
few cycles. Each pulse's phase correction is read against the phase at which
it hit, a five-harmonic Fourier series is fitted to the corrections of both
runs, and the lock edges are the detunes that its largest and smallest
correction just cancel. The injection strength is A = 2π · 8 · (lock range
either way), the largest phase correction of one pulse. Each injection input
switches a resistor of 11 kohm (times the passive scale) onto the opposite
output. Run: `signoff sim signoff/hawq.toml inject --corner tt` (bench
`inject`, schematic; `make inject` also draws the plot below).

| Figure | tt |
|---|---|
| Free-running frequency at band 12, code 567 (GHz) | 4.0093 |
| Slip onsets, reference above and below (MHz) | 505.20 and 497.98 |
| Lock range either way (% of frequency) | 0.719 |
| Injection strength A (rad) | 0.362 |
| Centre of the lock range against an eighth of the free-running frequency (%) | +0.085 |
| Rms residual of the fitted correction curve (% of its half span) | 0.63 |
| Phase at the pulse across the lock range (degrees of the output) | 203.2 |
| Phase at the pulse at half the lock range, above and below the centre (degrees) | +26.7 and -67.1 |
| Pulse at the ring: width and delay from the reference (ps) | 32.8 and 41.3 |
| CPU time (minutes) | 16.2 |

![Correction of one pulse against the phase it hits, tt](doc/plots/inject_tt.png)

The plot is drawn by `benches/plot_inject.py` from the curve that the same
run writes (`inject_curve.csv`). The curve is not symmetric: the phase at
the pulse moves more than twice as far for half the lock range below the
centre as above it, so the detune table must come from the measured slip
onsets rather than from a sine (DR-2).

The model bench's own injection run, with pulses every 3 7/16 ring periods,
gives A = 0.367, 0.707 and 0.315 rad and lock ranges of 0.73, 1.41 and
0.63% either way at tt, ss and ff (bench `model`). A stays below the 0.75
that the deskew plan allows at ss, but falls 10% below 0.35 at ff, and at tt
it is below the 0.55 rad that the jitter budget assumes. The spread from ff
to ss is 2.2, above the 2.14 that the window can hold: the ring takes about
1.6 times the phase for the same charge at ss as at tt, and the pulse is
1.23 times wider there (`doc/notes/inject_strength_corners.rst`,
`ring_injection_strength` in `signoff/pending`).

### Quadrature

The main ring with its loads in the IP (four output buffers with 40 fF lane
loads, the divider and its dummy on Q, the detector pins and the bias cell)
runs free at the band and code nearest 4 GHz, found at zero mismatch. Each
of 20 named seeds (`tests/cases/mismatch_seeds.txt`) adds a 15 mV sigma
threshold offset (`delvtrand`) to every transistor of a flattened copy of
the netlist (`hawq/mismatch.py`), and each seed's band and code are moved to
4 GHz before its spacing is measured. The error is the largest deviation of
the four spacings ck0 to ck90 to ck180 to ck270 to ck0 from a quarter
period, read at the end of each spacing's approach and given at 250 ps. A
seed that cannot reach 4 GHz, does not settle or fails to simulate is a
miss with its reason, a run that loses its time step is retried at 2 ps,
and any miss fails the row, since the worst over the seeds measured is then
only a lower bound (`doc/notes/quad_missed_seeds.rst`). Run:
`signoff sim signoff/hawq.toml quad --corner C` on the bench of commit
db6b120 (bench `quad`, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Spacing error at zero mismatch (ps) | 0.81 | 0.34 | 0.47 |
| Worst error over the seeds measured (ps), and its seed | 13.59, topaz | 10.78, cobalt | 9.20, garnet |
| Seeds measured and missed | 14 and 6 | 15 and 5 | 6 and 14 |
| Misses out of the bands | 5 | 5 | 8 |
| Misses not settled | 1 | 0 | 6 |
| CPU time (minutes) | 8.2 | 4.5 | 15.0 |

The row is missed at every corner, by the measured seeds alone. The single
pair and latch devices of each stage spread the spacing by several ps
(DR-25), and the ring's current reference, still single devices in weak
inversion, moves a seed's frequency beyond the bands (DR-22). Both are
repaired with the redesign of the ring's bias and stages. At ff seven seeds
still run above 4 GHz at band 0 and code 0, and six seeds at ff and one at
tt alternate their period from cycle to cycle, a cause not yet found
(`doc/notes/quad_unsettled_seeds.rst`).

### Model

The phase-domain model (`hawq/model.py`, described in `doc/model.rst`) steps
the IP one reference period at a time. Each period the phase advances by the
fitted tuning at the code and band plus the supply sensitivity times the
supply and the detune, each pulse applies the fitted correction curve at the
phase where it hits, noise enters as a phase increment per cycle, and the
dividers, detectors and the replica's bang-bang loop act as the logic builds
them, with its gains and the main code's 0.75 LSB hysteresis. The model bench
fits it at each corner from block runs through the sign-off header and
netlist. It measures the tuning and DAC gain, the supply sensitivity, the
correction curve of one pulse, and the impulse sensitivity function from 48
small charge kicks of both signs through 0.2 fF at `ip` and `qp`. It reads
`.noise` of every ring device by drain node at 16 points of the cycle, so
each device keeps its sign in the ISF's DC term and flicker upconversion is
counted. The bias cell's noise at `nbias` enters as one frequency-modulation
path into both stages, through the ring's measured gain against `nbias`.
Random jitter is a model estimate at 4 GHz, 10 kHz to 250 MHz, reference
noise excluded, at the worst of nine detunes from -0.35 to +0.65 of the lock
range. The main code's steps under the replica's own noise are printed as
wander, apart from it. Run: `signoff sim signoff/hawq.toml model --corner C`
on commit a4059fc (bench `model`, fitted to schematic runs).

| Figure | tt | ss | ff |
|---|---|---|---|
| `rj_ps`, model estimate (ps rms; limit 4 at tt) | 24.89 | 17.66 | 29.76 |
| Worst detune (share of the lock range), slope k there | -0.35, 0.16 | -0.35, 0.48 | -0.23, 0.08 |
| Bias path through `nbias` (ps) | 24.42 | 16.74 | 29.16 |
| Ring devices (ps) | 4.81 | 5.62 | 5.97 |
| of which reference mirror and DACs, stages, tails (ps) | 3.66, 2.41, 1.99 | 2.45, 4.46, 2.40 | 4.66, 2.64, 2.63 |
| Pulse path (ps) | 0.10 | 0.19 | 0.05 |
| Ring gain against `nbias` (GHz/V) | 35.5 | 28.6 | 41.2 |
| 1/f³ corner, ring devices and bias path (kHz) | 121 and 52 | 54 and 50 | 105 and 50 |
| `wander_ps`, main code's steps, worst detune (ps) | 3.15 | 1.04 | 5.12 |
| Replica's largest offset in the wander runs (ps) | 457 | 664 | 368 |
| Injection strength A (rad) | 0.367 | 0.707 | 0.315 |
| CPU time, characterisation (minutes) | 6.22 | 5.78 | 6.69 |

The jitter misses the row by a factor of six at tt. The bias cell puts about
48 nV/√Hz on `nbias`, 1 mV there moves the ring by 35 MHz, and the
injection corrects the phase only below about k·f_ref/2π (13 MHz at tt), so
the bias path alone gives 24.4 ps. The earlier model, which added the bias
per stage through the ISF and cancelled the DC terms, put it at 4.89 ps
(`doc/notes/model_flicker_upconversion.rst`,
`doc/notes/model_random_jitter.rst`). The same noise walks the replica, whose
loop then holds it only within 368 to 664 ps, and at ss the wander run no
longer counts it as locked. The `nbias` filter and an injection strength
near 0.55 rad are the next circuit changes. The ring's own devices still
give 4.8 to 6.0 ps, because the weak side of the correction curve (k = 0.08
to 0.16 at tt and ff) passes their noise. The full split by source and
corner is in `doc/model.rst`.

![Output phase noise by source at the worst detune, model estimate, tt](doc/plots/phase_noise_tt.png)

The plot is drawn by `benches/plot_phase_noise.py` from the
`phase_noise.csv` of the same tt model run (`make phase-noise` draws it again
from the runs of the last `make test`).

### CPU time

CI prints the CPU time of each bench and corner after `signoff run`. The
figures below are from the sign-off run of `make test` on a clean clone of
commit 9e50569 with an empty HOME, which ended in SIGNOFF OPEN in 46 minutes
from start to end, with up to eight simulations at a time on eight cores.
The quad bench was changed after that run, and its figures come from its
own runs (see Quadrature).

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 9.1 | 8.8 | 9.2 |
| `crossings` | | 7.1 | 6.7 |
| `loop` | 24.0 | 20.8 | 28.9 |
| `model` | 7.3 | 6.9 | 7.9 |
| `quad` (runs of its own, present bench) | 8.2 | 4.5 | 15.0 |
| `logic` (RTL, once) | 1.6 | | |
| `refpulse` (not in the sign-off run, run of its own) | 6.4 | 6.4 | 7.1 |
| `inject` (not in the sign-off run, run of its own) | 16.2 | | |

The sign-off run came to 150.0 CPU minutes with the quad bench of that
commit (11.8 minutes), so about 166 with the present one, below the 400 that
the plan allows and the 240 it aims at. No bench takes more than 45 CPU
minutes at a corner, and the loop bench at ff comes closest, with 28.9. The
planted logic fault adds one logic bench run (about 2.3 CPU minutes), and
pytest about 3 minutes.

The transistor run of the loop bench now simulates about 110 ns of the
whole IP. The next table gives the devices of each cell, flattened, and
their count in the IP.

| Cell | Transistors | Ideal resistors | Instances in the IP |
|---|---|---|---|
| `ring` | 170 | 24 | 2 |
| `pulsegen` | 80 | 2 | 1 |
| `div8` | 52 | 2 | 4 |
| `refbuf` | 24 | 0 | 1 |
| `bias` | 24 | 5 | 1 |
| `bbpd` | 21 | 0 | 3 |
| `outbuf` | 8 | 1 | 8 |

The IP holds 803 transistors.

## Tools and commands

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys
with `read_slang`, OpenSTA (`sta`), the ASAP7 kit under `$PDK_ROOT` and the
stock OpenROAD flow's ASAP7 platform under `$FLOW_HOME`, and `signoff`, the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every miss stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Sets up the Python environment, runs the closed loop at tt (`signoff sim signoff/hawq.toml loop --corner tt`) and writes `doc/plots/lock_tt.png` |
| `make test` | Sets up the Python environment and runs what CI runs: pytest, `signoff run signoff/hawq.toml`, then prints `signoff/pending`, the CPU time of each bench and corner, and the ring's spread against tt |

Longer runs that CI does not make: `make quadrants` (lock in each quadrant
in turn at tt, from the models and netlist of `make run`), `make inject`
(injection strength and lock range at `CORNER`, tt by default, and
`doc/plots/inject_tt.png` at tt), `make loop-full` (the whole loop on
transistors from the characterised codes at `CORNER`) and `make loop-fine
PRESET=band,code_rep,code_main` (the transistor run at tt with a 1 ps
step). `make crossing-blocks` runs the reference
path, divider, detector and buffer at the four crossings, from the ss and ff
corners. `make tuning` draws `doc/plots/tuning.png`
from the osc runs of the last `make test`, and `make phase-noise` draws
`doc/plots/phase_noise_tt.png` from its tt model run.

Both commands create `.venv` with NumPy, SciPy, cocotb, pytest and Matplotlib
from PyPI. CI calls `.ci/run`, which checks the tools and runs `make test`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | Leaf cells: `refbuf`, `pulsegen`, `ring`, `div8`, `bbpd`, `bias`, `outbuf` |
| `netlist/hawq.sp` | Top netlist of the analog part |
| `rtl/` | Logic in SystemVerilog, top module `hawq_logic` |
| `benches/` | Sign-off benches (`osc.py`, `crossings.py`, `loop.py`, `quad.py`, `model.py`), the benches outside the sign-off run (`refpulse.py`, `blocks_crossing.py`, `inject.py`), the cosimulation wrapper, the logic power script, the CPU-time and spread reports and the plot scripts |
| `hawq/` | The phase-domain model (`model.py`), the mismatch seeds (`mismatch.py`), measurement code and the ngspice runner used by the benches |
| `behav/` | Behavioural stand-ins of the cells, used to close the first loop |
| `tests/` | pytest tests of the measurement code, and the logic's self-checking testbench |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `doc/` | Design review table, model description, design notes and plots |

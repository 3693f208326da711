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
  [bias] --> nbias (rings,     |         v                 v  ckl (logic clock)             |
              pulsegen)        +--ref--> [ logic: window counters, bang-bang loop, base-code  <--+
                                            path, lock and loss-of-reference detection ]
                                            | band, code and detune of each ring, quad, inj_en, det_sel
```

## Results

Every figure below comes from a transistor schematic simulated in ngspice 45
at the corner named, unless it says otherwise. The corners are tt (0.70 V,
25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C), with ideal resistors and
capacitors spread by 20% along with the process. The logic's power comes from
OpenSTA on its Yosys netlist with the kit's typical Liberty. The random
jitter is a model estimate from the impulse sensitivity function and
`.noise`, as the specification asks, and no block is drawn.

| Row of the specification | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `range_low`, lowest frequency (GHz) | at most 3.2 | 1.90 | 2.19 | 2.24 | osc |
| `range_high`, highest frequency (GHz) | at least 4.8 | 6.28 | 7.39 | 6.87 | osc |
| `band_overlap` (%) | at least 15 | 74.0 | 75.6 | 77.1 | osc |
| `lock_typical`, `lock_corners` (ns) | at most 100 | 25.0 | 5.0 | 27.0 | loop |
| `power` (mW) | at most 12 at tt | 2.39 | | | loop |
| `replica_polarity`, the project's own row | 0 | 0 | 0 | 0 | loop |
| `logic_bench` failed checks, `logic_reset` unknown outputs | 0 | 0 and 0 | | | logic (RTL) |
| `missing_edge`, reference cycles from a missing edge to `lock` falling | at most 8 | 3 | | | logic (RTL) |
| `random_jitter`, 10 kHz to 250 MHz at 4 GHz, model estimate (ps rms) | at most 4 at tt | 6.68 (missed) | 6.37 | 6.43 | model |
| `quadrature`, spacing error before trim over 20 seeds (ps) | at most 8 | no figure | no figure | no figure | quad |

The random jitter misses its row, and the quadrature bench gives no figure
while seeds fall outside the ring's tuning range; both stand in
`signoff/pending` with their best figures. Every other row of the
specification is not built yet and stands there with its reason, as do the
parts not built (the calibration sequence, the cocotb bench of the logic
against the model, the deskew, supply and spur benches, the logic's OpenROAD
flow, layout and the datasheet).

### Closed loop

The whole IP, every analog block as transistors and the logic in `d_cosim`
under Icarus, starts from power-up with preset codes for 4.0 GHz at a 500 MHz
reference fed through 50 ohm with 30 ps edges, and four 40 fF lane loads. At
24 ns the reference is delayed by 32 ps (45 degrees of the output), and
`lock_ns` is the time from then until the mean phase of the 8 output edges of
every later reference period stays within 2 ps of its final value, with at
least 20 cycles of hold. Runs: `signoff sim signoff/hawq.toml loop --corner C`
(bench `loop`, schematic; `make run` at tt, which also draws the plot below),
and the sign-off run of `make test` on a clean clone of commit 8b3bec7, which
printed the same figures; the CPU times are from the latter.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band and base code (from the ring's tuning at the corner) | 11, 486 | 8, 500 | 9, 450 |
| `lock_ns`, from the 45 degree step to settled within 2 ps (ns; limit 100) | 25.0 | 5.0 | 27.0 |
| `replica_polarity_errors` (early and late spans judged) | 0 (2, 2) | 0 (1, 2) | 0 (2, 2) |
| Supply power of the analog blocks, last 20 cycles (mW) | 1.937 | 2.004 | 2.016 |
| Logic power, OpenSTA with the typical Liberty at the run's `ckl` (mW) | 0.452 | 0.452 | 0.450 |
| `power_mw` (mW; limit 12 at tt) | 2.39 | 2.46 | 2.47 |
| CPU time of the bench in CI, ring tuning included (minutes) | 26.4 | 20.8 | 34.1 |

The main ring settles most slowly at tt and ff, where its phase is still
pulling in from power-up when the step comes, and the injection strength at
tt is A = 0.41 rad (see Injection). The bench
takes more than the 30 CPU minutes a corner that the plan allows at ff, and
about 30 at tt: a second `make test` on a clean clone of the next commit took
30.6, 24.8 and 38.8 minutes, and with eight simulations sharing the machine
the same runs took 33.6, 27.0 and 43.2. The specification's two-run form that
would replace it is not built; this stands in `signoff/pending` as
`loop_two_run`.

The replica's loop is still acquiring during this run: its code swings with
the high-gain acquisition filter and its divided clock wanders up to a whole
half period early and late. The bench judges every bbpd A decision after the
step against the replica's actual phase error, and the code over every span
of 4 cycles that stays early or late by 50 ps or more, 6 cycles later, the
logic's latency (`replica_polarity_errors`, which the project's row
`replica_polarity` holds to zero; at least one early and one late span must
be seen, or the bench fails). To push the replica further each way, the
reference is also delayed by 500 ps at 44 ns and advanced back at 68 ns. That
is two output periods, so the pulses keep hitting the main ring at the same
phase, and the main ring's phase is read against the reference less those
steps: it stays locked through them.

![Closed-loop lock transient at tt](doc/plots/lock_tt.png)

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

Each quadrant step moves the output a quarter period earlier, within 1.3% of
a quarter (0.8 ps). The run locked in every quadrant without help from the
logic, which only steps the phase code. CPU time of the run: 64.3 minutes
for 184 ns.

### Ring oscillator

The ring with its loads in the IP (four output buffers with lane loads, the
divider and the detector pins), at codes 0, 512 and 1023 of every band. Run:
`signoff sim signoff/hawq.toml osc --corner C` (bench `osc`, schematic). The
spread is against tt at code 512 of band 11, the band nearest 4 GHz at tt, and
the worst over all bands (`benches/osc_spread.py`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Range, lowest band code 0 to highest band code 1023 (GHz) | 1.90 to 6.28 | 2.19 to 7.39 | 2.24 to 6.87 |
| Least overlap of adjacent bands (% of a band's span) | 74.0 | 75.6 | 77.1 |
| Band step at code 512, smallest to largest (%) | 3.9 to 8.3 | 4.2 to 7.7 | 3.6 to 7.4 |
| Base DAC span, least over the bands (% of code 512) | 33.7 | 31.8 | 34.2 |
| Detune DAC span, -63 to +63 (% at 4 GHz) | 3.00 | 2.59 | 3.43 |
| Supply sensitivity at 4 GHz (GHz/V) | 1.28 | 1.51 | 1.32 |
| Spread against tt at band 11, and the worst band (%) | | +20.1; +20.1 in band 11 | +13.0; +18.4 in band 0 |
| Code headroom at 3.2, 4.0 and 4.8 GHz (codes) | 490, 505, 390 | 503, 502, 501 | 495, 468, 494 |
| Start-up from power-up, band 0 code 0 (ns) | 3.89 | 7.89 | 2.88 |
| Start-up from power-up, band 15 code 1023 (ns) | 2.58 | 3.71 | 2.03 |
| Ring supply power at 4 GHz (mW) | 0.66 | 0.71 | 0.67 |

![Ring tuning at tt, ss and ff](doc/plots/tuning.png)

The plot is drawn by `benches/plot_tuning.py` from the band tables of the
same three osc runs (`make tuning` draws it again from the runs of the last
`make test`).

The bands meet the range and overlap rows with wide margin at every corner.
The ring runs faster at ss than at tt. Its supply current there is 14% above
tt (0.71 mW at 0.665 V against 0.66 mW at 0.70 V), because a constant-gm bias
raises the current as the mobility falls at 125 C. The supply sensitivity is above the 1 GHz/V that the
supply-jitter budget assumed, at every corner; it stands in `signoff/pending`
until the supply bench is built.

### Reference path

The reference buffer and the pulse generator with their loads in the IP and
the IP's bias cell, fed through 50 ohm with 30 ps edges: at 400 and 600 MHz
with common modes of 0.30 and 0.45 V, at 500 MHz in each quadrant and with
injection off, and with the supply 10 mV up and down. Run: `signoff sim
signoff/hawq.toml refpulse --corner C` (bench `refpulse`, schematic, rerun
on the committed cells for this table). `signoff run` leaves this bench out,
since no row of the specification reads its figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pulse width, least to most over the cases (ps) | 32.2 to 32.7 | 30.8 to 31.1 | 33.0 to 33.5 |
| Reference crossing to the pulse's rising edge, 500 MHz (ps) | 46.9 | 64.3 | 35.3 |
| `pck` rising edge against the pulse centre, worst (ps) | -0.06 | +1.67 | +0.70 |
| Spread of the pulse delay over the four outputs (ps) | 0.0004 | 0.0000 | 0.0000 |
| Duty cycle of `ref`, worst (%) | 50.02 | 50.05 | 50.03 |
| Pulses per reference edge | 1 | 1 | 1 |
| Idle or disabled injection output, highest (mV) | 1.5 | 1.1 | 2.1 |
| Pulse centre against the supply, reference path (ps/mV) | -0.093 | -0.120 | -0.060 |
| Power of `refbuf` and `pulsegen` at 500 MHz (uW) | 12.8 and 2.9 | 12.7 and 2.8 | 16.6 and 3.5 |
| CPU time (minutes) | 10.3 | 10.6 | 10.6 |

`pck` clocks bbpd B within 1 ps of the pulse centre at tt and ff, and
1.7 ps late at ss, where an ideal bias current had given 1.0 ps (DR-3).

### Crossings

The reference path, the divider, the detector and the output buffer each
run their shortest bench at the four crossings: ss at -40 C and 0.665 V, ff
at 0.665 V and 125 C, ss with passives at 0.8, and ff with passives at 1.2.
Runs: `make crossing-blocks`, which runs the benches `refpulse_crossings`
and `blocks_crossing` at ss and ff (schematic, committed cells). The
divider is driven at the band edges of 5.0 and 3.1 GHz, the detector with
5 mV of input whose sign flips between clock edges, and the buffer at both
band edges with a 40 fF lane load.

The next table gives the divider, detector and buffer figures.

| Crossing | div8 ratio at 5.0 and 3.1 GHz | bbpd decision fall and rise (ps) | outbuf duty at 5.0 and 3.1 GHz (%) |
|---|---|---|---|
| ss, -40 C, 0.665 V | 8.0006 and 8.0010 | 123.7 and 101.4 | 51.03 and 50.84 |
| ff, 125 C, 0.665 V | 8.0005 and 8.0007 | 63.2 and 47.6 | 50.60 and 50.58 |
| ss, passives at 0.8 | 8.0003 and 8.0005 | 90.6 and 67.5 | 49.68 and 49.90 |
| ff, passives at 1.2 | 8.0011 and 8.0015 | 79.7 and 66.4 | 51.34 and 51.22 |

The three blocks work at every crossing. The divider divides by 8, the
detector's decisions reach both rails, and the buffer's duty cycle stays
within 1.4% of half. CPU time: 0.76 and 0.77 minutes at ss and ff.

The committed pulse generator does not hold its width there. Its width
follows the bias current, which goes as 1/R and rises with temperature.
The next table gives the generator's figures from the same sweep of
frequencies and common modes.

| Crossing | Pulse width (ps) | `pck` against the pulse centre, worst (ps) |
|---|---|---|
| ss, -40 C, 0.665 V | no figure: the operating point of the 400 MHz run fails | |
| ff, 125 C, 0.665 V | 20.8 to 21.0 | +2.16 |
| ss, passives at 0.8 | 17.7 | +4.66 |
| ff, passives at 1.2 | 59.3 | +0.80 |

Three crossings fall outside the 25 to 40 ps that the pulse must keep, and
the slow and cold one has no operating point. A pulse generator timed by a resistor
into a gate load held 29.1 to 36.2 ps at the four crossings and 26.8 to
38.75 ps at the corners in its own runs, but it is not committed yet: it
waits for the loop bench that runs with it (`signoff/pending`,
`pulsegen_crossings`).

### Injection

The main ring alone, with its loads in the IP (four buffers with lane loads,
the divider and bbpd B), is injected in quadrant 0 by the pulse generator
from the reference buffer. A reference 2.5% above and then 2.5% below an
eighth of its free-running frequency makes it slip through every phase in a
few cycles. Each pulse's phase correction is read against the phase at which
it hit, a five-harmonic Fourier series is fitted to the corrections of both
runs, and the lock edges are the detunes that its largest and smallest
correction just cancel. The injection strength is A = 2π · 8 · (lock range
either way), the largest phase correction of one pulse. Run: `make inject`
(`benches/inject.py` at tt, schematic, band 11 and code 486 from the ring's
tuning run).

| Figure | tt |
|---|---|
| Free-running frequency at band 11, code 486 (GHz) | 4.0063 |
| Slip onsets, reference below and above (MHz) | 496.23 and 504.43 |
| Lock range either way (% of frequency) | 0.819 |
| Injection strength A (rad) | 0.412 |
| Centre of the lock range against an eighth of the free-running frequency (%) | -0.091 |
| Rms residual of the fitted correction curve (% of its half span) | 1.32 |
| Phase at the pulse across the lock range (degrees of the output) | 201.7 |
| Phase at the pulse at half the lock range, above and below the centre (degrees) | +33.2 and -63.4 |

![Correction of one pulse against the phase it hits, tt](doc/plots/inject_tt.png)

The plot is drawn by `benches/plot_inject.py` from the curve that the same
run writes (`build/inject/inject_curve.csv`).

A = 0.41 rad lies inside the 0.35 to 0.75 rad that the deskew plan holds it
to (DR-1). The curve is not symmetric: the phase at the pulse moves twice as
far for half the lock range below the centre as above it, so the detune
table must come from the measured slip onsets rather than from a sine
(DR-2). The same deck stops at ff with "Timestep too small" before the pulses
start (`doc/notes/inject_ff_time_step.rst`); the run is therefore a make
target at tt, which is where the figures are asked for, and not a bench of
the sign-off run. CPU time: 13.4 minutes.

The model bench's own injection run, with pulses every 3 7/16 ring periods,
gives A = 0.426, 0.646 and 0.416 rad and lock ranges of 0.85, 1.29 and 0.83%
either way at tt, ss and ff (bench `model`, schematic). A stays inside 0.35
to 0.75 rad at every corner but below the 0.55 rad that the jitter budget
assumes at tt (`signoff/pending`).

### Quadrature

The main ring with its loads in the IP (four output buffers with 40 fF lane
loads, the divider, the detector pins and the bias cell) runs free at the
band and code nearest 4 GHz, found at zero mismatch. Each of 20 named seeds
(`tests/cases/mismatch_seeds.txt`) adds a 15 mV sigma threshold offset
(`delvtrand`) to every transistor of a flattened copy of the netlist
(`hawq/mismatch.py`), and each seed's band and code are moved to 4 GHz before
its spacing is measured. The error is the largest deviation of the four
spacings ck0 to ck90 to ck180 to ck270 to ck0 from a quarter period, read at
the end of each spacing's approach and given at 250 ps. Run: `signoff sim
signoff/hawq.toml quad --corner C` (bench `quad`, schematic); the figures
below are from `make test` on a clean clone, with the ring, buffers, divider
and bias cell as committed.

| Figure | tt | ss | ff |
|---|---|---|---|
| Spacing error at zero mismatch (ps) | 0.32 | 0.55 | no figure |
| Spacings at zero mismatch (ps) | 62.28, 62.78, 62.22, 62.77 | 62.06, 62.78, 62.11, 62.78 | |
| Worst error over the seeds measured (ps) | 7.84 (12 seeds) | 8.86 (14 seeds) | |
| Mean error over the seeds measured (ps) | 5.37 | 5.79 | |
| Seeds not measured | 8 | 6 | 20 |
| CPU time (minutes) | 16.9 | 9.2 | 0.7 |

The row is not met. A seed is not measured when its ring stops or cannot be
brought to 4 GHz by any band and code, because the ring's current still comes
through single devices in its reference (the bias cell, the reference mirror
and the tail reference), which spread its frequency from below 1 GHz to above
5 GHz. At ff the zero-mismatch tuning deck loses its time step at the bias
cell's enable node under every integration setting the bench tries, so no
seed runs there (`doc/notes/quad_time_step.rst`). The I to Q spacings are
short and the Q to I spacings long at zero mismatch, because the divider and
the selected detector tap load the I half only (DR-13).

### Model

The phase-domain model (`hawq/model.py`, described in `doc/model.rst`) steps
the IP one reference period at a time. Each period the phase advances by the
fitted tuning at the code and band plus the supply sensitivity times the
supply and the detune, each pulse applies the fitted correction curve at the
phase where it hits, noise enters as a phase increment per cycle, and the
dividers, detectors and the replica's bang-bang loop act as on transistors.
The model bench fits it at each corner from block runs through the sign-off
header and netlist: tuning and DAC gain, supply sensitivity, the correction
curve of one pulse, the impulse sensitivity function from 12 small charge
kicks in one transient, and `.noise` at 16 bias points of the cycle. Random
jitter is a model estimate at 4 GHz, 10 kHz to 250 MHz, reference noise
excluded, at the worst of nine detunes from -0.35 to +0.65 of the lock range.
Run: `signoff sim signoff/hawq.toml model --corner C` (bench `model`, fitted
to schematic runs of the committed cells).

| Figure | tt | ss | ff |
|---|---|---|---|
| `rj_ps`, model estimate (ps rms; limit 4 at tt) | 6.68 | 6.37 | 6.43 |
| Worst detune (share of the lock range) | -0.10 | -0.35 | +0.03 |
| Ring devices, white (ps) | 6.48 | 6.26 | 6.14 |
| of which the bias cell (ps) | 5.93 | 5.43 | 5.64 |
| Replica code steps, worst case (ps) | 1.48 | 1.14 | 1.84 |
| Injection strength A (rad) | 0.426 | 0.646 | 0.416 |
| CPU time, characterisation (minutes) | 7.40 | 6.07 | 9.16 |

The jitter misses the row at tt. Most of it is the bias cell's noise,
mirrored into the stage tails, and the weak side of the correction curve
(k = 0.18 near d = -0.1) passes it below about 15 MHz
(`doc/notes/model_random_jitter.rst`). Filtering `nbias` at each ring, a
larger A and hysteresis on the main ring's base code are the changes that
the model shows to bring it near 2.5 ps. The full split by source and corner
is in `doc/model.rst`.

![Output phase noise by source at the worst detune, model estimate, tt](doc/plots/phase_noise_tt.png)

The plot is drawn by `benches/plot_phase_noise.py` from the
`phase_noise.csv` of the same tt model run (`make phase-noise` draws it again
from the runs of the last `make test`). At ff the characterisation takes
longer, because its injection deck loses its time step with the trapezoidal
rule and is run again with Gear's rule.

### CPU time

CI prints the CPU time of each bench and corner after `signoff run`. The
figures below are from the sign-off run of `make test` on a clean clone of
commit 8b3bec7, with three simulations at a time on eight cores (34.7 minutes
from start to end, pytest included), and from the separate runs named above.

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 9.0 | 8.3 | 9.0 |
| `loop` | 26.4 | 20.8 | 34.1 |
| `logic` (RTL, once) | 0.34 | | |
| `quad` (sign-off run of `make test`, eight benches sharing the machine) | 16.9 | 9.2 | 0.7 (stopped) |
| `model` (`signoff sim`, three at a time) | 8.1 | 7.0 | 10.0 |
| `refpulse` (not in the sign-off run, with the bias cell) | 10.3 | 10.6 | 10.6 |
| `make quadrants` (not in CI) | 64.3 | | |
| `make inject` (not in CI) | 13.4 | | |

The `quad` and `model` benches add about 52 CPU minutes to the sign-off
run, which before them added up to 107.9 CPU minutes. The whole run thus
comes to about 160 to 175 CPU minutes, below the 400 that the plan allows and
the 240 it aims at. With eight benches sharing the machine every bench runs
slower: in the sign-off run of commit 8496942, `osc` took 15.4, 15.1 and 16.0
CPU minutes and `loop` 49.0 at tt, over the 45 a corner that the plan allows
(`signoff/pending`). A second run on a
clean clone of commit cfb017d, with the same benches and figures, took 123.1
CPU minutes (loop 30.6, 24.8 and 38.8; osc 9.6, 9.3 and 9.7) and 39.4 minutes
from start to end: the CPU time of a bench varies by some 15% from run to
run. `signoff run`
leaves the `refpulse` bench out, since no row of the specification reads its
figures; it is run by `signoff sim signoff/hawq.toml refpulse --corner C`. The
CPU time of a run grows with the load on the machine: the separate runs had
five to eight simulations sharing it.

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

Longer runs at tt that CI does not make, each from the models and netlist of
`make run` (which they start first if needed): `make quadrants` (lock in
each quadrant in turn) and `make inject` (injection strength and lock range,
and `doc/plots/inject_tt.png`). `make crossing-blocks` runs the reference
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
| `benches/` | Sign-off benches (`osc.py`, `refpulse.py`, `loop.py`, `quad.py`, `model.py`), the injection run, the cosimulation wrapper, the logic power script, the CPU-time and spread reports and the plot scripts |
| `hawq/` | The phase-domain model (`model.py`), the mismatch seeds (`mismatch.py`), measurement code and the ngspice runner used by the benches |
| `behav/` | Behavioural stand-ins of the cells, used to close the first loop |
| `tests/` | pytest tests of the measurement code, and the logic's self-checking testbench |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `doc/` | Design review table, model description, design notes and plots |

=======================
Hawq phase-domain model
=======================

1. Description
==============

The model steps Hawq one reference period at a time and follows every edge
of the main ring, the replica's divided clock and the codes of the logic's
bang-bang loop. Its parameters are fitted from ngspice 45 runs of the
transistor schematic at the corner being judged, and the model bench
(``signoff sim signoff/hawq.toml model --corner C``, ``benches/model.py``)
makes those runs again at every corner, because benches share no results.
The model itself is ``hawq/model.py``. Every figure of this document that
comes from it is a model estimate.

2. Phase map
============

Phases are in output periods (UI) and are the delay of the ring's edges behind
the reference edge. The main ring's free-running frequency f at its base code
c, detune code and supply step gives the drift over one reference period,
δ = 8 − f / f_ref, which is positive when the ring is slower than eight times
the reference. The measured correction curve C(u) gives how far a pulse that
hits at phase u moves the edges earlier. The state of each period is updated
as the next table gives.

.. list-table:: Per-period update
   :header-rows: 1

   * - Step
     - Equation
   * - Reference step s (seconds)
     - u ← u − s / T_out, and the replica's offset r ← r − s
   * - Pulse of period k
     - u⁺ = u_k − C(u_k − e_k) with e_k the pulse's own timing error
   * - Edge i of period k, i = 0 to 7
     - u⁺ + δ (i + 1/2) / 8
   * - Mean phase of period k
     - u⁺ + δ / 2
   * - Next pulse
     - u_{k+1} = u⁺ + δ + n_k, with n_k the ring's own timing noise

The ring is locked where C(u) = δ, on the rising side of the curve. The lock
range either way is half the span of C, and the detune d is the drift less the
curve's mid value, as a share of that half span. For a sinusoidal curve of
amplitude A / 2π the phase at the pulse is asin(d) and the mean phase of the 8
edges is m(d) = asin(d) − A·d/2, which the unit tests check. The measured
curve is not a sine, so the model keeps its Fourier fit. The slope k = C'(u)
at the lock point is the share of a phase error that one pulse removes.

3. Replica loop and base code
=============================

bbpd A decides each reference period whether the replica's divided clock is
early against the nearest reference edge. After the logic's latency of 5
periods the decision moves the integral by 2^-14 LSB and adds a proportional
step of 2^-5 LSB, both against the decision, as the logic's tracking gains
do. A first-order delta-sigma
modulator turns the sum into the replica's 10-bit code. The replica's offset
then moves by 8 / f(code) − 1 / f_ref plus its own noise. The main ring's base
code follows the integer part of the integral with a fixed offset, never the
proportional step or the modulator. Both rings share the tuning fitted at the
corner, since the model has no mismatch.

4. Noise
========

The ring's timing noise is estimated from its impulse sensitivity function
(ISF) and from the noise of its devices at the bias points of its cycle,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The ISF h(t) (seconds of delay per coulomb) comes from 12
differential charge kicks of 0.2 fC into the I stage's outputs, spread over the
cycle in one transient. The noise current comes from ``.noise`` with the four
ring nodes held at 16 points of the cycle, as half the difference of the
currents in the sources on ``ip`` and ``in`` (the sparse solver, since KLU
breaks ``.noise``). The current is taken as one stationary noise whose level
follows the bias, so that the harmonic g_k of g(t) = h(t)·sqrt(S(t)) mixes
down the noise near k·f_out. White and flicker levels come from a fit of
S = W + F/f below 320 MHz. Both stages are taken as alike and uncorrelated.
The result is a free-running spectrum S_τ(f) = W_τ/f² + F_τ/f³.

Injection high-passes the ring's noise and low-passes the pulse's timing
error. With z = exp(j2πf/f_ref) the power gains are
|1 − z⁻¹|² / |1 − (1 − k) z⁻¹|² for the ring and k² / |1 − (1 − k) z⁻¹|² for
the pulse. The pulse's error is taken from the reference buffer's slow node,
its noise integrated at its switching point over its slew in the injection
run. The code steps of the main ring are simulated over 2^17 periods with the
replica on its own ring noise, and with the code that matches the reference
on an integer boundary, which is the worst case for the main ring. Each part is integrated from 10 kHz
to 250 MHz, and the parts add in power. Reference noise is excluded.

5. Fitted parameters
====================

The parameters and the runs that give them are listed in the next table.
Every run is a transistor schematic of the ring with the loads it has in the
IP (four output buffers with 40 fF lane loads, the divider and a detector).

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - Run
     - Method
   * - Band and base code nearest 4 GHz
     - Bands 8, 12 and 15 at code 512, and band 12 at code 768, then the
       chosen band at its guessed code and 128 codes either side
     - 1/f quadratic in the band, then a quadratic in the code
   * - DAC gain and curvature
     - As above
     - Quadratic through the three codes
   * - Supply sensitivity
     - The guessed code at the supply ±5%
     - Difference of the two frequencies
   * - Correction curve
     - The pulse generator fed by the reference buffer injects quadrant 0
       every 3 7/16 ring periods, 20 pulses
     - Four-harmonic Fourier fit of each pulse's correction against the phase
       it hit, in UI
   * - ISF and bias points
     - 12 kicks after a free-running window at the chosen code
     - Timing shift of each kick against the free-running line
   * - Device noise
     - ``.noise`` at 16 bias points, with per-device totals from 10 to
       100 MHz at every fourth point
     - White level, 1/f coefficient and the shape of the spectrum, and the
       shares of the bias cell, the ring's tail and DACs and the stages
   * - Pulse timing error
     - ``.noise`` of the reference buffer at its switching point
     - Rms voltage over the slew of the same node

The injection deck loses its time step at ff with the trapezoidal rule and is
then run again with Gear's rule at the same step (the bench prints
``inject_gear``). The injection runs every 3 7/16 periods rather than every 8
to save CPU time.
At tt this gave A = 0.428 rad against 0.426 rad for the same pulses every 8
periods, and the two curves differed by 1.5 degrees rms against a half span
of 24.4 degrees (ring before the current ranges were added). The slope of the
curve on its weak side is poorly fixed by some twenty pulses: on 22 pulses at
tt the fits of 3, 4 and 5 harmonics gave a least slope of 0.12, 0.16 and 0.14
near d = −0.1.

6. Results
==========

The figures of the next table come from the model bench at each corner.
Random jitter is a model estimate from the ISF and ``.noise``, at 4 GHz,
integrated from 10 kHz to 250 MHz, at the worst of nine detunes from −0.35 to
+0.65 of the lock range.

.. list-table:: Model bench figures by corner
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and base code nearest 4 GHz, range 1
     - 12, 591
     - 10, 478
     - 11, 441
   * - DAC gain (MHz/LSB)
     - 1.289
     - 1.359
     - 1.419
   * - Supply sensitivity at 4 GHz (GHz/V)
     - 1.226
     - 1.212
     - 1.313
   * - Injection strength A (rad)
     - 0.443
     - 0.662
     - 0.443
   * - Lock range either way (%)
     - 0.882
     - 1.317
     - 0.881
   * - Ring noise, white (s^2 Hz)
     - 3.39e-16
     - 6.57e-16
     - 4.16e-16
   * - Ring noise, flicker (s^2 Hz^2)
     - 1.26e-11
     - 2.54e-11
     - 1.2e-11
   * - Pulse timing error (fs rms)
     - 331
     - 346
     - 261
   * - Worst detune (share of the lock range)
     - -0.10
     - -0.35
     - +0.03
   * - rj_ps, random jitter (ps rms)
     - 6.54
     - 8.68
     - 7.29
   * - Ring devices, white (ps)
     - 6.40
     - 8.60
     - 7.14
   * - of which bias cell, tail and DACs, stages (ps)
     - 5.79, 2.08, 1.77
     - 7.33, 2.65, 3.64
     - 6.49, 2.34, 1.84
   * - Ring devices, flicker (ps)
     - 0.70
     - 0.93
     - 0.69
   * - Pulse path (ps)
     - 0.10
     - 0.11
     - 0.08
   * - Replica code steps, worst case (ps)
     - 1.11
     - 0.70
     - 1.30
   * - rj at detune -0.35 (ps), slope k
     - 5.68, 0.23
     - 8.68, 0.19
     - 6.04, 0.25
   * - rj at detune -0.10 (ps), slope k
     - 6.54, 0.17
     - 5.39, 0.54
     - 6.95, 0.19
   * - rj at detune +0.15 (ps), slope k
     - 5.21, 0.28
     - 4.77, 0.78
     - 6.38, 0.22
   * - rj at detune +0.40 (ps), slope k
     - 4.31, 0.42
     - 4.65, 0.86
     - 4.99, 0.38
   * - rj at detune +0.65 (ps), slope k
     - 4.18, 0.46
     - 4.77, 0.78
     - 4.71, 0.44
   * - CPU time, characterisation and model (minutes)
     - 9.34 and 1.04
     - 8.45 and 0.90
     - 12.51 and 1.09

The runs are ``signoff sim signoff/hawq.toml model --corner C --out
build/model_C`` on the schematic, with the ring at range 1. At ff the
injection deck ran with Gear's rule (``doc/notes/model_ff_injection_step.rst``).
The CPU time of the characterisation is that of the simulators and varies by
some 20% with the load on the machine: the same tt run took 7.77 and 9.34
minutes. At ff it includes the failed trapezoidal run. The jitter is over the
specification's 4 ps at every corner (``doc/notes/model_random_jitter.rst``).

The phase noise of the output at the worst detune at tt is plotted by source
below. It is drawn by ``benches/plot_phase_noise.py`` from the
``phase_noise.csv`` that the model bench writes.

.. image:: plots/phase_noise_tt.png

7. Step response
================

The loop bench compares the model with the transistors on the response to a
45 degree reference step. The functions in the next table serve it.

.. list-table:: Functions for the model comparison
   :header-rows: 1

   * - Function
     - Returns
   * - ``characterise(folder, header, netlist, vdd, noise=False)`` in
       ``benches/model.py``
     - The fitted ``model.Parameters`` at the corner of the netlist, and the
       band and code it chose. Without noise it runs the tuning and the
       injection only.
   * - ``model.detune_share(parameters, code)``
     - The detune of the main ring at a base code, as a share of the lock
       range
   * - ``model.step_response(parameters, step, cycles, lead, detune)``
     - The mean phase of the 8 edges in each reference period, in seconds,
       with the reference delayed by ``step`` at period ``lead``
   * - ``model.step_error_pct(model, measured, step)``
     - The largest gap between two responses with the step at the same
       period, each taken against the mean of its last 10 periods, as a
       percentage of the step

8. Limits
=========

The model has no mismatch between the rings, no supply noise and no
reference noise. The lock time and the reference range need the
calibration sequence, which is not built, so the bench prints neither. The
ISF is measured on the I stage alone. Flicker noise is treated as one source
per stage with the level that the bias gives it, which overstates its
upconversion. The pulse's timing error includes the reference buffer's
amplifier only, not the restoring inverters or the pulse generator's gates.
The ring's noise above some hundreds of megahertz falls at its inner nodes,
and only the harmonics of the ISF see that fall.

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
     - tt
     - ss
     - ff
   * - Band and base code nearest 4 GHz
     - 12, 567
     - 12, 564
     - 7, 524
   * - DAC gain (MHz/LSB)
     - 1.383
     - 1.317
     - 1.447
   * - Supply sensitivity at 4 GHz (GHz/V)
     - 0.776
     - 1.555
     - 0.188
   * - Injection strength A (rad)
     - 0.367
     - 0.707
     - 0.315
   * - Lock range either way (%)
     - 0.731
     - 1.406
     - 0.626
   * - Ring noise, white (s^2 Hz)
     - 2.05e-16
     - 9.51e-16
     - 1.49e-16
   * - Ring noise, flicker (s^2 Hz^2)
     - 4.51e-15
     - 7.77e-11
     - 1.28e-15
   * - Pulse timing error (fs rms)
     - 331
     - 346
     - 259
   * - Worst detune (share of the lock range)
     - -0.35
     - -0.35
     - -0.23
   * - rj_ps, random jitter (ps rms)
     - 5.48
     - 6.84
     - 7.14
   * - Ring devices, white (ps)
     - 5.13
     - 6.80
     - 6.09
   * - of which bias cell, tail and DACs, stages (ps)
     - 4.89, 1.16, 1.04
     - 6.24, 1.45, 2.28
     - 5.81, 1.41, 1.13
   * - Ring devices, flicker (ps)
     - 0.01
     - 0.67
     - 0.01
   * - Pulse path (ps)
     - 0.10
     - 0.19
     - 0.05
   * - Replica code steps, worst case (ps)
     - 1.91
     - 0.33
     - 3.74
   * - rj at detune -0.35 (ps), slope k
     - 5.48, 0.16
     - 6.84, 0.48
     - 6.02, 0.12
   * - rj at detune -0.10 (ps), slope k
     - 4.84, 0.20
     - 5.83, 0.74
     - 4.88, 0.15
   * - rj at detune +0.15 (ps), slope k
     - 3.76, 0.34
     - 5.53, 0.90
     - 3.39, 0.31
   * - rj at detune +0.40 (ps), slope k
     - 3.39, 0.42
     - 5.49, 0.93
     - 3.06, 0.38
   * - rj at detune +0.65 (ps), slope k
     - 3.40, 0.42
     - 5.66, 0.82
     - 3.10, 0.37
   * - CPU time, characterisation and model (minutes)
     - 8.17 and 0.91
     - 7.54 and 0.89
     - 9.12 and 0.94


The figures come from ``signoff sim signoff/hawq.toml model --corner C`` on
the schematic of the cells of commit 148267a (ring with current ranges, a
held tail reference and a switched-resistor injection). Every injection run
kept the trapezoidal rule. The CPU time of the characterisation is that of
the simulators and varies by some 20% with the load on the machine. The
jitter is over the specification's 4 ps at every corner, mostly from the
bias cell's noise in the tails (``doc/notes/model_random_jitter.rst``).

The supply sensitivity here comes from supply steps of 5% read 0.8 ns after
each step, and at ss it is 1.56 GHz/V against the 0.44 GHz/V that the
``osc`` bench reads on the settled ring. The bias cell is still settling
after the step at ss, so the model's figure holds for a fast supply edge
and overstates the response to a slow tone. Which of the two the supply
bench needs is settled when it is built.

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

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
     - 11, 485
     - 8, 524
     - 9, 448
   * - DAC gain (MHz/LSB)
     - 1.361
     - 1.375
     - 1.413
   * - Supply sensitivity at 4 GHz (GHz/V)
     - 1.214
     - 1.068
     - 1.291
   * - Injection strength A (rad)
     - 0.426
     - 0.646
     - 0.416
   * - Lock range either way (%)
     - 0.847
     - 1.286
     - 0.828
   * - Ring noise, white (s^2 Hz)
     - 3.56e-16
     - 4.39e-16
     - 2.83e-16
   * - Ring noise, flicker (s^2 Hz^2)
     - 1.44e-11
     - 1.28e-12
     - 4.93e-12
   * - Pulse timing error (fs rms)
     - 331
     - 346
     - 261
   * - Worst detune (share of the lock range)
     - -0.10
     - -0.35
     - +0.03
   * - rj_ps, random jitter (ps rms)
     - 6.68
     - 6.37
     - 6.43
   * - Ring devices, white (ps)
     - 6.48
     - 6.26
     - 6.14
   * - of which bias cell, tail and DACs, stages (ps)
     - 5.93, 1.97, 1.69
     - 5.43, 1.81, 2.53
     - 5.64, 1.88, 1.55
   * - Ring devices, flicker (ps)
     - 0.73
     - 0.17
     - 0.48
   * - Pulse path (ps)
     - 0.10
     - 0.13
     - 0.08
   * - Replica code steps, worst case (ps)
     - 1.48
     - 1.14
     - 1.84
   * - rj at detune -0.35 (ps), slope k
     - 5.84, 0.23
     - 6.37, 0.24
     - 5.15, 0.24
   * - rj at detune -0.10 (ps), slope k
     - 6.68, 0.18
     - 4.28, 0.59
     - 6.14, 0.17
   * - rj at detune +0.15 (ps), slope k
     - 5.20, 0.29
     - 3.86, 0.81
     - 5.35, 0.22
   * - rj at detune +0.40 (ps), slope k
     - 4.39, 0.43
     - 3.79, 0.87
     - 4.18, 0.38
   * - rj at detune +0.65 (ps), slope k
     - 4.29, 0.46
     - 3.89, 0.79
     - 3.98, 0.42
   * - CPU time, characterisation and model (minutes)
     - 7.40 and 0.65
     - 6.07 and 0.92
     - 9.16 and 0.79

The figures come from ``signoff sim signoff/hawq.toml model --corner C`` on
the schematic of the committed cells (ring without a current range). At ff
the injection deck lost its time step with the trapezoidal rule and ran again
with Gear's rule (``inject_gear = 1``,
``doc/notes/model_ff_injection_step.rst``), which is why the characterisation
took longer there. The CPU time of the characterisation is that of the
simulators and varies by some 20% with the load on the machine. The jitter
is over the specification's 4 ps at every corner
(``doc/notes/model_random_jitter.rst``).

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

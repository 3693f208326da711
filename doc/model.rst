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

The model carries three independent noise sources, which add in power: the
ring's own devices, the bias path and the pulse path. The main ring's base
code steps are wander, reported apart from them. ngspice has no periodic
noise analysis and its devices are silent in transient, so the ring's noise
is estimated from impulse sensitivity functions (ISF) and from ``.noise`` at
the bias points of its cycle.

Impulse sensitivity
-------------------

One transient kicks the free-running ring 48 times, every 3 17/48 periods,
with 0.2 fC each time. The charge comes through 0.2 fF capacitors from bench
sources that step by 1 V, onto ``ip`` and ``qp`` in turn, and the kicks of
each node alternate in sign, so that each node and sign meets 12 phases of
the cycle and each node 24. Capacitors of the same value hang from ``in``
and ``qn`` to keep the four nodes alike. Each node's ISF is a Fourier fit of
5 harmonics to its 24 kicks, together with a drift of the free-running
period over the kicks, a constant and a slope. At ss the ring still drifts
by some 300 fs in each kick's interval (run ``model_final_ss``), and kicks of alternating sign keep
that drift apart from the ISF. ``in`` and ``qn`` are ``ip`` and ``qp`` half a period
later, since the ring is symmetric under swapping both stages' sides. The
same fit with a term that differs between the signs, in the first two
harmonics, gives the gap between the two signs' ISFs. Its rms against the
rms of the ISF must stay within 15%, or the kicks are not small enough to
be linear and the bench stops.

Ring devices
------------

Each device's noise current enters the nodes with its own sign, and its
effective ISF keeps that sign, so its DC term, which sets the flicker that
it upconverts, is counted. The four ring nodes are held by sources at 16
points of the cycle, and ``nbias`` and ``pbias`` by noiseless sources at the
bias cell's levels, so only the ring's own devices are noisy. At each point
``.noise`` gives every device's noise current into each held node and into
the sums of each stage's two nodes and of all four, seven outputs in all.
The power of a sum against its parts gives the relative sign of two
transfers. A device's sign at each point follows its transfer into the node
of its own drain (a resistor's first terminal), or, for a device whose drain
is no held node (tails, DAC sources, the reference), the sum of its
transfers into the four nodes. Each device's effective ISF is then
g(φ) = Σ Γ_n(φ)·t_n(φ), with Γ_n the ISF of node n and t_n the device's
signed root density into it. Its white level and flicker coefficient come
from a fit of g² = W + F/f below 320 MHz. The white part is the sum over
devices and harmonics of |g_k|², where harmonic k mixes down the noise near
k·f_out at the level the spectra give there. The flicker part is the sum
over devices of the square of each one's cycle mean. A device that feeds
both stages, such as the reference mirror or a DAC source, has both stages'
parts in its one effective ISF, so it adds in amplitude there, while
different devices add in power.

A 1 kohm resistor in series with the source that holds ``nbias`` puts a
known white noise on the ring's bias input. Read through the ISFs, its DC
term gives a frequency noise that should equal the same noise times the
measured ∂f/∂V of ``nbias``. The kicks fit each ISF within 1 to 3% of its
rms in the runs of section 5, yet the two readings differ by a factor of 0.5 to 1.2 over the corners
(``bias_check_ratio`` in the table below), because a common-mode current's
DC term is a small remainder of the ISF's large products with the pair's
steering. The DC terms are therefore taken from the measured gain. The ISF
is corrected by the least change, along the resistor's own pattern of
transfers into the held nodes, that makes the resistor's DC term match.
This moves the DC terms of the devices that feed the tails as ``nbias``
does (the reference mirror and the DAC sources, and each stage's tails in
part) and leaves those of differential sources, such as a pair device,
nearly as the ISF gives them. The bench stops if the two readings lie more
than a factor 3 apart. The resistor is left out of the ring's noise.

The ring's devices are read per device by drain node rather than by a
measured Δf/ΔI per source, because one noise deck gives every device at
once (about 0.6 CPU minutes at tt) with its white and flicker parts and the
signs of its transfers, where a Δf/ΔI would need a transient for each
source and says nothing of the harmonics that white noise mixes down. The
one measured gain, that of ``nbias``, serves the DC terms of the
common-mode sources as above, and the bias path itself.

Bias path
---------

The bias cell feeds both stages of both rings through ``nbias`` and
``pbias``, so it is one coherent frequency-modulation path. A transient of
the bench's own replaces the bias cell by sources on the ring's two pins,
at the bias cell's levels, and steps ``nbias`` by ±2 mV and ``pbias`` by
±10 mV, each for 2 ns and read over its last 1.2 ns. The frequency must
have settled within 10% of the step's change, and the two signs' changes
must agree within 20%. ``.noise`` of the bias cell driving two rings held at
one bias point then reads a node that adds ``v(nbias)`` and ``v(pbias)``
through the measured gains, so each of the bias cell's devices reaches the
ring's frequency through both pins in amplitude. Only the bias cell's
devices are counted. The frequency noise S_δf(f), from 1 kHz to 10 GHz,
gives the timing spectrum S_δf / (2π f f_out)², kept as a table.

Pulse path and injection
------------------------

Injection high-passes the ring's noise and the bias path, and low-passes the
pulse's timing error. With z = exp(j2πf/f_ref) the power gains are
|1 − z⁻¹|² / |1 − (1 − k) z⁻¹|² for the ring and
k² / |1 − (1 − k) z⁻¹|² for the pulse. The pulse's error is taken from the
reference buffer's slow node, its noise integrated at its switching point
over its slew in the injection run. Each part is integrated from 10 kHz to
250 MHz. Reference noise is excluded.

Wander
------

The main ring's base code follows the integer part of the replica's
integral. The model runs the replica for 2^17 periods on its free-running
noise (ring devices and bias path) under the gains and the hysteresis that
``Logic`` holds, with the code that matches the reference on an integer
boundary, where the main ring's code steps most often. The wander is the
root of the mean square over the fixed seeds 1 to 4, integrated over the
same band, and is printed as ``wander_ps``, not as part of ``rj_ps``. The
figure holds only while the replica stays locked, so the bench prints the
replica's largest offset from the reference over the seeds, and
``wander_replica_locked`` is 1 only if it stays within a quarter of the
reference period at every detune.

5. Fitted parameters
====================

The parameters and the runs that give them are listed in the next table.
Every transient is a transistor schematic of the ring with the loads it has
in the IP (four output buffers with 40 fF lane loads, the divider and a
detector). The noise decks hold the ring's four nodes by sources and so
leave those loads out.

.. list-table:: Fitted parameters and random jitter, model estimate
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
   * - Kick sign gap, ip and qp (%)
     - 4.1, 3.9
     - 6.1, 3.6
     - 5.0, 4.5
   * - nbias and pbias levels (V)
     - 0.371, 0.296
     - 0.366, 0.274
     - 0.371, 0.325
   * - Frequency against nbias, pbias (GHz/V)
     - 35.5, -0.82
     - 28.6, -0.60
     - 41.2, -0.97
   * - Resistor check, ISFs against the nbias gain
     - 0.87
     - 1.18
     - 0.52
   * - Ring devices, white (s^2 Hz)
     - 1.73e-16
     - 6.46e-16
     - 1.35e-16
   * - Ring devices, flicker (s^2 Hz^2)
     - 2.09e-11
     - 3.52e-11
     - 1.41e-11
   * - 1/f^3 corner: ring devices, bias path, both (kHz)
     - 121, 52, 55
     - 54, 50, 50
     - 104, 50, 52
   * - Pulse timing error (fs rms)
     - 331
     - 346
     - 259
   * - Worst detune (share of the lock range), slope k
     - -0.350, 0.16
     - -0.350, 0.48
     - -0.225, 0.08
   * - rj_ps, random jitter (ps rms)
     - 24.89
     - 17.66
     - 29.76
   * - Ring devices (ps)
     - 4.81
     - 5.62
     - 5.97
   * - of which white and flicker (ps)
     - 4.72, 0.96
     - 5.61, 0.45
     - 5.78, 1.48
   * - of which tails, stages, reference and DACs (ps)
     - 1.99, 2.41, 3.66
     - 2.40, 4.46, 2.45
     - 2.63, 2.64, 4.66
   * - Bias path (ps)
     - 24.42
     - 16.74
     - 29.16
   * - Pulse path (ps)
     - 0.10
     - 0.19
     - 0.05
   * - Wander from code steps, at the worst detune and worst of all (ps)
     - 0.69, 0.69
     - 0.09, 0.09
     - 1.70, 1.70
   * - Replica's largest offset in the wander runs (ps), locked
     - 82421, no
     - 78284, no
     - 67808, no
   * - rj at detune -0.10 (ps), slope k
     - 22.35, 0.20
     - 14.46, 0.74
     - 21.89, 0.15
   * - rj at detune +0.15 (ps), slope k
     - 17.58, 0.34
     - 13.39, 0.90
     - 15.68, 0.31
   * - rj at detune +0.40 (ps), slope k
     - 15.85, 0.42
     - 13.21, 0.93
     - 14.23, 0.38
   * - rj at detune +0.65 (ps), slope k
     - 15.88, 0.42
     - 13.88, 0.82
     - 14.37, 0.37
   * - CPU time, characterisation and model (minutes)
     - 6.75, 1.29
     - 5.58, 1.18
     - 6.49, 1.20

The figures come from ``signoff sim signoff/hawq.toml model --corner C``
with the bench of commit 47c7c17 on the schematic of the cells as committed
(runs ``model_final_tt``, ``model_final_ss`` and ``model_final_ff``, model
estimates). Every injection run kept the trapezoidal rule. The jitter is
over the specification's 4 ps at every corner, mostly from the bias path,
and the ring's own devices alone are above 4 ps at every corner at the
worst detune (``doc/notes/model_random_jitter.rst``). The wander figures do
not hold, because the replica slipped in every wander run, by up to 82 ns
from the reference, under the tracking gains that ``Logic`` holds
(``doc/notes/model_replica_tracking.rst``).

The characterisation's CPU time is that of the simulators and varies with
the load on the machine. Runs of the same bench on a busier machine took
8.1, 6.8 and 10.5 CPU minutes at tt, ss and ff. The loop bench repeats only
the tuning and injection runs, which took 3.0 CPU minutes at tt in the loop
bench of the main branch (run ``base_loop_tt``). The kicks, the bias steps
and the noise decks are the model bench's alone, about 4 of its 6.8 CPU
minutes at tt.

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

6. Step response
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

7. Limits
=========

The model has no mismatch between the rings, no supply noise and no
reference noise. The lock time and the reference range need the
calibration sequence, which is not built, so the bench prints neither.

The ISFs of ``in`` and ``qn`` are those of ``ip`` and ``qp`` half a period
later, which the divider's load on ``ip`` and ``in`` alike keeps true. A
sign difference of the kicks at DC cannot be told from the ring's drift
over the kicks, so the linearity check sees only the first two harmonics of
it. A device's total noise includes its gate noise, whose transfer is not
the channel's; the share of the ring's noise whose signs could not be
resolved is printed and was zero at every corner. The ring's noise above
some hundreds of megahertz falls at its inner nodes, and only the harmonics
of the ISF see that fall.

The bias gains are read from settled steps and used up to 250 MHz, while the
poles between ``nbias`` and the tails lie near 1 GHz. The bias noise deck
loads ``nbias`` with two rings but not with the pulse generator. The bias
cell is shared by the main ring and the replica, but the wander run takes
the replica's bias noise as its own, apart from the main ring's.

The wander follows the hysteresis that ``Logic`` holds, which was 0 LSB in
the runs of section 5, while ``rtl/hawq_follow.sv`` builds 0.75 LSB; the
model's rule for it is not the logic's either (the logic moves once the
target is 0.75 LSB away and rounds a quarter LSB short). The pulse's timing
error includes the reference buffer's amplifier only, not the restoring
inverters or the pulse generator's gates.

Piglux PPG receiver channel
===========================

Piglux turns the photocurrent of an external photodiode into a differential
voltage for an ADC. The photodiode floats across the two summing nodes of a
fully differential integrator with two 10 pF MIM capacitors in its feedback.
A commutator exchanges the capacitors between the two halves of the amplifier
at every half period of a 100 kHz cycle. The LED is on only in the first half
of each cycle, so its charge always lands the same way round, while ambient
light arrives in both halves and integrates down as much as it integrates up.
After N cycles the output is

   v = 2 I_LED N T_on / Cf

which is 32 mV/nA for N = 32, T_on = 5 us and Cf = 10 pF, or 0.8 V for
25 nA. The amplifier, its common-mode feedback and the bias are powered only
while a frame runs.

The OTA, the common-mode feedback, the commutator and the capacitors are
drawn (Layout, below). Unless a table says otherwise, its figures come from
ngspice with the kit's models on those four blocks as extracted from their
layouts (capacitance only) and the bias as a schematic, run by ``signoff run
signoff/piglux.toml``; the run is named with each table. The wires between
the blocks are still the channel's estimates, since the blocks are not yet
placed together.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - pd
     - in
     - power-down, active high, asynchronous
   * - clk
     - in
     - 800 kHz frame clock; a tick is one period (1.25 us)
   * - start
     - in
     - frame request, sampled in SLEEP
   * - cycles[5:0]
     - in
     - cycles a frame, 1 to 32; 0 and values above 32 read as 32
   * - pdp, pdn
     - analog
     - photodiode terminals, the summing nodes
   * - outp, outn
     - analog
     - differential output, for a 2 pF sampler a side
   * - led_on
     - out
     - LED driver enable, high in ticks 0 to 3 of each cycle, retimed by the
       edge guard. The gain figures assume the photocurrent edge given
       under Operating conditions.
   * - sample
     - out
     - ADC track, high in ticks 6 and 7; its falling edge samples
   * - ready
     - out
     - the end-of-frame sample is held

Frame
-----

A frame starts when start is high in SLEEP. start raises the clock-gate
enable at once and is synchronised by two flops, so the sequencer leaves
SLEEP on the third clock edge. It then enables the bias and runs the
common-mode feedback for 24 ticks (WAKE) with the reset and the photodiode
clamp closed, clocking the feedback every two ticks so that the output
common mode settles before the reset opens. The reset opens at tick 2 of cycle 0, in the middle of an
LED-on half, so the ambient charge on each capacitor swings evenly about
zero. The LED is on in ticks 0 to 3, the capacitors are exchanged at ticks 0
and 4 of every cycle, and the common-mode feedback switches at ticks 1 and
5. The ADC tracks in ticks 6 and 7 of cycle 0 and of cycle N and samples on
the clock edge that ends the LED-off half. The frame output is the end
sample minus the post-reset sample. Two ticks after the end sample ready
rises and the channel sleeps again. With cycles = 32 a frame takes about 293
ticks (367 us) from the start edge to ready. cycles is read once, as the
frame starts.

The swap and the LED enable leave the sequencer on the same clock edge as
the sample, and an edge guard (piglux_guard) retimes both on a delayed copy
of the core clock. Every commutation and LED edge therefore follows its
sample edge by the same delay, 10.4 ns at fast_cold to 36.3 ns at slow_cold,
and the two swap directions differ by at most 41 ps (guard bench, schematic,
``signoff sim signoff/piglux.toml guard``). The frame window starts and ends
on commutation edges, so its response is the correlated sinc f(x)
(Frequency response, below), and the largest swap has almost 5 us to settle
before the next sample.

.. image:: frame_timing.png

The diagram is a two-cycle frame from an Icarus run of the sequencer's RTL
(``python -m piglux.timing``). The guard's delay is too short to show on it.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - pins
     - what runs
   * - power-down
     - pd high
     - nothing. The clock is stopped at the pin, every flop is reset, the
       bias is off, and the reset and photodiode clamp are closed so
       ambient current has a path.
   * - SLEEP
     - pd low, no frame
     - only the pin gate and the clock-gate cell see clk. The analog is as in
       power-down and ready holds its level.
   * - WAKE
     - after start
     - bias, OTA and CMFB on for 24 ticks with the reset closed
   * - frame
     - RESET, COMMUTATE and HOLD states
     - integration over cycles commutation cycles

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - clk
     - 800 kHz, so f_m = 100 kHz
   * - photodiode
     - floating, 20 pF across pdp and pdn
   * - LED photocurrent
     - 0 to 25 nA for 0.8 V at 32 cycles
   * - LED photocurrent edge
     - first order, 20 ns or faster after each led_on edge, as in the frame
       decks that give the figures below. A slower edge of time constant tau
       lowers the gain by about 2 tau / 5 us, and with a 100 ns edge the gain
       row fails at slow_cold.
   * - ambient photocurrent
     - up to 0.3 uA (the rejection row), 0.5 uA (stretch)
   * - load
     - 2 pF ADC sampler on each output

Characteristics
---------------

Figures from ``signoff run signoff/piglux.toml`` on the extracted core, the
run that CI makes (``.ci/run`` on a clean clone at 3280e28), at tt,
slow_cold, fast_hot and fast_cold. The edge guard and the bias are
schematics, the sequencer is co-simulated from its RTL in the frame decks
and is the routed netlist with its wire capacitance in the sleep deck. The
sequencer rows come from the logic bench and the flow, which have no
corners, and the model rows from the model bench. The dark rows give the
3 sigma band of 30 fixed-seed mismatch samples. The noise row is an
estimate from .noise. The rows below the stretch rows are the project's
own, from the plan's budgets. The schematic comparison of the earlier
datasheet was not run again on this design. Written by ``python -m
piglux.table --format rst --label "extracted core"``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
     - worst
     - status
   * - gain
     - 0.68 to 0.92
     - V
     - 0.7882
     - 0.6948
     - 0.8917
     - 0.899
     - 0.6948 at slow_cold
     - met, extracted core
   * - ambient_rejection
     - <= 0.25
     - nA
     - 0.02962
     - 0.04214
     - 0.05741
     - 0.03659
     - 0.05741 at fast_hot
     - met, extracted core
   * - dark_output
     - -16 to 16
     - mV
     - -3.226 / 3.706
     - -1.478 / 2.071
     - -3.851 / 4.246
     - -3.995 / 4.573
     - 4.573 at fast_cold (3sigma of 30 samples)
     - met, extracted core
   * - output_noise
     - <= 300
     - uV rms
     - 2393
     - 2178
     - 2593
     - 2246
     - 2593 at fast_hot
     - missed, extracted core
   * - active_current
     - <= 20
     - uA
     - 17.95
     -
     -
     -
     - 17.95 at tt
     - met, extracted core
   * - powerdown_current
     - <= 100
     - nA
     - 5.643
     - 4.201
     - 20.81
     - 9.65
     - 20.81 at fast_hot
     - met, extracted core
   * - wake_up
     - <= 50
     - us
     - 45.1
     - 45.1
     - 45.1
     - 45.1
     - 45.1 at tt
     - met, extracted core
   * - function_typical
     - <= 15
     - % of 0.8 V
     - 1.469
     -
     -
     -
     - 1.469 at tt
     - met, extracted core
   * - function
     - <= 15
     - % of 0.8 V
     - 1.469
     - 13.27
     - 11.53
     - 12.38
     - 13.27 at slow_cold
     - met, extracted core
   * - ota_stability
     - >= 60
     - deg
     - 67.11
     - 68.45
     - 65.96
     - 65.06
     - 65.06 at fast_cold
     - met, extracted core
   * - ota_reset_stability
     - >= 45
     - deg
     - 104.7
     - 102.1
     - 125.2
     - 111.1
     - 102.1 at slow_cold
     - met, extracted core
   * - cm_stability
     - >= 45
     - deg
     - 79.88
     - 84.2
     - 77.14
     - 74.51
     - 74.51 at fast_cold
     - met, extracted core
   * - bias_startup
     - >= 100
     - nA
     - 247.7
     - 197.2
     - 326.2
     - 272.7
     - 197.2 at slow_cold
     - met, extracted core
   * - model_agreement
     - -3 to 3
     - %
     - 0.09312
     - 0.05346
     - 0.2469
     - 0.07909
     - 0.2469 at fast_hot
     - met, extracted core
   * - sequencer_bench
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 at tt
     - met, extracted core
   * - sequencer_reset
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 at tt
     - met, extracted core
   * - sequencer_setup_slack
     - >= 0
     - ns
     - 996.7
     -
     -
     -
     - 996.7 at tt
     - met, extracted core
   * - sequencer_hold_slack
     - >= 0
     - ns
     - 0.0928
     -
     -
     -
     - 0.0928 at tt
     - met, extracted core
   * - sequencer_routing
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 at tt
     - met, extracted core
   * - ambient_rejection_0u5
     - <= 0.25 (stretch)
     - nA
     - 0.04659
     - 0.092
     - 0.06891
     - 0.04175
     - 0.092 at slow_cold
     - met, extracted core
   * - model_tone_rejection
     - <= 5 (stretch)
     - %
     - 0.2141
     - 0.1771
     - 0.4784
     - 0.2456
     - 0.4784 at fast_hot
     - met, extracted core
   * - commutator_on_resistance
     - <= 3500
     - Ohm
     - 858.6
     - 2174
     - 777.1
     - 682.4
     - 2174 at slow_cold
     - met, extracted core
   * - commutator_nonoverlap_min
     - >= 10
     - ns
     - 22.73
     - 46.77
     - 13.63
     - 13.72
     - 13.63 at fast_hot
     - met, extracted core
   * - commutator_nonoverlap_max
     - <= 50
     - ns
     - 22.74
     - 46.79
     - 13.64
     - 13.74
     - 46.79 at slow_cold
     - met, extracted core
   * - commutator_open_skew
     - <= 1
     - ns
     - 0.0101
     - 0.07077
     - 0.1627
     - 0.1074
     - 0.1627 at fast_hot
     - met, extracted core
   * - commutator_plate_lead
     - >= 0.1
     - ns
     - 0.2804
     - 0.4171
     - 0.2806
     - 0.2628
     - 0.2628 at fast_cold
     - met, extracted core
   * - edge_guard
     - >= 5
     - ns
     - 17.72
     - 36.13
     - 10.72
     - 10.4
     - 10.4 at fast_cold
     - met, extracted core
   * - edge_guard_skew
     - <= 0.25
     - ns
     - 0.09118
     - 0.1312
     - 0.0826
     - 0.08154
     - 0.1312 at slow_cold
     - met, extracted core
   * - ambient_mismatch
     - -0.25 to 0.25
     - nA
     - -0.11 / -0.03415
     - -0.1923 / 0.04777
     - -0.1096 / 0.05431
     - -0.1031 / -0.01768
     - -0.1923 at slow_cold (3sigma of 30 samples)
     - met, extracted core
   * - swap_settling
     - <= 1
     - mV
     - 0.02767
     - 0.6972
     - 0.01437
     - 0.01167
     - 0.6972 at slow_cold
     - met, extracted core
   * - sleep_current
     - <= 100
     - nA
     - 28.96
     - 23.74
     - 49.42
     - 36.49
     - 49.42 at fast_hot
     - met, extracted core
   * - model_response
     - <= 3
     - % of 0.637
     - 0.2191
     - 0.547
     - 0.3255
     - 0.3845
     - 0.547 at slow_cold
     - met, extracted core

Gain budget
-----------

The gain is the lossless integrator's 8 pC / Cf for 25 nA over 32 cycles,
less a few terms that the breakdown runs separate (``python -m
piglux.breakdown``, schematic, described in the design notes). The
capacitor value is the extracted capacitor block's own bench (``signoff sim
signoff/piglux_capacitors.toml capacitors``, capacitor A). The terms are in
% of the lossless output.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
   * - Cf, extracted (pF)
     - 9.689
     - 10.886
     - 8.557
     - 8.557
   * - lossless output (V)
     - 0.8257
     - 0.7349
     - 0.9349
     - 0.9349
   * - summing-node lag (%)
     - -3.59
     - -4.13
     - -3.23
     - -3.17
   * - finite OTA gain (%)
     - -0.13
     - -0.12
     - -0.37
     - +0.16
   * - LED edges and the rest (%)
     - -0.59
     - -1.06
     - -0.52
     - -0.51
   * - expected output (V)
     - 0.7901
     - 0.6959
     - 0.8964
     - 0.9020
   * - margin to the row (% of 0.8 V)
     -
     - 2.0
     - 2.9
     - 2.2
   * - measured, extracted core (V)
     - 0.7887
     - 0.6952
     - 0.8922
     - 0.8994
   * - measured margin (% of 0.8 V)
     -
     - 1.9
     - 3.5
     - 2.6

The terms come from the breakdown on the schematic with the first
nulling resistor (76 um). The measured row is the frames bench of the CI
run on the extracted core with the 96 um resistor, whose higher crossover
should shorten the lag a little; it reads 0.10% (slow_cold) to 0.47%
(fast_hot) under the expected output. The breakdown has not been run again
on the extracted core, so how that difference splits between the shorter
lag and the extracted wiring is not known. The capacitor spread is the kit's MIM corner
and cannot be centred. The lag
(Cc/gm1 times the ramp) tracks the bias resistor and is the only large term
left, so the unit cell was sized against it (24.45 um, 9.68 pF for eight at
tt). The lag could be cut further only with a faster loop, which costs
current and phase margin. The measured frames are in the table above.

Power by mode
-------------

Supply current of the IP (channel, sequencer and edge guard, without the
bench's samplers and sources), from the same CI run. Active is the frames
bench's average over the 25 nA frame (the row active_current holds it at
tt only, where the specification states it); SLEEP and power-down are the
sleep bench's averages over 40 clock periods at 800 kHz on the routed
sequencer, clock running (rows sleep_current and powerdown_current). WAKE
was not measured on its own; it runs the bias, OTA and CMFB with the reset
closed, as a frame does.

.. list-table::
   :header-rows: 1

   * - mode
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
     - limit
   * - active (uA)
     - 17.95
     - 14.41
     - 23.73
     - 19.51
     - 20 at tt
   * - SLEEP (nA)
     - 28.96
     - 23.74
     - 49.42
     - 36.49
     - 100
   * - power-down (nA)
     - 5.643
     - 4.201
     - 20.81
     - 9.65
     - 100

The active current at fast_hot is above 20 uA; the specification states the
active current at the typical corner only, so that figure is a budget note.
Before routing, the SLEEP budget was taken from the kit's Liberty at 800 kHz:
about 10 nA for the pin gate and 13 nA for a clock-gate cell, while the
Liberty's leakage (0.7 nA at -40 C and 1034 nA at 100 C for the sequencer's
cells) gave no usable figure at 70 C. In SLEEP only the pin gate and two
clock-gate cells see the clock; the rest is leakage. The flow keeps the kit's
delay cells with 0.5 um hvt pfets out of the netlist, whose ss model leaks
70 nA a device at 0 C (design notes).

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate.
The noise bench holds the channel in one swap state after a settling
transient and runs .noise to the differential summing node and to the
differential output. At every exchange the summing-node voltage is frozen
into the capacitor charge with alternating sign, and because the capacitors
alternate each of the 2N exchanges enters the frame twice, scaled by
2 Cpd / Cf = 4. For stationary noise the estimate is

   v_n^2 = (2 x 2 Cpd / Cf)^2 x integral of S_sum(f) K(f) df + 2 v_out^2

   K(f) = sin^2(pi f 2N T) / cos^2(pi f T)

where S_sum is the summing-node density, T = 5 us the time between
exchanges and v_out the integrated output noise. K is the sampling kernel of
the 2N exchange instants with alternating signs. It peaks at (2N)^2 at
100 kHz and its odd harmonics, averages to 2N over each 200 kHz, and is zero
at DC, so it keeps the density near the modulation frequency and removes
flicker noise. The post script interpolates the density in log-log onto a
grid of 16 points per lobe of K (1/(2N T) wide) up to the top of the sweep,
100 MHz, and prints this figure as est_uv. Beside it, plain_uv replaces K by
its mean 2N, which makes the frame noise 64 times the summing-node noise for
N = 32.

The photocurrent's own shot noise sets a floor that no circuit removes. Its
one-sided density is 2 q I, and the commutation multiplies it by +1 or -1,
which leaves white noise white. An integration over T has a noise bandwidth
of 1/(2T), so the charge a frame collects has the variance q I T. For 0.3 uA
of ambient over T = 320 us:

   q I T = 1.602e-19 C x 0.3 uA x 320 us = 1.54e-29 C^2, or 3.92 fC rms

The frame's output is 2 Q / Cf for a charge Q (the signal itself is
2 I_LED N T_on / Cf), so the floor is 2 x 3.92 fC / 10 pF = 0.78 mV rms
differential. The LED's own 25 nA over its 160 us adds 0.16 mV rms, in
quadrature. The circuit's estimate above is about three times the floor.

Frequency response
------------------

The frame weights the photocurrent by +1 in the LED-on half and by -1 in the
LED-off half of each cycle. Its window starts and ends on commutation edges
(one guard ahead of them), so the response to a tone at x times the
modulation frequency f_m is the correlated sinc

   f(x) = sin(pi N x) / (pi N x) tan(pi x / 2)

which peaks at 0.637 at f_m, has nulls at every multiple of 1/N from f_m and
windows at the odd harmonics. ``piglux.window`` gives the channel's window
within 0.04% of the response at f_m from f(x) up to x = 5, for the guard's
whole range (``window_response.png``, no circuit). The first channel's
window, sampled at tick 7, is drawn beside it.

``model_response.png`` sets f(x) beside the model and six tone frames of the
transistors at tt (``make model-plot``, extracted core, a 25 nA tone not gated
by led_on, two phases at each frequency).

.. list-table:: Response to a 25 nA tone at tt
   :header-rows: 1

   * - x
     - transistors, extracted core
     - model
     - f(x)
   * - 1
     - 0.63644
     - 0.63714
     - 0.63662
   * - 3
     - 0.21257
     - 0.21315
     - 0.21221
   * - 1 + 1/N
     - 0.00030
     - 0.00136
     - 0

Model
-----

``model/piglux_channel.sv`` is a real-number SystemVerilog model of the
channel for records too long for transistors. One statement stands for each
physical effect: the photocurrent's charge into the two capacitors in their
present orientation, the summing node held at vo/A plus the loop's lag behind
the ramp, the charge 2 C_n v_sum that each swap moves through the 20 pF
photodiode, the two capacitor values, the reset and the sampler. A term of
the gain breakdown that no block explains is carried as "unexplained" with
its figure (design notes). The parameters come from block benches at the
corner of the run: the capacitor block, the OTA in its loop and the edge
guard. The model bench (``signoff sim signoff/piglux.toml model``) runs those
benches and one 25 nA frame of the transistors, then the model in Icarus with
the project's sequencer, and prints the model's full-scale error against the
transistors, its response to a tone one bin off f_m, and its largest
distance from f(x) between the nulls up to x = 5.

Sequencer
---------

``rtl/sequencer.sv`` goes through the stock OpenROAD flow on sky130hd
(``flow/``, the seq_flow bench of the same CI run): 196 cells with
2,030.7 um2 of cell area in a 60 x 60 um die, setup slack 996.744 ns and
hold slack 0.0928 ns, the worst of ss_100C_1v60 and ff_n40C_1v95 with a 5%
derate, and 0 detailed-routing violations. Synthesis keeps the binary
state code, so unused codes decode to SLEEP. clk reaches only the pin gate
(a nor2b that pd closes), whose net reaches only the kit's clock-gate
cells: the core's gate, enabled by start without a clock or by a frame in
progress, the edge guard's gate, enabled only before an edge that moves swap
or led_on, and the pd synchroniser's gate, enabled until the synchronised
release. The clock tree stands only behind those gates. The flow runs
once, in ``make flow``, and the seq_flow, seq_bench and sleep benches all
read that run and print its routed netlist's sha256. Magic extracts the
routed GDS and netgen compares it with the flow's final netlist, supply
pins included, through the kit's setup file: netgen reports 0 differences
(row sequencer_lvs). The routed netlist is also proved equal to the
synthesised one by yosys-abc dprove. The logic bench (seq_bench)
checks every output on every tick against a reference model for cycles 1
to 32, 0 and above 32, start during a frame, pd in every state and reset,
on the RTL and on the routed netlist with pd released at 16 phases of clk
and each unused state code forced: 0 failures and 0 unknown outputs.

Layout
------

Each drawn block is a short Magic script in layout/ that places the kit's
device generators and standard cells and draws every wire as a named
rectangle; ``make layout`` writes build/layout/BLOCK.gds. Each block has an
analog configuration of its own, signoff/BLOCK.toml, with DRC, LVS,
capacitance extraction and one row on the block alone, run by CI before the
channel. Areas are the ``BLOCK.area_um2`` figures of those runs; the blocks
are not yet placed together, so there is no channel area.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - its own row
   * - piglux_capacitors
     - 22,015
     - each capacitor's extracted value within 0.3% of the schematic's
   * - piglux_ota
     - 21,908
     - open-loop DC gain of at least 80 dB over the output swing
   * - piglux_commutator
     - 6,198
     - on-resistance of at most 3500 Ohm
   * - piglux_cmfb
     - 5,974
     - output common mode within 10 mV of vdd/2 at +0.8 and -0.8 V
   * - drawn in all
     - 56,095
     -

The sequencer is placed and routed by the stock flow (Sequencer, above) in
a 60 x 60 um die, 3,600 um2; its GDS is the flow's, and no plot of it is
committed.

Plots
-----

Written by ``python -m piglux.plots --netlist "extracted core"`` from the
CI run of ``signoff run signoff/piglux.toml``, except the window's response:

- ``frames_transfer.png``: frame output against LED current at the four
  corners, with and without 0.3 uA of ambient.
- ``frame_start.png``: the outputs and the summing-node difference over the
  first cycles of the 25 nA frame at tt.
- ``loop_gain.png``: the integrating loop's return ratio at the four
  corners.
- ``window_response.png``: the frame window's response, computed by
  ``piglux.window`` with no circuit.
- ``model_response.png``: f(x), the model and tone frames of the
  transistors at tt, written by ``make model-plot`` (``piglux.model_plot``).
- ``frame_timing.png``: a two-cycle frame from an Icarus run of the
  sequencer's RTL, written by ``python -m piglux.timing``.

Layout plots, written by ``piglux/layout_plot.py`` from the GDS that ``make
layout`` builds: ``layout_piglux_ota.png``, ``layout_piglux_cmfb.png``,
``layout_piglux_commutator.png`` and ``layout_piglux_capacitors.png``.

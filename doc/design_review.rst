Design review
=============

The plan was reviewed before any circuit existed. Reviewers took the
specification and the plan, worked concrete cases through it and reported
only faults they could show with a failing case. The plan was then changed.
A second reading of the plan and the specification added the cases S1 to S4.
The findings R11 to R22 come from the review of the first channel's
schematic runs. R28, R29 and R31 come from the review of the drawn channel;
its other findings are not in this table yet, because the work that answers
them has not been done. This table keeps each finding with its fix and the
test or run that covers it.
Status words: *covered* (the run exists and is in CI), *open* (listed in
``signoff/pending``), *later* (the part that covers it is not built yet and is
listed in ``signoff/pending``), *by hand* (a run kept out of CI for its length,
with its figures in ``doc/design_notes.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 20 5

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - The end sample at tick 6 came 2.5 us after the last swap. At 25 nA
       with 0.3 uA of ambient each output reverses by about 0.96 V and slews
       at 0.4 to 0.53 V/us, so the sample missed 4 to 11% of the signal and
       ambient moved the frame by 0.9 to 2.7 nA.
     - high
     - Samples at tick 7, 3.75 us after the swap. Sampler tracks in ticks 5
       and 6, CMFB edges only at ticks 1 and 5, loop crossover at least
       400 kHz, settling to 1 mV differential by the sample.
     - ``benches/swap_settle.sp`` prints the residual at 2.5 and 3.75 us for
       the largest step; frames and ambient_hi at every corner.
     - covered
   * - R2
     - With the reset closed each output drove its summing node and 40 pF
       through three TGs at a feedback factor of 1, leaving 15 to 30 deg of
       margin or less, so the loop rang through WAKE.
     - high
     - The photodiode clamp TG across pdp and pdn closes with the reset and
       in power-down, bringing the reset feedback factor to about 0.14.
     - ota_loop in reset at every corner (row ota_reset_stability).
     - covered
   * - R3
     - 20 kOhm commutator TGs put 40 kOhm in series with Cf and the summing
       node, a pole inside the crossover window, capping the margin at 42 to
       59 deg.
     - high
     - Each TG at most 3.5 kOhm at the voltage it sees at slow_cold; the
       pole is part of the loop's phase budget.
     - ota_loop with the commutator as transistors and the sampler
       connected, at every corner; ``benches/commutator.sp`` prints the
       worst on-resistance.
     - covered
   * - R4
     - The kit moves both the area and the edge term of cap_mim_m3_1, so
       the gain moves by +13.4% and -11.2% for 20 um cells.
     - medium
     - Other gain errors held within 1.2%, unit cells of 20 um or more with
       the spread taken from the kit's model, swing budget +-0.56 V a side.
     - frames at slow_cold and fast_hot (row gain).
     - covered
   * - R5
     - A dark-output budget equal to the row fails about half the seed sets,
       because the row reads a 3 sigma from 30 samples.
     - medium
     - Budget 1.5 mV on four cycles, 12 mV scaled.
     - dark at every corner with 30 samples (row dark_output).
     - covered
   * - R6
     - An ungated sequencer of 15 to 20 flip-flops leaks 42 to 106 nA at
       fast_hot, against a 50 nA share.
     - medium
     - pfet_01v8_hvt header on the sequencer domain, kit isolation cells
       holding the outputs at their SLEEP values, synchroniser and clock gate
       always on.
     - Superseded by R16 and R21: the plan drops the header and the
       isolation cells, stops the clock at the pin in power-down and gates
       the core's clock in SLEEP, on one supply. sleep on the routed
       netlist at every corner (rows powerdown_current and sleep_current).
     - covered
   * - R7
     - pd released asynchronously with clk running violates recovery about
       once in a thousand releases and moves the reset off tick 2.
     - medium
     - Reset asserts at once and releases through a two-flop synchroniser;
       clock gate from the synchronised reset; unused states decode to SLEEP.
     - seq_bench releases pd at 16 phases of clk on the routed netlist and
       counts any release that moves the reset opening off its tick
       (``piglux/seq_bench.py``); seq_flow times the synchroniser at the
       slow and fast corners with a 5% derate.
     - covered
   * - R8
     - The SC CMFB control node and the floating summing nodes have no DC
       path, so .ac and .noise would read an amplifier at a leakage-set
       operating point.
     - medium
     - Each small-signal deck settles by a transient, holds those nodes
       through 10 GOhm or more, writes its operating point and fails when an
       output lies more than 10 mV from vocm.
     - ota_loop, cm_loop and noise; ``tests/test_loop.py`` feeds a railed
       operating point that must fail.
     - covered
   * - R9
     - In sleep the ambient current has no path, so the photodiode charges
       past both rails and WAKE must pull about 54 pC back.
     - medium
     - The clamp of R2, closed in sleep and power-down.
     - wake starts from 1 ms of power-down under 0.3 uA of ambient.
     - covered
   * - R10
     - The frame noise is 64 times the summing-node noise at one swap, about
       0.85 mV against the 300 uV row, and meeting it needs about eight
       times the input transconductance that the current row allows.
     - high
     - None within the current row. Current goes to gm1 first and the
       crossover is kept at the least that settling allows.
     - noise at every corner (row output_noise), an estimate from .noise.
     - open
   * - R11
     - The noise estimate was 2056 to 2445 uV rms against 300. With the
       lag loss near 3% the review put the floor at about 0.9 mV with all
       20 uA in the pair, and the first channel's loads, cascodes and
       nulling resistor at 4.6 dB over the pair.
     - high
     - The estimate weights the summing-node density by the frame's own
       sampling kernel and prints the plain 64-times figure beside it.
       Three changes aimed at the noise were tried and recorded with the
       bound (design notes, Noise). The measured excess over
       the pair is 2.2 dB. On the extracted core the estimate is 2178 to
       2593 uV rms over the four corners.
     - noise at every corner (row output_noise); tests/test_noise.py
       checks the kernel on white and 1/f densities against closed forms.
     - open
   * - R12
     - The gain row had 0.5% of its window to spare at slow_cold and
       fast_hot.
     - high
     - The gain broken down by runs at each corner, the lag centred by
       the unit cell (24.45 um), and a per-corner budget in the datasheet
       with the capacitor value from the capacitor block's bench.
     - frames at every corner on the extracted core (row gain; 1.9% of
       0.8 V to spare at slow_cold, 2.6% at fast_cold in the CI run); the
       budget table in doc/datasheet.rst.
     - covered
   * - R13
     - The Miller capacitors were 35 um a side, larger than the kit's MIM
       generator draws.
     - high
     - Two equal 24.85 um units a side, in the schematic and the layout.
       The drawn first stage took 6 to 7 deg of the integrating loop's
       margin, and the nulling resistors went from 76 to 96 um for it.
     - LVS of piglux_ota in its analog configuration; ota_loop on the
       extracted OTA (65.06 deg at fast_cold, the least of the four
       corners, in the CI run).
     - covered
   * - R14
     - vocm and vref came from 21 MOhm of high_po, more area than both
       integrating capacitors.
     - medium
     - vocm from two equal halves of stacked lvt PMOS diodes, vref from a
       copy of the OTA's control path on the bias units; the decoupling
       capacitors dropped. The drawn CMFB is 5,974 um2 in all.
     - cm_loop and frames at every corner on the extracted CMFB; the
       CMFB's analog configuration (row swing_common_mode) gives its
       area.
     - covered
   * - R15
     - The operating points of ota_loop, cm_loop and noise converged only
       through ngspice's transient fallback, and the 10 mV output check
       does not see an inner node left off its working point.
     - medium
     - Each deck's transient starts (uic) from the settled values at tt,
       and before each op it sets nodesets on every named node of every
       block (benches/parts/channel_nodesets.spice) from the end of that
       transient through alterparam and reset. With the drawn core, a
       first list that left out the logic nodes sent the noise deck at tt
       and ota_loop at fast_cold to a wrong operating point.
     - ota_loop, cm_loop and noise at every corner, with no fallback note
       in their logs.
     - covered
   * - R16
     - With clk running in SLEEP every flop of the routed sequencer is
       clocked, and that current is measured nowhere.
     - medium
     - The clock gated at its root, the sleep bench on the routed
       netlist, a row for the SLEEP current.
     - sleep on the routed netlist with its wire capacitance, in
       power-down and in SLEEP, at every corner (rows powerdown_current and
       sleep_current).
     - covered
   * - R17
     - The dark output and the ambient shift under mismatch come from
       four-cycle frames scaled by 8, which assumes that leakage into the
       floating summing nodes grows linearly over a 320 us frame.
     - low
     - 32-cycle dark frames at each corner at fixed seeds, outside CI.
     - ``make dark-full`` (``studies/piglux_full.toml``, stretch rows only),
       run on the extracted core: the dark output agrees with the scaled
       figure within 0.25 mV, the ambient shift does not scale (design
       notes, Full dark frames).
     - by hand
   * - R18
     - At ff, 1.98 V, 0 C with low capacitance the 25 nA frame gave
       0.9245 V, above the gain row.
     - high
     - The lock names fast_cold, and the gain was repaired at its cause
       (the bottom-plate gates' output-dependent charge, R19).
     - every row at fast_cold; frame_25n at six more corners of the range
       by make crossings.
     - covered
   * - R19
     - The transistors read 1.1% to 2.1% above a lossless integrator at
       the fast corners and 4.0% below at slow_cold, and the terms were
       not understood.
     - high
     - Frames of 4, 8, 16 and 32 cycles, the summing-node charge at the
       swaps and the OTA's gain varied (piglux.breakdown). The positive
       term was the bottom-plate gates' charge, removed by opening them
       after the top-plate gates (row commutator_plate_lead).
     - Gain breakdown in doc/design_notes.rst and the budget in
       doc/datasheet.rst. The model (``model/piglux_channel.sv``) has a
       line for each term, with its parameters from block benches, and the
       model bench compares it with a transistor frame at every corner.
     - covered
   * - R20
     - Capacitor units drawn at 25 um against 24.85 um in the schematic
       pass LVS at 1% and cost the gain row at slow_cold.
     - medium
     - Units drawn at exactly the schematic's size, top-plate straps off
       their own bottom plates, and the capacitor block's own rows.
     - signoff/piglux_capacitors.toml (rows cap_a_error and cap_b_error,
       0.3%); gain at every corner on the extracted core.
     - covered
   * - R21
     - Gating the clock behind the synchroniser leaves about 125 to 155
       nA clocked in power-down at fast_hot.
     - high
     - clk stopped at the pin by pd, no clock-tree buffer on the ungated
       net.
     - sleep in power-down at every corner on the routed netlist; the
       seq_flow bench checks that clk drives only the pin gate and that the
       pin gate's net reaches only clock-gate cells
       (``piglux/seq_flow.py``).
     - covered
   * - R22
     - The stock flow's synthesis recodes the state machine, losing the
       decode of unused codes to SLEEP.
     - medium
     - The flow keeps the encoding; the gate-level bench forces each
       unused code.
     - The flow synthesises with ``-nofsm``; seq_bench forces each unused
       code onto the routed netlist's state flops and counts any that does
       not return to SLEEP.
     - covered
   * - R28
     - The routed sequencer's GDS was compared with no netlist. The stand-in
       proved the routed netlist equal to the synthesised one, which an
       open in the GDS passes.
     - medium
     - Magic extracts the routed GDS and netgen compares it with the flow's
       final netlist, supplies included, through the kit's setup file.
     - seq_flow (row sequencer_lvs, netgen's error count held at zero); the
       planted fault ``tests/faults/lvs_flop_deleted.patch`` deletes one
       flop from the layout before extraction and the row fails with 46
       errors. The equivalence proof stays beside it.
     - covered
   * - R29
     - sleep and seq_bench read the routed netlist of ``make flow`` while
       seq_flow routed again in its own folder, so after a change to the
       flow the rows judged two netlists and CI routed twice.
     - medium
     - One flow run in ``make flow``; seq_flow reads it for its figures,
       the equivalence proof and the LVS.
     - seq_flow, seq_bench and sleep each print the routed netlist's
       sha256.
     - covered
   * - R31
     - CI took 86 minutes of its 120 on 8 cores, and an earlier try took
       108.7 minutes and did not land.
     - high
     - Every 32-cycle frame a deck of its own, run side by side within its
       bench; XSPICE's cut of trtol to 1 eased to 3 with xtrtol and a 50 ns
       step cap; decks trimmed to the samples they read; the guard bench's
       0.05 ns step cap raised to 0.2 ns; one flow run; the build in
       parallel.
     - The clean-clone CI time in the README; each bench's CPU minutes
       before and after in the design notes (CI time).
     - covered
   * - D1
     - The gain row rests on the decks' 20 ns LED edge, unstated in the
       datasheet. A 100 ns edge fails it at slow_cold.
     - medium
     - The operating conditions give the edge.
     - frames at every corner, with that edge.
     - covered
   * - S1
     - The summing node lags the output ramp by Cc/gm1 times its slope. At
       25 nA that is about 0.17 mV on 40 pF, about 7 fC of each 125 fC LED
       half, and after the swap it enters the reversed capacitor, so about
       11% of the signal is lost at a 450 kHz crossover (about 5% over the
       crossover in MHz).
     - high
     - The loop crossover went from 0.36 to 0.52 MHz in the first cut to
       0.87 to 1.27 MHz, which cuts the loss to about 5%. Four-cycle frames
       at 25 nA read 0.0903 V before and 0.0965 V after, against 0.100 V.
     - frames at every corner (rows gain and function).
     - covered
   * - S2
     - One routed supply for the sequencer: either nothing is gated, or the
       isolation and synchroniser lose power in power-down.
     - medium
     - Shell and gated core as separate modules, each through the stock
       flow on its own supply, and both routed netlists in the sleep bench.
     - Superseded by R16: one supply, the clock stopped at the pin and
       gated in SLEEP, as routed and simulated by the sleep bench.
     - covered
   * - S3
     - Ambient rejection is run only on nominal devices, while a few ns of
       opening skew between the two swap directions leaves ambient charge in
       every cycle.
     - medium
     - The commutator delays only its closing paths, and the opening set
       opens through equal short paths. The opening skew is measured by
       ``benches/commutator.sp``.
     - ``benches/commutator.sp`` at every corner (row
       commutator_open_skew). The dark bench adds a four-cycle frame with
       0.3 uA of ambient under the same 30 mismatch samples (row
       ambient_mismatch, tests in ``tests/test_frames.py``). It missed at
       slow_cold with the tick-7 samples and more with the new window; the
       cause was the output common mode still settling at the post-reset
       sample, seen through the sampler's level-dependent lag, and the CMFB
       is now clocked every two ticks in WAKE (design notes).
     - covered
   * - S4
     - Samples at tick 7 put the frame window one tick ahead of the
       commutation edges. Its response differs from f(x) between the nulls
       (0.50 at low frequency, 0.63 at x = 0.516, 2.08 at x = 1.516).
     - medium
     - Samples at the end of the LED-off half with equal short guards on
       both swap directions, and a row comparing the model with f(x) between
       the nulls.
     - Samples on the edge that ends the LED-off half, swap and LED edges
       retimed by the edge guard (rows edge_guard and edge_guard_skew);
       ``tests/test_window.py`` holds the channel's window to f(x); the
       model bench's response row.
     - covered

Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix. Figures come from schematic simulations at the corner named.

Commutator and capacitors
-------------------------

Opening skew from the input threshold
   With a kit ``inv_1`` at the swap input the two swap directions opened
   0.60 ns apart at tt. The kit inverter switches near 0.43 vdd because of its
   high-threshold PMOS, so a 5 ns swap edge crosses it early when rising and
   late when falling, and no kit gate tracks vdd/2 over the corners. Building
   the first inverter from standard-threshold devices brought the skew
   to 0.09 ns at tt and 0.23 ns at slow_cold.

Leakage of that inverter
   A single 0.15 um PMOS leaked about 130 nA at fast_hot while swap was high,
   more than the whole always-on budget. Both sides of the inverter are now
   stacks of two devices (1.5 nA).

Standard-threshold gates too resistive
   Near vdd/2 at slow_cold, standard-threshold TGs stayed above 10 kOhm even
   at 6/12 um. The commutator, reset and clamp gates use low-threshold
   devices, 2.17 kOhm at slow_cold with 4 um and 6 um widths.

Non-overlap too short at fast_hot
   The first delay loads (0.21 pF) gave 7.2 ns of non-overlap at fast_hot
   against 10 ns. Loads of 0.35 pF give 12.1 ns at fast_hot and 42 ns at
   slow_cold.

On-resistance read during a settling step
   The bench first read one gate at 2.28 kOhm in place of 2.17 kOhm, because
   its test window began 200 ns after a swap that moves a bottom plate by
   1.12 V. The windows now start 500 ns after each swap and 400 ns after each
   output step.

OTA and common-mode feedback
----------------------------

Outputs latched at a rail
   With the reset closed the inputs follow the outputs, so low outputs starve
   the NMOS input pair and the loop stays there. An input-low detector pulls
   the first stage down until the inputs rise, and replica-fed loads make a
   starved pair starve its loads too.

Start-up stuck at slow_cold
   The first start device was a PMOS gated from the inputs, whose threshold
   (about 1.1 V at ss and 0 C) was too high to turn it on. An NMOS detector
   replaced it.

Slow common-mode start-up
   The power-down state, with outputs and cmc at vss, matches the balanced
   charge of the sense divider only when its ratio is near vref/vocm. With a
   4 pF hold capacitor the ratio was 0.27. A 1 pF hold gives about 0.6.

Positive common-mode feedback through the summing nodes
   The common-mode return ratio started near +170 deg at tt and fast_hot.
   The input common mode reached the output common mode with a gain of +3.85,
   and that path closes through Cf and the floating summing nodes. The
   uncascoded tail and width mismatch between replica and pair fingers caused
   it. A tail cascode on vcn, identical replica fingers and a cascode on the
   cascode-gate source bring the gain to 0.34.

Low DC gain at fast_hot
   75 dB, because the first-stage loads had only 0.35 V across them. Loads of
   L = 3 um and an output stage of L = 2 um restore 80 dB.

Class-AB rest current off by 50% at fast_hot
   Narrow-width threshold differences between feeder and output fingers.
   Identical unit fingers fixed it, with the sink-mirror share cut to 25% to
   keep the second stage's common-mode gain positive.

Swap slewing starved by the common-mode loop
   Each swap lifted the floating summing-node common mode by about 0.25 V,
   and the CMFB then drove the first-stage loads hard and took the slew
   current. Limiting the cmc device to one bias unit brought the residual at
   tt from 453 mV to 22 mV, still far from 1 mV.

Common-mode kick at every swap
   The first cut left a 22 mV residual at tt and 138 mV at slow_cold 3.75 us
   after the largest swap, and its frames at slow_cold gave 18.8 mV/nA. The
   kick did not come from commutator charge. The charge-sharing jump at the
   swap coupled through Cc into the first stage, and the class-AB stage then
   slewed down with a quarter of its pull-up, so the output common mode rose
   by 0.25 to 0.4 V. The floating summing nodes followed through Cf, the slow
   common-mode loop drove a first-stage node near vdd, and at slow_cold the
   undershoot that followed starved the tail. A 5/8 sink ratio, a direct
   common-mode sink on each output driven from cmc and a clamp between the
   first-stage nodes bring the residual to 0.43 mV at slow_cold.

Loop too slow for the signal
   With a 440 kHz crossover the summing node lags the LED ramp by Cc/gm1
   times its slope, and that charge enters the reversed capacitor at the next
   swap. Four-cycle frames at 25 nA read 0.0903 V against 0.100 V. Cc went
   from 5.6 to 2.5 pF and the tail from 38 to 46 units, for a crossover of
   0.87 to 1.27 MHz over the corners at 68 deg of margin. The same frames now
   read 0.0965 V.

Common-mode margin lost with the halved Cc
   A 6/8 sink ratio left too little common-mode transconductance at the
   output, and the common-mode margin fell to 46 to 51 deg. The 5/8 ratio
   with the direct sinks gives 76 to 82 deg.

Operating point lost with a small gmin
   With gmin = 1e-14 the loop decks' operating point failed at slow_cold and
   ngspice fell back to a transient one with the outputs 0.2 V off. The
   decks use the default gmin and correct the hold once for what it bleeds.

Power-down leakage of OTA and CMFB
   80 nA at fast_hot, from a 0.15 um pd inverter (21 nA), the CMFB divider
   and reference switches (28 and 16 nA) and the output PMOS leaking into the
   parked outputs. A longer inverter, high-threshold switches and a
   high-threshold header on the output PMOS sources bring it under 0.5 nA.

Gain breakdown
--------------

The first channel read 1.1% (fast_hot) and 2.1% (fast_cold) above a lossless
integrator on the corner's capacitance, 4.0% below at slow_cold and 0.35%
below at tt, while four-cycle frames read 3.5% below. The gain was broken down
with ``python -m piglux.breakdown``, which writes single 25 nA frames of 4, 8,
16 and 32 cycles, the same frames with 20 and 5 MOhm across the outputs to
lower the OTA's gain, and a deck of eight bare unit cells for the corner's
capacitance, and runs them through ``signoff sim`` on the schematic. It also
reads the differential summing-node voltage 20 ns before every swap.

First channel, error against lossless (%), unit cell 24.85 um:

.. list-table::
   :header-rows: 1

   * - corner
     - 4 cycles
     - 8 cycles
     - 16 cycles
     - 32 cycles
   * - tt
     - -3.52
     - -2.96
     - -1.85
     - -0.46
   * - fast_cold
     - -2.88
     - -2.18
     - -0.65
     - +2.08

The error grows with the frame by about 0.14% a cycle, so it tracks the
accumulated output. The summing-node voltage before the LED-on swaps, which
carries -Vo/A, reads 9.9 uV at tt averaged over a 32-cycle frame (A near
92 dB in the loop), and lowering A by 18% with 20 MOhm across the outputs
moved the 32-cycle gain by -0.16%. So the finite gain is a loss of about
0.7% at 32 cycles, and the term that grows with the output is something else
of the opposite sign.

Output-dependent charge from the bottom-plate gates
   Top-plate and bottom-plate gates of a set were driven from one node. A
   gate's channel charge depends on the voltage it passes, and a bottom-plate
   gate passes the output (both halves of the TG carry more charge as the
   output rises, about 11 fF of slope for the 4 um and 6 um devices). When a
   bottom-plate gate opened while its top plate was still on the summing
   node, half of that charge went through the capacitor into the summing node
   and was integrated at every swap. The fix is bottom-plate sampling turned
   round: each set's bottom-plate gates now follow its top-plate gates by
   three inverter delays (``xbottom_*`` in the commutator), and the release
   delay starts from the bottom-plate gates, which open last. A project row,
   commutator_plate_lead, holds the top-plate gates 0.1 ns or more ahead at
   every corner.
   The frame errors with the fix no longer depend on the frame length:

.. list-table::
   :header-rows: 1

   * - corner
     - 4 cycles
     - 32 cycles
     - first channel, 32 cycles
     - output-dependent term
   * - tt
     - -4.18
     - -4.31
     - -0.46
     - +3.85
   * - slow_cold
     - -5.19
     - -5.31
     - -4.0
     - +1.3
   * - fast_hot
     - -3.75
     - -4.12
     - +1.1
     - +5.2
   * - fast_cold
     - -3.68
     - -3.51
     - +2.08
     - +5.6

The slow_cold and fast_hot values of the first channel are its eight-frame
figures; the others are single frames of the breakdown runs. The term was
largest at the fast corners, where the gates carry the most charge.

The terms left, by corner, in % of the lossless output (schematic):

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
     - how it was found
   * - summing-node lag
     - -3.59
     - -4.13
     - -3.23
     - -3.17
     - 2 Cpd times the summing-node voltage before each LED-off swap
       (-112, -129, -101 and -99 uV), over the 125 fC of an LED half
   * - finite gain, 32 cycles
     - -0.13
     - -0.12
     - -0.37
     - +0.16
     - 32-cycle minus 4-cycle error; the summing node reads 9.6, 7.9, 21.5
       and 11.1 uV before the LED-on swaps
   * - rest
     - -0.59
     - -1.06
     - -0.52
     - -0.51
     - 4-cycle error less the lag; the LED's 20 ns edge puts part of each LED
       half beyond its swap, into the reversed capacitors
   * - total, 32 cycles
     - -4.31
     - -5.31
     - -4.12
     - -3.51
     -

The lag is Cc/gm1 times the ramp. gm1 tracks the beta multiplier, so the lag
follows the bias resistor's corner and hardly the temperature. The positive
finite-gain figure at fast_cold is within the scatter of a single frame and
may be a rest of the gate charge; it is small against the window.

Gain centring
   With the lag as the main term the error no longer changes sign between
   corners, so the capacitor can centre it. The unit cell went from 24.85 to
   24.45 um (9.68 pF for eight at tt, 10.88 pF at high and 8.55 pF at low
   capacitance), which puts 0.696 V at slow_cold and 0.903 V at fast_cold
   on the schematic by the terms above, about 2.3% inside each end of the
   window. The capacitor block's extraction adds about 0.3%.

Corners the lock does not name
   ``make crossings`` runs one 25 nA frame at six more corners of the
   specification's range. With the capacitors and commutator extracted and
   the OTA, CMFB and bias as schematics, the frames read:

   .. list-table::
      :header-rows: 1

      * - corner
        - process, supply, temperature, R and C
        - output (V)
        - active current (uA)
      * - tt
        - tt, 1.8 V, 27 C
        - 0.7885
        - 17.63
      * - slow_cold
        - ss, 1.62 V, 0 C, high
        - 0.6955
        - 14.15
      * - fast_hot
        - ff, 1.98 V, 70 C, low
        - 0.8921
        - 23.24
      * - fast_cold
        - ff, 1.98 V, 0 C, low
        - 0.8987
        - 19.10
      * - slow_hot_high
        - ss, 1.98 V, 70 C, high
        - 0.7008
        - 18.80
      * - slow_hot_low_supply
        - ss, 1.62 V, 70 C, high
        - 0.6967
        - 17.42
      * - fast_cold_low_supply
        - ff, 1.62 V, 0 C, low
        - 0.8934
        - 17.53
      * - fast_hot_low_supply
        - ff, 1.62 V, 70 C, low
        - 0.8863
        - 21.60
      * - typical_cold_low_cap
        - tt, 1.98 V, 0 C, low
        - 0.8992
        - 19.74
      * - typical_hot_high_cap
        - tt, 1.62 V, 70 C, high
        - 0.6952
        - 16.87

   The same frames with the whole core extracted (``signoff sim
   studies/piglux_crossings.toml frame_25n --corner ...`` at the six extra
   corners; the named four are the CI run's frames) read 0.7887, 0.6952,
   0.8922 and 0.8994 V at tt, slow_cold, fast_hot and fast_cold, and
   0.7009 (slow_hot_high), 0.6968 (slow_hot_low_supply), 0.8939
   (fast_cold_low_supply), 0.8864 (fast_hot_low_supply), 0.8999
   (typical_cold_low_cap) and 0.6953 V (typical_hot_high_cap), with active
   currents of 18.92, 17.47, 17.57, 21.72, 19.82 and 16.95 uA at those six.
   The extremes stay where they were: 0.6952 V at slow_cold and 0.6953 at
   typical_hot_high_cap (1.9% of 0.8 V inside the row), 0.8999 V at
   typical_cold_low_cap (2.5% inside).

   The gain's extremes follow the capacitor corner, and within it the
   supply and temperature move the output by under 1.5%. The lowest output
   is at the typical process with high capacitance, 1.62 V and 70 C
   (0.6952 V, 1.9% of 0.8 V inside the row), the highest at the typical
   process with low capacitance, 1.98 V and 0 C (0.8992 V, 2.6% inside),
   so neither end of the gain needs the slow or fast process. The active
   current row is judged at tt only.

Noise
-----

The noise row asks for 300 uV rms at the output over a 32-cycle frame. The
noise bench gives 2214 uV at tt on the schematic with the frame's own
sampling kernel (2226 uV plain, 64 times the 34.5 uV at the summing node).
The summing-node noise by device at tt, from the .noise run's contributions:

.. list-table::
   :header-rows: 1

   * - devices
     - uV rms at the summing node
   * - input pair, each side
     - 19.16
   * - first-stage loads
     - 10.28
   * - output sink diodes
     - 7.85
   * - nulling resistors
     - 5.35
   * - feeders
     - 3.93
   * - output sinks (xout_nn)
     - 3.67
   * - output PMOS (xout_pp)
     - 2.29
   * - common-mode output sinks
     - 2.15
   * - total
     - 34.8

The pair alone gives 27.1 uV, so the rest of the OTA adds 2.2 dB, less than
the 4.6 dB that the plan's bound assumed. The pair runs at 4.59 uA a side
with gm = 118.8 uS (gm/Id = 25.9), the tail at 9.86 uA of the 17.5 uA
active current.

Bound
   A sampled first-order loop leaves kT n / (gm1 tau) of noise power at the
   summing node, with tau = Cc / gm1 about 21 ns here, and tau is held by
   the lag term of the gain (about 3.6% at tt). With all 20 uA in the pair
   at the same tau, gm1 grows by about 1.9 (gm/Id falls a little) and the
   pair's part falls from 27.1 to 19.8 uV, so the frame would read about
   64 x 19.8 = 1.27 mV with no excess at all. The review's bound of about
   0.9 mV and ideal current reuse, about 0.64 mV, both stay above twice the
   row. Reaching 300 uV needs about 18 times the pair's gm at the same
   lag, or a lag that the gain row cannot afford. Ambient light adds its own
   shot noise on top, 0.78 mV rms at 0.3 uA.

Three changes aimed at the noise were tried, each on a copy of the
schematic and run with ``signoff sim signoff/piglux.toml noise ota_loop
--corner tt --schematic`` and a single 25 nA frame (``frame_25n`` of the
corner study) at tt.

Attempt 1, loads with less gm
   The first-stage loads and their diode went from W/L = 3.75/3 to 1.5/8,
   which lowers their gm at the same current. The estimate fell from 2214
   to 2140 uV (2150 plain, 33.35 uV at the summing node), 0.3 dB. The
   integrating loop kept 70.4 deg at 1086 kHz with 81.4 dB of DC loop gain
   (69.5 deg, 1058 kHz and 77.9 dB before), the reset loop 100.4 deg, and
   the 25 nA frame read 0.7914 V at 17.74 uA (0.7892 V and 17.55 uA
   before). It cost nothing at tt, but it was run only at tt, and the loads
   carry a third of the excess at most, so no load change can move the row
   by more than about 1 dB. The drawn OTA keeps the first loads.

Attempt 2, more of the current in the pair
   On top of attempt 1 the tail went from 46 to 54 bias units, each Cc unit
   from 24.85 to 26.95 um (2.94 pF a side, the same lag), and the fixed
   output rest sinks (xfix_p, xfix_n) were removed to pay for the current.
   An earlier noise deck read 2030 uV (2040 plain), 0.75 dB below the
   baseline, at 19.2 uA. Without the fixed sinks the class-AB rest point
   moved, and the settled outputs sit 14.8 mV above vocm in the noise deck
   and 15.4 mV in ota_loop, so both decks' 10 mV checks fail and neither
   row is measured. The four-cycle gain error was -4.3%. Not kept: it
   breaks the operating-point check, uses the current row's last 0.8 uA,
   and buys 0.75 dB.

Attempt 3, the photodiode clamp closed in the swap gap
   The noise that the summing node holds at each swap is what the frame
   integrates. Closing the photodiode clamp during the commutator's
   non-overlap gap (a nor2 of the two set gates into the capacitor block's
   clamp) resets the summing-node difference at every swap, so only the
   clamp's own kT/C and the noise after the gap remain. Worked by hand from
   the .noise densities, the estimate fell to about 1230 uV (the summing-node
   part to about half, plus 460 uV of clamp kT/C). The 25 nA frames read
   0.8002 V at tt, 0.7047 V at slow_cold and 0.9083 V at fast_cold. But the
   gap differs between the two swap directions under mismatch, and the
   clamp throws away the ambient and LED charge that arrives in it, so the
   dark bench at tt (four samples) gave 4.27 mV of sigma on out_mv (against
   1.28 mV) and 0.138 nA of sigma on the ambient shift, which puts the
   ambient_mismatch row at about 0.41 nA against 0.25. Not kept.

What was learnt: the pair's kT/gm over the loop's bandwidth is nearly all
of the noise, the excess is 2.2 dB and not the lever, and the current row,
the lag that the gain row allows and ambient shot noise each hold the figure
far above 300 uV. The row stays open with its best figure.

Bias
----

Beta multiplier without its loop
   In the first draft the drain of the fourfold NMOS sat on a stray net, so
   the core had no loop and the start-up branch carried all the current. The
   drain now sits on vbp.

Long PMOS segments at ss
   W = 0.42 um, L = 20 um PMOS devices stop the BSIM4 model at ss with
   "Pclm not positive". Segments of L = 8 um or less in series are used.

Read current ringing in the start-up bench
   The bench's read currents stepped by 25% under trapezoidal integration.
   The deck uses gear integration.

Sequencer
---------

d_cosim bit order
   Wired least significant bit first, the clock landed on a cycles bit and
   every output stayed low. d_cosim takes each vector most significant bit
   first, and the part lists them so.

Library name from vlnggen
   Given only .sv files, vlnggen wrote a library named ``.so``. The Makefile
   passes a one-line .v file that includes the sources.

Clock running into power-down
   With clk reaching every flop in power-down the sleep current was 236 nA at
   tt. A latch clock gate, enabled from the synchronised pd, stops the core's
   clock.

Reset at time zero in Verilator
   With the gated clock, pd held high from time zero never reset the flops
   in Verilator, so rst was low in sleep. The library is built with
   ``--x-initial-edge``, which gives the time-zero edges of an event
   simulator.

State encoding in Yosys
   Yosys recoded the state machine one-hot, so unused codes no longer decoded
   to SLEEP. Synthesis runs with ``-nofsm``, and abc may not pick the lpflow
   isolation cells.

Channel benches
---------------

Small-signal deck held at a rail
   The first noise deck held cmc at a fixed source after the settling
   transient. That opens the common-mode loop at DC, and the operating point
   put both outputs at 1.73 V. cmc is now held against the output common
   mode, as the refresh holds it, and the deck's operating point lies within
   4 mV of vocm at tt.

Noise deck without spectra
   The first noise deck gave its input source no AC value, so ngspice aborted
   the .noise runs. The source now has ``ac 1``. The spectra are read from the
   plots named noise2 and noise4, which is where ngspice puts them after the
   settling transient and the two operating points. The post script reads
   each file as a noise spectral density plot and fails on any other, so a
   shift in that numbering stops the run rather than giving a wrong figure.

Operating point by the transient fallback
   At slow_cold an operating point of the noise deck converged only through
   ngspice's transient fallback after gmin and source stepping failed, with
   nodesets on five nodes. The settling transient now starts (uic) from the
   settled values at tt, and before each op the deck sets nodesets on 45
   nodes of the bias, OTA, CMFB and capacitors from the end of that
   transient, through alterparam and reset. No operating point falls back at
   any of the four corners, and the estimate moves by less than 0.1%.

Output common mode low at fast_cold
   The noise deck's settled outputs sit 11.8 mV below vocm at fast_cold
   (0.978 V against 0.990 V) at the end of the settling transient and
   11.3 mV below it in the operating point, so the 10 mV check stops the
   bench and output_noise is not measured there. The offset is already in
   the settled channel, not in the holds. Read without the check, the
   estimate there would be 2112 uV rms (2123 uV plain). The CMFB's new
   references (below) take it out: with the whole core extracted the noise
   deck's operating point at fast_cold sits 1.46 mV below vocm (0.98814 V
   against 0.9896 V, ``signoff sim signoff/piglux.toml noise --corner
   tt,fast_cold``).

OTA layout
----------

The OTA is drawn by a short Magic script from the kit's device generators,
with no router. Each group of like devices stands in one row with its
diffusion on a common baseline. Source and drain stripes run down to metal2
tracks under the row and gates run up to tracks above it, one track a net,
and a tap ring surrounds the row. A net that reaches two tracks or more gets
a metal3 column east of the rows, and columns share a slot where their spans
stay 1 um apart. Every finger keeps the schematic's width and length, so a
device of m = 20 is twenty fingers of its schematic size and the 20 um output
switch is one finger 20 um wide.

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - arrangement
   * - vbn (two rows)
     - xtail in halves of 23 fingers, the start and fixed sinks, xcm_limit
     - one side's sinks in each row, a dummy at each end
   * - vcn (two rows)
     - xtail_cas in halves of 23 fingers, then xcm_out, xdet and xmirror_sw
     - dummies at both ends of the tail cascode
   * - pair
     - xin_p and xin_n in two-finger units, xrep_p and xrep_n
     - ABBA five times, replicas inside the end dummies
   * - cascode
     - xcas_p, xcas_n, xrep_cas_p, xrep_cas_n, then the stage-one clamps
     - unit for unit over the pair row, dummies at both ends
   * - small
     - output sinks and their diodes, start switches, cascode-gate diode,
       xcm_ctrl, power-down devices and xtail_sw
     - sinks mirrored about their diodes
   * - loads
     - xload_p and xload_n in two-finger units, xload_diode
     - PNPN, diode, NPNP, dummies at both ends
   * - output
     - xout_pp and xout_pn in two-finger units, xfeed_p and xfeed_n
     - each feeder in the middle of its side, dummies at both ends
   * - switches
     - bias PMOS, power-down clamps and the high-threshold xout_sw
     - the switch 1.5 um clear of the others

The four 24.85 um Miller units stand in a row above the transistors in the
order p1, p2, n2, n1, mirror-symmetric about the middle. The nulling
resistors are the kit's res_high_po_0p35 generator, one straight strip of
76 um beside each outer unit, and the extraction reports l = 76 for both.
The drawn area is 120.9 um by 181.2 um, 21,908 um2 (piglux_ota.area_um2 of
``signoff run signoff/piglux_ota.toml``), with 1546 fF of extracted wiring
capacitance. The 16 dummies have every terminal on one supply, and LVS drops
them.

Miller units too close
   At a 27.5 um pitch, 0.79 um between bottom plates, Magic's full rules
   found capm.11 (MIM to an unrelated metal3 closer than 1.34 um) and met4.2
   and met4.5b at the top-plate bridge. A 29 um pitch, 2.29 um between
   plates, clears them.

Top-plate contact counted twice
   With the generator's full top-plate contact the extraction put 110.6 fF
   between stage1p and zero_p, and the same on the n side, on top of the two
   1.25 pF units, which is 4.4% more Cc. This is the effect the capacitor
   block met: Magic counts the contact's metal4 against the bottom plate as
   well as the device. The contact is now the generator's narrowest, cut
   down to two cuts, and the two units of a pair meet on a 0.8 um metal4
   bridge at those cuts. 1.95 fF is left.

Row held to the schematic by the bias
   The first configuration listed piglux_bias with no layout, and signoff
   then judged the schematic only and failed the row with "piglux_bias has
   no layout yet". The bench now includes the bias schematic as a part of
   the bench, and the configuration lists the OTA alone.

DC gain blind to the layout
   ota_gain reads the same figure on the extracted OTA as on the schematic,
   to the last printed digit. The extraction adds capacitance only, every
   finger keeps its schematic size, and the bench reads the gain at 0.1 Hz.
   The row therefore shows that the drawn devices and wiring are the
   schematic's. The parasitics show up in the loop and channel benches.

.. list-table:: Open-loop differential DC gain, least over the output swing (dB)
   :header-rows: 1

   * - netlist
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
   * - schematic, ``signoff sim signoff/piglux_ota.toml ota_gain --schematic``
     - 89.26
     - 87.74
     - 84.22
     - 90.57
   * - extracted, ``signoff run signoff/piglux_ota.toml``
     - 89.26
     - 87.74
     - 84.22
     - 90.57

CMFB references
---------------

The first CMFB took vocm from a 6 MOhm divider of eight res_high_po strips
of 1615 um and vref from a 9.6 MOhm resistor of six 1723 um strips into an
NMOS diode, with a 0.5 pF MIM capacitor on each node: 23.3 mm of 0.35 um
strip in all, which at any strip pitch of 1 um or more covers more than the
capacitor block's 22,015 um2. The diode's current
was (vdd - Vgs)/R, so vref did not follow the control voltage that the OTA
needs at balance, and at fast_cold the outputs settled 11 mV below vocm.

vocm now comes from two equal halves, each two lvt PMOS diodes of
0.42/8 um in series in a well of its own with the body on the half's top
node, so the two halves carry the same current at the same body bias and
vocm is vdd/2 without trim. A high-threshold switch cuts it in power-down.
vref comes from a copy of the OTA's control path on the bias: one bias-unit
PMOS from vbp into two copies of xcm_ctrl, 3% wider, over two copies of
xcm_limit, so vref is the control voltage of balance at twice its current
and moves with process, supply and temperature as cmc does. Single diodes of
l = 16 um failed to converge in the ss model, so each diode is two of 8 um.

The decoupling capacitors are gone. Both refresh capacitors meet vocm and
vref together in ph1, so at balance no charge comes back, and after a
common-mode error the same charge still has to leave through the diodes:
after a 0.36 V error at slow_cold vocm ends that ph1 48 mV high without the
0.5 pF and 58 mV high with it, as the comment beside them records.

Row held to the schematic by the bias
   As in the OTA's configuration, listing piglux_bias with no layout made
   signoff judge the CMFB's row on the schematic only and fail it with
   "piglux_bias has no layout yet". The bench includes the bias schematic
   as a part of the bench, and the configuration lists the CMFB alone.

The CMFB's own row, swing_common_mode, holds the settled output common mode
within 10 mV of vdd/2 with the outputs at +0.8 V and -0.8 V differential,
around an ideal output stage that balances at vref:

.. list-table:: Output common-mode error at full swing, worst of +0.8 and -0.8 V (mV)
   :header-rows: 1

   * - netlist
     - tt
     - slow_cold
     - fast_hot
     - fast_cold
   * - schematic, ``signoff sim signoff/piglux_cmfb.toml cmfb_swing --schematic``
     - -0.3581
     - -0.1182
     - -0.2464
     - -0.3517
   * - extracted, ``signoff run signoff/piglux_cmfb.toml``
     - -0.3418
     - 0.2593
     - -0.5142
     - -0.5393

The extracted switch and plate parasitics change the charge that each
refresh leaves on cmc, by at most 0.38 mV (slow_cold).

CMFB layout
-----------

The CMFB is drawn by layout/piglux_cmfb.tcl. The outp half lies west of the
axis and the outn half mirrors it, so each switch and capacitor has its twin
at the same distance from the axis. The switch row carries the twelve
refresh switches and the cmc clamp, with source, drain and gate tracks on
metal3; the phase logic (inverters and the two NOR gates of the
non-overlap latch) is a row of standard cells on the axis above it; the two
0.25 pF sense, two 0.5 pF refresh and the 1 pF hold capacitors stand in a
row above the logic, each half's plates mirrored, with metal4 risers from
the tracks into the plates. The vocm divider and the control reference lie
below the switch row. The drawn area is 5,974 um2 (piglux_cmfb.area_um2 of
``signoff run signoff/piglux_cmfb.toml``), a quarter of the capacitor
block's 22,015 um2.

Drawn core in the channel
-------------------------

With the OTA, the CMFB, the commutator and the capacitors drawn, every row
of signoff/piglux.toml simulates their extracted netlists (capacitance only)
and the bias as a schematic. The wires between the blocks stay the
channel's estimates, since the blocks are not yet placed together.

Operating point lost on the drawn core
   With the whole core extracted, the noise deck's operating point at tt
   failed its direct, gmin and source-stepping solutions, fell back to a
   transient one and landed with both outputs at 1.495 V, 595 mV off vocm;
   ota_loop at fast_cold landed at 1.696 V and 0.414 V. The settled
   transient was right (outputs 0.8997 V at tt). Swapping single blocks
   back to their schematics did not isolate one block: the operating point
   converged with the OTA and CMFB extracted and the commutator and
   capacitors as schematics, and failed with only the OTA as a schematic.
   The nodesets covered the analog nodes but none of the logic in the
   commutator, the capacitors' reset and clamp and the CMFB's phases, so
   those started at 0 V. With a nodeset on every named node of every block
   (benches/parts/channel_nodesets.spice, shared by the three decks) the
   noise deck's operating point converges in its first iterations at tt
   and fast_cold, 0.90002 V at tt. ota_loop also sets the reset and clamp
   nodes to their closed state before its reset operating point.

Integrating-loop margin taken by the drawn first stage
   ota_loop on the extracted core gave 62.97 deg at tt, 63.34 at
   slow_cold, 62.01 at fast_hot and 60.40 at fast_cold (``signoff sim
   signoff/piglux.toml ota_loop --corner tt,slow_cold,fast_hot,fast_cold``),
   against 69.53, 69.11 and 68.81 deg on the schematic at the first three:
   6 to 7 deg lost, with fast_cold 0.4 deg above the row. The extraction
   puts 132 fF on stage1p and 111 fF on stage1n, 22.8 fF of it between the
   two, which counts twice for the differential loop. With the nulling
   resistor that capacitance makes a pole near 1/(2 pi Rz C1), a few MHz,
   close enough to the 1.0 to 1.2 MHz crossover to take the phase. Moving
   the left-half-plane zero down pays it back: on the extracted netlist
   with the strip lengthened to 96 um, ota_loop gave 67.10 deg at tt
   (crossover 1209 kHz), 65.01 at fast_cold (1355 kHz) and 65.94 at
   fast_hot (1407 kHz); 104 um gave 67.43 deg at tt, little more. The
   resistors are now 96 um in the schematic and the layout, and the zero
   end stays where it was, so the drawn area is unchanged.

Long benches too slow on Magic's netlist
   Magic extracts every finger as a transistor of its own: 275 in the OTA,
   where the schematic has 51 instances with m. On that netlist one dark
   sample at tt took 255 s against 125 s on the schematic (both timed with
   /usr/bin/time while the machine ran eight other simulations), and the
   32-cycle frames bench had not finished after 57 minutes at any corner,
   against its 60-minute limit; the whole run would have passed the 100
   minutes that CI may take. piglux/extracted.py now joins the fingers of
   each device again (same model, size, gate, bulk and pair of nets) into
   one instance with m = N and mult = N, averages the drain and source
   areas so that N times them is Magic's total, leaves out the dummies and
   keeps every extracted capacitor. ``make extracted`` writes these
   netlists from ``signoff extract`` of each block's own configuration, and
   signoff/piglux.toml gives them as the blocks' extracted netlists, which
   signoff matches against the schematics before it simulates them. The
   same dark sample took 172 s on them. mult matters for the mismatch rows:
   the kit's models divide the mismatch sigma by sqrt(mult), so a joined
   device draws as N fingers do. The schematics give only m, so on the
   schematic a device of m = 20 draws the mismatch of one finger, and the
   schematic's dark and ambient-mismatch figures are the more pessimistic.

Loop decks' operating-point check under mismatch
   A run of ota_loop, cm_loop and noise with two mismatch samples at tt
   (``signoff sim signoff/piglux.toml ... --corner tt --samples 2``, outside
   CI, whose loop rows run without mismatch) stopped sample 2 at the decks'
   10 mV check: outputs 0.8913 V and 0.8763 V against vocm 0.8984 V. The
   holds close the differential loop at DC through 100 GOhm across each
   capacitor against 10 GOhm to the summing-node source, a DC gain near 11,
   so an input offset of about 1.4 mV sits as 15 mV between the outputs;
   the check takes each output against vocm, so it reads the offset as an
   operating point off its working point. It is open: the check should take
   the output common mode, or the holds should null the offset, before the
   loop rows are run under mismatch.

Ambient under mismatch missed at slow_cold
   The CI run on the extracted core (``.ci/run`` on a clean clone) gave the
   ambient_mismatch row -0.2528 nA at slow_cold, 3 sigma of 30 samples
   (mean -0.047, sigma 0.068), against 0.25; tt, fast_hot and fast_cold
   stay within 0.106 nA. The schematic misses by more at slow_cold, -0.2993
   nA (``signoff sim signoff/piglux.toml dark --schematic --samples 30
   --corner slow_cold``; sigma 0.090, since the schematic's m devices draw
   one finger's mismatch), so extraction did not cause it. Read from that
   run's waveforms:

   - The swap-opening skew, the time from set A opening to set B opening
     less 5 us, is 0.122 ns in the worst sample (9, -0.242 nA) and 0.088
     ns in a typical one (1, -0.021 nA). A shift of 0.25 nA would need
     about 2 ns, so the commutator's timing is not the cause.
   - Under 0.3 uA of ambient the differential output still ramps at about
     55 mV/us at the tick-7 samples. Taken from the outputs at the sample
     instants, the shift is +0.146 nA in the mean (sigma 0.073) at
     slow_cold; the sampler's held values move it to -0.047 nA. Both the
     channel's response at the instants and the sampler's hold under a
     ramp enter the row.
   - Edits to one sample's netlist (decoupling on vocm and vref, shorter
     vocm diodes) changed that sample's supply current from 11.29 to about
     10.8 uA, which says that they changed its random draws, so they
     cannot be read as the same sample; only whole 30-sample runs compare
     designs.

   The plan's sampling window puts both samples on commutation edges with
   equal guards; whether that removes the shift is not known until it is
   built. It is the repair to try first (sampling_window in
   signoff/pending), and the row stays pending until it is tried.

Rows between the schematic and the extracted core
   The CI run (``.ci/run`` on a clean clone, extracted core) against the
   same benches on the schematics (``signoff sim signoff/piglux.toml
   <every bench> --schematic --corner tt,slow_cold,fast_hot,fast_cold``,
   and the dark bench with ``--samples 30`` at slow_cold), both with the
   96 um nulling resistors and the new CMFB references. Rows within 0.1% are left out.

   - ota_stability: 73.74 to 75.94 deg on the schematic, 65.06 to 68.45
     extracted, 8.7 to 8.8 deg less at every corner. The first stage's
     extracted wiring with the nulling resistor (Integrating-loop margin,
     above).
   - cm_stability: 3.6 to 3.9 deg less extracted (74.51 at fast_cold
     against 78.41). The extracted wiring at the outputs, on cmc and in
     the CMFB's switches and plates; not split further.
   - swap_settling at slow_cold: 0.355 mV on the schematic, 0.697 mV
     extracted, against 1 mV. The slower settling that the smaller margin
     leaves after the largest swap.
   - commutator_nonoverlap_min and _max: 11 to 13% longer extracted (46.79
     ns at slow_cold against 41.91, 13.63 at fast_hot against 12.04), from
     the gate tracks' capacitance on the delay cells' outputs.
     commutator_plate_lead doubles (0.26 to 0.42 ns against 0.14 to 0.17)
     for the same reason, and commutator_open_skew moves by up to 0.16 ns
     either way; all stay inside their rows.
   - gain: 0.4% lower at fast_hot (0.8922 V against 0.8956) and 0.2% at
     fast_cold (0.8994 against 0.9015), within 0.1% at tt and slow_cold.
   - output_noise: 2 to 2.4% higher extracted, from the extracted
     capacitance at the summing nodes and the first stage.
   - dark_output and ambient_mismatch: the extracted sigma is smaller
     (ambient_mismatch at slow_cold 0.068 nA against 0.090), because the
     joined netlist's mult gives each device the mismatch of its N fingers
     and the schematic's m does not (Long benches too slow, above).
   - ambient_rejection: 0.009 to 0.094 nA extracted against 0.022 to 0.084
     on the schematic; small figures that move with the commutator's
     timing.

   Run times, each bench at one corner as logged by those runs: frames 19
   minutes extracted and 17 on the schematic, wake 2 to 3 minutes and sleep
   6 minutes on both, one dark sample 68 s extracted in CI. The schematic
   run of ambient_hi shared the machine with a CI run and took 47 minutes,
   against 9 extracted in CI, so it gives no comparison. CI took 2444 s
   (40.7 minutes) on the clean clone.

   The schematic run above evaluates every row at all four corners, and
   active_current there reads 14.07 uA at slow_cold and 23.34 uA at
   fast_hot. The specification states the active current at 1.8 V, typical
   corner and 27 C only (17.68 uA extracted), so the fast_hot figure is a
   budget note, not a miss; its cause was not looked at.

Full dark frames against the scaled four-cycle ones (R17)
   ``make dark-full`` ran one 32-cycle dark frame at each corner at seeds 1
   and 2 on the extracted core, beside the CI run's four-cycle dark frames
   at the same seeds scaled by 8. The out_mv figures of a seed agree
   within 0.25 mV at every corner, which suggests that a seed draws the same
   mismatch in both decks; that was not checked device by device.

   .. list-table:: Dark output (mV) and ambient shift under mismatch (nA), 32 cycles against 4 cycles times 8
      :header-rows: 1

      * - corner, seed
        - out_mv, 32 cycles
        - out_mv, scaled
        - ambient shift, 32 cycles
        - ambient shift, scaled
      * - tt, 1
        - 1.407
        - 1.495
        - 0.0196
        - 0.0202
      * - tt, 2
        - 0.078
        - 0.233
        - 0.0143
        - 0.0222
      * - slow_cold, 1
        - 0.875
        - 1.121
        - 0.0247
        - -0.0208
      * - slow_cold, 2
        - 0.183
        - 0.016
        - 0.0055
        - -0.0291
      * - fast_hot, 1
        - 1.470
        - 1.463
        - 0.0304
        - 0.0228
      * - fast_hot, 2
        - -0.004
        - 0.001
        - 0.0308
        - 0.0228
      * - fast_cold, 1
        - 1.658
        - 1.642
        - 0.0114
        - 0.0029
      * - fast_cold, 2
        - 0.039
        - 0.055
        - 0.0055
        - -0.0039

   The dark output grows with the frame as the scaling assumes, to within
   0.25 mV, so the leakage into the floating summing nodes does not bend
   over 320 us. The
   ambient shift does not scale: at slow_cold both seeds read about
   +0.005 to +0.025 nA in full frames against -0.021 and -0.029 nA scaled.
   Scaling by 8 multiplies what each frame adds once, at its two samples,
   as well as what each cycle adds, and the samples' part is the one the
   ambient_mismatch analysis points to. With two seeds this is an
   indication, not a figure for the 3 sigma row, which stays on the
   four-cycle frames that the lock's plan names.

Window on the commutation edges
-------------------------------

The first channel sampled at tick 7, one tick before a swap, and its window's
response was not f(x) (0.50 of it at low frequency). Both samples now fall on
the clock edge that ends the LED-off half, and the swap and the LED enable
follow that edge by a short guard, so the window starts and ends on
commutation edges. ``piglux.window`` gives the response of the channel's
window within 0.04% of its value at f_m from f(x) up to x = 5 for guards of 11
and 36 ns (``tests/test_window.py``).

Guard from a delay line on the data
   A chain of kit delay cells on swap carries its own rise and fall
   difference into the two swap directions. Four dlygate4sd3 cells gave only
   1.0 to 1.5 ns (tt to fast_cold, a deck run by hand), so tens of ns would
   need dozens of cells and their mismatch. The guard (piglux_guard) retimes
   swap and led_on in two kit flops clocked by a delayed copy of the
   sequencer's clock instead. Only the clock's rising edge matters, so the
   delay stages may be as lopsided as they like: a nand4 pulling 0.35 pF down
   through four series nfets, then a nor4 pulling 0.35 pF up through four
   series pfets, then a buffer. The guard bench (``signoff sim
   signoff/piglux.toml guard --corner tt,slow_cold,fast_hot,fast_cold``,
   schematic) reads 17.7 ns at tt, 36.1 to 36.3 ns at slow_cold and 10.4 to
   10.8 ns at the fast corners, with the two swap directions 26 to 41 ps apart
   and all four edges within 0.13 ns.

Guard clock on every tick
   The first cut clocked the guard on every tick. A four-cycle dark deck at tt
   then took 4 min 26 s against 2 min 36 s with the guard shorted out (plain
   ngspice, both run side by side), and the frames bench at tt did not finish
   in its 60 minutes on a loaded machine: each slow delay ramp adds tens of
   time points and there were sixteen ramps a cycle. The sequencer now passes the
   guard a clock of its own through a second clock-gate cell, enabled only
   before the edges that move swap or led_on, two pulses (four ramps) a cycle and none
   outside a frame. The same pair of decks then took 4 min 46 s against
   3 min 24 s under a heavier load.

Sequencer bench finds
   The gate-level bench and a run with cycles changed in mid-frame found that
   the RTL read cycles on every tick, so a smaller value during a frame let
   the cycle counter wrap and stretched a frame from 114 to 570 ticks. cycles
   is now taken once, as the frame starts. The clock-gate instance was first
   named ``cell``, a SystemVerilog keyword, which stopped slang; Yosys also
   needs the kit's Liberty read as a library before it elaborates the cell.
   Releasing pd while clk is high gives the synchroniser a runt edge that
   arrives together with its reset release, and the two gate netlists that
   were tried resolved it opposite ways in Icarus. Both are legal, since the
   first flop takes a constant 1, so the gate-level run counts each case
   under the reading that fits it (``piglux.seq_bench``), and the RTL run
   counts the runt.

Ambient under mismatch with the new window
   The dark bench with 30 samples at slow_cold on the extracted core
   (``signoff sim signoff/piglux.toml dark --corner slow_cold --samples 30``)
   gave the ambient_mismatch band -0.396 to +0.621 nA (mean +0.11, sigma
   0.169), worse than -0.253 to +0.158 nA with the tick-7 samples. This is the
   first repair attempt on the row, and it failed. Read from the run's
   waveforms, the channel itself is not the cause: the differential output
   taken at the two sample instants gives shifts of -0.038 to +0.036 nA in
   seven samples, among them the worst of both signs. The error comes from the
   bench's ADC sampler. It tracks a differential ramp of about 56 mV/us (the
   ambient integrating in the LED-off half) through a gate of about 24 kOhm at
   slow_cold, so it holds each output some mV behind the ramp, and that lag
   depends on the output level through the gate's resistance. The output
   common mode has not settled when the post-reset sample is taken: it sits
   at 0.99 V through WAKE, and the CMFB's refresh at tick 5 of each cycle
   brings it down by about half the remaining error a cycle (0.897, 0.853,
   0.833 and 0.824 V at the post-reset sample and after, against a vocm of
   0.81 V). So the post-reset and end samples see different levels, the lag
   differs by about 1 mV, and the four-cycle frame's figure is scaled by 8.
   Repairs to try next, in order: settle the CMFB before the reset opens,
   then a sampler whose lag does not follow the level.

CMFB settled in WAKE
   The second attempt clocks the CMFB every two ticks in WAKE, four times
   its rate in a frame, so it makes twelve refreshes before the reset opens
   instead of three. WAKE holds no swap, sample or reset edge, so the plan's
   rule that CMFB edges fall only at ticks 1 and 5 still holds wherever it
   matters. The same 30-sample run at slow_cold (``signoff sim
   signoff/piglux.toml dark --corner slow_cold --samples 30``, extracted
   core) then gave ambient_mismatch -0.192 to +0.048 nA and dark_output
   -1.48 to +2.07 mV, both within their rows.

Routed sequencer
----------------

Clock tree on the always-running net
   The stock clock tree synthesis built a tree on the pin gate's net, with a
   chain of five to seven clkbuf_8 delay buffers in front of the pd
   synchroniser, all switching in SLEEP. ``flow/cts.tcl`` now skips that net
   (``set_cts_config -skip_nets``) and builds no insertion delay, so trees
   stand only behind the clock-gate cells, and ``flow/run.sh`` checks in the
   routed netlist that clk drives only the pin gate and that the pin gate's
   net reaches only clock-gate cells.

Clock-gate cell moved away from its loads
   Clock tree synthesis moves a clock-gate cell to the middle of its sinks,
   which left the pin gate's net at 7.7 fF. ``flow/place.tcl`` sets the
   net's cells side by side after the tree is built, which brought it to
   1.6 fF and saved 10.6 nA in SLEEP at fast_hot (sleep bench on the routed
   netlist, before the change below).

Synchroniser clocked in SLEEP
   The two pd synchroniser flops ran on the pin gate's clock, so they
   switched in SLEEP: about 25 nA of the 57.7 nA that the sleep bench read
   at fast_hot. Their clock now passes a clock-gate cell of its own, enabled
   until run rises, so in SLEEP only the pin gate and the two clock-gate
   cells see clk.

Equivalence check that passed different netlists
   The flow's own LVS stops in the kit's deck, and a formal comparison of
   the routed netlist against the synthesised one stood in for it (it now
   stands beside the LVS below). yosys-abc's dsec on a one-output miter reported equal for
   netlists that differ, and ``opt -fast`` after ``clk2fflogic`` also hid a
   difference. The check uses dprove, which catches a single changed gate
   in the routed netlist and in the test case (``tests/test_seq_flow.py``).

No layout check of the routed block
   The stock flow's ``make lvs`` on sky130hd stops in KLayout's deck at the
   'short' resistors of sky130_fd_sc_hd__conb_1 in the platform's CDL, so
   the routed GDS was compared with no netlist, and an open in it would have
   passed. The seq_flow bench now runs the LVS the way the open flows do:
   Magic reads the routed GDS with the kit's magicrc and extracts it,
   OpenROAD writes the final netlist again with its supply pins (the flow's
   6_final.v has none), and netgen compares the two through the kit's setup
   file, which leaves out tap and fill cells. netgen's error count is a
   figure with a project row at zero. Deleting one flop from Magic's copy of
   the layout (``tests/faults/lvs_flop_deleted.patch``) gives 46 errors:
   28 devices, 12 nets, 2 groups of unmatched nets and devices, and 4 pins.

Two routings of one block
   ``make flow`` routed the sequencer for the sleep and seq_bench decks,
   and the seq_flow bench routed it again in its own folder, so after a
   change to the flow the rows could judge two different netlists, and CI
   routed twice. The flow now runs once, in ``make flow``, and seq_flow
   reads that run for its figures, the equivalence proof and the LVS. Each
   of the three benches prints the routed netlist's sha256.

Leakage from the Liberty files
   The current budget for SLEEP and power-down was worked out from the kit's
   Liberty before routing. Its leakage line is not usable: the kit has
   Liberty at -40 C and 100 C only, whose leakages (0.7 nA and 1034 nA for the
   sequencer's cells) interpolate to about 209 nA at 70 C, while the routed
   sequencer simulated alone at fast_hot leaks about 10 nA. The dynamic
   terms were close: the pin gate about 10 nA and the clock-gate cell about
   13 nA by Liberty, 7.6 nA for the clock-gate cell by simulation.

Real-number model
-----------------

The model (``model/piglux_channel.sv``) runs in Icarus beside the project's
sequencer, so it sees the real frame timing, with the guard's measured delays
and the bench's 20 ns LED edge. Its parameters come from the capacitor block
bench, the OTA in its loop (fitted with scipy to a two-pole loop gain, with
A = T0 / beta) and a guard deck, at the corner of the run.

First-order lag
   With the summing node modelled as a first-order lag behind the ramp, the
   model read 1.5% low at 3 f_m. The loop's fitted second pole, added as a
   second-order term of the lag, put it right and left the full-scale figure
   unchanged.

Unexplained term
   The gain breakdown's 32-cycle total, less its lag, the model's finite-gain
   term (8N/A) and the LED edges (2 tau / T), leaves +0.22% (slow_cold) to
   +1.17% (fast_hot), and the model carries it as a named unexplained term.
   Its figures are typed in from the breakdown at each of the four corners
   (schematic, first window), so the bench refuses any other corner. It grows
   where A is lower, and the model's residual at the null f_m(1 + 1/N) is
   0.00136 against 0.00030 for the transistors at tt, which both suggest that
   the real finite-gain loss is smaller than 8N/A. This is not resolved.

Bench details
   ``{vdd/2}`` inside a ``.control`` measure is not evaluated, so the guard
   deck takes its threshold from v(vdd). In Icarus, sample leaving x at reset
   counted as a falling edge, so only falls with rst low are counted. The
   command bench's netlist lacks the kit cells that only the channel wrapper
   uses (nand2_1), so the bench adds them from the kit library. One frame of
   the channel takes about 8 minutes on a loaded machine. The bench is one
   signoff job: the frame starts first and runs beside the block benches and
   the model, two ngspice runs of one thread each at most.

Delay cells leaking at slow_cold
   The CI run on the routed sequencer (``.ci/run`` on a clean clone at
   fcf52da) read 215 nA in power-down and 235 nA in SLEEP at slow_cold, where
   the Yosys netlist had read 23 nA. A copy of the sleep deck with the
   sequencer, the guard and the channel on three supplies put 212 nA of it
   in the sequencer at the operating point, with every sequencer node at a
   rail. An operating point of one instance of each kit cell that the routed
   netlist uses, at ss, 1.62 V and 0 C, found two cells at 70 nA and every
   other one under 0.03 nA: the three dlygate4sd3_1 hold buffers that the flow
   had placed. Their hvt pfets are 0.42 um wide and 0.5 um long, and the
   kit's ss model gives such a pfet, off, 70.6 nA at 0 C against 10 pA at
   tt. flow/config.mk now keeps dlygate4sd3_1 and the clkdlybuf4s50 cells
   (the other kit cells with 0.5 um hvt pfets) out of the netlist, and the
   flow fixes hold with clkdlybuf4s25 cells (hold slack 0.0928 ns, setup
   996.74 ns, 0 route violations, 2030.7 um2 of cells, flow/run.sh).
   The sleep bench at tt on the new netlist (``signoff sim
   signoff/piglux.toml sleep --corner tt``) reads 5.64 nA in power-down and
   28.96 nA in SLEEP.

Core clock seen in SLEEP at tt
   In the same CI run the sleep bench at tt stopped at its own check: the
   core-clock output q_frame_clk, which had no load in that deck, reached
   1.97 V once in SLEEP, 90.7 us after the release, while bias_en stayed low.
   On the netlist without the dlygate4sd3_1 cells (above) a copy of the deck
   with the release at 20 us and 280 us of SLEEP saved the gated core clock,
   the clock-gate enable, the state and the start synchroniser: none left
   its rail by more than 18 mV. The cause of the old pulse was not found; it
   has not been seen on the present netlist. The bench now loads frame_clk
   and guard_clk with a buf_2 each, as the channel decks load the other
   outputs, and checks both, with bias_en, over the whole of SLEEP. At
   slow_cold it reads 4.20 nA in power-down and 23.74 nA in SLEEP
   (``signoff sim signoff/piglux.toml sleep --corner slow_cold``).

CI over its time
   The CI run at fcf52da took 108.7 minutes on a clean clone here, and the
   project's CI stopped it at its limit of 120 minutes during the channel's
   rows. The channel's transient benches had doubled since the previous
   CI run (40.7 minutes) with the edge guard and the CMFB clocked in WAKE.
   Changes without a change to any circuit, row or sample count: the
   generated transient decks and the sleep deck set ngspice's KLU solver (a
   four-cycle dark frame at tt: 2 min 11 s against 2 min 33 s, the same
   out_mv and ambient_shift_na to five digits; KLU does not run .noise and
   failed the loop deck's transient, so those decks keep the default
   solver), and the sleep bench simulates 210 us instead of 360 us (50 us
   settling from the power-down operating point and 60 us after the
   release, each state then averaged over 40 clock periods instead of 80).
   Both clean-clone runs below had a 190 us deck whose SLEEP lasted 90 us,
   which would have ended just before the time (90.7 us after the release)
   of the clock pulse seen at fcf52da, so the deck was lengthened to 110 us
   of SLEEP, all of it checked, more than the 100 us that the old deck
   checked. At tt (``signoff sim signoff/piglux.toml sleep --corner tt``)
   it reads 5.643 nA and 29.06 nA, with both clocks and bias_en under 5 nV,
   in 8 min 49 s; it has not been through a CI run.
   A cap of 100 ns on the time step instead of the 20 ns default was tried
   and dropped: eight dark samples at tt took 30.2 CPU minutes against 32.0
   with figures equal to four digits, but in the CI run with both the cap
   and KLU (a clean clone at 73d9d91) the 32-cycle frames at tt shifted by
   0.8, 2.0, 4.1 and 0.14 mV under 0.3 uA at 0, 6.25, 12.5 and 25 nA, so
   ambient_rejection read 0.130 nA where the run at fcf52da, with neither,
   had read 0.0296 nA. A shift that does not grow with the LED current is
   the integration's error, not the circuit's. The cap went. With KLU
   alone (the clean-clone run at 3280e28) the frames bench read 0.0296,
   0.0421, 0.0574 and 0.0366 nA at tt, slow_cold, fast_hot and fast_cold, as the run at fcf52da had, so the
   cap made the shift and KLU did not. At slow_cold the cap had cut a dark
   sample's time points from about 37,300 to 31,200.

   The clean-clone run at 73d9d91 (KLU, the 100 ns cap, the short sleep
   deck) took 5841 s, 97.3 minutes: 4709 s for the channel's rows and 826 s
   for its three faults, the faults beside the start of the next run.

   The clean-clone run at 3280e28 (KLU, the 20 ns default cap, the short
   sleep deck, ambient_hi as two decks, the model's frame beside its block
   benches) took 5169 s, 86.2 minutes, with 4354 s for the channel's rows.

   The sign-off runs its benches in the order of the rows, so ambient_hi,
   whose only row is a stretch row near the end, started 62 minutes into
   the channel's run and was its tail. Its four frames now run as two decks
   side by side (``piglux/ambient_hi.py``): the 0 nA frame and the 0 nA frame
   under 0.5 uA in one, the same at 25 nA in the other, each deck from
   power-down, whose analog state is SLEEP's. At tt (``signoff sim
   signoff/piglux.toml ambient_hi --corner tt``) it read 0.0466 nA. The model
   bench likewise runs its transistor frame beside its block benches; at tt
   its figures were 0.0898% full-scale error, 0.214% tone and 0.219%
   response deviation.

CI time
-------

The CI run at 1eb36fe took 99.7 minutes on a clean clone, 86 of the 120 that
a landing allows on the machine where it was last measured, and an earlier
try ran past them. What each bench cost then, in wall minutes summed over
its runs, and what it costs now in CPU minutes (user and system time of
every ngspice run, read with ``studies/timed/ngspice`` on PATH during the
clean-clone CI run at c1bb45a and summed by ``python -m
piglux.cpu_table``). That run took 5135 s (85.6 minutes), not the 45 aimed
at. The clean-clone run at b8eac6e, with the same benches, took 3883 s
(64.7 minutes) and was not timed bench by bench. CPU minutes of the c1bb45a
run:

::

   | bench | runs | tt | slow_cold | fast_hot | fast_cold | all |
   |---|---|---|---|---|---|---|
   | dark | 120 | 70.7 | 60.1 | 51.7 | 64.3 | 246.8 |
   | frames | 32 | 38.7 | 40.5 | 41.5 | 39.1 | 159.8 |
   | ambient_hi | 16 | 16.8 | 16.5 | 15.5 | 16.0 | 64.7 |
   | sleep | 4 | 6.4 | 6.6 | 6.4 | 6.4 | 25.8 |
   | model | 16 | 5.6 | 5.8 | 5.3 | 5.5 | 22.2 |
   | wake | 4 | 4.3 | 4.7 | 4.5 | 4.0 | 17.5 |
   | fault run: model | 16 | 3.7 | 3.8 | 3.7 | 3.8 | 15.0 |
   | piglux_ota: ota_gain | 4 | 0.1 | 1.1 | 1.1 | 1.2 | 3.5 |
   | guard | 4 | 0.7 | 0.7 | 0.7 | 0.7 | 2.6 |
   | swap_settle | 4 | 0.3 | 0.3 | 0.3 | 0.3 | 1.3 |
   | noise | 4 | 0.3 | 0.4 | 0.3 | 0.3 | 1.3 |
   | ota_loop | 4 | 0.3 | 0.3 | 0.3 | 0.3 | 1.3 |
   | cm_loop | 4 | 0.3 | 0.3 | 0.3 | 0.3 | 1.2 |
   | piglux_cmfb: cmfb_swing | 4 | 0.2 | 0.2 | 0.2 | 0.2 | 0.9 |
   | piglux_commutator: commutator | 4 | 0.1 | 0.2 | 0.1 | 0.1 | 0.5 |
   | commutator | 4 | 0.1 | 0.1 | 0.1 | 0.1 | 0.3 |
   | startup | 4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
   | fault run: startup | 4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
   | piglux_capacitors: capacitors | 4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
   | all | | | | | | 565.0 |
   7 runs outside a bench's corner folder

The 1eb36fe column counts wall minutes of runs that shared eight cores with
up to 36 simulators, so it overstates their CPU time; it is the issue's own
record and was not measured again. Its other benches (noise, the loops,
start-up, commutator, swap settling, seq_bench and seq_flow) took 9 minutes
together.

XSPICE cuts trtol to 1
   ngspice prints "Reducing trtol to 1 for xspice 'A' devices": any XSPICE
   device, here only the sequencer's bridges and d_cosim, makes the whole
   transient take the truncation error seven times tighter than the default.
   Most time points of a frame sat in the few tens of nanoseconds after each
   swap and sample edge, at sub-nanosecond steps. ngspice's xtrtol option
   sets the value instead. At 7 (the default without XSPICE) a dark sample
   at tt took a third fewer steps and read within 0.02 mV and 0.0003 nA of a
   run at reltol=1e-5, and the 32-cycle shifts at 12.5 and 25 nA moved by
   0.03 mV, but the measurement run at b38714c put four of the 30 slow_cold
   dark samples 0.14 to 0.23 nA high, and ambient_mismatch read -0.303 nA
   there against 0.25. Sample 6 reads +0.197 nA at 7, -0.0255 nA at 3,
   -0.0262 at 1 and -0.0264 nA at reltol=1e-5 with the default trtol, and
   samples 15, 16 and 19 return to the body of the distribution at 3. The
   channel decks now set xtrtol=3. At 5 the same four samples read within
   0.003 nA of 3 in 10% less time, and a dark sample at tt in 12% less; no
   whole run was made at 5, so it was not taken.

Time step cap between edges
   With xtrtol in place a cap of 50 ns (instead of the 20 ns print step)
   cut a dark sample at tt from 100 to 85 CPU seconds and moved its figures
   by 0.001 mV and 0.0004 nA. The 32-cycle frames at tt under 0.3 uA moved
   by 0.002 mV at 25 nA and 12.5 nA. A 100 ns cap moved the same shifts by
   0.6 mV, as the 100 ns cap without xtrtol had done before, so the decks
   keep 50 ns. At slow_cold the single-frame decks at 0 nA read a shift of
   1.467 mV with xtrtol=3 and the cap against 1.461 mV with neither, in
   247 and 271 CPU seconds against 348 and 364.

Other settings tried and dropped
   Each on one dark sample at tt, against 0.5606 mV and -0.0952 nA at the
   default settings and 0.5648 mV and -0.0953 nA at reltol=1e-5: trap
   integration read a shift of -0.016 nA with xtrtol=7; device bypass
   moved the shift by 0.010 to 0.015 nA; reltol=3e-4 with xtrtol=7 read
   -1.33 V for the ambient frame; xtrtol=14 read -0.020 nA; chgtol=1e-13
   read +0.168 nA; maxord=3 took 11% longer. The sleep deck, which
   integrates no charge, keeps bypass (below).

Frames one after another
   The frames bench was one deck of eight frames (41.7 minutes at
   fast_cold), and ambient_hi two decks of two. Each frame is now a deck of
   its own, started from power-down like the first frame of the old deck,
   and ``piglux/frame_runs.py`` runs a corner's decks one at a time and side
   by side while fewer ngspice runs than cores are under way. Starting all
   of them at once put 36 simulators on eight cores, and a dark sample then
   took 135 CPU seconds against about 100 with eight. The shifts moved with
   the frame's history rather than the integration: at slow_cold the 0 nA
   pair reads 1.461 mV in single-frame decks at the old settings, where
   the old deck of eight gave at most 0.0421 nA (1.17 mV) over its four
   pairs. The same frames cannot be
   shared between the frames, ambient_hi and model benches, because the
   lock names a figure of each and benches share no results, so the 25 nA
   frame runs three times a corner and the 0 nA frame twice.

Decks longer than their samples
   The frame decks ended a whole frame period after the last start and slept
   12 ticks between frames; they now end 0.8 us after the last sample is
   read and sleep 4 ticks (the dark deck from 205 to 178.75 us). The guard
   bench's 0.05 ns print step was also its step cap, 126,000 steps for
   6.3 us; with a 0.2 ns cap it reads 17.7076 ns and 0.0924 ns at tt against
   17.7198 ns and 0.0912 ns, in 55 s against about 5 minutes. The sleep deck
   settles 20 us from its power-down operating point and averages 24 clock
   periods in each state (110 us in all against 210 us), with device bypass:
   5.6460 nA and 29.096 nA at tt against 5.643 and 29.06 nA. The wake deck's
   clock starts 10 us before the end of its 1 ms of power-down, in which
   the pin gate holds it off from the sequencer.

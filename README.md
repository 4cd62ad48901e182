# Piglux

Piglux is the photoplethysmography (PPG) receiver channel of a wrist-worn
health chip on SKY130. It is a correlated capacitive transimpedance
amplifier: a floating photodiode sits across the two summing nodes of a fully
differential integrator, and a commutator exchanges the two 10 pF integrating
capacitors between the halves every 5 us. LED light arrives only while the
capacitors sit one way round, so it integrates up; ambient light arrives in
both halves and cancels inside the integrator. 25 nA of LED photocurrent gives
0.8 V differential in one frame of 32 cycles (320 us), and the macro sleeps
between frames.

```
      clk start pd cycles[5:0]
        |    |   |    |
   +----v----v---v----v-----+   led_on, sample, ready
   | sequencer (SV)         |-------------------------->
   +--+------+-----+-----+--+
  bias_en   rst   swap  cmclk
      |      |     |      |
 +----v---+  |  +--v------v---------+    +------------------+
 | bias   |  |  | commutator        |<-->| capacitors       |
 | beta   |  |  | 8 TGs, non-overlap|    | 2 x 10 pF MIM,   |<- rst
 +---+----+  |  +--+-----------+----+    | reset, PD clamp  |
     |       |     |sum        |out      +------------------+
     |  pdp o------+           |
 photodiode |   +-v-----------+-+   +------+
 20 pF + I  |   | FD two-stage  |-->| SC   |
     |  pdn o-->| Miller OTA    |<--| CMFB |<- cmclk
     +--------->+--+---------+--+   +------+
                   |         |
                 outp       outn  -> 2 pF ADC sampler a side
```

## Results

Every figure below is from the schematic (no block is drawn yet), measured
by `signoff run signoff/piglux.toml`, the run that CI makes, at the corners tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff,
1.98 V, 70 C, low R and C). The dark output is the 3 sigma band of 30
fixed-seed mismatch samples at each corner. The noise figure is an estimate
from .noise (the datasheet gives its kernel). The rows below the stretch rows
are the project's own, taken from the plan's budgets.

| row | limit | unit | tt | slow_cold | fast_hot | worst | status |
|---|---|---|---|---|---|---|---|
| gain | 0.68 to 0.92 | V | 0.7963 | 0.6838 | 0.9153 | 0.6838 at slow_cold | met, schematic |
| ambient_rejection | <= 0.25 | nA | 0.06316 | 0.09325 | 0.06294 | 0.09325 at slow_cold | met, schematic |
| dark_output | -16 to 16 | mV | -4.063 / 4.976 | -3.89 / 3.81 | -4.781 / 5.907 | 5.907 at fast_hot (3sigma of 30 samples) | met, schematic |
| output_noise | <= 300 | uV rms | 2247 | 2056 | 2445 | 2445 at fast_hot | missed, schematic |
| active_current | <= 20 | uA | 17.53 |  |  | 17.53 at tt | met, schematic |
| powerdown_current | <= 100 | nA | 29.33 | 23.26 | 58.65 | 58.65 at fast_hot | met, schematic |
| wake_up | <= 50 | us | 41.35 | 41.35 | 41.35 | 41.35 at tt | met, schematic |
| function_typical | <= 15 | % of 0.8 V | 0.6916 |  |  | 0.6916 at tt | met, schematic |
| function | <= 15 | % of 0.8 V | 0.6916 | 14.84 | 14.41 | 14.84 at slow_cold | met, schematic |
| ota_stability | >= 60 | deg | 68.56 | 68.09 | 67.89 | 67.89 at fast_hot | met, schematic |
| ota_reset_stability | >= 45 | deg | 103.9 | 99.46 | 124.9 | 99.46 at slow_cold | met, schematic |
| cm_stability | >= 45 | deg | 78.27 | 82.43 | 75.64 | 75.64 at fast_hot | met, schematic |
| bias_startup | >= 100 | nA | 247.7 | 197.2 | 326.2 | 197.2 at slow_cold | met, schematic |
| model_agreement | -3 to 3 | | | | | | not measured |
| sequencer_bench | <= 0 | | | | | | not measured |
| sequencer_reset | <= 0 | | | | | | not measured |
| sequencer_setup_slack | >= 0 | | | | | | not measured |
| sequencer_hold_slack | >= 0 | | | | | | not measured |
| sequencer_routing | <= 0 | | | | | | not measured |
| ambient_rejection_0u5 | <= 0.25 (stretch) | nA | 0.1246 | 0.09136 | 0.1437 | 0.1437 at fast_hot | met, schematic |
| model_tone_rejection | <= 5 (stretch) | | | | | | not measured |
| commutator_on_resistance | <= 3500 | Ohm | 858.6 | 2174 | 777.1 | 2174 at slow_cold | met, schematic |
| commutator_nonoverlap_min | >= 10 | ns | 20.21 | 41.92 | 12.06 | 12.06 at fast_hot | met, schematic |
| commutator_nonoverlap_max | <= 50 | ns | 20.23 | 41.98 | 12.09 | 41.98 at slow_cold | met, schematic |
| commutator_open_skew | <= 1 | ns | 0.08485 | 0.2312 | 0.09489 | 0.2312 at slow_cold | met, schematic |
| swap_settling | <= 1 | mV | 0.01526 | 0.4263 | 0.007683 | 0.4263 at slow_cold | met, schematic |

Not met or not built, as `signoff/pending` lists them: the noise row (an
estimate about eight times over the limit), the real-number model, the
sequencer's bench and flow, the power-gated sequencer domain, the layout, and
three of the four planted faults. Only the bias start-up fault is planted so
far, and the startup row catches it. The datasheet is `doc/datasheet.rst`,
the design review table `doc/design_review.rst` and the design failures met so
far `doc/design_notes.rst`.

## Tools

The project needs the tools of the `chip` machine: ngspice 45 with XSPICE
d_cosim, Verilator, Yosys with read_slang, the SKY130 kit under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt`, and `signoff`, the
project's sign-off command. signoff runs every bench at every corner and holds
each figure to the specification's rows. Its last line is its verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is on the list of open items, `signoff/pending`, which CI prints.

## Commands

Set up and run the eight frames at the typical corner, printing the table:

    make frames

Run the tests (what CI runs):

    make check

`make check` builds the sequencer from source, runs pytest, runs
`signoff run signoff/piglux.toml` and prints `signoff/pending`.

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

Every figure below is from `signoff run signoff/piglux.toml`, the run that CI
makes (`.ci/run` on a clean clone at b8eac6e, 64.7 minutes on 8 cores, short of the 45 aimed at), on
the drawn core: the OTA, the CMFB, the commutator and the capacitors simulated
as extracted from their layouts (capacitance only, each device's fingers
joined again by `make extracted`), the bias and the edge guard as schematics,
the sequencer co-simulated from its RTL in the frame decks and as its routed
netlist with wire capacitance in the sleep deck. The corners are tt (1.8 V,
27 C), slow_cold (ss, 1.62 V, 0 C, high R and C), fast_hot (ff, 1.98 V, 70 C,
low R and C) and fast_cold (ff, 1.98 V, 0 C, low R and C). The dark rows are
the 3 sigma band of 30 fixed-seed mismatch samples at each corner. The noise
figure is an estimate from .noise (the datasheet gives its kernel). The
sequencer rows come from the logic bench and the flow, which have no
corners, and the model rows from the model bench. The rows below the stretch
rows are the project's own, taken from the plan's budgets. The schematic
comparison that the previous table carried was not run again on this
design. The table is written by `python -m piglux.table --label "extracted
core"`.

| row | limit | unit | tt | slow_cold | fast_hot | fast_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| gain | 0.68 to 0.92 | V | 0.7882 | 0.6948 | 0.8917 | 0.899 | 0.6948 at slow_cold | met, extracted core |
| ambient_rejection | <= 0.25 | nA | 0.02833 | 0.05278 | 0.04248 | 0.02554 | 0.05278 at slow_cold | met, extracted core |
| dark_output | -16 to 16 | mV | -3.224 / 3.702 | -1.476 / 2.07 | -3.849 / 4.241 | -3.996 / 4.57 | 4.57 at fast_cold (3sigma of 30 samples) | met, extracted core |
| output_noise | <= 300 | uV rms | 2393 | 2178 | 2593 | 2246 | 2593 at fast_hot | missed, extracted core |
| active_current | <= 20 | uA | 17.97 |  |  |  | 17.97 at tt | met, extracted core |
| powerdown_current | <= 100 | nA | 5.646 | 4.205 | 20.81 | 9.664 | 20.81 at fast_hot | met, extracted core |
| wake_up | <= 50 | us | 45.1 | 45.1 | 45.1 | 45.1 | 45.1 at tt | met, extracted core |
| function_typical | <= 15 | % of 0.8 V | 1.471 |  |  |  | 1.471 at tt | met, extracted core |
| function | <= 15 | % of 0.8 V | 1.471 | 13.23 | 11.55 | 12.39 | 13.23 at slow_cold | met, extracted core |
| ota_stability | >= 60 | deg | 67.11 | 68.45 | 65.96 | 65.06 | 65.06 at fast_cold | met, extracted core |
| ota_reset_stability | >= 45 | deg | 104.7 | 102.1 | 125.2 | 111.1 | 102.1 at slow_cold | met, extracted core |
| cm_stability | >= 45 | deg | 79.88 | 84.2 | 77.14 | 74.51 | 74.51 at fast_cold | met, extracted core |
| bias_startup | >= 100 | nA | 247.7 | 197.2 | 326.2 | 272.7 | 197.2 at slow_cold | met, extracted core |
| model_agreement | -3 to 3 | % | 0.09661 | 0.05487 | 0.2502 | 0.07988 | 0.2502 at fast_hot | met, extracted core |
| sequencer_bench | <= 0 |  | 0 |  |  |  | 0 at tt | met, extracted core |
| sequencer_reset | <= 0 |  | 0 |  |  |  | 0 at tt | met, extracted core |
| sequencer_setup_slack | >= 0 | ns | 996.7 |  |  |  | 996.7 at tt | met, extracted core |
| sequencer_hold_slack | >= 0 | ns | 0.0928 |  |  |  | 0.0928 at tt | met, extracted core |
| sequencer_routing | <= 0 |  | 0 |  |  |  | 0 at tt | met, extracted core |
| ambient_rejection_0u5 | <= 0.25 (stretch) | nA | 0.05202 | 0.1059 | 0.07507 | 0.04865 | 0.1059 at slow_cold | met, extracted core |
| model_tone_rejection | <= 5 (stretch) | % | 0.2141 | 0.1771 | 0.4784 | 0.2456 | 0.4784 at fast_hot | met, extracted core |
| commutator_on_resistance | <= 3500 | Ohm | 858.6 | 2174 | 777.1 | 682.4 | 2174 at slow_cold | met, extracted core |
| commutator_nonoverlap_min | >= 10 | ns | 22.73 | 46.77 | 13.63 | 13.72 | 13.63 at fast_hot | met, extracted core |
| commutator_nonoverlap_max | <= 50 | ns | 22.74 | 46.79 | 13.64 | 13.74 | 46.79 at slow_cold | met, extracted core |
| commutator_open_skew | <= 1 | ns | 0.0101 | 0.07077 | 0.1627 | 0.1074 | 0.1627 at fast_hot | met, extracted core |
| commutator_plate_lead | >= 0.1 | ns | 0.2804 | 0.4171 | 0.2806 | 0.2628 | 0.2628 at fast_cold | met, extracted core |
| edge_guard | >= 5 | ns | 17.71 | 36.1 | 10.72 | 10.4 | 10.4 at fast_cold | met, extracted core |
| edge_guard_skew | <= 0.25 | ns | 0.09238 | 0.1304 | 0.0825 | 0.08405 | 0.1304 at slow_cold | met, extracted core |
| ambient_mismatch | -0.25 to 0.25 | nA | -0.1095 / -0.03448 | -0.1917 / 0.04806 | -0.1096 / 0.05451 | -0.1026 / -0.01796 | -0.1917 at slow_cold (3sigma of 30 samples) | met, extracted core |
| swap_settling | <= 1 | mV | 0.02767 | 0.6972 | 0.01437 | 0.01167 | 0.6972 at slow_cold | met, extracted core |
| sequencer_lvs | <= 0 |  | 0 |  |  |  | 0 at tt | met, extracted core |
| sleep_current | <= 100 | nA | 29.1 | 23.82 | 49.58 | 36.67 | 49.58 at fast_hot | met, extracted core |
| model_response | <= 3 | % of 0.637 | 0.2191 | 0.547 | 0.3255 | 0.3845 | 0.547 at slow_cold | met, extracted core |

Not met, as `signoff/pending` lists it: the noise row, an estimate seven to
nine times over the limit, which the lock judges out of reach on three
recorded attempts. Five faults are planted and each is caught: the bias
start-up device left open (startup row), a missing via in the capacitor
block (its LVS), a flop deleted from the routed sequencer's layout before its
LVS (sequencer_lvs), the sample decoded from the present tick in the
sequencer (seq_bench) and the guard's LED flop fed from the swap input (the
model's agreement row). `signoff run signoff/piglux.toml --release` has not
been run on this design. The datasheet is `doc/datasheet.rst`, the design
review table `doc/design_review.rst` and the design failures met so far
`doc/design_notes.rst`.

## Layout

The four blocks of the core are drawn by short Magic scripts in `layout/`
(`make layout`), each signed off alone by its own configuration before the
channel (`signoff/piglux_capacitors.toml`, `piglux_commutator.toml`,
`piglux_ota.toml`, `piglux_cmfb.toml`: DRC, LVS, extraction and one row on
the block). Areas from those runs; the blocks are not yet placed together,
so the wires between them are the channel's estimates.

| block | area (um2) | plot |
|---|---|---|
| piglux_capacitors | 22,015 | `doc/layout_piglux_capacitors.png` |
| piglux_ota | 21,908 | `doc/layout_piglux_ota.png` |
| piglux_commutator | 6,198 | `doc/layout_piglux_commutator.png` |
| piglux_cmfb | 5,974 | `doc/layout_piglux_cmfb.png` |

The sequencer is placed and routed by the stock OpenROAD flow (`make flow`,
`flow/`) in a 60 x 60 um die with 2,030.7 um2 of cells; its GDS is the flow's
and no plot of it is committed. The flow runs once, and the seq_flow bench
compares its GDS with its netlist: Magic extracts the GDS and netgen
compares the extraction with the flow's final netlist, supply pins
included, through the kit's setup file (row sequencer_lvs, 0 differences).

The plots are written from the GDS by `piglux/layout_plot.py`.

## Tools

The project needs the tools of the `chip` machine: ngspice 45 with XSPICE
d_cosim, Verilator, Icarus Verilog, Yosys with read_slang and yosys-abc,
OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, Magic, the
SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, KLayout's
Python module for the layout plots, and `signoff`, the project's sign-off
command. signoff runs every bench at every corner and holds
each figure to the specification's rows. Its last line is its verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is on the list of open items, `signoff/pending`, which CI prints.

## Commands

A first look, one 25 nA frame of the whole channel at the typical corner
(the extracted core with the sequencer co-simulated), which prints the frame's
output and supply current and draws its outputs and current into
`build/frame_25n.png`:

    make frame

It builds what the frame needs (the Python packages, the sequencer's
Verilator library, the layouts and their extraction) and then simulates
about 3 minutes on one core.

The eight frames of the gain and rejection rows at the typical corner, each
frame a deck of its own, run side by side, printing the table:

    make frames

Run the tests (what CI runs):

    make check

`make check` builds everything from source in parallel (the sequencer's
Verilator library and its routed netlist from the stock flow, `make flow`,
the layouts and the blocks' netlists) with pytest beside the build, then runs
signoff on the channel (`signoff run signoff/piglux.toml`) with the four drawn
blocks' own configurations beside it, and prints `signoff/pending`.

Outside CI:

    # CPU minutes of each bench at each corner, as in the design notes
    NGSPICE_TIMES=$PWD/build/times.log PATH=$PWD/studies/timed:$PATH signoff run signoff/piglux.toml
    build/venv/bin/python -m piglux.cpu_table build/times.log

    make dark-full     # one 32-cycle dark frame at each corner, seeds 1 and 2
    make crossings     # 25 nA frames at corners of the range the lock does not name
    make model-plot    # doc/model_response.png: f(x), the model and tone frames at tt
    python -m piglux.timing   # doc/frame_timing.png from an Icarus run of the sequencer
    python -m piglux.table --values RUN/spec/values.csv --compare OTHER/spec/values.csv

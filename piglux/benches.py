"""Writes the channel's transient decks: single frames, dark, dark_full and wake.

Every deck runs the whole channel with the sequencer co-simulated, the
photodiode, LED and ambient sources, the clock and the two ADC samplers. The
frame schedule is fixed here, so the set-points change only while the
sequencer sleeps between frames. The frames and ambient_hi benches run one
single-frame deck for each set-point, side by side (piglux.frame_runs).
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

TICK = 1.25e-6
PD_RELEASE = 3e-6
FIRST_START = 5e-6
FIRST_EDGE = 0.1e-6
CLOCK_LEAD = 10e-6
EDGE = 5e-9


@dataclass
class Deck:
    name: str
    title: str
    frames: list  # (iled_na, iamb_ua) per frame
    cycles: int = 32
    powerdown: float = 0.0  # seconds of pd before release, under the first frame's ambient
    start_held: bool = False
    probes: list = field(default_factory=list)  # more vectors to save
    parts: list = field(default_factory=list)  # more bench lines

    @property
    def period(self):
        """Start to start: the frame's 36 + 8N ticks back to SLEEP and 4 ticks asleep."""
        return (40 + 8 * self.cycles) * TICK

    @property
    def release(self):
        return self.powerdown or PD_RELEASE

    def starts(self):
        return [self.release + FIRST_START - PD_RELEASE + index * self.period for index in range(len(self.frames))]

    @property
    def clock_start(self):
        """First clock edge, on the same grid in every deck, at most CLOCK_LEAD ahead of the release."""
        return FIRST_EDGE + max(0, int((self.release - CLOCK_LEAD - FIRST_EDGE) // TICK)) * TICK

    @property
    def stop(self):
        if self.start_held:
            return self.release + FIRST_START + len(self.frames) * (36 + 8 * self.cycles) * TICK + 4 * TICK
        # The last end sample falls 34.1 + 8N ticks after its start, and the
        # frame figures read the sampler 0.3 us later.
        return self.starts()[-1] + (35 + 8 * self.cycles) * TICK


def single_frame(iled_na, iamb_ua):
    """One 32-cycle frame from power-down, whose analog state is that of SLEEP."""
    name = f"frame_{iled_na:g}n_{iamb_ua:g}u".replace(".", "p")
    return Deck(name, f"one 32-cycle frame at {iled_na:g} nA under {iamb_ua:g} uA of ambient", [(iled_na, iamb_ua)])


DECKS = {
    "frame_25n": Deck("frame_25n", "one 32-cycle frame at 25 nA, the gain row's own frame", [(25, 0)]),
    "dark": Deck("dark", "a four-cycle frame with the photodiode dark, then one with 0.3 uA of ambient",
                 [(0, 0), (0, 0.3)], cycles=4),
    "dark_full": Deck("dark_full", "the dark bench's two frames at the full 32 cycles, run outside CI",
                      [(0, 0), (0, 0.3)]),
    "wake": Deck("wake", "release from 1 ms of power-down under 0.3 uA, four-cycle frames at 25 nA",
                 [(25, 0.3)] * 3, cycles=4, powerdown=1e-3, start_held=True),
}


def _pwl(points):
    words = []
    for time, value in points:
        words.append(f"{time * 1e6:.4f}u {value:g}")
    return "PWL(" + " ".join(words) + ")"


def _steps(deck, values):
    """Set-points that change 4 us before each start, held in between."""
    points = [(0.0, values[0])]
    for start, value in zip(deck.starts()[1:], values[1:]):
        change = start - 4e-6
        points += [(change, points[-1][1]), (change + 0.1e-6, value)]
    return points


def write(deck):
    vdd = "{vdd}"
    bits = [(deck.cycles % 64 >> bit) & 1 for bit in range(6)]
    if deck.start_held:
        start = [(0.0, 0.0), (deck.release + FIRST_START - PD_RELEASE, 0.0), (deck.release + FIRST_START - PD_RELEASE + EDGE, 1.0)]
    else:
        start = [(0.0, 0.0)]
        for when in deck.starts():
            start += [(when, 0.0), (when + EDGE, 1.0), (when + 4 * TICK, 1.0), (when + 4 * TICK + EDGE, 0.0)]
    pd = [(0.0, 1.0), (deck.release, 1.0), (deck.release + EDGE, 0.0)]
    led = _steps(deck, [frame[0] for frame in deck.frames])
    ambient = _steps(deck, [frame[1] for frame in deck.frames])
    saved = "v(rst) v(sample) v(sp) v(sn) v(iled_set) v(iamb_set) v(pd) v(outp) v(outn) v(pdp) v(pdn)"
    saved = " ".join([saved] + deck.probes)
    scaled = lambda points: " ".join(f"{time * 1e6:.4f}u {{{value:g}*vdd}}" for time, value in points)
    lines = [
        f"* Piglux {deck.name}: {deck.title}",
        "* Written by piglux.benches; edit the generator, not this file.",
        "",
        ".include ../spice/piglux_channel.spice",
        ".include ../spice/piglux_guard.spice",
        ".include parts/sampler.spice",
        ".include parts/sequencer_cosim.spice",
        "",
        "* supplies: the IP apart from the bench parts",
        f"vdd_ip vdd 0 {vdd}",
        f"vbench vdd_bench 0 {vdd}",
        "",
        "* clock, start, pd and cycles through 1 kOhm",
    ]
    if deck.clock_start > FIRST_EDGE:
        lines += [
            "* The pin gate holds the sequencer's clock off in power-down, so the",
            "* clock starts only shortly before the release, which halves the run.",
        ]
    lines += [
        f"vclk clk_src 0 PULSE(0 {vdd} {deck.clock_start * 1e6:g}u {EDGE:g} {EDGE:g} {TICK / 2 - EDGE:g} {TICK:g})",
        "rclk clk_src clk 1k",
        f"vstart start_src 0 PWL({scaled(start)})",
        "rstart start_src start 1k",
        f"vpd pd_src 0 PWL({scaled(pd)})",
        "rpd pd_src pd 1k",
    ]
    for bit, level in enumerate(bits):
        lines += [f"vcyc{bit} cyc{bit}_src 0 {{{level}*vdd}}", f"rcyc{bit} cyc{bit}_src cyc{bit} 1k"]
    lines += [
        "",
        "* sequencer, edge guard and channel",
        "xseq vdd 0 clk start pd cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 seq_led_on sample ready bias_en rst seq_swap cmclk guard_clk piglux_seq_digital",
        "xguard vdd 0 pd guard_clk seq_swap seq_led_on swap led_on piglux_guard",
        "xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel",
        "",
        "* photodiode: 20 pF, LED current with a 20 ns edge, ambient",
        "cpd pdp pdn 20p",
        f"vled_set iled_set 0 {_pwl(led)}",
        f"vamb_set iamb_set 0 {_pwl(ambient)}",
        "rled led_on led_edge 20k",
        "cled led_edge 0 1p",
        "bled pdp pdn I = 1e-9*v(iled_set)*min(max(v(led_edge)/{vdd}, 0), 1)",
        "bamb pdp pdn I = 1e-6*v(iamb_set)",
        "",
        "* ADC samplers",
        "xsp vdd_bench 0 sample outp sp piglux_sampler",
        "xsn vdd_bench 0 sample outn sn piglux_sampler",
        "",
    ]
    if deck.parts:
        lines += deck.parts + [""]
    lines += [
        f".save {saved} i(vdd_ip)",
        "* KLU gave a four-cycle dark frame the same figures 14% sooner.",
        "* ngspice cuts trtol from 7 to 1 wherever there is an XSPICE device, which",
        "* here are only the sequencer's digital bridges. xtrtol sets 3, and the step",
        "* may grow to 50 ns between edges: a dark sample at slow_cold then takes 38%",
        "* less time and reads within 0.002 nA of trtol 1. At 7 four of the 30",
        "* samples there moved by 0.14 to 0.23 nA, and a 100 ns cap moves the",
        "* 32-cycle ambient shift by 0.6 mV.",
        ".option klu xtrtol=3",
        f".tran 20n {deck.stop * 1e6:.4f}u 0 50n",
        "",
        ".control",
        "run",
        "let isup = -i(vdd_ip)",
        f"write frames.raw {saved} isup",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="benches", help="folder of the decks")
    parser.add_argument("--check", action="store_true", help="fail where a committed deck differs from the generator")
    args = parser.parse_args(argv)
    stale = []
    for name, deck in DECKS.items():
        path = Path(args.out) / f"{name}.sp"
        text = write(deck)
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    if stale:
        print(f"error: decks differ from piglux.benches: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots from the runs of `signoff run signoff/piglux.toml`.

Each plot names the run it comes from and whether that run simulated the
schematic or the extracted core (--netlist).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import frames, loop, window  # noqa: E402
from .raw import read_one  # noqa: E402

CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98, "fast_cold": 1.98}
STYLE = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3", "fast_cold": "C4"}


def _save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def transfer(runs, out, netlist):
    figure, axes = plt.subplots(figsize=(6, 4))
    currents = np.array([0, 25])
    axes.plot(currents, currents * 0.032, "k--", lw=1, label="32 mV/nA")
    for corner, vdd in CORNERS.items():
        found = []
        for path in sorted((runs / "frames" / corner).glob("frame_*/frames.raw")):
            found += frames.frames(read_one(path, "transient"), vdd)
        if len(found) != 8:
            raise frames.FrameError(f"the frames run at {corner} holds {len(found)} frames, not 8")
        for ambient, marker in ((0.0, "o"), (0.3, "x")):
            chosen = [frame for frame in found if abs(frame.iamb_ua - ambient) < 1e-6]
            axes.plot([frame.iled_na for frame in chosen], [frame.out for frame in chosen], marker, color=STYLE[corner],
                      label=f"{corner}, {ambient:g} uA ambient")
    axes.set_xlabel("LED photocurrent (nA)")
    axes.set_ylabel("frame output, differential (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    _save(figure, out / "frames_transfer.png", f"signoff run, frames bench, {netlist}")


def waveform(runs, out, netlist):
    plot = read_one(runs / "frames" / "tt" / "frame_25n_0u" / "frames.raw", "transient")
    frame = frames.frames(plot, CORNERS["tt"])[0]
    time = plot["time"]
    inside = (time > frame.opened - 5e-6) & (time < frame.opened + 45e-6)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    start = frame.opened
    axes[0].plot((time[inside] - start) * 1e6, plot["outp"][inside], label="outp")
    axes[0].plot((time[inside] - start) * 1e6, plot["outn"][inside], label="outn")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    axes[0].grid(alpha=0.3)
    axes[1].plot((time[inside] - start) * 1e6, (plot["pdp"][inside] - plot["pdn"][inside]) * 1e3, "C2")
    axes[1].set_ylabel("pdp - pdn (mV)")
    axes[1].set_xlabel(f"time from reset release (us), {frame.iled_na:g} nA")
    axes[1].grid(alpha=0.3)
    _save(figure, out / "frame_start.png", f"signoff run, frames bench at tt, {netlist}")


def one_frame(raw, out, vdd=CORNERS["tt"]):
    """Outputs, samples and supply current of a single-frame run, such as make frame's."""
    plot = read_one(raw, "transient")
    found = frames.frames(plot, vdd)
    if len(found) != 1:
        raise frames.FrameError(f"{raw} holds {len(found)} frames, not 1")
    frame = found[0]
    time = plot["time"]
    inside = time > frame.opened - 40e-6
    start = frame.opened
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot((time[inside] - start) * 1e6, plot["outp"][inside], lw=0.6, label="outp")
    axes[0].plot((time[inside] - start) * 1e6, plot["outn"][inside], lw=0.6, label="outn")
    for when in (frame.post, frame.end):
        axes[0].axvline((when - start) * 1e6, color="k", lw=0.8, ls=":")
    axes[0].set_ylabel("V")
    axes[0].set_title(f"{frame.iled_na:g} nA, {frame.iamb_ua:g} uA ambient: {frame.out * 1e3:.1f} mV differential",
                      fontsize=9)
    axes[0].legend(fontsize=7)
    axes[0].grid(alpha=0.3)
    axes[1].plot((time[inside] - start) * 1e6, plot["isup"][inside] * 1e6, "C2", lw=0.6)
    axes[1].axhline(frame.supply_ua, color="k", lw=0.8, ls="--", label=f"frame average {frame.supply_ua:.2f} uA")
    axes[1].set_ylabel("supply current (uA)")
    axes[1].set_xlabel("time from reset release (us); dotted: the two samples")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    _save(figure, out, f"signoff sim, frame_25n at tt, {raw}")
    return frame


def loop_gain(runs, out, netlist):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        plot = read_one(runs / "ota_loop" / corner / "ota_int_ac.raw", "ac")
        frequency, gain = np.real(plot["frequency"]), plot["loopgain"]
        margin, crossover, _ = loop.margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=STYLE[corner],
                         label=f"{corner}: {crossover / 1e6:.2f} MHz, {margin:.0f} deg")
        axes[1].semilogx(frequency, phase, color=STYLE[corner])
    axes[0].axhline(0, color="k", lw=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for one in axes:
        one.grid(alpha=0.3, which="both")
    _save(figure, out / "loop_gain.png", f"signoff run, ota_loop bench integrating, {netlist}")


def response(out):
    x = np.linspace(0.02, 3.2, 700)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(x, [window.sinc_relative(value) for value in x], "k--", lw=1, label="f(x)")
    channel = window.project_offset_ticks()
    axes.plot(x, [window.relative(value, offset_ticks=channel) for value in x],
              label=f"channel window, samples {window.GUARD_S * 1e9:.0f} ns ahead of the edges")
    axes.plot(x, [window.relative(value, offset_ticks=-1) for value in x], label="first channel's window, samples at tick 7")
    axes.set_yscale("log")
    axes.set_ylim(1e-3, 1.2)
    axes.set_xlabel("x = f / f_m")
    axes.set_ylabel("response / response at f_m")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    _save(figure, out / "window_response.png", "computed by piglux.window, no circuit")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--window-only", action="store_true", help="draw only the window response, which needs no run")
    parser.add_argument("--frame", help="draw the single frame of this raw file into --out (a PNG) instead")
    parser.add_argument("--runs", default="build/signoff/piglux/spec", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--netlist", choices=("schematic", "extracted core"),
                        help="what the run simulated, printed on each plot")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    if args.frame:
        frame = one_frame(Path(args.frame), out)
        print(f"frame: {frame.iled_na:g} nA gives {frame.out:.4f} V differential at {frame.supply_ua:.2f} uA, plot {out}")
        return 0
    if args.window_only:
        response(out)
        return 0
    if args.netlist is None:
        parser.error("--netlist is required unless --window-only")
    transfer(runs, out, args.netlist)
    waveform(runs, out, args.netlist)
    loop_gain(runs, out, args.netlist)
    response(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

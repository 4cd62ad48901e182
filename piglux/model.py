"""Model bench: block benches give the model's parameters, then one transistor frame and the SV model at the same corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import benches
from .frames import FrameError, frames
from .loop import LoopError, check_operating_point, margin
from .raw import RawError, read_one
from .window import correlated_sinc

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 32
T_ON = 5e-6
LED_NA = 25.0
TONE_NA = 25.0
PHOTODIODE_F = 20e-12
PEAK = 2 / math.pi
LED_STEP_NS = 1.0
TONE_STEP_NS = 20.0

# The gain breakdown's 32-cycle error and its summing-node lag (schematic,
# % of the lossless output). The model computes the lag, the finite gain and
# the LED edges itself, and what the breakdown's total holds beyond those
# three enters the model as its unexplained term.
BREAKDOWN_PCT = {"tt": (-4.31, -3.59), "slow_cold": (-5.31, -4.13), "fast_hot": (-4.12, -3.23), "fast_cold": (-3.51, -3.17)}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["model/piglux_channel.sv", "model/piglux_model_tb.sv", "rtl/piglux_clock_gate.sv", "rtl/sequencer.sv"]


class ModelError(RuntimeError):
    """A block bench, the transistor frame or the model did not give its figure."""


@dataclass
class LoopFit:
    dc_gain: float      # T0, the loop gain at DC
    pole_low: float     # rad/s
    pole_high: float    # rad/s

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.dc_gain / ((1 + s / self.pole_low) * (1 + s / self.pole_high))

    @property
    def unity_hz(self):
        """Where the loop's integrator asymptote crosses 1."""
        return self.dc_gain * self.pole_low / (2 * np.pi)

    @property
    def lag_curve(self):
        """The s^2 term of 1/T at low frequency, in s^2, from the second pole."""
        return 1 / (self.pole_low * self.pole_high * self.dc_gain)

    @property
    def lag_time(self):
        """d(1/T)/ds at low frequency, in seconds. Times beta it is the summing node's lag per V/s of output ramp."""
        return (1 / self.pole_low + 1 / self.pole_high) / self.dc_gain


# decks

def channel_body(root=ROOT):
    """The channel's own subcircuit, without the includes of its blocks."""
    text = (root / "spice/piglux_channel.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def kit_cells(text, netlist, library):
    """Subcircuits of the kit's standard cells that text uses and neither text nor netlist defines."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text + "\n" + netlist, re.M | re.I)}
    wanted = sorted({name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.I)} - defined)
    blocks = []
    for name in wanted:
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library, re.M | re.I | re.S)
        if not found:
            raise ModelError(f"the kit's cell library has no {name}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + ("\n" if blocks else "")


def rewrite(deck, header, netlist_path, netlist, cells, library="", root=ROOT):
    """A project deck with its cell includes replaced by the corner's header and netlist.

    ../spice/piglux_channel.spice becomes the channel's body, the other
    ../spice/ files are cells of the netlist, and bench parts are written in
    with $ROOT filled in.
    """
    lines = deck.splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if not found:
            body.append(line)
            continue
        target = found.group(1)
        if target == "../spice/piglux_channel.spice":
            body.append(channel_body(root))
        elif target.startswith("../spice/"):
            if Path(target).stem not in cells:
                raise ModelError(f"the deck includes {target}, which is not a cell of the bench")
        elif target.startswith("parts/"):
            body.append((root / "benches" / target).read_text().replace("$ROOT", str(root)))
        else:
            raise ModelError(f"the deck includes {target}, which the model bench cannot place")
    text = "\n".join(body) + "\n"
    text = text.replace("$ROOT", str(root))
    extra = kit_cells(text, netlist, library) if library else ""
    return f"{lines[0]}\n.include {header}\n.include {netlist_path}\n{extra}{text}"


GUARD_DECK = """* Piglux edge guard alone: delay from the frame clock to swap and led_on

xguard vdd 0 pd clk swap_in led_in swap led_on piglux_guard

* supply, and the frame clock and data through kit buffers as in the frame deck
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk_src 0 PULSE(0 {vdd} 0.1u 2n 2n 623n 1.25u)
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vdata data_src 0 PULSE(0 {vdd} 0.103u 2n 2n 1.248u 2.5u)
xbuf_swap data_src 0 0 vdd vdd swap_in sky130_fd_sc_hd__buf_2
xinv_led data_src 0 0 vdd vdd led_in sky130_fd_sc_hd__inv_1

* loads: the commutator's input and the bench's LED edge
cswap swap 0 10f
rled led_on led_edge 20k
cled led_edge 0 1p

* step capped at 0.2 ns, as in the guard bench
.control
tran 0.1n 6.5u 0 0.2n
let half = v(vdd)[0] / 2
meas tran swap_rise trig v(clk) val=$&half rise=3 targ v(swap) val=$&half td=2.55u rise=1
meas tran swap_fall trig v(clk) val=$&half rise=4 targ v(swap) val=$&half td=3.8u fall=1
meas tran led_fall trig v(clk) val=$&half rise=3 targ v(led_on) val=$&half td=2.55u fall=1
meas tran led_rise trig v(clk) val=$&half rise=4 targ v(led_on) val=$&half td=3.8u rise=1
let swap_rise_ns = swap_rise * 1e9
let swap_fall_ns = swap_fall * 1e9
let led_rise_ns = led_rise * 1e9
let led_fall_ns = led_fall * 1e9
echo guard_swap_rise_ns = $&swap_rise_ns
echo guard_swap_fall_ns = $&swap_fall_ns
echo guard_led_rise_ns = $&led_rise_ns
echo guard_led_fall_ns = $&led_fall_ns
.endc
.end
"""


def decks(place):
    """Deck texts by run name: the capacitor block, the OTA in its loop, the guard and the 25 nA frame.

    place turns a project deck into one for the corner (Run.place).
    """
    frame = benches.write(benches.DECKS["frame_25n"])
    return {
        "capacitors": place((ROOT / "benches/capacitors.sp").read_text()),
        "loop": place((ROOT / "benches/ota_loop.sp").read_text()),
        "guard": place(GUARD_DECK),
        "frame": place(frame),
    }


def led_edge_seconds(deck):
    """Time constant of the LED drive in a frame deck, from its rled and cled lines."""
    resistor = re.search(r"^rled\s+\S+\s+\S+\s+(\S+)", deck, re.M)
    capacitor = re.search(r"^cled\s+\S+\s+\S+\s+(\S+)", deck, re.M)
    if not resistor or not capacitor:
        raise ModelError("the frame deck has no rled or cled line")
    return spice_number(resistor.group(1)) * spice_number(capacitor.group(1))


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not found:
        raise ModelError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


# runs

def start_spice(folder, name, text):
    """Start one deck in its own folder with one thread; finish_spice waits for it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, name, process


def finish_spice(started):
    """Wait for a deck that start_spice began, and return its log."""
    folder, name, process = started
    code = process.wait()
    if code != 0:
        raise ModelError(f"ngspice stopped with code {code} on the {name} deck (see {folder / name}.log)")
    return (folder / f"{name}.log").read_text(errors="replace")


def stop_spice(runs):
    """End the runs of start_spice that are still going, after a failure elsewhere."""
    for _, _, process in runs:
        if process.poll() is None:
            process.kill()
            process.wait()


def running_simulators(proc=Path("/proc")):
    """ngspice processes on the machine, whoever started them."""
    count = 0
    for stat in proc.glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue  # ended while we looked
        if text[text.find("(") + 1:text.rfind(")")] == "ngspice":
            count += 1
    return count


def run_side_by_side(decks, cores=None, poll_seconds=2.0):
    """Run (folder, name, text) decks, one at once and more while the machine has a free core.

    A command bench runs beside signoff's other jobs, each on a core, and
    more simulators than cores slow every run: a dark sample took 135 CPU
    seconds among 36 simulators on 8 cores against about 80 alone. So a
    deck beyond the first starts only when fewer ngspice runs than cores
    are under way. Returns the logs by deck name.
    """
    cores = cores or os.cpu_count() or 1
    waiting = list(decks)
    running = []
    logs = {}
    try:
        while waiting or running:
            for started in [one for one in running if one[2].poll() is not None]:
                running.remove(started)
                logs[started[1]] = finish_spice(started)
            if waiting and (not running or running_simulators() < cores):
                running.append(start_spice(*waiting.pop(0)))
                continue
            time.sleep(poll_seconds)
    finally:
        stop_spice(running)
    return logs


def run_spice(folder, name, text):
    """Run one deck in its own folder with one thread, and return its log."""
    return finish_spice(start_spice(folder, name, text))


def echoed(log, names):
    """The values that a deck echoed as 'name = number', every one of names required."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1) in names:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise ModelError(f"{found.group(1)} reads '{found.group(2)}', not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"the log gives no value for {', '.join(missing)}")
    return values


def fit_loop(frequency, loopgain, crossover_hz):
    """Two-pole fit of the loop gain below a third of its crossover."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    loopgain = np.asarray(loopgain, dtype=complex)
    if len(frequency) != len(loopgain) or not np.all(np.isfinite(loopgain)) or not np.all(np.isfinite(frequency)):
        raise ModelError("the loop gain has missing or unreadable points")
    band = frequency <= crossover_hz / 3
    if np.count_nonzero(band) < 8:
        raise ModelError("fewer than eight points of the loop gain lie below a third of its crossover")
    frequency, loopgain = frequency[band], loopgain[band]
    start_gain = abs(loopgain[0])
    start_unity = np.median(np.abs(loopgain) * 2 * np.pi * frequency)
    guess = np.log([start_gain, start_unity / start_gain, 2 * np.pi * crossover_hz * 3])

    def residual(logs):
        fit = LoopFit(*np.exp(logs))
        error = fit(frequency) / loopgain - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, guess, method="lm", xtol=1e-12, ftol=1e-12)
    fit = LoopFit(*np.exp(result.x))
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.05:
        raise ModelError(f"the two-pole fit misses the loop gain by {worst * 100:.1f}% below a third of the crossover")
    if fit.pole_low > fit.pole_high:
        fit = LoopFit(fit.dc_gain, fit.pole_high, fit.pole_low)
    return fit


def run_model(folder, parameters, density=1, tone_step_ns=TONE_STEP_NS):
    """Compile and run the model testbench: LED frame outputs (V) and tone outputs by x (V, cosine and sine)."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), f"-Ppiglux_model_tb.DENSITY={density}",
         f"-Ppiglux_model_tb.TONE_STEP={tone_step_ns}", f"-Ppiglux_model_tb.LED_STEP={LED_STEP_NS}"]
        + [str(ROOT / source) for source in MODEL_SOURCES],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed (see {folder / 'iverilog.log'})")
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    ran = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelError(f"the model run failed (see {folder / 'vvp.log'})")
    return parse_model(ran.stdout, density)


def parse_model(text, density=1):
    """LED outputs by copy and tone outputs by x, every one required."""
    led = {}
    tones = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("led", "tone"):
            continue
        try:
            if words[0] == "led" and len(words) == 3:
                led[int(words[1])] = float(words[2])
            elif words[0] == "tone" and len(words) == 5:
                tones[float(words[2])] = (float(words[3]), float(words[4]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"unreadable model line: {line}") from None
    expected = 5 * CYCLES * density + 4
    if sorted(led) != [0, 1, 2, 3] or len(tones) != expected:
        raise ModelError(f"the model gave {len(led)} of 4 LED frames and {len(tones)} of {expected} tones")
    values = list(led.values()) + [value for pair in tones.values() for value in pair]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("the model gave a value that is not finite")
    return led, tones


# figures

def ideal(x, cycles=CYCLES):
    """|f(x)|, with the odd integers taken as their limit."""
    x = np.asarray(x, dtype=float)
    odd = np.isclose(x % 2, 1.0)
    return np.abs(correlated_sinc(np.where(odd, x + 1e-9, x), cycles))


def response(tones, cap_a, cap_b, amplitude=TONE_NA * 1e-9, cycles=CYCLES):
    """(x, |H(x)|): each tone's magnitude over the lossless frame of the same current on the model's capacitors."""
    x = np.array(sorted(tones))
    magnitude = np.array([math.hypot(*tones[value]) for value in x])
    scale = amplitude * (1 / cap_a + 1 / cap_b) * 2 * cycles * T_ON
    return x, magnitude / scale


def lobe_points(cycles=CYCLES, top=5.0):
    """Midpoints between neighbouring nulls of f(x) up to top: (k + 1/2)/N, and the odd integers."""
    points = [(k + 0.5) / cycles for k in range(int(round(top * cycles)))]
    points += [float(odd) for odd in range(1, int(top) + 1, 2)]
    return np.array(sorted(points))


def response_figures(x, magnitude, cycles=CYCLES):
    """tone_pct at f_m(1 + 1/N) and the largest deviation from |f(x)| at the lobe points, in % of 0.637."""
    def at(point):
        close = np.isclose(x, point, rtol=0, atol=1e-6)
        if np.count_nonzero(close) != 1:
            raise ModelError(f"the model gave no tone at x = {point:g}")
        return float(magnitude[close][0])

    tone = at(1 + 1 / cycles) / at(1.0) * 100
    deviations = [abs(at(point) - float(ideal(point, cycles))) for point in lobe_points(cycles)]
    return tone, max(deviations) / PEAK * 100


def lossless(cap_a, cap_b, led_na=LED_NA, cycles=CYCLES):
    return led_na * 1e-9 * cycles * T_ON * (1 / cap_a + 1 / cap_b)


def unexplained(corner, open_loop_gain, led_edge, cycles=CYCLES):
    """What the breakdown's 32-cycle error holds beyond its lag, the finite gain and the LED edges, in %.

    Each of the 2N swaps takes 8/A of the output accumulated so far, about
    8N/A of the frame in all, and each LED half loses twice its edge's time
    constant into the reversed capacitors.
    """
    total, lag = BREAKDOWN_PCT[corner]
    finite_gain = -8 * cycles / open_loop_gain * 100
    edges = -2 * led_edge / T_ON * 100
    return total - lag - finite_gain - edges


# bench

def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: the bench runs under signoff")
    return {name: os.environ[name] for name in names}


@dataclass
class Run:
    """What a command bench gets from signoff at one corner."""
    env: dict
    vdd: float
    folder: Path
    netlist_path: Path
    netlist: str
    cells: set
    library: str

    def place(self, text):
        """A project deck with this corner's header and netlist in place of its includes."""
        return rewrite(text, self.env["SIGNOFF_HEADER"], self.netlist_path, self.netlist, self.cells, self.library)


def signoff_run():
    """The corner's header, netlist, folder and supply, and the kit's cell library."""
    env = environment()
    netlist_path = Path(env["SIGNOFF_NETLIST"])
    netlist = netlist_path.read_text()
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not library.exists():
        raise ModelError(f"the kit's cell library is not at {library}")
    return Run(env, float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"]), netlist_path, netlist,
               set(re.findall(r"^\.subckt\s+(piglux_\w+)", netlist, re.M | re.I)), library.read_text())


def bench():
    run = signoff_run()
    corner = run.env["SIGNOFF_CORNER"]
    if corner not in BREAKDOWN_PCT:
        raise ModelError(f"the gain breakdown has no figures at corner {corner}")
    vdd, folder = run.vdd, run.folder
    texts = decks(run.place)

    # The transistor frame is the longest run, so it starts first and runs
    # beside the block benches and the model, on a core of its own.
    frame_run = start_spice(folder / "frame", "frame", texts["frame"])
    try:
        figures = compare(folder, texts, corner, vdd, frame_run)
    finally:
        stop_spice([frame_run])
    for name, value in figures:
        print(name + ":" if value is None else f"{name} = {value:.6g}")


def compare(folder, texts, corner, vdd, frame_run):
    """The block benches, the model and the transistor frame's figures, as (name, value) with None for a heading."""
    # block benches
    blocks = {}
    for name in ("capacitors", "guard", "loop"):
        blocks[name] = run_spice(folder / name, name, texts[name])

    caps = echoed(blocks["capacitors"], ["cap_a_pf", "cap_b_pf"])
    cap_a, cap_b = caps["cap_a_pf"] * 1e-12, caps["cap_b_pf"] * 1e-12
    guard = echoed(blocks["guard"], ["guard_swap_rise_ns", "guard_swap_fall_ns", "guard_led_rise_ns", "guard_led_fall_ns"])
    delays = list(guard.values())
    try:
        check_operating_point(read_one(folder / "loop/ota_int_op.raw"))
        plot = read_one(folder / "loop/ota_int_ac.raw", "ac")
        phase, crossover, _ = margin(plot["frequency"], plot["loopgain"])
    except (RawError, LoopError, OSError) as error:
        raise ModelError(f"loop bench: {error}") from None
    fit = fit_loop(plot["frequency"], plot["loopgain"], crossover)

    # model
    # The loop gain is beta A. beta is the capacitive divider of the summing
    # node, with the photodiode counted twice in the half circuit.
    cap = (cap_a + cap_b) / 2
    beta = cap / (cap + 2 * PHOTODIODE_F)
    edge = led_edge_seconds(texts["frame"])
    open_loop_gain = fit.dc_gain / beta
    unexplained_pct = unexplained(corner, open_loop_gain, edge)
    parameters = {
        "cap_a": cap_a, "cap_b": cap_b, "photodiode": PHOTODIODE_F,
        "open_loop_gain": open_loop_gain, "lag_time": beta * fit.lag_time, "lag_curve": beta * fit.lag_curve,
        "unexplained": unexplained_pct / 100,
        "led_na": LED_NA, "tone_na": TONE_NA, "led_edge_ns": edge * 1e9,
        "swap_guard_ns": (guard["guard_swap_rise_ns"] + guard["guard_swap_fall_ns"]) / 2,
        "led_guard_ns": (guard["guard_led_rise_ns"] + guard["guard_led_fall_ns"]) / 2,
    }
    (folder / "model").mkdir(parents=True, exist_ok=True)
    (folder / "model/parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    led, tones = run_model(folder / "model", parameters)

    # transistor frame
    finish_spice(frame_run)
    try:
        found = frames(read_one(folder / "frame/frames.raw", "transient"), vdd)
    except (RawError, FrameError, OSError) as error:
        raise ModelError(f"transistor frame: {error}") from None
    if len(found) != 1:
        raise ModelError(f"the transistor run holds {len(found)} frames, not 1")
    transistor = found[0].out

    reference = lossless(cap_a, cap_b)
    x, magnitude = response(tones, cap_a, cap_b)
    tone_pct, deviation_pct = response_figures(x, magnitude)
    figures = [
        ("parameters from the block benches", None),
        ("cap_a_pf", caps["cap_a_pf"]), ("cap_b_pf", caps["cap_b_pf"]),
        ("loop_dc_gain_db", 20 * math.log10(fit.dc_gain)), ("loop_unity_khz", fit.unity_hz / 1e3),
        ("loop_second_pole_khz", fit.pole_high / 2e3 / math.pi),
        ("loop_crossover_khz", crossover / 1e3), ("loop_pm_deg", phase),
        ("beta", beta), ("open_loop_gain_db", 20 * math.log10(parameters["open_loop_gain"])),
        ("lag_ns", parameters["lag_time"] * 1e9),
        ("swap_guard_ns", parameters["swap_guard_ns"]), ("led_guard_ns", parameters["led_guard_ns"]),
        ("guard_spread_ps", (max(delays) - min(delays)) * 1e3),
        ("led_edge_ns", parameters["led_edge_ns"]), ("unexplained_pct", unexplained_pct),
        ("model terms, % of the lossless output", None),
        ("lossless_v", reference),
        ("model_lag_pct", (led[0] - led[1]) / reference * 100),
        ("model_finite_gain_pct", (led[0] - led[2]) / reference * 100),
        ("model_led_edge_pct", (led[0] - led[3]) / reference * 100),
        ("model against transistors", None),
        ("model_v", led[0]), ("transistor_v", transistor),
        ("fullscale_err_pct", (led[0] - transistor) / transistor * 100),
        ("tone_pct", tone_pct), ("response_dev_pct", deviation_pct),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        bench()
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

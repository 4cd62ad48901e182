"""Writes benches/commutator.sp, the block bench of the commutator and capacitors.

Each of the eight gates is closed in turn while a test current flows through
it, at three output levels, and its drop gives the on-resistance. The swap
edges between the tests give the non-overlap and the opening skew.
"""

import argparse
import sys
from pathlib import Path

SETTLE = 0.2
PERIOD = 4.0
WINDOW = 0.3
PLATES_A = [("topa", "sum_p"), ("bota", "out_n"), ("topb", "sum_n"), ("botb", "out_p")]
PLATES_B = [("topa", "sum_n"), ("bota", "out_p"), ("topb", "sum_p"), ("botb", "out_n")]
LEVELS = ["mid", "high", "low"]  # out_p at vocm, vocm + swing, vocm - swing
LOADS = [("sum_p", "50f"), ("sum_n", "50f"), ("out_p", "100f"), ("out_n", "100f"),
         ("topa", "20f"), ("bota", "20f"), ("topb", "20f"), ("botb", "20f")]


def _us(value):
    return f"{value:.6g}u"


def _nested(function, names):
    text = names[0]
    for name in names[1:]:
        text = f"{function}({text}, {name})"
    return text


def _output_wave(sign):
    points, previous = ["0 {vcm}"], "{vcm}"
    for index, level in enumerate(LEVELS):
        start = SETTLE + index * PERIOD
        if level == "mid":
            value = "{vcm}"
        else:
            direction = sign if level == "high" else -sign
            value = "{vcm + swing}" if direction > 0 else "{vcm - swing}"
        if value != previous:
            points += [f"{_us(start - 0.05)} {previous}", f"{_us(start)} {value}"]
            previous = value
    return " ".join(points)


def write():
    pulses = {plate: [] for plate, _ in PLATES_A}
    measures, names, edges = [], [], []
    for index, level in enumerate(LEVELS):
        start = SETTLE + index * PERIOD
        for state, plates, first in (("a", PLATES_A, start + 0.4), ("b", PLATES_B, start + 2.2)):
            for number, (plate, held) in enumerate(plates):
                on = first + number * WINDOW
                off = on + WINDOW
                pulses[plate].append((on, off))
                name = f"r_{state}_{plate}_{level}"
                names.append(name)
                tag = name[2:]
                for node, label in ((plate, "plate"), (held, "held")):
                    measures.append(f".meas tran {label}0_{tag} find v({node}) at={_us(on - 0.005)}")
                    measures.append(f".meas tran {label}1_{tag} find v({node}) at={_us(off - 0.005)}")
                measures.append(f".meas tran {name} param='(plate1_{tag} - held1_{tag} - plate0_{tag} + held0_{tag}) / itest'")
        edges.append((index, start + 1.7, start + 3.6))

    swap = ["0 0"]
    for _, rise, fall in edges:
        swap += [f"{_us(rise)} 0", f"{_us(rise + 0.005)} {{vdd}}", f"{_us(fall)} {{vdd}}", f"{_us(fall + 0.005)} 0"]
    lines = [
        "Piglux commutator and capacitors block bench",
        "* Written by piglux.commutator_bench; edit the generator, not this file.",
        "",
        ".param vcm = {vdd / 2}",
        ".param swing = 0.56",
        ".param itest = 10u",
        "",
        "* supplies and controls",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vrst rst 0 0",
        "vpd pd 0 0",
        "",
        "* swap through 1 kOhm with 5 ns edges",
        "* Each 4 us period holds one output level (out_p at vcm, vcm + swing, vcm - swing).",
        "* Set A is tested, swap rises, set B is tested and swap falls.",
        "vswap swap_source 0 pwl(" + " ".join(swap) + ")",
        "rswap swap_source swap 1k",
        "",
        "* held summing nodes and outputs",
        "vsum_p sum_p_source 0 {vcm}",
        "vsum_n sum_n_source 0 {vcm}",
        "rsum_p sum_p_source sum_p 100",
        "rsum_n sum_n_source sum_n 100",
        f"vout_p out_p_source 0 pwl({_output_wave(+1)})",
        f"vout_n out_n_source 0 pwl({_output_wave(-1)})",
        "rout_p out_p_source out_p 100",
        "rout_n out_n_source out_n 100",
        "",
        "* test currents into each closed gate in turn",
        "* The drop is read across the gate itself, so the 100 Ohm source resistors do not enter.",
    ]
    for plate, _ in PLATES_A:
        points = ["0 0"]
        for on, off in pulses[plate]:
            points += [f"{_us(on)} 0", f"{_us(on + 0.01)} {{itest}}", f"{_us(off)} {{itest}}", f"{_us(off + 0.01)} 0"]
        lines.append(f"itest_{plate} 0 {plate} pwl(" + " ".join(points) + ")")
    lines += [
        "",
        "* blocks",
        "xcomm vdd vss swap sum_p sum_n out_p out_n topa bota topb botb piglux_commutator",
        "xcaps vdd vss rst pd topa bota topb botb sum_p sum_n piglux_capacitors",
        "",
        "* wire loads",
        *(f"cw_{node} {node} 0 {value}" for node, value in LOADS),
        "",
    ]
    end = SETTLE + len(LEVELS) * PERIOD
    lines += [
        f".tran 0.5n {_us(end)} 0 2n",
        ".save v(swap) v(sum_p) v(sum_n) v(out_p) v(out_n) v(topa) v(bota) v(topb) v(botb)",
        "+ v(xcomm.gate_a) v(xcomm.gate_a_b) v(xcomm.gate_b) v(xcomm.gate_b_b)",
        "+ v(xcomm.gate_a_bot) v(xcomm.gate_a_bot_b) v(xcomm.gate_b_bot) v(xcomm.gate_b_bot_b) i(vdd)",
        "",
        "* on-resistance of every gate at each output level",
        *measures,
        f".meas tran ron_max_ohm param='{_nested('max', names)}'",
        "",
        "* gate timing at each swap edge, thresholds at vdd/2",
    ]
    gaps, skews, leads = [], [], []
    for index, rise, fall in edges:
        after = "td=" + _us(rise - 0.1)
        lines += [
            f".meas tran swap_rise{index} when v(swap)={{vcm}} rise=1 {after}",
            f".meas tran a_n_open{index} when v(xcomm.gate_a)={{vcm}} fall=1 {after}",
            f".meas tran a_p_open{index} when v(xcomm.gate_a_b)={{vcm}} rise=1 {after}",
            f".meas tran a_nb_open{index} when v(xcomm.gate_a_bot)={{vcm}} fall=1 {after}",
            f".meas tran a_pb_open{index} when v(xcomm.gate_a_bot_b)={{vcm}} rise=1 {after}",
            f".meas tran b_n_close{index} when v(xcomm.gate_b)={{vcm}} rise=1 {after}",
            f".meas tran b_p_close{index} when v(xcomm.gate_b_b)={{vcm}} fall=1 {after}",
        ]
        after = "td=" + _us(fall - 0.1)
        lines += [
            f".meas tran swap_fall{index} when v(swap)={{vcm}} fall=1 {after}",
            f".meas tran b_n_open{index} when v(xcomm.gate_b)={{vcm}} fall=1 {after}",
            f".meas tran b_p_open{index} when v(xcomm.gate_b_b)={{vcm}} rise=1 {after}",
            f".meas tran b_nb_open{index} when v(xcomm.gate_b_bot)={{vcm}} fall=1 {after}",
            f".meas tran b_pb_open{index} when v(xcomm.gate_b_bot_b)={{vcm}} rise=1 {after}",
            f".meas tran a_n_close{index} when v(xcomm.gate_a)={{vcm}} rise=1 {after}",
            f".meas tran a_p_close{index} when v(xcomm.gate_a_b)={{vcm}} fall=1 {after}",
            f".meas tran open_rise{index} param='max(a_n_open{index}, a_p_open{index}) - swap_rise{index}'",
            f".meas tran open_fall{index} param='max(b_n_open{index}, b_p_open{index}) - swap_fall{index}'",
            f".meas tran gap_rise{index} param='min(b_n_close{index}, b_p_close{index}) - max(a_nb_open{index}, a_pb_open{index})'",
            f".meas tran gap_fall{index} param='min(a_n_close{index}, a_p_close{index}) - max(b_nb_open{index}, b_pb_open{index})'",
            f".meas tran lead_rise{index} param='min(a_nb_open{index}, a_pb_open{index}) - max(a_n_open{index}, a_p_open{index})'",
            f".meas tran lead_fall{index} param='min(b_nb_open{index}, b_pb_open{index}) - max(b_n_open{index}, b_p_open{index})'",
        ]
        gaps += [f"gap_rise{index}", f"gap_fall{index}"]
        leads += [f"lead_rise{index}", f"lead_fall{index}"]
        skews.append(f"abs(open_rise{index} - open_fall{index})")
    lines += [
        f".meas tran nonoverlap_min_ns param='{_nested('min', gaps)} * 1e9'",
        f".meas tran nonoverlap_max_ns param='{_nested('max', gaps)} * 1e9'",
        f".meas tran open_skew_ns param='{_nested('max', skews)} * 1e9'",
        f".meas tran plate_lead_min_ns param='{_nested('min', leads)} * 1e9'",
        ".meas tran open_delay_ns param='max(open_rise0, open_fall0) * 1e9'",
        "",
        "* supply charge a swap",
        f".meas tran run_charge integ i(vdd) from={_us(SETTLE)} to={_us(end)}",
        f".meas tran swap_charge_pc param='-run_charge / {2 * len(LEVELS)} * 1e12'",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="benches/commutator.sp")
    parser.add_argument("--check", action="store_true", help="fail where the committed deck differs")
    args = parser.parse_args(argv)
    path, text = Path(args.out), write()
    if args.check:
        if not path.exists() or path.read_text() != text:
            print(f"error: {path} differs from piglux.commutator_bench", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

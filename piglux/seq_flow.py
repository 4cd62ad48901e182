"""Routed sequencer from the stock OpenROAD flow: figures, clock check, SPICE, equivalence and LVS."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("slow", "fast")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "cell_area_um2")
FLOW_SCRIPTS = Path(__file__).resolve().parent.parent / "flow"

# Yosys reads no function for the clock-gate cell from Liberty, so both
# netlists get this model of it.
CLOCK_GATE_MODEL = """\
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
  reg enable;
  always @* if (!CLK) enable = GATE;
  assign GCLK = CLK & enable;
endmodule
"""


class FlowError(Exception):
    pass


# figures

def read_figures(text):
    """Slack at each corner and cell area from the report that flow/report.tcl writes."""
    slack = {"setup_slack_ns": {}, "hold_slack_ns": {}}
    area = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in slack and len(words) == 3 and words[1] in CORNERS:
                slack[words[0]][words[1]] = float(words[2])
                continue
            if words[0] == "cell_area_um2" and len(words) == 2:
                area = float(words[1])
                continue
        except ValueError:
            pass
        raise FlowError(f"figure report line {number} is not understood: {line!r}")
    for name, corners in slack.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise FlowError(f"figure report has no {name} at {', '.join(missing)}")
        if not all(math.isfinite(value) for value in corners.values()):
            raise FlowError(f"figure report gives {name} that is not a number")
    if area is None or not area > 0:
        raise FlowError("figure report has no cell area")
    return {
        "setup_slack_ns": min(slack["setup_slack_ns"].values()),
        "hold_slack_ns": min(slack["hold_slack_ns"].values()),
        "cell_area_um2": area,
    }


def read_route_violations(text):
    """Detailed-routing violations from the metrics that the route step writes."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics give no count of detailed-routing violations")
    return value


def flow_paths(out):
    base = ("sky130hd", "sequencer", "base")
    results = Path(out, "results", *base)
    return {
        "results": results,
        "report": Path(out, "reports", *base, "seq_flow.rpt"),
        "route": Path(out, "logs", *base, "5_2_route.json"),
        "routed": Path(out, "sequencer_routed.v"),
        "synthesised": results / "1_2_yosys.v",
        "odb": results / "6_final.odb",
        "gds": results / "6_final.gds",
    }


def figures(out):
    paths = flow_paths(out)
    found = read_figures(paths["report"].read_text())
    found["route_violations"] = read_route_violations(paths["route"].read_text())
    return found


def hash_line(path):
    """The line by which a bench names the netlist file that it read."""
    return f"routed netlist sha256 {hashlib.sha256(Path(path).read_bytes()).hexdigest()}"


# netlist

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)|(\S)")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    for match in TOKEN.finditer(text):
        escaped, word, number, mark = match.groups()
        if escaped is not None:
            yield ("name", escaped)
        elif word is not None:
            yield ("name", word)
        elif number is not None:
            yield ("number", number)
        else:
            yield ("mark", mark)


def _statements(text):
    statement = []
    for token in _tokens(text):
        if token == ("name", "endmodule"):
            if statement:
                raise FlowError("netlist statement runs into endmodule")
            yield [token]
            continue
        if token == ("mark", ";"):
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise FlowError("netlist ends inside a statement")


def _net(tokens, position):
    """One net reference (name or name[bit]) at position; returns the name and the next position."""
    kind, value = tokens[position]
    if kind != "name":
        raise FlowError(f"expected a net, found {value!r}")
    if position + 3 < len(tokens) and tokens[position + 1] == ("mark", "[") and tokens[position + 3] == ("mark", "]"):
        return f"{value}[{tokens[position + 2][1]}]", position + 4
    return value, position + 1


def parse_netlist(text):
    """Flat structural Verilog as OpenROAD and Yosys write it, one module."""
    netlist = None
    for statement in _statements(text):
        head = statement[0][1] if statement else None
        if head == "module":
            if netlist is not None:
                raise FlowError("netlist holds more than one module")
            netlist = Netlist(statement[1][1])
        elif netlist is None:
            raise FlowError("netlist text before its module")
        elif head == "endmodule":
            return netlist
        elif head in ("input", "output", "inout", "wire"):
            words = [value for _, value in statement[1:]]
            bits = None
            if words[:1] == ["["]:
                high, low = int(words[1]), int(words[3])
                bits = range(min(high, low), max(high, low) + 1)
                words = words[5:]
            names = [word for word in words if word != ","]
            for name in names:
                expanded = [f"{name}[{bit}]" for bit in bits] if bits is not None else [name]
                if head != "wire":
                    netlist.ports += expanded
                    netlist.directions.update(dict.fromkeys(expanded, head))
        elif head == "assign":
            raise FlowError("netlist has an assign, which this reader does not join")
        else:
            netlist.instances.append(_instance(statement))
    raise FlowError("netlist has no endmodule")


def _instance(statement):
    if len(statement) < 4 or statement[2] != ("mark", "("):
        raise FlowError(f"not an instance: {' '.join(value for _, value in statement[:6])}")
    instance = Instance(statement[0][1], statement[1][1], {})
    position = 3
    while statement[position] != ("mark", ")"):
        if statement[position] == ("mark", ","):
            position += 1
            continue
        if statement[position] != ("mark", ".") or statement[position + 2] != ("mark", "("):
            raise FlowError(f"instance {instance.name} has a connection that is not by name")
        pin = statement[position + 1][1]
        position += 3
        if statement[position] == ("mark", ")"):
            instance.pins[pin] = None
        else:
            instance.pins[pin], position = _net(statement, position)
        if statement[position] != ("mark", ")"):
            raise FlowError(f"instance {instance.name} pin {pin} is not one net")
        position += 1
    return instance


# clock check

def _is_clock_pin(instance, pin):
    return pin in ("CLK", "CLK_N") and ("df" in instance.cell or "dl" in instance.cell or instance.cell == CLOCK_GATE)


def clock_path(netlist, clock="clk"):
    """The cells that see the ungated clock; raises where a buffer or a register sits on it."""
    loads = [(instance, pin) for instance in netlist.instances for pin, net in instance.pins.items() if net == clock]
    if len(loads) != 1:
        raise FlowError(f"{clock} drives {len(loads)} pins, not the pin gate alone")
    gate, _ = loads[0]
    if re.search(r"buf|inv|dly|df|dl", gate.cell):
        raise FlowError(f"{clock} drives {gate.name} ({gate.cell}), which is not a pin gate")
    outputs = [net for pin, net in gate.pins.items() if pin in ("X", "Y")]
    if len(outputs) != 1 or outputs[0] is None:
        raise FlowError(f"pin gate {gate.name} has no single output")
    gated = outputs[0]
    sinks = [(instance, pin) for instance in netlist.instances for pin, net in instance.pins.items()
             if net == gated and instance is not gate]
    stray = [f"{instance.name}/{pin} ({instance.cell})" for instance, pin in sinks if not _is_clock_pin(instance, pin)]
    if stray:
        raise FlowError(f"the pin gate's net {gated} reaches {', '.join(stray)}, not only clock pins")
    others = [f"{instance.name} ({instance.cell})" for instance, _ in sinks if instance.cell != CLOCK_GATE]
    if not sinks or others:
        raise FlowError(f"the pin gate's net {gated} reaches {', '.join(others) or 'nothing'}, not only {CLOCK_GATE} cells")
    return gate, gated, sinks


# SPICE

def read_subckt_ports(text):
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def read_spef_caps(text):
    """Total capacitance of every net in farads, keyed by its Verilog name."""
    unit = None
    names = {}
    caps = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = {"PF": 1e-12, "FF": 1e-15}.get(words[2].upper()) if len(words) == 3 else None
            if scale is None:
                raise FlowError(f"SPEF line {number}: unknown capacitance unit")
            unit = float(words[1]) * scale
        elif words[0] in ("*NAME_MAP", "*PORTS"):
            section = words[0]
        elif words[0] == "*D_NET":
            section = None
            if unit is None:
                raise FlowError("SPEF gives a net before its capacitance unit")
            if len(words) != 3:
                raise FlowError(f"SPEF line {number}: *D_NET line not understood")
            net = names.get(words[1], words[1]).replace("\\", "")
            try:
                caps[net] = float(words[2]) * unit
            except ValueError:
                raise FlowError(f"SPEF line {number}: capacitance is not a number") from None
        elif section == "*NAME_MAP" and words[0].startswith("*"):
            if len(words) != 2:
                raise FlowError(f"SPEF line {number}: name map line not understood")
            names[words[0]] = words[1]
    if not caps:
        raise FlowError("SPEF holds no net")
    return caps


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", "").replace("[", "_"))


def write_spice(netlist, subckt_ports, caps, source, port_order=None):
    """Routed netlist as an ngspice subcircuit on the kit's cells, with lumped wire capacitance."""
    nodes = {}
    if port_order is not None:
        if sorted(port_order) != sorted(netlist.ports):
            raise FlowError(f"port order {' '.join(port_order)} does not name the ports {' '.join(netlist.ports)}")
        netlist.ports = list(port_order)

    def node(net):
        name = spice_name(net)
        if nodes.setdefault(name, net) != net:
            raise FlowError(f"nets {nodes[name]} and {net} both become SPICE node {name}")
        return name

    ports = [node(port) for port in netlist.ports]
    lines = [
        f"* Routed sequencer from the stock OpenROAD flow, written by piglux.seq_flow from {source}",
        "* Wire capacitance is each net's total from the flow's OpenRCX extraction (6_final.spef,",
        "* nominal rules), coupling included and lumped to ground. Tap and fill cells are left out,",
        "* since neither holds a device, and the flow places no decap cells.",
        "",
        f".subckt {netlist.name} {' '.join(ports)} vdd vss",
    ]
    unconnected = 0
    for instance in netlist.instances:
        order = subckt_ports.get(instance.cell)
        if order is None:
            raise FlowError(f"the kit's SPICE has no {instance.cell}")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif instance.pins.get(pin) is not None:
                connections.append(node(instance.pins[pin]))
            elif pin in OUTPUTS:
                unconnected += 1
                connections.append(f"open_{unconnected}")
            else:
                raise FlowError(f"{instance.name} ({instance.cell}) leaves input {pin} unconnected")
        extra = set(instance.pins) - set(order)
        if extra:
            raise FlowError(f"{instance.name} has pins {sorted(extra)} that {instance.cell} lacks")
        lines.append(f"x{spice_name(instance.name)} {' '.join(connections)} {instance.cell}")
    lines.append("")
    lines.append("* wire capacitance")
    for net, farads in sorted(caps.items()):
        if farads <= 0:
            continue
        name = spice_name(net)
        if name not in nodes:
            raise FlowError(f"SPEF net {net} is not in the netlist")
        lines.append(f"cw_{name} {name} vss {farads * 1e15:.4f}f")
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


# equivalence

def equivalence(gold, gate, liberty, work):
    """Prove two gate netlists of one module equal by yosys-abc dprove; True only on its proof."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "clock_gate_model.v").write_text(CLOCK_GATE_MODEL)
    top = parse_netlist(Path(gold).read_text()).name
    # The miter keeps its one trigger output. dsec reads such a miter as two
    # networks and calls them equal, and opt after clk2fflogic lost a real
    # difference, so neither is used here.
    script = "\n".join([
        f"read_liberty -ignore_miss_func {liberty}",
        "read_verilog clock_gate_model.v",
        f"read_verilog {Path(gold).resolve()}",
        f"rename {top} gold",
        f"read_verilog {Path(gate).resolve()}",
        f"rename {top} gate",
        "setattr -mod -unset top gold gate",
        "proc",
        "flatten gold gate",
        "miter -equiv -flatten -ignore_gold_x gold gate miter",
        "hierarchy -top miter",
        "clk2fflogic",
        "delete t:$scopeinfo",
        "setundef -undriven -init -zero",
        "techmap",
        "aigmap",
        "opt_clean",
        "write_aiger -zinit miter.aig",
        "",
    ])
    (work / "miter.ys").write_text(script)
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", "miter.log", "miter.ys"], cwd=work, env=environment,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise FlowError(f"yosys could not build the miter, see {work / 'miter.log'}")
    done = subprocess.run(["yosys-abc", "-c", "read miter.aig; print_stats; dprove"], cwd=work, env=environment,
                          capture_output=True, text=True, timeout=600)
    (work / "dprove.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"yosys-abc failed, see {work / 'dprove.log'}")
    if re.search(r"i/o =\s+\d+/\s+1\s", done.stdout) is None:
        raise FlowError(f"the miter does not have exactly one output, see {work / 'dprove.log'}")
    verdict = done.stdout.lower()
    if "networks are not equivalent" in verdict:
        return False
    if "networks are equivalent" in verdict:
        return True
    raise FlowError(f"dprove decided nothing, see {work / 'dprove.log'}")


# LVS

LVS_MATCH = re.compile(r"Circuits match (uniquely|with \d+ symmetr(y|ies))\.")
LVS_MISMATCH = {"Circuits match uniquely with port errors.", "Netlists do not match.",
                "Top level cell failed pin matching.", "Subcell(s) failed matching."}
LVS_PROPERTY_ERRORS = {"Property errors were found.", "The following cells had property errors:"}
NO_PIN = "(no matching pin)"
PHYSICAL_CELL = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap)_\d+")
TOOL_TIMEOUT = 600


def read_lvs_verdict(report):
    """netgen's final result as (circuits match, its first line)."""
    _, found, tail = report.rpartition("Final result:")
    lines = [line.strip() for line in tail.splitlines() if line.strip() not in ("", ".")]
    if not found or not lines:
        raise FlowError("netgen report has no final result")
    verdict, rest = lines[0], lines[1:]
    if LVS_MATCH.fullmatch(verdict):
        if not rest:
            return True, verdict
        if rest[0] in LVS_PROPERTY_ERRORS:
            return False, verdict
    elif verdict in LVS_MISMATCH:
        return False, verdict
    raise FlowError(f"netgen final result not understood: {' '.join(lines)!r}")


def _count(value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"netgen summary gives {value!r} for a count")
    return value


def count_lvs_errors(summary, top):
    """Discrepancies that netgen's JSON summary lists.

    netgen flattens a cell that fails and compares again, so only the last
    comparison of the top cell is counted: the differences in device and net
    counts, the groups of unmatched nets and devices, and the unmatched pins.
    Property errors are counted in every comparison.
    """
    try:
        comparisons = json.loads(summary)
    except json.JSONDecodeError as error:
        raise FlowError(f"netgen summary is not JSON: {error}") from None
    try:
        tops = [comparison for comparison in comparisons
                if isinstance(comparison, dict) and comparison.get("name") == [top, top]]
        if not tops:
            raise FlowError(f"netgen summary has no comparison of {top}")
        last = tops[-1]
        first, second = ({name: _count(count) for name, count in side} for side in last["devices"])
        devices = sum(abs(first.get(name, 0) - second.get(name, 0)) for name in first.keys() | second.keys())
        first_nets, second_nets = last["nets"]
        nets = abs(_count(first_nets) - _count(second_nets))
        groups = len(last.get("badnets", [])) + len(last.get("badelements", []))
        left, right = last.get("pins", [[], []])
        pins = sum(NO_PIN in pair for pair in zip(left, right)) + abs(len(left) - len(right))
        properties = sum(len(comparison.get("properties", [])) for comparison in comparisons
                         if isinstance(comparison, dict))
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        raise FlowError(f"netgen summary not understood ({type(error).__name__}: {error})") from None
    return devices + nets + groups + pins + properties


def read_lvs(report, summary, top):
    """LVS errors and netgen's verdict; a mismatch never counts as no error."""
    matched, verdict = read_lvs_verdict(report)
    errors = count_lvs_errors(summary, top)
    return (errors if matched else max(errors, 1)), verdict


def signal_connections(netlist):
    return {(instance.cell, instance.name,
             tuple(sorted((pin, net) for pin, net in instance.pins.items() if pin not in SUPPLIES)))
            for instance in netlist.instances if not PHYSICAL_CELL.fullmatch(instance.cell)}


def check_powered(routed, powered):
    """Raise unless the powered netlist is the routed one with supplies, tap and fill cells added."""
    if not set(routed.ports) <= set(powered.ports):
        raise FlowError("the powered netlist lacks ports of the routed one")
    differing = sorted({name for _, name, _ in signal_connections(routed) ^ signal_connections(powered)})
    if differing:
        raise FlowError(f"the powered netlist differs from the routed one at {', '.join(differing[:5])}")


def _tool(command, log, work, environment):
    if shutil.which(command[0]) is None:
        raise FlowError(f"{command[0]} not found")
    done = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    (work / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {work / log}")


def lvs(paths, work, top="sequencer"):
    """Magic's extraction of the routed GDS against the flow's netlist in netgen: (errors, verdict)."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"], "sky130A")
    magicrc = kit / "libs.tech" / "magic" / "sky130A.magicrc"
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    setup = kit / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    for path in (magicrc, cells, setup):
        if not path.is_file():
            raise FlowError(f"{path} not found")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in ("powered.v", "extracted.spice", "lvs.out", "lvs.json"):
        (work / name).unlink(missing_ok=True)
    environment = dict(os.environ, LVS_ODB=str(paths["odb"].resolve()), LVS_GDS=str(paths["gds"].resolve()),
                       LVS_TOP=top, LVS_CELLS=str(cells), LVS_SETUP=str(setup))

    # Supplies are compared on both sides, so that a cell cut off from a rail
    # in the GDS is an error too. The flow's final Verilog has none, so
    # OpenROAD writes it again from 6_final.odb with its supply pins, and that
    # copy must hold the cells and nets of the routed netlist the benches read.
    _tool(["openroad", "-exit", "-no_init", str(FLOW_SCRIPTS / "lvs_netlist.tcl")], "netlist.log", work, environment)
    check_powered(parse_netlist(paths["routed"].read_text()), parse_netlist((work / "powered.v").read_text()))

    # extraction
    _tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(FLOW_SCRIPTS / "lvs_extract.tcl")],
          "extract.log", work, environment)
    extracted = work / "extracted.spice"
    if not extracted.is_file() or not re.search(rf"^\.subckt {re.escape(top)}\s", extracted.read_text(), re.M):
        raise FlowError(f"Magic extracted no {top}, see {work / 'extract.log'}")

    # comparison
    _tool(["netgen", "-batch", "source", str(FLOW_SCRIPTS / "lvs_compare.tcl")], "compare.log", work, environment)
    for name in ("lvs.out", "lvs.json"):
        if not (work / name).is_file():
            raise FlowError(f"netgen wrote no {name}, see {work / 'compare.log'}")
    return read_lvs((work / "lvs.out").read_text(), (work / "lvs.json").read_text(), top)


# bench

def _clock_line(netlist, clock="clk"):
    gate, gated, sinks = clock_path(netlist, clock)
    loads = ", ".join(f"{instance.name}/{pin}" for instance, pin in sinks)
    return f"clock: {clock} -> {gate.name} ({gate.cell}) -> {gated} -> {loads}"


def bench(out, work):
    """Checks and figures of a finished flow run."""
    begun = time.monotonic()
    if not Path(out).is_dir():
        raise FlowError(f"{out} not found, make flow routes the sequencer into it")
    paths = flow_paths(out)
    missing = [str(path) for key, path in paths.items() if key != "results" and not path.is_file()]
    if missing:
        raise FlowError(f"the flow run lacks {', '.join(missing)}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                   "sky130_fd_sc_hd__tt_025C_1v80.lib")
    work = Path(work)
    print(hash_line(paths["routed"]))

    # clock, logic and layout
    print(_clock_line(parse_netlist(paths["routed"].read_text())))
    if not equivalence(paths["synthesised"], paths["routed"], liberty, work / "equivalence"):
        raise FlowError(f"{paths['routed']} is not equivalent to {paths['synthesised']}")
    print(f"equivalence: {paths['routed']} equals {paths['synthesised']} (dprove)")
    errors, verdict = lvs(paths, work / "lvs")
    print(f"lvs: {verdict} ({work / 'lvs' / 'lvs.out'})")

    # figures
    found = figures(out)
    found["lvs_errors"] = errors
    for name in FIGURES + ("lvs_errors",):
        print(f"{name} = {found[name]:g}")
    print(f"run time {time.monotonic() - begun:.1f} s")


# commands

def _figures(args):
    found = figures(args.out)
    for name in FIGURES:
        print(f"{name} = {found[name]:g}")


def _clock(args):
    print(_clock_line(parse_netlist(Path(args.netlist).read_text()), args.clock))


def _hash(args):
    print(hash_line(args.netlist))


def _bench(args):
    bench(args.out, args.work or os.environ.get("SIGNOFF_DIR") or "build/seq_flow")


def _spice(args):
    netlist = parse_netlist(Path(args.netlist).read_text())
    subckt_ports = read_subckt_ports(Path(args.cells).read_text())
    caps = read_spef_caps(Path(args.spef).read_text())
    order = args.ports.split() if args.ports else None
    Path(args.out).write_text(write_spice(netlist, subckt_ports, caps, Path(args.netlist).name, order))
    print(f"spice: {len(netlist.instances)} cells, {sum(caps.values()) * 1e15:.1f} fF of wire, {args.out}")


def _equivalence(args):
    work = args.work or tempfile.mkdtemp(prefix="seq_equivalence_")
    if not equivalence(args.gold, args.gate, args.liberty, work):
        raise FlowError(f"{args.gate} is not equivalent to {args.gold}")
    print(f"equivalence: {args.gate} equals {args.gold} (dprove)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="check a finished flow run and print its figures")
    command.add_argument("out", help="WORK_HOME of the flow run")
    command.add_argument("--work", help="folder for the checks, $SIGNOFF_DIR by default")
    command.set_defaults(run=_bench)
    command = commands.add_parser("hash", help="print the hash line of a netlist")
    command.add_argument("netlist")
    command.set_defaults(run=_hash)
    command = commands.add_parser("figures", help="print the flow's figures")
    command.add_argument("out", help="WORK_HOME of the flow run")
    command.set_defaults(run=_figures)
    command = commands.add_parser("clock", help="check the ungated clock net")
    command.add_argument("netlist")
    command.add_argument("--clock", default="clk")
    command.set_defaults(run=_clock)
    command = commands.add_parser("spice", help="write the routed netlist as SPICE")
    command.add_argument("netlist")
    command.add_argument("--spef", required=True)
    command.add_argument("--cells", required=True, help="the kit's cell SPICE")
    command.add_argument("--out", required=True)
    command.add_argument("--ports", help="subcircuit port order, the netlist's own by default")
    command.set_defaults(run=_spice)
    command = commands.add_parser("equivalence", help="prove two netlists equal")
    command.add_argument("gold")
    command.add_argument("gate")
    command.add_argument("--liberty", required=True)
    command.add_argument("--work")
    command.set_defaults(run=_equivalence)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import resource
import sys
from dataclasses import dataclass, field

import numpy as np

from benches import spice
from benches.loop import bits

T_REF = 4e-9
EDGE = 20e-12
# The levels are flattened down to the cells, so that each cell instance has a supply of its own.
LEVELS = ("lizard_quad", "pll_core", "vco", "ring", "divider", "duty_det", "vc_monitor")
TOP = "lizard_quad"
SUPPLY = "vdd"
GROUND = "vss"

BAND = 15                    # every band leg on
TRIM = 8
DIV_SEL = 2                  # N = 16
ENABLE_RISE = 0.1e-9
ENABLE_FALL = 3e-9
WINDOW_AFTER = 0.5e-9        # from the fall of enable to the start of the counted window
WINDOW = 10e-9
STOP = ENABLE_FALL + WINDOW_AFTER + WINDOW
# At 20 ps the run stalled 0.2 ns after enable rose, and at 4 ps, the whole-loop benches' step,
# 1.1 ns after it at ff; 2.5 ps is their fallback.
MAX_STEP = 2.5e-12
OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb", "fb_clk")
COUNTED = ("clk_i", "clk_q", "fb_clk")
# Nodes between two off devices have no DC path. The operating point failed at 10 GOhm. At 1 GOhm
# it solved at tt and ff with the sparse solver but not at ss, where a failed attempt cost over a
# minute; at 300 MOhm, where each node draws at most 2.5 nA, the sparse solver solved at ss and ff,
# and KLU failed at ff. The attempts run in this order. The sum over every node, the devices' inner
# nodes included, is printed, and the total keeps it.
OPERATING_POINTS = ((3e8, False), (1e9, False), (3e8, True), (1e8, True))
RSHUNT = 1e9
# The comparators' output latches have a balanced DC solution that draws about 30 uA each, which
# Newton finds whatever the node sets say. A real latch sits in one of its states, so 100 kOhm from
# each side to a rail tips it (1 MOhm did not on every deck), and the current into the one from sb,
# which the latch supplies, is taken off its share. A latch left balanced stops the bench.
LATCHES = {"xxcore_xmon_xlow": "vdd_xcore_xmon_xlow", "xxcore_xmon_xhigh": "vdd_xcore_xmon_xhigh",
           "xxdet_i_xcmp": "vdd_xdet_i_xcmp", "xxdet_q_xcmp": "vdd_xdet_q_xcmp"}
NUDGE = 1e5


# FLATTENING

@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise spice.SimulationError(f"a continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_levels(texts):
    """Subcircuits of the level files, by name."""
    found = {}
    for source, text in texts.items():
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 3:
                    raise spice.SimulationError(f"{source}: unreadable {line}")
                current = Subcircuit(words[1], words[2:])
            elif keyword == ".ends":
                if current is None:
                    raise spice.SimulationError(f"{source}: .ends outside a subcircuit")
                found[current.name] = current
                current = None
            elif current is None:
                raise spice.SimulationError(f"{source}: a line outside a subcircuit: {line}")
            else:
                current.elements.append(words)
        if current is not None:
            raise spice.SimulationError(f"{source}: {current.name} has no .ends")
    return found


def element_nodes(words):
    """The node count of an element of a level."""
    letter = words[0][0].upper()
    if letter == "X":
        values = [word for word in words[1:] if "=" not in word]
        return len(values) - 1
    if letter in "RCLVI":
        return 2
    if letter == "N":
        return 4
    raise spice.SimulationError(f"no rule for element {words[0]}")


def flatten(levels, cell, prefix, mapping, blocks, lines, supply_of):
    """Write the elements of cell with nodes mapped; every cell instance below the levels gets a
    supply node of its own, named after its path, and each level one for its own devices."""
    subcircuit = levels[cell]
    own = prefix or cell
    for words in subcircuit.elements:
        count = element_nodes(words)
        nodes = words[1:1 + count]
        rest = words[1 + count:]
        path = f"{prefix}_{words[0].lower()}" if prefix else words[0].lower()

        def place(node):
            if node in subcircuit.ports:
                return mapping[node]
            if node == "0":
                return "0"
            return f"{own}_{node}"

        placed = [place(node) for node in nodes]
        if words[0][0].upper() == "X" and rest[0] in levels:
            inner = levels[rest[0]]
            if len(inner.ports) != count:
                raise spice.SimulationError(f"{path}: {count} nodes for the {len(inner.ports)} ports of {rest[0]}")
            flatten(levels, rest[0], path, dict(zip(inner.ports, placed)), blocks, lines, supply_of)
            continue
        if words[0][0].upper() == "X":
            block, group = path, rest[0]
        else:
            block, group = f"{own}_own", f"{cell} devices"
        if SUPPLY in placed:
            placed = [supply_of(block, group) if node == SUPPLY else node for node in placed]
        lines.append(" ".join([words[0][0] + path] + placed + rest))


def flat_netlist(levels, ports):
    """The top level flattened; returns its lines and each supply node's group."""
    top = levels[TOP]
    if len(ports) != len(top.ports):
        raise spice.SimulationError(f"{len(ports)} nodes for the {len(top.ports)} ports of {TOP}")
    blocks, lines = {}, []

    def supply_of(block, group):
        node = f"{SUPPLY}_{block}"
        blocks[node] = group
        return node

    flatten(levels, TOP, "", dict(zip(top.ports, ports)), blocks, lines, supply_of)
    return lines, blocks


def level_texts():
    texts = {}
    for level in LEVELS:
        path = os.path.join("circuits", f"{level}.sp")
        if not os.path.isfile(path):
            raise spice.SimulationError(f"missing level {path}")
        with open(path) as handle:
            texts[path] = handle.read()
    return texts


# DECK

def reference_pwl(vdd, stop):
    points = ["0 0"]
    start = T_REF / 4
    while start < stop + T_REF:
        points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vdd}", f"{start + T_REF / 2:.4e} {vdd}",
                   f"{start + T_REF / 2 + EDGE:.4e} 0"]
        start += T_REF
    return " ".join(points)


def guard_pwl(until, step):
    count = int(round(until / step))
    return " ".join(f"{k * step:.4e} {0 if k % 2 else 1}" for k in range(count + 1))


TOP_PORTS = ("ref_in clk_i clk_ib clk_q clk_qb fb_clk vctrl en b3 b2 b1 b0 ds1 ds0 vh1 vh0 "
             "ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 ci3 ci2 ci1 ci0 cq3 cq2 cq1 cq0 strobe chop zero duty_i_hi duty_q_hi "
             "vc_low vc_high vdd 0").split()


def controls(vdd):
    """The logic's levels while disabled: hold at v_mid, codes at mid-scale, no strobe."""
    values = {"b": bits(BAND, 4), "ds": bits(DIV_SEL, 2), "vh": bits(1, 2), "ti": bits(TRIM, 4),
              "tq": bits(TRIM, 4), "ci": bits(TRIM, 4), "cq": bits(TRIM, 4), "strobe": [0], "chop": [0], "zero": [0]}
    lines = []
    for name, levels in values.items():
        for index, value in enumerate(levels):
            node = f"{name}{len(levels) - 1 - index}" if len(levels) > 1 else name
            lines += [f"V{node} {node}_src 0 {vdd * value}", f"R{node} {node}_src {node} 1k", f"Cpad_{node} {node} 0 5f"]
    return lines


def deck(vdd, flat, blocks, kick_nodes, step=None, rshunt=RSHUNT, klu=True, state=None):
    """The operating point with enable low and each cell on its own supply, or, with a step, the
    run through a rise and a fall of enable on one supply from that operating point's state."""
    solver = " klu" if klu else ""
    lines = ["disabled: lizard_quad with every cell on a supply of its own", spice.netlist_includes().rstrip(),
             f".options method=gear{solver} rshunt={rshunt:g}", "", "* SUPPLY", f"Vdd vdd 0 {vdd}"]
    if step is None:
        lines += [f"V{node} vdd {node} 0" for node in sorted(blocks)]
    else:
        # The run needs no shares, so its cells share one supply as in the whole-loop decks.
        supply = re.compile(r"\b(" + "|".join(re.escape(node) for node in blocks) + r")\b")
        flat = [supply.sub(SUPPLY, line) for line in flat]
    enable = (f"0 0 {ENABLE_RISE:.4e} 0 {ENABLE_RISE + EDGE:.4e} {vdd} {ENABLE_FALL:.4e} {vdd} "
              f"{ENABLE_FALL + EDGE:.4e} 0")
    lines += [
        "",
        "* REFERENCE AND ENABLE",
        f"Vref ref_src 0 pwl({reference_pwl(vdd, STOP)})",
        "Rref ref_src ref_in 200",
        "Cpad_ref ref_in 0 5f",
        f"Ven en_src 0 pwl({enable})" if step is not None else "Ven en_src 0 0",
        "Ren en_src en 1k",
        "Cpad_en en 0 5f",
        "",
        "* LOGIC LEVELS",
    ]
    lines += controls(vdd)
    lines += [
        "",
        "* LOADS",
        "Cload_i clk_i 0 10f", "Cload_ib clk_ib 0 10f", "Cload_q clk_q 0 10f", "Cload_qb clk_qb 0 10f",
        "Cload_fb fb_clk 0 1f", "Cload_vcl vc_low 0 1f", "Cload_vch vc_high 0 1f",
        "Cload_dih duty_i_hi 0 1f", "Cload_dqh duty_q_hi 0 1f",
        "",
        "* RING KICK",
        # An .ic split on a stage stalls the operating point, so a step through 1 fF starts the ring.
        f"Vkick kick 0 PULSE(0 {vdd} {ENABLE_RISE + 2 * EDGE:.4e} 15p 15p 1 2)",
        f"Ckickp kick {kick_nodes[0]} 1f",
        f"Ckickn vdd {kick_nodes[1]} 1f",
        "",
        "* LATCH STATES",
    ]
    for index, latch in enumerate(LATCHES):
        lines += [f"Rnudge_sb{index} {latch}.sb 0 {NUDGE:g}", f"Rnudge_s{index} {latch}.s vdd {NUDGE:g}"]
    lines += [
        "",
        "* LIZARD_QUAD, FLATTENED",
    ]
    lines += flat
    supplies = " ".join(f"i(v{node})" for node in sorted(blocks))
    outputs = " ".join(f"v({node})" for node in OUTPUTS)
    if state:
        # The run's own operating point failed at ss, so it starts from the disabled one.
        items = [f"v({node})={value:.6f}" for node, value in sorted(state.items())]
        lines += [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
    if step is None:
        lines += [".control", "set num_threads=1", "op", f"wrdata disabled_supplies.txt {supplies}",
                  "set filetype=binary", "write disabled_op.raw", "echo deck_finished", ".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        ".control",
        "set num_threads=1",
        f"save {outputs} i(vdd)",
        f"tran 1p {STOP:.4e} 0 {step:.3e}",
        f"wrdata disabled_edges.txt {outputs} i(vdd)",
        "rusage all",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# JUDGEMENT

def edges(time, value, level, start, stop):
    """Crossings of level in either direction between start and stop."""
    inside = (time >= start) & (time <= stop)
    above = value[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def shares(currents, blocks):
    """Supply current by group, in A."""
    total = {}
    for node, current in currents.items():
        group = blocks[node]
        total[group] = total.get(group, 0.0) + current
    return dict(sorted(total.items()))


def figure_name(group):
    return re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")


def run_disabled(corner, folder):
    vdd = corner["vdd"]
    levels = parse_levels(level_texts())
    flat, blocks = flat_netlist(levels, TOP_PORTS)
    kick = ("xcore_xvco_s1p", "xcore_xvco_s1n")
    decks = [deck(vdd, flat, blocks, kick, rshunt=rshunt, klu=klu) for rshunt, klu in OPERATING_POINTS]
    attempt = spice.run_first(decks, "disabled_op", folder)
    raw = spice.read_raw(os.path.join(folder, "disabled_op.raw"))
    state = {name[2:-1] if name.startswith("v(") else name: float(values[0]) for name, values in raw.items()
             if not name.startswith("i(") and "#" not in name and not name.startswith(("v(vdd_", "vdd_"))}
    spice.run(deck(vdd, flat, blocks, kick, MAX_STEP, state=state), "disabled_run", folder)

    # OPERATING POINT, ENABLE AND REFERENCE LOW
    names = sorted(blocks)
    point = spice.read_point(os.path.join(folder, "disabled_supplies.txt"), names)
    state = {name: float(values[0]) for name, values in spice.read_raw(os.path.join(folder, "disabled_op.raw")).items()}
    def voltage(node):
        for name in (f"v({node})", node):
            if name in state:
                return state[name]
        raise spice.SimulationError(f"the operating point has no {node}")

    nodes = [value for name, value in state.items() if not name.startswith("i(") and "#branch" not in name]
    rshunt = sum(abs(value) for value in nodes) / OPERATING_POINTS[attempt][0]
    for latch, supply in LATCHES.items():
        if abs(voltage(f"{latch}.s") - voltage(f"{latch}.sb")) < vdd / 2:
            raise spice.SimulationError(f"the latch of {latch} is balanced in the operating point")
        point[supply] -= voltage(f"{latch}.sb") / NUDGE
    total = sum(point.values())

    # EDGES AFTER THE FALL OF ENABLE
    waves = spice.read_table(os.path.join(folder, "disabled_edges.txt"), list(OUTPUTS) + ["supply"])
    time = waves["time"]
    level = vdd / 2
    running = {node: edges(time, waves[node], level, ENABLE_RISE, ENABLE_FALL) for node in COUNTED}
    if min(running.values()) < 1:
        raise spice.SimulationError(f"edges while enabled {running}: an output never ran")
    start, stop = ENABLE_FALL + WINDOW_AFTER, STOP
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the transient ends at {time[-1]:.3e} s, before the window")
    counted = {node: edges(time, waves[node], level, start, stop) for node in COUNTED}
    after = time > ENABLE_FALL
    above = waves["clk_i"][after] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    last = time[after][changes[-1] + 1] - ENABLE_FALL if changes.size else 0.0
    quiet = time >= stop - 2 * T_REF
    reference_running = -float(np.trapezoid(waves["supply"][quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0]))

    for node in COUNTED:
        print(f"{node}_edges_enabled = {running[node]}")
    for node in COUNTED:
        print(f"{node}_edges = {counted[node]}")
    print(f"edges = {sum(counted.values())}")
    print(f"clk_i_last_edge_ps = {last * 1e12:.1f}")
    for node in OUTPUTS:
        print(f"{node}_v = {voltage(node):.4f}")
        print(f"{node}_end_v = {waves[node][-1]:.4f}")
    for group, current in shares(point, blocks).items():
        print(f"{figure_name(group)}_ua = {current * 1e6:.4f}")
    print(f"rshunt_mohm = {OPERATING_POINTS[attempt][0] / 1e6:g}")
    print(f"rshunt_ua = {rshunt * 1e6:.4f}")
    print(f"reference_running_ua = {reference_running * 1e6:.3f}")
    print(f"current_ua = {total * 1e6:.3f}")


def main():
    try:
        run_disabled(spice.corner(), spice.work_dir())
    except spice.SimulationError as error:
        print(f"disabled: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

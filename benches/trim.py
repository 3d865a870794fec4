import os
import resource
import sys

import numpy as np

from benches import measure, osc, spice

CODES = range(16)
NEUTRAL = 8
BITS = ("t3", "t2", "t1", "t0")
FREQUENCY = 4.0e9
SWING_AT_0P7 = 0.25         # V; bias_gen's vswing follows vdd, and so does the ring's swing
EDGE_SHARE = 0.3            # ring-like trapezoid: each edge 30% of the period, each flat 20%
START_CYCLES = 24           # from the operating point to the first code's measurement
SETTLE_CYCLES = 10          # after each code change
MEASURE_CYCLES = 2
BIT_EDGE = 20e-12
MAX_STEP = 1e-12            # s; 2 ps stalls on the divider's next stage at ff
MAX_PERIOD_SPREAD = 0.01    # of the input period, over a code's measured cycles
COLUMNS = ["out", "inp", "inn", "idse"]


# BENCH DECK

def code_levels(code, vdd):
    """Level of each trim bit for a code, t3 first."""
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return {bit: vdd * ((code >> (3 - index)) & 1) for index, bit in enumerate(BITS)}


def slot_starts(frequency, start_cycles=START_CYCLES, settle=SETTLE_CYCLES, measured=MEASURE_CYCLES):
    """Time at which each code of CODES is set, and the run's end."""
    period = 1 / frequency
    slot = (settle + measured) * period
    starts = [(start_cycles - settle) * period + index * slot for index in range(len(CODES))]
    return starts, starts[-1] + slot


def bit_source(bit, vdd, starts, codes=CODES):
    """PWL source of one trim bit that steps through codes at starts."""
    points = []
    for start, code in zip(starts, codes):
        level = code_levels(code, vdd)[bit]
        if not points:
            points.append((0.0, level))
        elif level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + BIT_EDGE, level))
    text = " ".join(f"{time:.5e} {level:.4f}" for time, level in points)
    return f"v{bit} {bit} 0 pwl({text})"


def deck(vdd, frequency=FREQUENCY, **timing):
    period = 1 / frequency
    swing = SWING_AT_0P7 * vdd / 0.7
    edge = EDGE_SHARE * period
    flat = (0.5 - EDGE_SHARE) * period
    starts, stop = slot_starts(frequency, **timing)
    lines = [
        "trim: converter duty over the 16 trim codes in one transient, ring-like inputs, real loads",
        spice.netlist_includes().rstrip(),
        "",
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vdse vdse 0 {vdd}",
        "",
        "* RING-LIKE INPUTS",
        f"vp sp 0 pulse({vdd - swing:.4f} {vdd:.4f} 0 {edge:.4e} {edge:.4e} {flat:.4e} {period:.4e})",
        f"vn sn 0 pulse({vdd:.4f} {vdd - swing:.4f} 0 {edge:.4e} {edge:.4e} {flat:.4e} {period:.4e})",
        "rp sp inp 1k",
        "rn sn inn 1k",
        "",
        "* TRIM BITS",
        # Static levels from the logic's flip-flops, driven straight as the band bits are.
        *[bit_source(bit, vdd, starts) for bit in BITS],
        "",
        "* CONVERTER AND ITS NEXT STAGES",
        "xdse inp inn out t3 t2 t1 t0 vdse vdse 0 dse",
        "xcb out clk clkb vdd 0 clk_buf",
        "cclk clk 0 10f",
        "cclkb clkb 0 10f",
        "xdb out div vdd 0 div_buf",
        "xdiv div half vdd 0 tspc_div2",
        "Nphalf halfb half vdd vdd pmos_lvt l=20n nfin=1 $ divider's next stage",
        "Nnhalf halfb half 0 0 nmos_lvt l=20n nfin=1 $ divider's next stage",
        "",
        ".options method=trap rshunt=1e9",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.1e} {stop:.9e} 0 {MAX_STEP:.1e}",
        "rusage all",
        "wrdata trim.txt v(out) v(inp) v(inn) i(vdse)",
        "echo deck_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENT

def duty_pct(time, value, level, start, stop, period, cycles=None):
    """Mean high time over the whole cycles (rising edge to rising edge) inside start to stop, or
    over the last `cycles` of them."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4:
        raise ValueError("time and value must be equal flat series of at least 4 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"fewer than 4 samples from {start:.4g} to {stop:.4g} s")
    rises = measure.crossings(time[inside], value[inside], level, rising=True)
    falls = measure.crossings(time[inside], value[inside], level, rising=False)
    if rises.size < 2:
        raise ValueError(f"no whole cycle from {start:.4g} to {stop:.4g} s")
    if cycles is not None:
        if rises.size < cycles + 1:
            raise ValueError(f"{rises.size - 1} whole cycles from {start:.4g} to {stop:.4g} s, {cycles} needed")
        rises = rises[-cycles - 1:]
    lengths = np.diff(rises)
    if np.any(np.abs(lengths / period - 1) > MAX_PERIOD_SPREAD):
        raise ValueError(f"a cycle from {start:.4g} s is {lengths.max() / period:.3f} periods long")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling edges in the cycle from {begin:.4g} s")
        highs.append(fall[0] - begin)
    return float(100 * np.sum(highs) / np.sum(lengths))


def code_duties(table, vdd, frequency=FREQUENCY, **timing):
    """Duty of out over the measured cycles of every code."""
    period = 1 / frequency
    starts, stop = slot_starts(frequency, **timing)
    if table["time"][-1] < stop - 0.01 * period:
        raise spice.SimulationError(f"the run ends at {table['time'][-1]:.4g} s, before {stop:.4g} s")
    measured = timing.get("measured", MEASURE_CYCLES)
    duties = []
    for code, start in zip(CODES, starts):
        end = start + (timing.get("settle", SETTLE_CYCLES) + measured) * period
        # The window opens a cycle early so that it holds `measured` whole cycles wherever the
        # converter's delay puts the edges.
        try:
            duties.append(duty_pct(table["time"], table["out"], vdd / 2, end - (measured + 1) * period,
                                   end, period, measured))
        except ValueError as error:
            raise spice.SimulationError(f"code {code}: {error}") from None
    return np.array(duties)


def trim_figures(duties):
    """Largest step between adjacent codes, reach below and above the neutral code, and the
    count of steps that do not raise the duty."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (len(CODES),):
        raise ValueError(f"{duties.size} duties for {len(CODES)} codes")
    if not np.all(np.isfinite(duties)) or np.any(duties <= 0) or np.any(duties >= 100):
        raise ValueError("a duty is not a percentage between 0 and 100")
    steps = np.diff(duties)
    return {
        "step_max_pct": float(np.max(np.abs(steps))),
        "step_min_pct": float(np.min(steps)),
        "reach_low_pct": float(duties[NEUTRAL] - duties[0]),
        "reach_high_pct": float(duties[-1] - duties[NEUTRAL]),
        "nonmonotonic_steps": int(np.count_nonzero(steps <= 0)),
    }


def delay_and_power(table, vdd, frequency=FREQUENCY, **timing):
    """Differential input crossing to the rising output, and the converter's supply power, over
    the measured cycles of the neutral code."""
    period = 1 / frequency
    starts, _ = slot_starts(frequency, **timing)
    measured = timing.get("measured", MEASURE_CYCLES)
    end = starts[NEUTRAL] + (timing.get("settle", SETTLE_CYCLES) + measured) * period
    begin = end - measured * period
    time = table["time"]
    window = (time >= begin) & (time <= end)
    try:
        inputs = measure.crossings(time[window], (table["inp"] - table["inn"])[window], 0.0)
        outputs = measure.crossings(time[window], table["out"][window], vdd / 2)
    except ValueError:
        raise spice.SimulationError("no edges in the neutral code's window") from None
    if inputs.size < 1 or outputs.size < 1 or outputs[-1] <= inputs[0]:
        raise spice.SimulationError("no input crossing before an output edge in the neutral code's window")
    delay = outputs[outputs > inputs[0]][0] - inputs[0]
    current = np.trapezoid(table["idse"][window], time[window]) / (time[window][-1] - time[window][0])
    if not current < 0:
        raise spice.SimulationError("the converter draws no current from its supply")
    return {"delay_ps": 1e12 * delay, "dse_power_uw": -1e6 * vdd * current}


# RUN

def run_codes(vdd, frequency, folder, name, **timing):
    text = spice.run(deck(vdd, frequency, **timing), name, folder)
    os.replace(os.path.join(folder, "trim.txt"), os.path.join(folder, f"{name}.txt"))
    table = spice.read_table(os.path.join(folder, f"{name}.txt"), COLUMNS)
    return code_duties(table, vdd, frequency, **timing), table, osc.solver_counts(text)


def report(vdd, frequency, folder):
    duties, table, counts = run_codes(vdd, frequency, folder, "trim")
    print(f"frequency_ghz = {frequency / 1e9:.3f}")
    for code in CODES:
        print(f"duty_code{code:02d}_pct = {duties[code]:.3f}")
    for step, value in enumerate(np.diff(duties)):
        print(f"step_{step:02d}_{step + 1:02d}_pct = {value:.3f}")
    for key, value in trim_figures(duties).items():
        print(f"{key} = {value:.4g}")
    for key, value in delay_and_power(table, vdd, frequency).items():
        print(f"{key} = {value:.4g}")
    print(f"time_points = {counts['timepoints']:.0f}")
    print(f"newton_iterations = {counts['iterations']:.0f}")
    print(f"rejected_points = {counts['rejected']:.0f}")


def report_settling(vdd, folder, settle):
    """The bench's run against one with `settle` cycles after every code change."""
    short, _, _ = run_codes(vdd, FREQUENCY, folder, "trim")
    long, _, _ = run_codes(vdd, FREQUENCY, folder, "trim_long", start_cycles=START_CYCLES + settle,
                           settle=settle)
    for code in CODES:
        print(f"duty_code{code:02d}_long_pct = {long[code]:.3f}")
        print(f"difference_code{code:02d}_pct = {short[code] - long[code]:.4f}")
    print(f"difference_max_pct = {np.max(np.abs(short - long)):.4f}")


def main(arguments):
    corner = spice.corner()
    folder = spice.work_dir()
    if arguments[:1] == ["settling"] and len(arguments) == 2:
        report_settling(corner["vdd"], folder, int(arguments[1]))
    elif len(arguments) <= 1:
        report(corner["vdd"], float(arguments[0]) * 1e9 if arguments else FREQUENCY, folder)
    else:
        raise spice.SimulationError(f"unknown arguments {' '.join(arguments)}; use [GHZ] or settling CYCLES")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import os
import resource
import sys

import numpy as np

from benches import spice

T_REF = 4e-9
WINDOW_EDGE = 0.22          # V from either rail
LEVELS = {"mid": (0, 1), "lo": (1, 0), "hi": (1, 1)}   # vc_hold bits h1, h0
HOLD_AT = 2e-9
WAIT_CYCLES = 20            # the settling time we state, in reference cycles after the hold closes
COUNT_CYCLES = 24           # reference cycles judged after the wait
SETTLE_BAND = 2e-3          # V
MAX_STEP = 100e-12


# BENCH DECK

def deck(vdd, start=None, level=None, stop=None, feedback=True):
    """The hold path with its loads: open at its operating point, or closed at HOLD_AT from `start`.

    With no level the deck solves the operating point with every hold switch open, which gives the
    levels and the reference current that a closed hold must not move.
    """
    h1, h0 = LEVELS[level] if level else (0, 0)
    lines = [
        "hold: held vctrl from a window end, reference running, feedback far off frequency",
        spice.netlist_includes().rstrip(),
        "",
        "* SUPPLY",
        f"vdd vdd 0 {vdd}",
        "",
        "* REFERENCE AND AN OFF-FREQUENCY FEEDBACK",
        f"vref ref_src 0 pulse(0 {vdd} {HOLD_AT + 2e-9:.4e} 20p 20p 1.98n 4n)",
        "rref ref_src ref_in 200",
        f"vfb fb_src 0 pulse(0 {vdd} {HOLD_AT + 2.3e-9:.4e} 20p 20p 1.58n 3.2n)" if feedback
        else "vfb fb_src 0 0",
        "rfb fb_src fb 1k",
        "",
        "* CONTROLS: N = 16, hold bits step at HOLD_AT",
        f"ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vds1 ds1_src 0 {vdd}",
        "rds1 ds1_src ds1 1k",
        "vds0 ds0_src 0 0",
        "rds0 ds0_src ds0 1k",
    ]
    for name, bit in (("h1", h1), ("h0", h0)):
        lines.append(f"v{name} {name}_src 0 pwl(0 0 {HOLD_AT:.4e} 0 {HOLD_AT + 20e-12:.4e} {vdd * bit})")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        "",
        "* HOLD PATH AND ITS LOADS",
        "xref ref_in ref vdd 0 ref_buf",
        "xpfd ref fb h1 h0 up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ds1 ds0 icp vctrl vdd 0 charge_pump",
        "xlf vctrl h1 h0 v_lo v_mid v_hi vdd 0 loop_filter",
        "xbias en nbias icp vswing v_lo v_mid v_hi v_tune icmp vdd 0 bias_gen",
        "xtune vctrl v_tune nbias vfine vdd vdd 0 tune_vi",
        "ncmp icmp icmp 0 0 nmos_lvt l=40n nfin=1",
        "",
    ]
    if level:
        # Only the filter's two capacitor nodes are preset, and every hold switch is open while
        # the operating point is solved, so the bias starts where the open hold leaves it.
        lines.append(f".ic v(vctrl)={start:.4f} v(xlf.zero)={start:.4f}")
    lines += [
        ".options method=trap chgtol=1e-16 rshunt=1e10",
        ".control",
        "set num_threads=1",
        "save v(vctrl) v(xlf.zero) v(v_lo) v(v_mid) v(v_hi) v(up) v(dn) v(nbias) @r.xbias.rref[i]",
    ]
    if level:
        lines += [
            f"tran 5p {stop:.4e} 0 {MAX_STEP:.4e}",
            "rusage all",
            "wrdata case.txt v(vctrl) v(xlf.zero) v(v_lo) v(v_mid) v(v_hi) v(up) v(dn) v(nbias)"
            " @r.xbias.rref[i]",
        ]
    else:
        lines += [
            "op",
            "print v(v_lo) v(v_mid) v(v_hi) v(nbias) @r.xbias.rref[i]",
            "wrdata open.txt v(v_lo) v(v_mid) v(v_hi) v(nbias) @r.xbias.rref[i]",
        ]
    lines += ["echo deck_finished", ".endc", ".end", ""]
    return "\n".join(lines)


CASE_VECTORS = ["vctrl", "zero", "v_lo", "v_mid", "v_hi", "up", "dn", "nbias", "iref"]
OPEN_VECTORS = ["v_lo", "v_mid", "v_hi", "nbias", "iref"]


def read_open(path):
    """The operating point with the hold open."""
    return spice.read_point(path, OPEN_VECTORS)


# MEASUREMENT

def settle_time(time, error, band):
    """Time from which the error stays inside the band: the start if it never leaves, inf if it ends outside."""
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        return np.inf
    return time[outside[-1] + 1]


def judge_case(table, opened, level):
    time = table["time"]
    wait = HOLD_AT + WAIT_CYCLES * T_REF
    held = time >= HOLD_AT
    window = time >= wait
    if time[-1] < wait + COUNT_CYCLES * T_REF * 0.999 or np.count_nonzero(window) < 10:
        raise spice.SimulationError("the run ends before the counting window does")
    error = table["vctrl"] - opened[f"v_{level}"]
    settled = settle_time(time[held], error[held], SETTLE_BAND)
    reference = np.abs(table["iref"][window] / opened["iref"] - 1)
    return {
        "vctrl_error_mv": 1e3 * np.max(np.abs(error[window])),
        "settle_cycles": (settled - HOLD_AT) / T_REF,
        "reference_change_pct": 100 * np.max(reference),
        "nbias_change_mv": 1e3 * np.max(np.abs(table["nbias"][window] - opened["nbias"])),
        "pump_peak_mv": 1e3 * max(np.max(table["up"][held]), np.max(table["dn"][held])),
    }


def main():
    try:
        corner = spice.corner()
        folder = spice.work_dir()
        vdd = corner["vdd"]
        spice.run(deck(vdd), "open", folder)
        opened = read_open(os.path.join(folder, "open.txt"))
        print(f"v_lo_open_v = {opened['v_lo']:.5f}")
        print(f"v_mid_open_v = {opened['v_mid']:.5f}")
        print(f"v_hi_open_v = {opened['v_hi']:.5f}")
        print(f"i_ref_open_ua = {opened['iref'] * 1e6:.4f}")
        stop = HOLD_AT + (WAIT_CYCLES + COUNT_CYCLES) * T_REF
        results = []
        for start_name, start in (("low", WINDOW_EDGE), ("high", vdd - WINDOW_EDGE)):
            for level in LEVELS:
                name = f"{start_name}_to_{level}"
                case_folder = os.path.join(folder, name)
                # One case keeps the feedback running far off frequency against the held PFD; in the
                # others it would only add half again to the time points.
                feedback = name == "high_to_mid"
                spice.run(deck(vdd, start, level, stop, feedback), name, case_folder)
                table = spice.read_table(os.path.join(case_folder, "case.txt"), CASE_VECTORS)
                result = judge_case(table, opened, level)
                results.append(result)
                for key, value in result.items():
                    print(f"{name}_{key} = {value:.4g}")
    except spice.SimulationError as failure:
        print(f"hold bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"wait_cycles = {WAIT_CYCLES}")
    for key in results[0]:
        print(f"{key} = {max(result[key] for result in results):.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

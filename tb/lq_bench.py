import heapq
from functools import cache

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.types import Logic
from cocotb.triggers import Timer

from model import duty, edge, monitor

F_REF = 250e6
DIV_SEL = {12: 0, 14: 1, 16: 2}
FB_HIGH_PS = 250
DECISION_PS = 100       # a clocked comparator's output follows its clock edge by this much

# REGISTERS
CONTROL, STATUS, READBACK, OVERRIDE, MANUAL, TRIM, DUTY, COMPARATOR = range(8)

# SEQUENCER STATES
IDLE, BIAS, SEARCH, LOCKING, LOCKED, FAIL, MANUAL_STATE = range(7)

# DUTY LOOP SIGNALS
DUTY_RUN = 3                # phase with the converter trims running
DUTY_OUTPUTS = ("trim_i", "trim_q", "cmp_trim_i", "cmp_trim_q", "duty_strobe", "duty_chop", "duty_zero")

# LOGIC CONSTANTS
BIAS_WAIT, HOLD_WAIT, COARSE, FINE, LOCK_WINDOW, LOCK_TIMEOUT = 512, 64, 64, 256, 32, 4096
MIN_OFF = 64
SEARCH_CYCLES = 4 * (HOLD_WAIT + COARSE) + 2 * (HOLD_WAIT + FINE) + HOLD_WAIT + COARSE + 64
# from an enable write, which the minimum off time may hold back by MIN_OFF + 1 cycles
LOCK_LIMIT = MIN_OFF + 1 + BIAS_WAIT + SEARCH_CYCLES + 3000


class CheckFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CheckFailure(message)


def unsigned(value):
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


# BAND TABLE FROM THE MODEL
@cache
def band_frequencies(corner, scale):
    """Output frequency of each band with vctrl held at v_mid, from the model's own edges."""
    params = edge.load(corner)
    frequencies = []
    for band in range(16):
        loop = edge.EdgeLoop(params, band=band, div_sel=2, vc_hold=1)
        loop.frequency_scale = scale
        times = []
        for _ in range(24):
            times += loop.run_reference_cycle()
        times = times[len(times) // 4:]
        frequencies.append(16 * (len(times) - 1) / (times[-1] - times[0]))
    return tuple(frequencies)


def acceptable_bands(corner, scale, n):
    """Bands the search may keep: the nearest at v_mid, and any within one fine count of it."""
    target = n * F_REF
    distance = [abs(f - target) / target for f in band_frequencies(corner, scale)]
    best = min(distance)
    return {band for band, d in enumerate(distance) if d <= best + 2.0 / FINE}


# CLOSED LOOP AROUND THE MODEL
class Bench:
    def __init__(self, dut, corner="tt", scale=1.0, duty_params=None, monitor_offsets=(0.0, 0.0)):
        self.dut = dut
        self.corner = corner
        self.params = edge.load(corner)
        self.loop = edge.EdgeLoop(self.params, band=8, div_sel=2, vc_hold=1)
        self.loop.frequency_scale = scale
        self.duty_params = duty_params or duty.load(corner)
        self.detectors = {name: duty.Detector(self.duty_params, name) for name in ("i", "q")}
        self.monitor = monitor.VcMonitor(monitor.divider_levels(self.params.vdd), *monitor_offsets)
        self.forced_decisions = None
        self.strobe = 0
        self.duty_outputs = {}
        self.origin = None
        self.events = []
        self.order = 0
        self.writes = []
        self.read_address = STATUS
        self.read_value = 0
        self.history = []
        self.dropout = 0
        self.forced_alarm = 0

        dut.reset_n.value = 1
        dut.fb_clk.value = 0
        dut.ref_clk.value = 0
        dut.vc_low.value = 0
        dut.vc_high.value = 0
        dut.duty_i_hi.value = 0
        dut.duty_q_hi.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = STATUS
        dut.reg_write_data.value = 0

    @property
    def scale(self):
        return self.loop.frequency_scale

    @scale.setter
    def scale(self, value):
        self.loop.frequency_scale = value

    def output(self, name):
        value = getattr(self.dut, name).value
        check(value.is_resolvable, f"{name} is unknown ({value}) at cycle {len(self.history)}")
        return unsigned(value)

    def schedule(self, time_ps, signal, value):
        """A signal to drive at a time; a callable signal is called with the value instead."""
        heapq.heappush(self.events, (time_ps, self.order, signal, value))
        self.order += 1

    def after_edge(self, alarms):
        """vc_monitor's and the duty detectors' outputs, just after the reference edge."""
        dut = self.dut
        dut.vc_low.value, dut.vc_high.value = (int(alarm) for alarm in alarms)

        outputs = {name: self.output(name) for name in DUTY_OUTPUTS}
        for name, detector in self.detectors.items():
            if self.forced_decisions is not None:
                getattr(dut, f"duty_{name}_hi").value = int(self.forced_decisions[name])
            elif outputs["duty_strobe"] and not self.strobe:
                hi = detector.decide(outputs["duty_chop"], outputs["duty_zero"], outputs[f"cmp_trim_{name}"])
                getattr(dut, f"duty_{name}_hi").value = int(hi)
            detector.advance(outputs[f"trim_{name}"])
        self.strobe = outputs["duty_strobe"]
        self.duty_outputs = outputs

    async def cycle(self):
        dut = self.dut
        now = round(get_sim_time())
        if self.origin is None:
            self.origin = now - round(self.loop.time * 1e12)
        controls = {name: self.output(name) for name in ("enable", "band", "div_sel", "vc_hold")}
        self.loop.set_controls(band=controls["band"], div_sel=controls["div_sel"],
                               vc_hold=controls["vc_hold"])

        # vc_monitor samples vctrl on the reference edge; bus
        vc_low, vc_high = self.monitor.sample(self.loop.vctrl)
        alarms = (vc_low, vc_high or self.forced_alarm > 0)
        self.forced_alarm = max(0, self.forced_alarm - 1)
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_write.value = 1
            dut.reg_address.value = address
            dut.reg_write_data.value = data

        # reference edge and the model's cycle
        dut.ref_clk.value = 1
        start = self.loop.time
        fb_edges = self.loop.run_reference_cycle()
        t0 = self.origin + round(start * 1e12)
        t1 = self.origin + round(self.loop.time * 1e12)
        check(t0 == now, f"reference edge at {now} ps, model at {t0} ps")

        # the disabled ring gives no feedback clock
        if controls["enable"] and not self.dropout:
            rises = [self.origin + round(t * 1e12) for t in fb_edges]
            for i, rise in enumerate(rises):
                fall = rise + FB_HIGH_PS
                if i + 1 < len(rises):
                    fall = min(fall, (rise + rises[i + 1]) // 2)
                self.schedule(rise, "fb_clk", 1)
                self.schedule(fall, "fb_clk", 0)
        self.dropout = max(0, self.dropout - 1)
        self.schedule(t0 + DECISION_PS, self.after_edge, alarms)
        self.schedule((t0 + t1) // 2, "ref_clk", 0)

        while self.events and self.events[0][0] <= t1:
            time_ps, _, signal, value = heapq.heappop(self.events)
            if time_ps > now:
                await Timer(time_ps - now)
                now = time_ps
            if callable(signal):
                signal(value)
                continue
            getattr(dut, signal).value = value
            if signal == "ref_clk":
                dut.reg_write.value = 0
                dut.reg_address.value = self.read_address
        if t1 > now:
            await Timer(t1 - now)

        # status at the end of the cycle
        value = dut.reg_read_data.value
        check(value.is_resolvable, f"register {self.read_address} reads unknown ({value})")
        self.read_value = unsigned(value)
        status = self.read_value if self.read_address == STATUS else None
        record = dict(controls, vctrl=self.loop.vctrl, edges=len(fb_edges), status=status,
                      scale=self.loop.frequency_scale, **self.duty_outputs,
                      duty_i=self.detectors["i"].duty(self.duty_outputs["trim_i"]),
                      duty_q=self.detectors["q"].duty(self.duty_outputs["trim_q"]))
        if status is not None:
            record.update(lock=status & 1, cal_fail=(status >> 1) & 1, masked=(status >> 2) & 1,
                          state=(status >> 4) & 7)
        self.history.append(record)
        return record

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles; return the cycles taken once until holds, else None."""
        for i in range(cycles):
            record = await self.cycle()
            if until is not None and record.get("state") is not None and until(record):
                return i + 1
        return None

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.cycle()

    async def read(self, address):
        self.read_address = address
        await self.cycle()
        await self.cycle()
        value = self.read_value
        self.read_address = STATUS
        await self.cycle()
        return value

    async def reset(self, cycles=4):
        self.dut.reset_n.value = 0
        await Timer(1)
        await self.run(cycles)
        self.dut.reset_n.value = 1
        await self.run(4)

    async def start(self, n):
        await self.write(CONTROL, 1 | DIV_SEL[n] << 1)

    async def lock(self, timeout=LOCK_LIMIT):
        taken = await self.run(timeout, until=lambda r: r["state"] in (LOCKED, FAIL))
        check(taken is not None, f"no lock within {timeout} cycles")
        last = self.history[-1]
        check(last["state"] == LOCKED and last["lock"] and not last["cal_fail"],
              f"ended in state {last['state']} with cal_fail {last['cal_fail']}")
        return taken

    def searches(self, since=0):
        """Searches started after a cycle of the history."""
        states = [r.get("state") for r in self.history[max(0, since - 1):] if r.get("state") is not None]
        return sum(1 for a, b in zip(states, states[1:]) if b == SEARCH and a != SEARCH)

    async def hold_lock(self, cycles, window=True):
        """The loop stays locked, closed and inside the window, and counts one edge a cycle."""
        first = len(self.history)
        await self.run(cycles)
        records = self.history[first:]
        states = {r["state"] for r in records if r.get("state") is not None}
        check(states == {LOCKED}, f"left lock while holding: states {sorted(states)}")
        check(all(r["vc_hold"] == 0 for r in records), "vctrl held while locked")
        edges = sum(r["edges"] for r in records)
        # an edge on the reference edge may fall on either side of the span
        check(abs(edges - cycles) <= 1, f"{edges} feedback edges in {cycles} locked cycles")
        low, high = self.params.window
        vctrl = records[-1]["vctrl"]
        check(low < vctrl < high or not window, f"locked vctrl {vctrl:.3f} V outside the window")

    def band_is_nearest(self, n):
        band = self.history[-1]["band"]
        allowed = acceptable_bands(self.corner, self.scale, n)
        check(band in allowed, f"band {band} kept, nearest at v_mid {sorted(allowed)}")

    def log(self, text):
        last = self.history[-1]
        self.dut._log.info("%s: band %d, vctrl %.3f V, cycle %d", text, last["band"],
                           last["vctrl"], len(self.history))


async def cold_lock(dut, corner, n, scale=1.0, **options):
    bench = Bench(dut, corner, scale, **options)
    await bench.reset()
    await bench.start(n)
    taken = await bench.lock()
    bench.band_is_nearest(n)
    bench.log(f"locked at {corner}, N = {n}, after {taken} cycles")
    return bench


# CASES
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[12, 14, 16])
async def cold_start(dut, corner, n):
    bench = await cold_lock(dut, corner, n)
    history = bench.history
    check(bench.searches() == 1, f"{bench.searches()} searches for one cold start")
    enabled = first_index(history, lambda r: r["enable"])
    check(all(r["vc_hold"] == 1 for r in history[:enabled + BIAS_WAIT]), "vctrl not held during the bias wait")
    check(all(r["vc_hold"] != 0 for r in history[:enabled + BIAS_WAIT + 4 * (HOLD_WAIT + COARSE)]),
          "loop released during the search")
    await bench.hold_lock(128)


@cocotb.test()
async def calibration_fails_fast(dut):
    scale = 1.5 * 12 * F_REF / band_frequencies("tt", 1.0)[0]
    bench = Bench(dut, "tt", scale)
    await bench.reset()
    await bench.start(12)
    taken = await bench.run(LOCK_LIMIT, until=lambda r: r["state"] == FAIL)
    check(taken is not None, "no calibration failure with every band too fast")
    await safe_state(bench, band=0)


@cocotb.test()
async def calibration_fails_slow(dut):
    scale = 0.6 * 16 * F_REF / band_frequencies("tt", 1.0)[15]
    bench = Bench(dut, "tt", scale)
    await bench.reset()
    await bench.start(16)
    taken = await bench.run(LOCK_LIMIT, until=lambda r: r["state"] == FAIL)
    check(taken is not None, "no calibration failure with every band too slow")
    await safe_state(bench, band=15)


async def safe_state(bench, band):
    first = len(bench.history)
    await bench.run(300)
    records = bench.history[first:]
    check(all(r["cal_fail"] and not r["lock"] and r["state"] == FAIL for r in records),
          "calibration failure not held")
    check(all(r["vc_hold"] == 1 and r["band"] == band for r in records),
          f"not parked at v_mid in band {band}")
    check(bench.searches(first) == 0, "searched again after a calibration failure")
    bench.log("calibration failed")


@cocotb.test()
async def loss_of_lock(dut):
    bench = await cold_lock(dut, "tt", 16)
    band = bench.history[-1]["band"]

    # feedback clock lost for two lock windows
    first = len(bench.history)
    bench.dropout = 2 * LOCK_WINDOW
    taken = await bench.run(4 * LOCK_WINDOW, until=lambda r: r["state"] != LOCKED)
    check(taken is not None, "lock kept without a feedback clock")
    last = bench.history[-1]
    check(last["state"] == SEARCH and not last["lock"], "no search after the loss of lock")

    await bench.lock()
    check(bench.searches(first) == 1, f"{bench.searches(first)} searches after one loss")
    check(bench.history[-1]["band"] == band, "relocked on another band")
    await bench.hold_lock(128)


@cocotb.test()
async def lock_timeout(dut):
    """No feedback clock after the release: the loop is searched again after the lock time-out."""
    bench = Bench(dut, "tt")
    await bench.reset()
    await bench.start(16)
    taken = await bench.run(LOCK_LIMIT, until=lambda r: r["state"] == LOCKING)
    check(taken is not None, "loop never released")
    bench.dropout = LOCK_TIMEOUT + 64
    taken = await bench.run(LOCK_TIMEOUT + 8, until=lambda r: r["state"] != LOCKING)
    check(taken is not None, f"still waiting for lock after {LOCK_TIMEOUT + 8} cycles")
    last = bench.history[-1]
    check(last["state"] == SEARCH and taken >= LOCK_TIMEOUT - 1,
          f"state {last['state']} after {taken} cycles without lock")
    bench.log(f"searched again after {taken} cycles without lock")


@cocotb.test()
async def window_alarm(dut):
    bench = await cold_lock(dut, "tt", 14)
    band = bench.history[-1]["band"]

    # an alarm while locked starts a search
    first = len(bench.history)
    bench.forced_alarm = 8
    taken = await bench.run(16, until=lambda r: r["state"] == SEARCH)
    check(taken is not None, "no search on an alarm while locked")
    await bench.lock()
    check(bench.searches(first) == 1, f"{bench.searches(first)} searches after one alarm")
    check(bench.history[-1]["band"] == band, "the alarm search moved a correct band")
    check(bench.history[-1]["masked"], "alarms not masked after a search that kept the band")

    # the same band again: a further alarm must not search forever
    first = len(bench.history)
    bench.forced_alarm = 8
    await bench.hold_lock(256)
    check(bench.searches(first) == 0, "searched again on the masked alarm")


@cocotb.test()
async def window_end(dut):
    """The correct lock farthest from v_mid: at ss, where the window is narrowest, the target sits
    near the middle of two bands, so the kept band locks about half a band step off v_mid. No
    alarm may come and no search may follow."""
    corner, n = "ss", 16
    frequencies = band_frequencies(corner, 1.0)
    target = n * F_REF
    low = max(band for band in range(15) if frequencies[band] < target)
    middle = frequencies[low] + 0.45 * (frequencies[low + 1] - frequencies[low])
    bench = Bench(dut, corner, target / middle)
    await bench.reset()
    await bench.start(n)
    await bench.lock()
    bench.band_is_nearest(n)

    await bench.hold_lock(600)
    check(bench.searches(len(bench.history) - 600) == 0, "searched again near the window end")
    window_low, window_high = bench.params.window
    vctrl = bench.history[-1]["vctrl"]
    margin = min(vctrl - window_low, window_high - vctrl)
    bench.log(f"locked {1000 * margin:.0f} mV inside the window at {corner}")


def held_frequency(corner, band, vctrl):
    """Band frequency at vctrl from the parabola through the model's edges held at v_lo, v_mid, v_hi."""
    params = edge.load(corner)
    points = []
    for hold, name in ((2, "v_lo"), (1, "v_mid"), (3, "v_hi")):
        loop = edge.EdgeLoop(params, band=band, div_sel=2, vc_hold=hold)
        times = []
        for _ in range(24):
            times += loop.run_reference_cycle()
        times = times[len(times) // 4:]
        points.append((params.vc_hold_levels[name], 16 * (len(times) - 1) / (times[-1] - times[0])))
    total = 0.0
    for i, (vi, fi) in enumerate(points):
        term = fi
        for j, (vj, _) in enumerate(points):
            if j != i:
                term *= (vctrl - vj) / (vi - vj)
        total += term
    return total


@cocotb.test()
async def temperature_drift(dut):
    """-40 to 125 C as a rising ramp of the model's frequency scale, worth 0.165 V of vctrl in the
    cold band: more than the half window, so an alarm must bring a new band."""
    params = edge.load("tt")
    n = 16
    band = min(acceptable_bands("tt", 1.0, n))
    v_mid = params.vc_hold_levels["v_mid"]
    gain = (held_frequency("tt", band, v_mid + 0.05) - held_frequency("tt", band, v_mid - 0.05)) / 0.1
    drift = 0.165 * gain / (n * F_REF)
    start, end, cycles = 1 - drift / 2, 1 + drift / 2, 2000
    bench = await cold_lock(dut, "tt", n, scale=start)
    cold_band = bench.history[-1]["band"]
    first = len(bench.history)
    for i in range(cycles):
        bench.scale = start + (end - start) * (i + 1) / cycles
        await bench.cycle()
    check(bench.searches(first) >= 1, "no search over the drift")
    await bench.lock()
    check(bench.history[-1]["band"] < cold_band, "drift did not bring a lower band")

    # the last search kept a band nearest at some scale it ran through; a record's status is read
    # after its reference edge and its controls before, so the kept band shows one record later
    states = [r["state"] for r in bench.history]
    found = max(i for i in range(first, len(states)) if states[i - 1] == SEARCH and states[i] != SEARCH)
    began = max(i for i in range(first, found) if states[i - 1] != SEARCH and states[i] == SEARCH)
    scales = (bench.history[began]["scale"], bench.history[found]["scale"])
    allowed = acceptable_bands("tt", scales[0], n) | acceptable_bands("tt", scales[1], n)
    kept = bench.history[found + 1]["band"]
    check(kept in allowed, f"band {kept} at scale {scales[0]:.4f} to {scales[1]:.4f}, nearest {sorted(allowed)}")
    low, high = params.window
    check(low < bench.history[-1]["vctrl"] < high, "vctrl outside the window after the drift")
    await bench.hold_lock(128)
    bench.log(f"after a drift of {100 * drift:.1f}% from band {cold_band}")


@cocotb.test()
async def divider_change(dut):
    bench = await cold_lock(dut, "tt", 16)
    first = len(bench.history)
    await bench.write(CONTROL, 1 | DIV_SEL[12] << 1)
    await bench.run(4)
    check(bench.history[-1]["state"] == SEARCH, "no search after the divider change")
    check(bench.history[-1]["div_sel"] == DIV_SEL[12], "div_sel not passed to the divider")
    await bench.lock()
    check(bench.searches(first) == 1, f"{bench.searches(first)} searches for one change")
    bench.band_is_nearest(12)
    await bench.hold_lock(128)


@cocotb.test()
async def reset_during_search(dut):
    bench = Bench(dut, "ss")
    await bench.reset()
    await bench.start(14)
    taken = await bench.run(LOCK_LIMIT, until=lambda r: r["state"] == SEARCH)
    check(taken is not None, "search never started")
    await bench.run(300)

    bench.dut.reset_n.value = 0
    await bench.run(3)
    last = bench.history[-1]
    expected = dict(enable=0, band=8, div_sel=2, vc_hold=1, state=IDLE, lock=0, cal_fail=0)
    got = {key: last[key] for key in expected}
    check(got == expected, f"in reset {got}")
    bench.dut.reset_n.value = 1
    await bench.run(300)
    check(bench.history[-1]["state"] == IDLE, "left idle without an enable after reset")

    await bench.start(14)
    await bench.lock()
    bench.band_is_nearest(14)
    await bench.hold_lock(128)


def one_start_after_off(bench, first, low_from, low_cycles):
    """From record first: enable low from record low_from for exactly low_cycles records, then
    one rise, one bias wait from the edge that raised it and one search BIAS_WAIT later."""
    history = bench.history
    rises = [i for i in range(first + 1, len(history)) if history[i]["enable"] and not history[i - 1]["enable"]]
    check(len(rises) == 1, f"enable rose {len(rises)} times after it fell")
    rise = rises[0]
    off = history[low_from:rise]
    check(rise - low_from == low_cycles and not any(r["enable"] for r in off),
          f"enable low for {rise - low_from} cycles, the minimum off time gives {low_cycles}")
    check(all(r["state"] == IDLE for r in history[low_from:rise - 1]) and not any(r["duty_strobe"] for r in off),
          "sequencer or strobe ran while enable was low")

    # a record's controls show the previous edge, its status its own
    states = [r["state"] for r in history[first - 1:]]
    biased = [first - 1 + i for i in range(1, len(states)) if states[i] == BIAS and states[i - 1] != BIAS]
    check(biased == [rise - 1], f"bias wait entered at records {biased}, enable rose at record {rise - 1}")
    check(bench.searches(first) == 1, f"{bench.searches(first)} searches after one start")
    searched = first_index(history, lambda r: r["state"] == SEARCH, rise)
    check(searched == rise - 1 + BIAS_WAIT, f"search {searched - rise + 1} cycles after the enable rose")


@cocotb.test()
async def minimum_off_time(dut):
    """enable cleared and set again one cycle apart while locked, then a reset of one cycle: each
    time enable stays low for the minimum off time, then rises once, and one bias wait and one
    search follow from its rise."""
    bench = await cold_lock(dut, "tt", 16)
    band = bench.history[-1]["band"]

    # the register cleared at record first; enable falls at the next edge and shows a record later
    first = len(bench.history)
    await bench.write(CONTROL, DIV_SEL[16] << 1)
    await bench.write(CONTROL, 1 | DIV_SEL[16] << 1)
    await bench.lock()
    one_start_after_off(bench, first, first + 2, MIN_OFF + 1)
    check(bench.history[-1]["band"] == band, "relocked on another band")

    # reset for one cycle between edges; a cycle in reset and two of the reset synchroniser come
    # before the off time
    first = len(bench.history)
    now = round(get_sim_time())
    bench.schedule(now + 1000, "reset_n", 0)
    bench.schedule(now + 5000, "reset_n", 1)
    await bench.run(6)
    await bench.start(16)
    await bench.lock()
    one_start_after_off(bench, first, first + 1, 1 + 2 + MIN_OFF + 1)
    check(bench.history[-1]["band"] == band, "relocked on another band after reset")
    await bench.hold_lock(128)


@cocotb.test()
async def register_overrides(dut):
    bench = await cold_lock(dut, "tt", 16)
    band = bench.history[-1]["band"]
    other = band - 1 if band > 0 else band + 1

    # every override at once, read back from the outputs
    await bench.write(MANUAL, other | 3 << 4 | DIV_SEL[14] << 6)
    await bench.write(OVERRIDE, 0b111)
    await bench.run(3)
    last = bench.history[-1]
    check((last["band"], last["vc_hold"], last["div_sel"]) == (other, 3, DIV_SEL[14]),
          f"outputs {last['band']}, {last['vc_hold']}, {last['div_sel']} under override")
    check(last["state"] == MANUAL_STATE, "sequencer not in manual")
    await bench.run(8 * LOCK_WINDOW)
    check(not bench.history[-1]["lock"], "lock reported with vctrl forced to v_hi")
    readback = await bench.read(READBACK)
    check(readback == other | DIV_SEL[14] << 4 | 3 << 6, f"read back {readback:#04x}")
    check(await bench.read(OVERRIDE) == 0b111, "override register does not read back")
    check(await bench.read(CONTROL) == 1 | DIV_SEL[16] << 1, "control register does not read back")
    last = bench.history[-1]
    trims = last["trim_q"] << 4 | last["trim_i"]
    check(await bench.read(TRIM) == trims, f"trim register does not read {trims:#04x}")
    offsets = last["cmp_trim_q"] << 4 | last["cmp_trim_i"]
    check(await bench.read(COMPARATOR) == offsets, f"comparator trim register does not read {offsets:#04x}")
    bench.forced_decisions = {"i": 0, "q": 1}
    await bench.run(2)
    check(await bench.read(DUTY) & 0b11 == 0b10, "duty comparator decisions not read")
    bench.forced_decisions = None

    # band alone forced: the loop closes on it
    await bench.write(MANUAL, band | 1 << 4 | DIV_SEL[16] << 6)
    await bench.write(OVERRIDE, 0b001)
    taken = await bench.run(3000, until=lambda r: r["lock"])
    check(taken is not None, f"no lock on the forced band {band}")
    last = bench.history[-1]
    check((last["band"], last["vc_hold"], last["state"]) == (band, 0, MANUAL_STATE),
          "forced band not kept with the loop closed")

    # released: a new search finds the band again
    first = len(bench.history)
    await bench.write(OVERRIDE, 0)
    await bench.lock()
    check(bench.searches(first) == 1, "no search after the overrides were released")
    check(bench.history[-1]["band"] == band, f"band {bench.history[-1]['band']} after release")
    await bench.hold_lock(128)


# DUTY LOOP CASES
FIRST_TRIM_CYCLES = 400     # the longest first trim, eight codes of 40 cycles, and its last pair


def first_index(history, condition, start=0):
    return next((i for i in range(start, len(history)) if condition(history[i])), None)


def code_changes(history, start, end):
    """(edge, channel, code) of every converter trim change between two records."""
    changes = []
    for i in range(max(1, start), min(end, len(history))):
        for name in ("i", "q"):
            if history[i][f"trim_{name}"] != history[i - 1][f"trim_{name}"]:
                changes.append((i, name, history[i][f"trim_{name}"]))
    return changes


def duty_errors(record):
    return {name: record[f"duty_{name}"] - 0.5 for name in ("i", "q")}


async def read_duty(bench):
    value = await bench.read(DUTY)
    return dict(tracking=(value >> 4) & 3, at_end=(value >> 2) & 3, phase=value >> 6)


async def first_trim(bench):
    """The first trims after a cold lock, checked against the model's emulation of the rule.

    Records hold the outputs just after their reference edge, so a record's index is the edge
    at which a code was set, and the emulation counts edges from the one that set enable.
    """
    history = bench.history
    searched = first_index(history, lambda r: r.get("state") == SEARCH)
    locked_at = first_index(history, lambda r: r.get("lock"))
    first_strobe = first_index(history, lambda r: r["duty_strobe"])
    check(None not in (searched, locked_at, first_strobe), "no search, lock or strobe in the history")
    enabled = first_strobe - duty.TICK_PHASE

    # offset trim with both inputs on one average, over before lock
    zero = [i for i, r in enumerate(history) if r["duty_zero"]]
    check(zero and searched < zero[0] and zero[-1] < locked_at,
          "offset trim not run between the search start and lock")
    model = duty.settle(bench.duty_params, restart=searched - enabled, lock=locked_at - enabled)
    offsets = {name: history[locked_at][f"cmp_trim_{name}"] for name in ("i", "q")}
    check(offsets == model.offset_codes, f"comparator trims {offsets}, the rule gives {model.offset_codes}")

    await bench.run(FIRST_TRIM_CYCLES)
    end = model.end + enabled
    expected = [(edge + enabled, name, code) for edge, name, code in model.changes]
    got = code_changes(history, locked_at, end + 1)
    check(got == expected, f"trim changes {got}, the rule gives {expected}")
    errors = duty_errors(history[end])
    check(all(abs(error) <= bench.duty_params.step for error in errors.values()),
          f"duty errors {errors} after the first trim")
    status = await read_duty(bench)
    check(status == dict(tracking=0b11, at_end=0, phase=DUTY_RUN), f"duty status {status} after the first trim")
    bench.dut._log.info("first trim over %d cycles after lock: codes %s, offset codes %s, errors %s",
                        end - locked_at, model.codes, offsets,
                        {name: f"{100 * error:+.2f}%" for name, error in errors.items()})
    return end


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def duty_trim(dut, corner):
    bench = await cold_lock(dut, corner, 16)
    await first_trim(bench)

    # tracking keeps each duty within one step
    first = len(bench.history)
    await bench.hold_lock(256)
    worst = max(abs(e) for r in bench.history[first:] for e in duty_errors(r).values())
    check(worst <= bench.duty_params.step, f"duty {100 * worst:.2f}% off 50% while tracking")


@cocotb.test()
async def trim_saturation(dut):
    """Errors beyond the trim's reach: each code runs to its end and stays, with its status bit."""
    params = duty.load("tt").with_channels(error_i=-0.06, error_q=0.055)
    bench = await cold_lock(dut, "tt", 16, duty_params=params)
    locked_at = len(bench.history) - 1
    await bench.run(FIRST_TRIM_CYCLES + 200)
    last = bench.history[-1]
    check((last["trim_i"], last["trim_q"]) == (15, 0), f"trims {last['trim_i']}, {last['trim_q']} at the ends")
    changes = code_changes(bench.history, locked_at, len(bench.history))
    for name, code in (("i", 15), ("q", 0)):
        codes = [c for _, n, c in changes if n == name]
        check(codes == list(range(9, 16)) if code else codes == list(range(7, -1, -1)),
              f"trim_{name} took {codes} to its end")
    check(changes[-1][0] < len(bench.history) - 200, "a trim still moved at its end")
    status = await read_duty(bench)
    check(status["at_end"] == 0b11 and status["tracking"] == 0, f"duty status {status} at the ends")


@cocotb.test()
async def comparator_offset(dut):
    """20 mV of comparator offset, over three duty steps: the offset trim takes it out first."""
    params = duty.load("tt").with_channels(offset_i=0.020, offset_q=-0.020)
    bench = await cold_lock(dut, "tt", 16, duty_params=params)
    await first_trim(bench)
    last = bench.history[-1]
    check(last["cmp_trim_i"] <= 2 and last["cmp_trim_q"] >= 14,
          f"comparator trims {last['cmp_trim_i']}, {last['cmp_trim_q']} for 20 mV")


@cocotb.test()
async def duty_tracking(dut):
    """Trimmed on the cold ff set, then the duty errors drift 1% apart as the die warms to 125 C."""
    drift, cycles = 0.01, 1600
    bench = await cold_lock(dut, "ff", 16)
    await first_trim(bench)
    start = {name: bench.history[-1][f"trim_{name}"] for name in ("i", "q")}
    errors = {name: bench.detectors[name].error for name in ("i", "q")}

    first = len(bench.history)
    for k in range(cycles):
        bench.detectors["i"].error = errors["i"] + drift * (k + 1) / cycles
        bench.detectors["q"].error = errors["q"] - drift * (k + 1) / cycles
        await bench.cycle()
    await bench.hold_lock(256)
    records = bench.history[first:]
    step = bench.duty_params.step
    worst = max(abs(e) for r in records for e in duty_errors(r).values())
    check(worst <= step, f"duty {100 * worst:.2f}% off 50% while tracking the drift")

    # one code per TRACK pairs at most, and two codes in all for 1%
    changes = code_changes(bench.history, first, len(bench.history))
    least = duty.STROBE_CYCLES * (duty.WAIT + 2 * duty.TRACK)
    for name, direction in (("i", -1), ("q", 1)):
        edges = [edge for edge, n, _ in changes if n == name]
        gaps = [b - a for a, b in zip(edges, edges[1:])]
        check(all(gap >= least for gap in gaps), f"trim_{name} stepped {min(gaps)} cycles apart")
        moved = bench.history[-1][f"trim_{name}"] - start[name]
        check(moved * direction in (1, 2, 3), f"trim_{name} moved {moved} codes for a 1% drift")
    bench.dut._log.info("tracked 1%% of drift: trims %s to %s, worst %.2f%% off 50%%", start,
                        {name: bench.history[-1][f"trim_{name}"] for name in ("i", "q")}, 100 * worst)


# VC_MONITOR
@cocotb.test()
@cocotb.parametrize(offset_mv=[0, 12])
async def monitor_offset(dut, offset_mv):
    """vctrl drifts to 6 mV inside the window's top end. An offset that moves vc_high's trip
    12 mV into the window raises the alarm there, without it none comes."""
    offset = offset_mv * 1e-3
    n, inside, cycles = 16, 0.006, 800
    bench = await cold_lock(dut, "tt", n, monitor_offsets=(-offset, offset))
    band = bench.history[-1]["band"]
    high = bench.monitor.high
    final = n * F_REF / float(bench.params.band_frequency(band, high - inside))
    start, first = bench.scale, len(bench.history)
    for k in range(cycles):
        bench.scale = start + (final - start) * (k + 1) / cycles
        await bench.cycle()
    await bench.run(200)
    history = bench.history

    # the monitor samples at a record's edge the vctrl its previous record ended with
    tripped = first_index(history, lambda r: r["vctrl"] + offset > high, first - 1)
    searched = first_index(history, lambda r: r.get("state") == SEARCH, first)
    if offset == 0:
        check(searched is None, "searched again with vctrl inside the window")
        vctrl = history[-1]["vctrl"]
        check(high - 2 * inside < vctrl < high, f"vctrl {vctrl:.4f} V not just inside the top end")
    else:
        check(tripped is not None and searched is not None, "no alarm at the monitor's trip level")
        check(history[tripped]["vctrl"] < high, "vctrl crossed the window end before the trip")
        check(1 <= searched - tripped <= 6, f"search {searched - tripped} cycles after the trip")
        bench.log(f"alarm at vctrl {history[tripped]['vctrl']:.4f} V, {1000 * (high - history[tripped]['vctrl']):.1f} mV inside")

import heapq
from functools import cache

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.types import Logic
from cocotb.triggers import Timer

from model import edge

F_REF = 250e6
DIV_SEL = {12: 0, 14: 1, 16: 2}
FB_HIGH_PS = 250

# REGISTERS
CONTROL, STATUS, READBACK, OVERRIDE, MANUAL, TRIM, DUTY = range(7)

# SEQUENCER STATES
IDLE, BIAS, SEARCH, LOCKING, LOCKED, FAIL, MANUAL_STATE = range(7)

# LOGIC CONSTANTS
BIAS_WAIT, HOLD_WAIT, COARSE, FINE, LOCK_WINDOW, LOCK_TIMEOUT = 256, 64, 64, 256, 32, 4096
SEARCH_CYCLES = 4 * (HOLD_WAIT + COARSE) + 2 * (HOLD_WAIT + FINE) + HOLD_WAIT + COARSE + 64
LOCK_LIMIT = BIAS_WAIT + SEARCH_CYCLES + 3000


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
    def __init__(self, dut, corner="tt", scale=1.0):
        self.dut = dut
        self.corner = corner
        self.params = edge.load(corner)
        self.loop = edge.EdgeLoop(self.params, band=8, div_sel=2, vc_hold=1)
        self.loop.frequency_scale = scale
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
        heapq.heappush(self.events, (time_ps, self.order, signal, value))
        self.order += 1

    async def cycle(self):
        dut = self.dut
        now = round(get_sim_time())
        if self.origin is None:
            self.origin = now - round(self.loop.time * 1e12)
        controls = {name: self.output(name) for name in ("enable", "band", "div_sel", "vc_hold")}
        self.loop.set_controls(band=controls["band"], div_sel=controls["div_sel"],
                               vc_hold=controls["vc_hold"])

        # alarms and bus
        vctrl = self.loop.vctrl
        low, high = self.params.window
        dut.vc_low.value = int(vctrl < low)
        dut.vc_high.value = int(vctrl > high or self.forced_alarm > 0)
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
        self.schedule((t0 + t1) // 2, "ref_clk", 0)

        while self.events and self.events[0][0] <= t1:
            time_ps, _, signal, value = heapq.heappop(self.events)
            if time_ps > now:
                await Timer(time_ps - now)
                now = time_ps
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
                      scale=self.loop.frequency_scale)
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


async def cold_lock(dut, corner, n, scale=1.0):
    bench = Bench(dut, corner, scale)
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
    check(all(r["vc_hold"] == 1 for r in history[:BIAS_WAIT]), "vctrl not held during the bias wait")
    check(all(r["vc_hold"] != 0 for r in history[:BIAS_WAIT + 4 * (HOLD_WAIT + COARSE)]),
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
    check(await bench.read(TRIM) == 0x88, "trims not at the neutral code")
    bench.dut.duty_q_hi.value = 1
    check(await bench.read(DUTY) == 0b10, "duty comparator decisions not read")
    bench.dut.duty_q_hi.value = 0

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

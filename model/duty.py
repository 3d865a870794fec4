import json
import math
import os
from dataclasses import dataclass, replace

from model.edge import T_REF, ParameterError

NEUTRAL = 8
TOP_CODE = 15
WAIT = 8                    # strobes after a code change before a decision counts
TRACK = 4                   # agreeing pairs for one tracking step
STROBE_CYCLES = 4           # reference cycles a strobe
TICK_PHASE = 2              # the first strobe after enable rises at this reference edge

# STAND-IN PARAMETERS
# Until the trim bench gives figures, each corner takes a 0.5% step and untrimmed errors within
# 2.5%, with a few millivolts of comparator offset.
STAND_INS = {
    "tt": {"vdd": 0.7, "step": 0.005, "error_i": 0.018, "error_q": -0.012,
           "offset_i": 0.004, "offset_q": -0.0055, "offset_step": 0.003, "tau_s": 20e-9},
    "ss": {"vdd": 0.665, "step": 0.005, "error_i": 0.024, "error_q": 0.007,
           "offset_i": -0.005, "offset_q": 0.008, "offset_step": 0.003, "tau_s": 20e-9},
    "ff": {"vdd": 0.735, "step": 0.005, "error_i": -0.023, "error_q": -0.016,
           "offset_i": 0.007, "offset_q": 0.0035, "offset_step": 0.003, "tau_s": 20e-9},
}


# PARAMETERS

def _number(data, key, low, high):
    if key not in data:
        raise ParameterError(f"duty: {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"duty: {key} is not a number")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"duty: {key} = {value!r} is outside {low:g} to {high:g}")
    return float(value)


@dataclass(frozen=True)
class DutyParams:
    corner: str
    vdd: float
    step: float                 # duty change a converter trim code
    error_i: float              # duty of I minus 50% at the neutral code
    error_q: float
    offset_i: float             # comparator input offset (V) at the neutral trim
    offset_q: float
    offset_step: float          # offset change (V) a comparator trim code
    tau_s: float                # time constant of the averages

    @classmethod
    def from_dict(cls, data, corner):
        if not isinstance(data, dict):
            raise ParameterError("duty: a parameter set is a mapping")
        return cls(corner=corner,
                   vdd=_number(data, "vdd", 0.5, 1.0),
                   step=_number(data, "step", 1e-4, 0.05),
                   error_i=_number(data, "error_i", -0.2, 0.2),
                   error_q=_number(data, "error_q", -0.2, 0.2),
                   offset_i=_number(data, "offset_i", -0.1, 0.1),
                   offset_q=_number(data, "offset_q", -0.1, 0.1),
                   offset_step=_number(data, "offset_step", 1e-4, 0.02),
                   tau_s=_number(data, "tau_s", 1e-9, 1e-6))

    def channel(self, name):
        """Untrimmed duty error and comparator offset of channel i or q."""
        if name not in ("i", "q"):
            raise ValueError(f"no duty channel {name!r}")
        return getattr(self, f"error_{name}"), getattr(self, f"offset_{name}")

    def with_channels(self, **changes):
        return replace(self, **changes)


def load(name):
    """A corner's stand-in set by name, or a JSON file by path."""
    if name in STAND_INS:
        return DutyParams.from_dict(STAND_INS[name], name)
    if not name.endswith(".json") or not os.path.isfile(name):
        raise ParameterError(f"no duty parameter set {name}")
    with open(name) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{name}: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{name}: a parameter set is a mapping")
    return DutyParams.from_dict(data, str(data.get("corner", name)))


# DETECTOR

def converter_duty(step, error, code):
    """Duty of a converter output: offset binary trim, a rising code raises the duty."""
    return 0.5 + error + step * (code - NEUTRAL)


def comparator_hi(inp, inn, offset, offset_step, code):
    """Clocked comparator with an offset trim: high when inp reads above inn."""
    return inp - inn + offset + offset_step * (code - NEUTRAL) > 0.0


class Detector:
    """duty_det of one output: RC averages of clk and clkb, the chop swap after them, a comparator."""

    def __init__(self, params, name):
        self.params = params
        self.error, self.offset = params.channel(name)
        duty = self.duty(NEUTRAL)
        self.average_clk = params.vdd * duty
        self.average_clkb = params.vdd * (1.0 - duty)

    def duty(self, code):
        return converter_duty(self.params.step, self.error, code)

    def advance(self, code, seconds=T_REF):
        """The averages after `seconds` with the converter at `code`."""
        duty = self.duty(code)
        settled = 1.0 - math.exp(-seconds / self.params.tau_s)
        self.average_clk += (self.params.vdd * duty - self.average_clk) * settled
        self.average_clkb += (self.params.vdd * (1.0 - duty) - self.average_clkb) * settled

    def inputs(self, chop, zero):
        """Comparator inputs (avg_p, avg_n)."""
        if zero:
            return self.average_clk, self.average_clk
        if chop:
            return self.average_clkb, self.average_clk
        return self.average_clk, self.average_clkb

    def decide(self, chop, zero, offset_code):
        inp, inn = self.inputs(chop, zero)
        return comparator_hi(inp, inn, self.offset, self.params.offset_step, offset_code)


# THE LOGIC'S RULE

class TrimChannel:
    """Comparator offset code and converter trim of one output, as the logic steps them."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.offset_code = NEUTRAL
        self.code = NEUTRAL
        self.tracking = False       # first trim over
        self.at_end = False
        self.wait = 0
        self.first_high = None      # decision of the open pair's chop = 0 strobe
        self.agreeing = 0
        self.count_up = False
        self.asked = False          # a step was asked in the first trim
        self.last_up = False

    def offset_decision(self, trial, hi):
        """Successive approximation: a high decision clears the bit under trial."""
        if hi:
            self.offset_code &= ~(1 << trial)
        if trial:
            self.offset_code |= 1 << (trial - 1)

    def start(self):
        self.wait = WAIT
        self.first_high = None
        self.agreeing = 0

    def decision(self, hi, chop):
        """One strobe's decision; returns True when the code changed."""
        if self.wait:
            self.wait -= 1
            return False
        high = hi != chop           # the chop = 1 decision is inverted
        if not chop:
            self.first_high = high
            return False
        if self.first_high is None:
            return False
        agree, self.first_high = self.first_high == high, None
        up = not high
        if not agree:
            self.agreeing = 0
            self.tracking = True
            return False
        if not self.tracking:
            if self.asked and up != self.last_up:
                self.tracking = True
                return False
        else:
            same = self.agreeing == 0 or up == self.count_up
            agreeing = self.agreeing + 1 if same else 1
            if agreeing < TRACK:
                self.agreeing, self.count_up = agreeing, up
                return False
        return self.step(up)

    def step(self, up):
        self.agreeing = 0
        self.asked, self.last_up = True, up
        if self.code == (TOP_CODE if up else 0):
            self.at_end = True
            return False
        self.code += 1 if up else -1
        self.at_end = False
        self.wait = WAIT
        return True


IDLE, OFFSET, READY, RUN = range(4)


class DutyLoop:
    """The duty loop of the logic, one strobe at a time, with both detectors.

    Strobes rise at reference edges TICK_PHASE + 4 j after enable. At each of them the logic acts
    on the previous strobe's decision, and the new strobe is taken with the codes just set.
    """

    def __init__(self, params):
        self.detectors = {name: Detector(params, name) for name in ("i", "q")}
        self.channels = {name: TrimChannel() for name in ("i", "q")}
        self.phase = IDLE
        self.wait = 0
        self.trial = 3
        self.zero = False
        self.chop = False
        self.last = None            # {name: hi} and chop of the last strobe
        self.changes = []           # (strobe, channel, code) of every converter trim change

    def tick(self, index, restart, locked):
        """Strobe `index`: the logic's step, then the detectors' decisions."""
        # the chop moves two edges before the strobe, on the phase the last strobe left
        chop = (not self.chop) if self.phase == RUN else False

        if restart:
            self.phase, self.wait, self.trial, self.zero = OFFSET, WAIT, 3, True
            for channel in self.channels.values():
                channel.clear()
        elif self.phase == OFFSET:
            if self.wait:
                self.wait -= 1
            else:
                for name, channel in self.channels.items():
                    channel.offset_decision(self.trial, self.last[0][name])
                if self.trial:
                    self.trial -= 1
                    self.wait = WAIT
                else:
                    self.phase, self.zero = READY, False
        elif self.phase == READY and locked:
            self.phase = RUN
            for channel in self.channels.values():
                channel.start()
        elif self.phase == RUN and not locked:
            self.phase = READY
        elif self.phase == RUN:
            hi, last_chop = self.last
            for name, channel in self.channels.items():
                if channel.decision(hi[name], last_chop):
                    self.changes.append((index, name, channel.code))

        self.chop = chop
        hi = {name: detector.decide(chop, self.zero, self.channels[name].offset_code)
              for name, detector in self.detectors.items()}
        self.last = (hi, chop)
        for name, detector in self.detectors.items():
            detector.advance(self.channels[name].code, STROBE_CYCLES * T_REF)

    @property
    def settled(self):
        return self.phase == RUN and all(channel.tracking for channel in self.channels.values())


def tick_cycle(index):
    """Reference edge after enable at which strobe `index` rises."""
    return TICK_PHASE + STROBE_CYCLES * index


def first_tick_after(cycle):
    return max(0, -(-(cycle - TICK_PHASE) // STROBE_CYCLES))


@dataclass
class Settling:
    offset_codes: dict          # comparator trims after the offset trim
    codes: dict                 # converter trims when both first trims are over
    duties: dict                # converter duty at those codes
    offset_end: int             # reference edge of the last offset decision
    end: int                    # reference edge at which the later first trim ended
    changes: list               # (edge, channel, code) of every converter trim change


def settle(params, restart, lock, limit=4096):
    """Duty loop from a search started at reference edge `restart` (after enable), with lock
    reported from edge `lock`, until both first trims are over."""
    loop = DutyLoop(params)
    start = first_tick_after(restart + 1)
    offset_end = None
    for index in range(start, start + limit):
        loop.tick(index, restart=index == start, locked=tick_cycle(index) > lock)
        if offset_end is None and loop.phase in (READY, RUN):
            offset_end = tick_cycle(index)
        if loop.settled:
            return Settling(
                offset_codes={name: c.offset_code for name, c in loop.channels.items()},
                codes={name: c.code for name, c in loop.channels.items()},
                duties={name: loop.detectors[name].duty(c.code) for name, c in loop.channels.items()},
                offset_end=offset_end, end=tick_cycle(index),
                changes=[(tick_cycle(i), name, code) for i, name, code in loop.changes])
    raise ValueError(f"the duty trims did not settle within {limit} strobes")

from dataclasses import dataclass

import numpy as np
from scipy import signal

F_REF = 250e6
UNIT_PUMP = 10e-6


@dataclass(frozen=True)
class Loop:
    n: int = 16
    icp: float = 80e-6
    r: float = 4e3
    c1: float = 28e-12
    c2: float = 2.8e-12
    kvco: float = 1.5e9
    replica_pole: float = 150e6
    f_ref: float = F_REF

    @property
    def t_ref(self):
        return 1.0 / self.f_ref


def design(n=16, rscale=1.0, cscale=1.0, kvco=1.5e9, r=4e3, c1=28e-12):
    """The loop at one corner: pump current and R are V/R, so Icp*R holds."""
    return Loop(n=n, icp=UNIT_PUMP * n / 2 / rscale, r=r * rscale, c1=c1 * cscale,
                c2=c1 * cscale / 10, kvco=kvco)


def measured(params, n, band, kvco=None, vctrl=None, r=None, c1=None):
    """The loop of a measured parameter set (model.edge.Params) at N in a band.

    The pump current is the mean of up and down at the locked vctrl, and the gain is the local
    one (the band curve's slope there unless a measured kvco is given). r and c1 replace the
    filter's values at the corner, with C2 kept at the same share of C1.
    """
    if vctrl is None:
        vctrl = params.locked_vctrl(band, n)
        if vctrl is None:
            raise ValueError(f"band {band} cannot reach {n} times the reference")
    up, down = params.pump_currents(n, vctrl)
    c1 = params.c1 if c1 is None else c1
    return Loop(n=n, icp=0.5 * (up + down), r=params.r if r is None else r, c1=c1,
                c2=c1 * params.c2 / params.c1, kvco=params.kvco(band, vctrl) if kvco is None else kvco,
                replica_pole=params.replica_pole_hz, f_ref=F_REF)


# TRANSFER FUNCTIONS

def filter_impedance(loop, s):
    """Z(s) of R + C1 in parallel with C2."""
    series = loop.r + 1.0 / (s * loop.c1)
    return series / (1.0 + s * loop.c2 * series)


def open_loop(loop, f):
    """Phase-domain open loop at the PFD, with the sampling delay and the replica pole."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump = loop.icp / (2 * np.pi)
    vco = 2 * np.pi * loop.kvco / s / (1.0 + s / (2 * np.pi * loop.replica_pole))
    sampling = np.exp(-s * loop.t_ref / 2)
    return pump * filter_impedance(loop, s) * vco / loop.n * sampling


def crossover(loop):
    f = np.logspace(4, 9, 20001)
    magnitude = np.abs(open_loop(loop, f))
    return f[np.argmax(magnitude < 1.0)]


def phase_margin_deg(loop):
    fc = crossover(loop)
    return 180.0 + np.degrees(np.angle(open_loop(loop, fc)))


def closed_loop_bandwidth(loop):
    """-3 dB frequency of N * L / (1 + L), the output phase against the reference."""
    f = np.logspace(4, 9, 20001)
    gain = open_loop(loop, f)
    closed = np.abs(gain / (1.0 + gain))
    return f[np.argmax(closed < closed[0] / np.sqrt(2))]


# SETTLING

def _error_system(loop):
    """Rational E(s)/theta_ref(s) = 1 / (1 + L(s)); the sampling delay as a second-order Pade."""
    k = loop.icp * loop.kvco / loop.n
    z_num = [loop.r * loop.c1, 1.0]
    z_den = [loop.r * loop.c1 * loop.c2, loop.c1 + loop.c2, 0.0]
    vco_den = [1.0 / (2 * np.pi * loop.replica_pole), 1.0, 0.0]
    delay_num, delay_den = _pade(loop.t_ref / 2)
    gain_num = k * np.polymul(z_num, delay_num)
    gain_den = np.polymul(np.polymul(z_den, vco_den), delay_den)
    return np.polyadd(gain_den, gain_num), gain_den


def _pade(delay):
    a = delay / 2
    b = delay ** 2 / 12
    return [b, -a, 1.0], [b, a, 1.0]


def phase_error(loop, t, phase_step=25e-12, vctrl_error=2e-3):
    """Edge-time error (s) after a reference phase step and a preset vctrl error.

    The vctrl error is a frequency step of kvco * vctrl_error at the output, which the
    loop sees as a reference frequency step of the opposite sign divided by N.
    """
    closed_den, gain_den = _error_system(loop)
    _, from_phase = signal.step(signal.lti(gain_den, closed_den), T=t)
    _, from_frequency = signal.step(signal.lti(gain_den, np.polymul(closed_den, [1.0, 0.0])), T=t)
    fractional_frequency = loop.kvco * vctrl_error / (loop.n * loop.f_ref)
    return phase_step * from_phase + fractional_frequency * from_frequency


def settle_cycles(loop, phase_step=25e-12, vctrl_error=2e-3, tolerance=0.5e-12, minimum=96):
    """Reference cycles until the error stays within the tolerance, at least the minimum."""
    t = np.arange(0, 2000) * loop.t_ref
    error = phase_error(loop, t, phase_step, vctrl_error)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    settled = outside[-1] + 1 if outside.size else 0
    return max(minimum, int(settled))


def drift_after(loop, cycles, phase_step=25e-12, vctrl_error=2e-3, block=16):
    """Change of the mean error between the last two blocks of a run of the given cycles."""
    t = np.arange(0, cycles) * loop.t_ref
    error = phase_error(loop, t, phase_step, vctrl_error)
    return np.mean(error[-block:]) - np.mean(error[-2 * block:-block])

"""Two-pole model of the active-feedback transimpedance stage, in SI units."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
ELECTRON = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15  # K
TEMPERATURE = 27.0  # degC
SERIES_GAMMA = 2.0 / 3.0  # channel noise factor in strong inversion
STRONG_FACTOR = 2.0 / 3.0  # parallel noise of MP_f alone in strong inversion
LEVELS = (0.1, 0.9)  # rise-time thresholds on the leading edge
BISECTIONS = 200


# INPUT CHECKS

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    return value


def _positive(name, value, infinite=False):
    value = _number(name, value)
    if value <= 0 or (math.isinf(value) and not infinite):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0 or math.isinf(value):
        raise ValueError(f"{name} must be zero or positive and finite, got {value}")
    return value


def _kappa(value):
    value = _number("kappa", value)
    if not 0 < value <= 1:
        raise ValueError(f"kappa must lie in (0, 1], got {value}")
    return value


def _slope(n):
    n = _number("n", n)
    if n < 1 or math.isinf(n):
        raise ValueError(f"slope factor n must be at least 1 and finite, got {n}")
    return n


def _times(t):
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)):
        raise ValueError("time points must be finite")
    return t


# DEVICE

def thermal_voltage(temp_c=TEMPERATURE):
    kelvin = _number("temp_c", temp_c) + ZERO_CELSIUS
    if kelvin <= 0 or math.isinf(kelvin):
        raise ValueError(f"temperature must lie above absolute zero, got {temp_c} degC")
    return BOLTZMANN * kelvin / ELECTRON


def four_kt(temp_c=TEMPERATURE):
    return 4.0 * ELECTRON * thermal_voltage(temp_c)


def g_ms_weak(i_f, n, temp_c=TEMPERATURE):
    """Source transconductance of MP_f in weak inversion, I_f/(n U_T)."""
    return _positive("i_f", i_f) / (_slope(n) * thermal_voltage(temp_c))


def rf_weak(i_f, n, temp_c=TEMPERATURE):
    return 1.0 / g_ms_weak(i_f, n, temp_c)


def r_l(g_msf):
    return 1.0 / _positive("g_msf", g_msf)


def a0(g_m1, g_msf):
    return _positive("g_m1", g_m1) / _positive("g_msf", g_msf)


def filtered_mirror_g(g_m, c_gd, c_f):
    """Conductance a mirror output adds above its gate filter's pole.

    The filtered gate follows the drain through the divider C_gd/(C_gd + C_f),
    and the .op g_ds does not contain this term.
    """
    c_gd = _not_negative("c_gd", c_gd)
    c_f = _not_negative("c_f", c_f)
    if c_gd + c_f == 0:
        raise ValueError("c_gd + c_f must be positive")
    return _not_negative("g_m", g_m) * c_gd / (c_gd + c_f)


# KAPPA

def kappa(g_msf, g_ms0, g_o=0.0):
    g_msf = _positive("g_msf", g_msf)
    return g_msf / (g_msf + _not_negative("g_ms0", g_ms0) + _not_negative("g_o", g_o))


def kappa_from_bias(v0_minus_vf, n, temp_c=TEMPERATURE, width_ratio=1.0):
    """kappa of an equal-L MP_f, MP_0 pair in weak inversion with g_o = 0.

    width_ratio is W_0/W_f, so 1 gives the paper's equal devices.
    """
    scaled = _number("v0_minus_vf", v0_minus_vf) / (_slope(n) * thermal_voltage(temp_c))
    width_ratio = _positive("width_ratio", width_ratio)

    # logistic written so that neither branch can overflow
    if scaled >= 0:
        return 1.0 / (1.0 + width_ratio * math.exp(-scaled))
    growth = math.exp(scaled)
    return growth / (growth + width_ratio)


def bias_for_kappa(kappa, n, temp_c=TEMPERATURE, width_ratio=1.0, g_o_over_g_msf=0.0):
    """V_0 - V_F that gives kappa once g_o is loading OUTV, with equal-L devices in weak inversion."""
    kappa = _number("kappa", kappa)
    if not 0 < kappa < 1:
        raise ValueError(f"kappa must lie in (0, 1), got {kappa}")
    load = _not_negative("g_o_over_g_msf", g_o_over_g_msf)
    ceiling = 1.0 / (1.0 + load)
    if kappa >= ceiling:
        raise ValueError(f"kappa {kappa} is out of reach: g_o alone holds it below {ceiling:.6g}")
    width_ratio = _positive("width_ratio", width_ratio)

    # g_ms0/g_msf needed
    ratio = 1.0 / kappa - 1.0 - load
    return _slope(n) * thermal_voltage(temp_c) * math.log(width_ratio / ratio)


# POLES AND TRANSFER

def omega_d(kappa, g_m1, c_in):
    return _kappa(kappa) * _positive("g_m1", g_m1) / _positive("c_in", c_in)


def omega_n(g_msf, kappa, c_l):
    """Second pole, g_msf/(kappa C_L), which is (g_msf + g_ms0 + g_o)/C_L."""
    return _positive("g_msf", g_msf) / (_kappa(kappa) * _positive("c_l", c_l))


def transfer(s, g_m1, g_msf, c_in, c_l, kappa):
    """V(OUTV)/I(IN) in ohm at complex frequency s."""
    g_m1 = _positive("g_m1", g_m1)
    g_msf = _positive("g_msf", g_msf)
    c_in = _positive("c_in", c_in)
    c_l = _positive("c_l", c_l)
    kappa = _kappa(kappa)
    s = np.asarray(s, dtype=complex)
    denominator = s ** 2 * c_in * c_l / (g_m1 * g_msf) + s * c_in / (kappa * g_m1) + 1.0
    return -(1.0 / g_msf) / denominator


def xi(kappa, g_m1, c_l, g_msf, c_in):
    """The paper's xi, an inverse damping: the damping factor is 1/(2 xi)."""
    return _kappa(kappa) * math.sqrt(_positive("g_m1", g_m1) * _positive("c_l", c_l)
                                     / (_positive("g_msf", g_msf) * _positive("c_in", c_in)))


def omega_c(g_m1, g_msf, c_l, c_in):
    return math.sqrt(_positive("g_m1", g_m1) * _positive("g_msf", g_msf)
                     / (_positive("c_l", c_l) * _positive("c_in", c_in)))


def _shape(g_m1, g_msf, c_in, c_l, kappa):
    return omega_c(g_m1, g_msf, c_l, c_in), 0.5 / xi(kappa, g_m1, c_l, g_msf, c_in)


# TIME RESPONSE

def step_response(t, g_m1, g_msf, c_in, c_l, kappa):
    """OUTV per ampere of input current step (ohm), zero before t = 0."""
    t = _times(t)
    omega, zeta = _shape(g_m1, g_msf, c_in, c_l, kappa)
    x = omega * np.maximum(t, 0.0)

    if zeta < 1:
        root = math.sqrt(1.0 - zeta ** 2)
        settled = 1.0 - np.exp(-zeta * x) / root * np.sin(root * x + math.asin(root))
    elif zeta == 1:
        settled = 1.0 - np.exp(-x) * (1.0 + x)
    else:
        # written on the slow pole so that long times neither overflow nor cancel
        root = math.sqrt(zeta ** 2 - 1.0)
        slow = np.exp(-(zeta - root) * x)
        gap = np.expm1(-2.0 * root * x)
        settled = 1.0 - slow * (1.0 + 0.5 * gap - 0.5 * zeta / root * gap)

    return np.where(t > 0, -settled / g_msf, 0.0)


def impulse_response(t, g_m1, g_msf, c_in, c_l, kappa):
    """OUTV per coulomb of input charge delivered at t = 0 (V/C), the derivative of step_response."""
    t = _times(t)
    omega, zeta = _shape(g_m1, g_msf, c_in, c_l, kappa)
    x = omega * np.maximum(t, 0.0)

    if zeta < 1:
        root = math.sqrt(1.0 - zeta ** 2)
        envelope = np.exp(-zeta * x) * np.sin(root * x) / root
    elif zeta == 1:
        envelope = np.exp(-x) * x
    else:
        root = math.sqrt(zeta ** 2 - 1.0)
        envelope = np.exp(-(zeta - root) * x) * -np.expm1(-2.0 * root * x) / (2.0 * root)

    return np.where(t > 0, -omega / g_msf * envelope, 0.0)


def peaking_time(g_m1, g_msf, c_in, c_l, kappa):
    """Time of the impulse response's first extremum."""
    omega, zeta = _shape(g_m1, g_msf, c_in, c_l, kappa)
    if zeta < 1:
        root = math.sqrt(1.0 - zeta ** 2)
        return math.atan2(root, zeta) / (root * omega)
    if zeta == 1:
        return 1.0 / omega
    root = math.sqrt(zeta ** 2 - 1.0)
    return math.atanh(root / zeta) / (root * omega)


def _crossing(level, peak_time, args):
    """Time on the leading edge where the impulse response reaches level of its peak."""
    target = level * float(impulse_response(peak_time, *args))
    low, high = 0.0, peak_time
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        # the response is negative, so a smaller value lies past the target
        if float(impulse_response(middle, *args)) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rise_time_10_90(g_m1, g_msf, c_in, c_l, kappa):
    """10 % to 90 % time of the impulse response's leading edge.

    The edge rises without a turn from t = 0 to the peak, so each crossing is
    found by bisection on that interval.
    """
    args = (g_m1, g_msf, c_in, c_l, kappa)
    peak = peaking_time(*args)
    low, high = (_crossing(level, peak, args) for level in LEVELS)
    return high - low


# LOOP

def loop_gain(s, omega_u, omega_N):
    """Integrator with one further pole, whose closed loop has the denominator of G(s)."""
    omega_u = _positive("omega_u", omega_u)
    omega_N = _positive("omega_N", omega_N)
    s = np.asarray(s, dtype=complex)
    return omega_u * omega_N / (s * (s + omega_N))


def crossover(omega_u, omega_N):
    """Frequency (rad/s) at which the loop gain falls to one."""
    omega_u = _positive("omega_u", omega_u)
    omega_N = _positive("omega_N", omega_N, infinite=True)
    if math.isinf(omega_N):
        return omega_u

    # omega^2 (omega^2 + omega_N^2) = (omega_u omega_N)^2, rationalised against cancellation
    ratio = omega_u / omega_N
    return omega_N * math.sqrt(2.0 * ratio ** 2 / (math.sqrt(1.0 + 4.0 * ratio ** 2) + 1.0))


def phase_margin(omega_u, omega_N):
    """Phase margin in degrees, which is 90 deg less the second pole's phase at the crossover."""
    crossing = crossover(omega_u, omega_N)
    if math.isinf(omega_N):
        return 90.0
    return 90.0 - math.degrees(math.atan(crossing / omega_N))


def kappa_for_phase_margin(pm_deg, g_m1, g_msf, c_in, c_l):
    """kappa that gives pm_deg, from xi^2 = omega_u/omega_N."""
    pm_deg = _number("pm_deg", pm_deg)
    if not 0 < pm_deg < 90:
        raise ValueError(f"phase margin must lie in (0, 90) deg, got {pm_deg}")

    # omega_u/omega_N with the crossover at tan(90 deg - PM) omega_N
    slope = math.tan(math.radians(90.0 - pm_deg))
    ratio = slope * math.sqrt(1.0 + slope ** 2)

    value = math.sqrt(ratio * _positive("g_msf", g_msf) * _positive("c_in", c_in)
                      / (_positive("g_m1", g_m1) * _positive("c_l", c_l)))
    if value > 1:
        raise ValueError(f"{pm_deg} deg needs kappa = {value:.4g}, above 1")
    return value


# NOISE

def parallel_noise(r_f, strong=False, temp_c=TEMPERATURE):
    """Parallel noise current of MP_f and MP_0 at the input (A^2/Hz, one-sided)."""
    density = four_kt(temp_c) / _positive("r_f", r_f)
    return STRONG_FACTOR * density if strong else density


def series_noise(g_m, gamma=SERIES_GAMMA, temp_c=TEMPERATURE):
    """Gate-referred channel noise voltage (V^2/Hz, one-sided)."""
    return four_kt(temp_c) * _positive("gamma", gamma) / _positive("g_m", g_m)


# SUMMARY

@dataclass(frozen=True)
class TwoPole:
    r_f: float  # ohm, also R_L
    a0: float
    kappa: float
    omega_d: float  # rad/s, the loop's omega_u
    omega_n: float  # rad/s
    omega_x: float  # rad/s, loop crossover
    xi: float
    damping: float  # 1/(2 xi)
    omega_c: float  # rad/s
    phase_margin: float  # deg
    peaking_time: float  # s
    rise_time: float  # s, 10 % to 90 % of the impulse response


def two_pole(g_m1, g_msf, g_ms0, g_o, c_in, c_l):
    """Every figure of the two-pole model; g_o holds every conductance at OUTV besides MP_f and MP_0."""
    k = kappa(g_msf, g_ms0, g_o)
    inverse_damping = xi(k, g_m1, c_l, g_msf, c_in)
    first = omega_d(k, g_m1, c_in)
    second = omega_n(g_msf, k, c_l)
    args = (g_m1, g_msf, c_in, c_l, k)
    return TwoPole(
        r_f=r_l(g_msf),
        a0=a0(g_m1, g_msf),
        kappa=k,
        omega_d=first,
        omega_n=second,
        omega_x=crossover(first, second),
        xi=inverse_damping,
        damping=0.5 / inverse_damping,
        omega_c=omega_c(g_m1, g_msf, c_l, c_in),
        phase_margin=phase_margin(first, second),
        peaking_time=peaking_time(*args),
        rise_time=rise_time_10_90(*args),
    )

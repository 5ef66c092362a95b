import math

import numpy as np
import pytest

from bigrid.sizing import equations as eq

# FIG. 3 OF THE PAPER
C_IN = 20e-12
G_M1 = 5e-3
R_F = 300e3
G_MSF = 1 / R_F

XI_70 = 0.62236  # tan 20 deg = 0.36397, xi^2 = 0.36397 * sqrt(1 + 0.36397^2) = 0.38733
DAMPING_70 = 0.80340  # 1/(2 * 0.62236)
PEAK_PHASE = 1.07116  # omega_c t_p = acos(0.80340)/sqrt(1 - 0.80340^2) = 0.63782/0.59544
PEAK_TIME = 15e-9
OMEGA_C = 7.1411e7  # 1.07116/15 ns
C_L = 0.16341e-12  # g_m1 g_msf/(omega_c^2 C_IN) = 1.6667e-8/(5.0995e15 * 20e-12)
KAPPA = 0.17777  # 0.62236 * sqrt(3.3333e-6 * 20e-12/(5e-3 * 0.16341e-12))


def close(actual, expected, rel=1e-3):
    assert math.isclose(actual, expected, rel_tol=rel), f"{actual} is not {expected} within {rel}"


def fig3(**change):
    values = dict(g_m1=G_M1, g_msf=G_MSF, c_in=C_IN, c_l=C_L, kappa=KAPPA)
    values.update(change)
    return values


def node_integration(g_m1, g_msf, c_in, c_l, kappa, stop, step):
    """RK4 of the two node equations after a unit charge lands on IN at t = 0."""
    load = g_msf / kappa  # g_msf + g_ms0 + g_o

    def slope(v_in, v_out):
        return g_msf * v_out / c_in, (-g_m1 * v_in - load * v_out) / c_l

    count = int(round(stop / step))
    v_in, v_out = 1.0 / c_in, 0.0
    outv = [v_out]
    for _ in range(count):
        k1 = slope(v_in, v_out)
        k2 = slope(v_in + 0.5 * step * k1[0], v_out + 0.5 * step * k1[1])
        k3 = slope(v_in + 0.5 * step * k2[0], v_out + 0.5 * step * k2[1])
        k4 = slope(v_in + step * k3[0], v_out + step * k3[1])
        v_in += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v_out += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        outv.append(v_out)
    return step * np.arange(count + 1), np.array(outv)


def first_crossing(times, values, level):
    index = int(np.argmax(values >= level))
    assert index > 0
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


# DEVICE
def test_thermal_voltage_at_27c():
    close(eq.thermal_voltage(), 25.8649e-3, 1e-5)  # k 300.15 K/q
    with pytest.raises(ValueError):
        eq.thermal_voltage(-273.16)


def test_feedback_resistance_in_weak_inversion():
    # 1.3 * 25.8649 mV/100 nA
    close(eq.rf_weak(100e-9, 1.3), 336.24e3)
    close(eq.r_l(eq.g_ms_weak(100e-9, 1.3)), 336.24e3)
    close(eq.g_ms_weak(100e-9, 1.3), 2.9740e-6)

    # more current, less R_f
    assert eq.rf_weak(200e-9, 1.3) < eq.rf_weak(100e-9, 1.3)
    close(eq.rf_weak(200e-9, 1.3), 168.12e3)


def test_device_inputs_refused():
    for i_f in (0.0, -1e-9, math.nan, "garbled", None):
        with pytest.raises(ValueError):
            eq.rf_weak(i_f, 1.3)
    for n in (0.99, 0.0, math.inf):
        with pytest.raises(ValueError):
            eq.g_ms_weak(100e-9, n)
    with pytest.raises(ValueError):
        eq.r_l(0.0)


def test_open_loop_gain():
    close(eq.a0(G_M1, G_MSF), 1500.0)  # 5 mS * 300 kOhm


def test_filtered_mirror_conductance():
    # 2.0 mS * 35 fF/10.035 pF
    close(eq.filtered_mirror_g(2.0e-3, 35e-15, 10e-12), 6.9756e-6)
    close(eq.filtered_mirror_g(2.0e-3, 35e-15, 0.0), 2.0e-3)
    for c_f in (-1e-12, math.nan):
        with pytest.raises(ValueError):
            eq.filtered_mirror_g(2.0e-3, 35e-15, c_f)
    with pytest.raises(ValueError):
        eq.filtered_mirror_g(2.0e-3, 0.0, 0.0)


# KAPPA
def test_kappa_from_conductances():
    close(eq.kappa(1e-6, 3e-6), 0.25, 1e-12)
    close(eq.kappa(1e-6, 3e-6, 4e-6), 0.125, 1e-12)

    # MP_0 at four times its width: kappa/(4 - 3 kappa) = 0.25/3.25
    close(eq.kappa(1e-6, 12e-6), 0.076923)

    for bad in ((0.0, 1e-6, 0.0), (1e-6, -1e-9, 0.0), (1e-6, 1e-6, math.nan), (1e-6, 1e-6, math.inf)):
        with pytest.raises(ValueError):
            eq.kappa(*bad)


def test_kappa_from_bias():
    close(eq.kappa_from_bias(0.0, 1.3), 0.5, 1e-12)

    # 1/(1 + exp(-+50 mV/(1.3 * 25.8649 mV))) with exp(-1.48703) = 0.22604
    above = eq.kappa_from_bias(0.05, 1.3)
    below = eq.kappa_from_bias(-0.05, 1.3)
    close(above, 0.81563, 1e-4)
    close(below, 0.18437, 1e-4)
    assert below < 0.5 < above

    # W_0/W_f = 4 at equal gate voltages: 1/(1 + 4)
    close(eq.kappa_from_bias(0.0, 1.3, width_ratio=4.0), 0.2, 1e-12)

    # no overflow far from 1/2
    assert eq.kappa_from_bias(-50.0, 1.3) >= 0.0
    assert eq.kappa_from_bias(50.0, 1.3) <= 1.0


def test_bias_for_kappa_inverts_kappa_from_bias():
    for ratio in (1.0, 4.0, 0.25):
        for target in (0.1, 0.5, 0.9):
            voltage = eq.bias_for_kappa(target, 1.3, width_ratio=ratio)
            close(eq.kappa_from_bias(voltage, 1.3, width_ratio=ratio), target, 1e-9)


def test_bias_for_kappa_with_output_conductance():
    # g_ms0/g_msf = 1/0.25 - 1 - 1 = 2, so V_0 - V_F = -1.3 * 25.8649 mV * ln 2
    voltage = eq.bias_for_kappa(0.25, 1.3, g_o_over_g_msf=1.0)
    close(voltage, -23.307e-3, 1e-4)

    g_msf = 3e-6
    g_ms0 = g_msf * math.exp(-voltage / (1.3 * eq.thermal_voltage()))
    close(eq.kappa(g_msf, g_ms0, g_msf), 0.25, 1e-9)


def test_bias_for_kappa_limits():
    for refused in (-1e-9, 0.0, 1.0, 1.0 + 1e-9, math.nan):
        with pytest.raises(ValueError):
            eq.bias_for_kappa(refused, 1.3)
    assert math.isfinite(eq.bias_for_kappa(1e-6, 1.3))
    assert math.isfinite(eq.bias_for_kappa(1.0 - 1e-6, 1.3))

    # g_o = g_msf/2 holds kappa below 1/(1 + 0.5)
    for refused in (2.0 / 3.0, 2.0 / 3.0 + 1e-9):
        with pytest.raises(ValueError, match="out of reach"):
            eq.bias_for_kappa(refused, 1.3, g_o_over_g_msf=0.5)
    assert eq.bias_for_kappa(2.0 / 3.0 - 1e-6, 1.3, g_o_over_g_msf=0.5) > 0.3

    for bad in (dict(width_ratio=0.0), dict(g_o_over_g_msf=-0.1), dict(g_o_over_g_msf=math.nan)):
        with pytest.raises(ValueError):
            eq.bias_for_kappa(0.5, 1.3, **bad)


# POLES AND TRANSFER
def test_poles_with_output_conductance():
    g_msf, g_ms0, g_o, c_l = 2.2e-6, 4.1e-6, 7.0e-6, 0.2e-12
    k = eq.kappa(g_msf, g_ms0, g_o)
    close(eq.omega_n(g_msf, k, c_l), (g_msf + g_ms0 + g_o) / c_l, 1e-12)
    close(eq.omega_d(k, G_M1, C_IN), k * G_M1 / C_IN, 1e-12)
    close(eq.omega_d(KAPPA, G_M1, C_IN), 4.4443e7)  # 0.17777 * 5 mS/20 pF
    for bad in (0.0, 1.0 + 1e-9, math.nan):
        with pytest.raises(ValueError):
            eq.omega_d(bad, G_M1, C_IN)


def test_transfer_dc_and_at_omega_c():
    dc = complex(eq.transfer(0.0, **fig3()))
    close(dc.real, -R_F, 1e-12)
    assert dc.imag == 0.0

    # at j omega_c the s^2 term is -1 and cancels the 1, leaving -R_f/(j/xi) = +j R_f xi
    value = complex(eq.transfer(1j * OMEGA_C, **fig3()))
    close(abs(value), 186.71e3)  # 300 kOhm * 0.62236
    close(value.imag, 186.71e3)
    assert abs(value.real) < 1e-3 * abs(value)

    with pytest.raises(ValueError):
        eq.transfer(1j, **fig3(c_in=math.nan))


def test_loop_gain_closes_on_eq5():
    first = eq.omega_d(KAPPA, G_M1, C_IN)
    second = eq.omega_n(G_MSF, KAPPA, C_L)
    roots = np.roots([C_IN * C_L / (G_M1 * G_MSF), C_IN / (KAPPA * G_M1), 1.0])
    for root in roots:
        assert abs(1.0 + eq.loop_gain(root, first, second)) < 1e-9

    # G = -R_f T/(1 + T) across the band
    s = 1j * np.logspace(4, 10, 61)
    loop = eq.loop_gain(s, first, second)
    assert np.allclose(eq.transfer(s, **fig3()), -R_F * loop / (1 + loop), rtol=1e-10, atol=0)


# PHASE MARGIN
def numerical_margin(omega_u, omega_N):
    low, high = omega_u * 1e-3, omega_u * 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(eq.loop_gain(1j * middle, omega_u, omega_N)) > 1:
            low = middle
        else:
            high = middle
    return 180.0 + math.degrees(np.angle(eq.loop_gain(1j * low, omega_u, omega_N)))


def test_phase_margin_limits():
    close(eq.phase_margin(1e7, 1e15), 90.0, 1e-7)
    assert eq.phase_margin(1e7, math.inf) == 90.0
    close(eq.phase_margin(1e7, 1e7), 51.827, 1e-4)  # crossover sqrt(0.61803) omega_N

    # omega_u below and above omega_N
    close(eq.phase_margin(1e7, 4e7), 76.345, 1e-4)
    close(eq.phase_margin(4e7, 1e7), 28.020, 1e-4)

    for pair in ((1e7, 4e7), (4e7, 1e7), (1e7, 1e7), (3e6, 1e9)):
        close(eq.phase_margin(*pair), numerical_margin(*pair), 1e-6)

    for bad in ((0.0, 1e7), (1e7, 0.0), (-1e7, 1e7), (math.nan, 1e7)):
        with pytest.raises(ValueError):
            eq.phase_margin(*bad)


def test_kappa_for_phase_margin():
    close(eq.kappa_for_phase_margin(70.0, G_M1, G_MSF, C_IN, C_L), KAPPA, 1e-4)

    for margin in (45.0, 60.0, 80.0):
        k = eq.kappa_for_phase_margin(margin, G_M1, G_MSF, C_IN, C_L)
        close(eq.phase_margin(eq.omega_d(k, G_M1, C_IN), eq.omega_n(G_MSF, k, C_L)), margin, 1e-9)

    for refused in (0.0, 90.0, -1.0, 90.0 + 1e-9, math.nan):
        with pytest.raises(ValueError):
            eq.kappa_for_phase_margin(refused, G_M1, G_MSF, C_IN, C_L)

    # 60 deg needs kappa = 1 at C_L = (2/3) g_msf C_IN/g_m1 = 8.8889 fF
    with pytest.raises(ValueError, match="above 1"):
        eq.kappa_for_phase_margin(60.0, G_M1, G_MSF, C_IN, 8.8880e-15)
    close(eq.kappa_for_phase_margin(60.0, G_M1, G_MSF, C_IN, 8.8898e-15), 0.99995, 1e-5)


def test_least_margin_at_highest_feedback_resistance():
    # xi^2 triples from 150 to 450 kOhm: omega_u/omega_N = 2/3 becomes 2
    g_m1, c_in, c_l = 2.692e-3, 5e-12, 200e-15
    k = eq.kappa_for_phase_margin(60.0, g_m1, 1 / 150e3, c_in, c_l)
    margins = [eq.two_pole(g_m1, 1 / r_f, 1 / r_f * (1 / k - 1), 0.0, c_in, c_l).phase_margin
               for r_f in (150e3, 300e3, 450e3)]
    close(margins[0], 60.0, 1e-9)
    close(margins[2], 38.668, 1e-4)
    assert margins[0] > margins[1] > margins[2]


# FIG. 3
def test_fig3_xi_omega_c_margin_and_peak():
    close(eq.xi(KAPPA, G_M1, C_L, G_MSF, C_IN), XI_70, 1e-2)
    close(eq.omega_c(G_M1, G_MSF, C_L, C_IN), OMEGA_C, 1e-2)
    close(eq.phase_margin(eq.omega_d(KAPPA, G_M1, C_IN), eq.omega_n(G_MSF, KAPPA, C_L)), 70.0, 1e-2)
    close(eq.peaking_time(**fig3()), PEAK_TIME, 1e-2)
    close(eq.peaking_time(**fig3()) * OMEGA_C, PEAK_PHASE, 1e-2)

    summary = eq.two_pole(G_M1, G_MSF, G_MSF * (1 / KAPPA - 1), 0.0, C_IN, C_L)
    close(summary.damping, DAMPING_70, 1e-2)
    close(summary.r_f, R_F, 1e-12)


def test_fig3_peak_by_integration():
    times, outv = node_integration(G_M1, G_MSF, C_IN, C_L, KAPPA, stop=60e-9, step=2e-12)
    index = int(np.argmin(outv))

    # parabola through the three samples around the extremum
    before, at, after = outv[index - 1:index + 2]
    offset = 0.5 * (before - after) / (before - 2 * at + after)
    peak = times[index] + offset * (times[1] - times[0])

    close(peak, PEAK_TIME, 1e-2)
    close(peak, eq.peaking_time(**fig3()), 1e-4)
    close(at, float(eq.impulse_response(eq.peaking_time(**fig3()), **fig3())), 1e-6)
    assert at < 0

    # leading edge crossings of the integrated pulse
    edge = outv[:index + 1] / at
    rise = first_crossing(times, edge, 0.9) - first_crossing(times, edge, 0.1)
    close(eq.rise_time_10_90(**fig3()), rise, 1e-4)


def test_step_response_is_eq6_and_settles():
    # eq. 6 at omega_c t = 1.07116: 1 - exp(-0.86058)/0.59544 * sin(0.63782 + 0.63782) = 0.32045
    close(float(eq.step_response(PEAK_PHASE / OMEGA_C, **fig3())), -0.32045 * R_F, 1e-4)
    assert float(eq.step_response(0.0, **fig3())) == 0.0
    assert float(eq.step_response(-1e-9, **fig3())) == 0.0
    close(float(eq.step_response(1e-3, **fig3())), -R_F, 1e-9)

    with pytest.raises(ValueError):
        eq.step_response([1e-9, math.nan], **fig3())
    with pytest.raises(ValueError):
        eq.impulse_response([math.inf], **fig3())


# DAMPING CASES
CRITICAL = dict(g_m1=1e-5, g_msf=1e-5, c_in=1e-12, c_l=1e-12, kappa=0.5)  # xi = 0.5 exactly, omega_c = 1e7
OVERDAMPED = fig3(kappa=KAPPA / (4 - 3 * KAPPA))  # MP_0 four times wider


def test_critical_damping():
    assert eq.xi(0.5, 1e-5, 1e-12, 1e-5, 1e-12) == 0.5
    close(eq.peaking_time(**CRITICAL), 100e-9, 1e-12)  # 1/omega_c
    close(eq.rise_time_10_90(**CRITICAL), 57.012e-9, 1e-4)  # x e^(1 - x) = 0.1 at 0.03822, 0.9 at 0.60834


def test_damping_cases_meet_at_one():
    times = np.linspace(0, 1e-6, 11)[1:]
    for shift in (-1e-10, 1e-10):
        nearby = dict(CRITICAL, kappa=0.5 * (1 + shift))
        close(eq.peaking_time(**nearby), eq.peaking_time(**CRITICAL), 1e-8)
        close(eq.rise_time_10_90(**nearby), eq.rise_time_10_90(**CRITICAL), 1e-8)
        assert np.allclose(eq.impulse_response(times, **nearby), eq.impulse_response(times, **CRITICAL),
                           rtol=1e-7, atol=0)
        assert np.allclose(eq.step_response(times, **nearby), eq.step_response(times, **CRITICAL),
                           rtol=1e-7, atol=0)


def test_impulse_is_derivative_of_step():
    for values in (fig3(), CRITICAL, OVERDAMPED):
        scale = eq.peaking_time(**values)
        times = scale * np.array([0.3, 1.0, 2.5, 6.0])
        delta = 1e-5 * scale
        slope = (eq.step_response(times + delta, **values) - eq.step_response(times - delta, **values)) / (2 * delta)
        assert np.allclose(slope, eq.impulse_response(times, **values), rtol=1e-6, atol=0)


def test_overdamped_fault_by_integration():
    times, outv = node_integration(G_M1, G_MSF, C_IN, C_L, OVERDAMPED["kappa"], stop=80e-9, step=2e-12)
    index = int(np.argmin(outv))
    close(eq.peaking_time(**OVERDAMPED), times[index], 1e-3)

    edge = outv[:index + 1] / outv[index]
    rise = first_crossing(times, edge, 0.9) - first_crossing(times, edge, 0.1)
    close(eq.rise_time_10_90(**OVERDAMPED), rise, 1e-3)

    assert np.isfinite(eq.impulse_response(1.0, **OVERDAMPED))
    close(float(eq.step_response(1.0, **OVERDAMPED)), -R_F, 1e-9)


def test_wider_mp0_at_fixed_load():
    # With C_L held, omega_c stays and the fast pole moves out, so the leading
    # edge gets faster while the slow pole near omega_u stretches the tail.
    g_ms0 = G_MSF * (1 / KAPPA - 1)
    clean = eq.two_pole(G_M1, G_MSF, g_ms0, 0.0, C_IN, C_L)
    fault = eq.two_pole(G_M1, G_MSF, 4 * g_ms0, 0.0, C_IN, C_L)
    close(fault.kappa, OVERDAMPED["kappa"], 1e-9)
    close(fault.omega_c, clean.omega_c, 1e-12)
    assert fault.phase_margin > clean.phase_margin
    assert fault.omega_d < clean.omega_d
    assert fault.peaking_time < clean.peaking_time
    assert fault.rise_time < clean.rise_time

    # lower and longer pulse
    def pulse(values, times):
        return eq.impulse_response(times, **values) / eq.impulse_response(eq.peaking_time(**values), **values)

    later = np.array([3, 6]) * clean.peaking_time
    assert np.all(pulse(OVERDAMPED, later) > pulse(fig3(), later))
    peak_fault = float(eq.impulse_response(fault.peaking_time, **OVERDAMPED))
    peak_clean = float(eq.impulse_response(clean.peaking_time, **fig3()))
    assert peak_clean < peak_fault < 0


# NOISE
def test_parallel_noise():
    close(eq.parallel_noise(300e3), 5.5254e-26, 1e-4)  # 4kT = 1.65761e-20 J at 300.15 K
    close(eq.parallel_noise(300e3, strong=True), 3.6836e-26, 1e-4)
    with pytest.raises(ValueError):
        eq.parallel_noise(0.0)


def test_series_noise():
    close(eq.series_noise(5e-3), 2.2101e-18, 1e-4)  # 1.65761e-20 * 2/3/5 mS
    close(eq.series_noise(5e-3, gamma=1.0), 3.3152e-18, 1e-4)
    with pytest.raises(ValueError):
        eq.series_noise(-1e-3)


# SUMMARY
def test_two_pole_collects_every_figure():
    g_o = 1.0e-6
    g_ms0 = G_MSF / KAPPA - G_MSF - g_o
    summary = eq.two_pole(G_M1, G_MSF, g_ms0, g_o, C_IN, C_L)
    close(summary.kappa, KAPPA, 1e-9)
    close(summary.a0, 1500.0)
    close(summary.omega_d, eq.omega_d(KAPPA, G_M1, C_IN), 1e-9)
    close(summary.omega_n, (G_MSF + g_ms0 + g_o) / C_L, 1e-9)
    close(summary.omega_x ** 2 * (summary.omega_x ** 2 + summary.omega_n ** 2),
          (summary.omega_d * summary.omega_n) ** 2, 1e-9)
    close(summary.xi ** 2, summary.omega_d / summary.omega_n, 1e-9)
    close(summary.omega_c ** 2, summary.omega_d * summary.omega_n, 1e-9)
    close(summary.phase_margin, 70.0, 1e-2)
    close(summary.peaking_time, PEAK_TIME, 1e-2)
    close(summary.rise_time, eq.rise_time_10_90(**fig3()), 1e-9)

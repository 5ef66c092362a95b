import math
import os
import subprocess
import sys

import numpy as np
import pytest

from bigrid.sizing import enc
from bigrid.sizing.ngspice import SimulationError, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DECKS = os.path.join(ROOT, "benches", "enc")
KELVIN = 300.15  # ngspice's default 27 C
FOUR_KT = 4 * enc.BOLTZMANN * KELVIN
TAU = enc.TAU
Q = enc.ELECTRON
GRID = np.geomspace(1e3, 1e9, 121)


# INDEPENDENT NUMERICS

def shaper_peak(n, tau=TAU):
    """Peak of the CR-RC^n step response, stepped in time with trapezoidal RC stages."""
    step = tau / 200
    count = int(12 * n * tau / step)
    h = step / tau
    a, b = (1 - h / 2) / (1 + h / 2), (h / 2) / (1 + h / 2)

    def low_pass(x):
        y = np.zeros_like(x)
        for k in range(1, x.size):
            y[k] = a * y[k - 1] + b * (x[k] + x[k - 1])
        return y

    x = np.ones(count)
    x[0] = 0.0
    y = x - low_pass(x)
    for _ in range(n):
        y = low_pass(y)
    return y.max()


def shaped_charge_power(density, n, tau=TAU):
    """Integral of |CR-RC^n|^2 times a charge noise density, on a dense log grid."""
    f = np.geomspace(1e-7, 1e5, 240001) / (2 * np.pi * tau)
    s_tau = 2j * np.pi * f * tau
    gain2 = np.abs(s_tau / (1 + s_tau) ** (n + 1)) ** 2
    return np.trapezoid(gain2 * density(f), f)


def numeric_enc(density, n):
    return math.sqrt(shaped_charge_power(density, n)) / (shaper_peak(n) * Q)


def white(level):
    return lambda f: np.full_like(f, level)


# CLOSED FORMS

@pytest.mark.parametrize("n", [1, 2, 3])
def test_parallel_closed_form(n):
    i_n2 = FOUR_KT / 300e3
    expected = numeric_enc(lambda f: i_n2 / (2 * np.pi * f) ** 2, n)
    assert enc.enc_parallel(i_n2, TAU, n) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("n", [1, 2, 3])
def test_series_closed_form(n):
    e_n2, c_total = (1.2e-9) ** 2, 5e-12
    expected = numeric_enc(white(e_n2 * c_total ** 2), n)
    assert enc.enc_series(e_n2, c_total, TAU, n) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("n", [1, 2, 3])
def test_flicker_closed_form(n):
    k_f, c_total = 1e-12, 5e-12
    expected = numeric_enc(lambda f: k_f * c_total ** 2 / f, n)
    assert enc.enc_flicker(k_f, c_total, n) == pytest.approx(expected, rel=0.005)


def test_cr_rc_form_factors():
    # CR-RC gives F_i = F_v = e^2/8 = 0.924 and F_vf = e^2/2
    i_n2, e_n2, k_f, c_total = 1e-26, 1e-18, 1e-12, 5e-12
    assert (enc.enc_parallel(i_n2, TAU, 1) * Q) ** 2 / (i_n2 * TAU) == pytest.approx(math.e ** 2 / 8)
    assert (enc.enc_series(e_n2, c_total, TAU, 1) * Q) ** 2 * TAU / (e_n2 * c_total ** 2) == \
        pytest.approx(math.e ** 2 / 8)
    assert (enc.enc_flicker(k_f, c_total, 1) * Q) ** 2 / (k_f * c_total ** 2) == pytest.approx(math.e ** 2 / 2)


# PEAK ON A LOG GRID

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_of_a_flat_transfer(sign):
    r_f = 300e3
    result = enc.enc_from_data(GRID, np.full(GRID.size, 1e-7), np.full(GRID.size, sign * r_f))
    assert result.peak_v == pytest.approx(Q * r_f * 2 * math.exp(-2) / TAU, rel=0.005)
    direct = (math.sqrt(2) - 1) * math.exp(math.sqrt(2) - 2)
    assert result.peak_direct_v == pytest.approx(Q * r_f * direct / TAU, rel=0.005)


def test_peak_behind_a_pole():
    r, c = 300e3, 5e-12
    transfer = r / (1 + 2j * np.pi * GRID * r * c)
    result = enc.enc_from_data(GRID, np.full(GRID.size, 1e-7), transfer)
    a, b = 1 / (r * c), 1 / TAU
    t = np.linspace(0, 2e-6, 400001)
    wave = Q / c / (TAU * (b - a)) ** 3 * (np.exp(-a * t) - np.exp(-b * t) * (1 + (b - a) * t + ((b - a) * t) ** 2 / 2))
    assert result.peak_v == pytest.approx(wave.max(), rel=0.005)


def test_white_parallel_noise_on_a_flat_transfer():
    r = 300e3
    result = enc.enc_from_data(GRID, np.full(GRID.size, math.sqrt(FOUR_KT * r)), np.full(GRID.size, r))
    assert result.enc_e == pytest.approx(enc.enc_parallel(FOUR_KT / r, TAU), rel=0.005)


def test_grid_must_cover_the_shaper():
    flat = np.full(121, 300e3)
    noise = np.full(121, 1e-7)
    for start, stop in ((1e3, 1e9), (19e3, 1e9), (1e3, 640e6)):
        enc.enc_from_data(np.geomspace(start, stop, 121), noise, flat)
    for start, stop in ((20e3, 1e9), (1e3, 630e6)):
        with pytest.raises(ValueError, match="grid"):
            enc.enc_from_data(np.geomspace(start, stop, 121), noise, flat)


def test_bad_arrays_fail():
    flat = np.full(GRID.size, 300e3)
    noise = np.full(GRID.size, 1e-7)
    with pytest.raises(ValueError, match="not increasing"):
        enc.enc_from_data(GRID[[0, 2, 1] + list(range(3, GRID.size))], noise, flat)
    with pytest.raises(ValueError, match="points"):
        enc.enc_from_data(GRID, noise[:-1], flat)
    with pytest.raises(ValueError, match="not finite"):
        enc.enc_from_data(GRID, np.where(GRID > 1e6, np.nan, noise), flat)
    with pytest.raises(ValueError, match="phase"):
        enc.enc_from_data(GRID, noise, 300e3 / (1 + 2j * np.pi * GRID * 300e3 * 1e-9))
    with pytest.raises(ValueError, match="zero"):
        enc.enc_from_data(GRID, noise, np.where(GRID > 1e6, 0.0, flat))


def test_transfer_must_be_flat_at_the_start():
    noise = np.full(GRID.size, 1e-7)
    for level in (0.0, math.pi):
        for offset, fails in ((0.095, False), (-0.095, False), (0.105, True), (-0.105, True)):
            transfer = np.full(GRID.size, 300e3 * np.exp(1j * (level + offset)))
            if fails:
                with pytest.raises(ValueError, match="phase"):
                    enc.enc_from_data(GRID, noise, transfer)
            else:
                enc.enc_from_data(GRID, noise, transfer)


# NGSPICE REFERENCE CASES

def run_deck(path, folder, substitute=None):
    with open(path) as handle:
        deck = handle.read()
    if substitute:
        old, new = substitute
        assert old in deck
        deck = deck.replace(old, new)
    run(deck, str(folder), "deck")
    return enc.read_run(str(folder))


@pytest.mark.parametrize("path", [os.path.join(DECKS, "resistor.sp"), os.path.join(DECKS, "series.sp"),
                                  os.path.join(CASES, "enc_two_resistors.sp")])
def test_decks_sweep_the_default_grid(path):
    with open(path) as handle:
        deck = handle.read()
    assert deck.count(f"iin {enc.SWEEP} 1\n") == 1 and deck.count(f"ac {enc.SWEEP}\n") == 1


@pytest.fixture(scope="module")
def resistor(tmp_path_factory):
    return run_deck(os.path.join(DECKS, "resistor.sp"), tmp_path_factory.mktemp("resistor"))


@pytest.fixture(scope="module")
def resistor_5pf(tmp_path_factory):
    return run_deck(os.path.join(DECKS, "resistor.sp"), tmp_path_factory.mktemp("resistor_5pf"),
                    (".param r_in=300k c_in=0", ".param r_in=300k c_in=5p"))


def test_resistor_gives_4kt_over_r(resistor):
    referred = resistor.onoise ** 2 / np.abs(resistor.transfer) ** 2
    assert np.max(np.abs(referred / (FOUR_KT / 300e3) - 1)) < 0.02


def test_resistor_gives_parallel_enc(resistor):
    result = enc.enc_from_data(resistor.freq, resistor.onoise, resistor.transfer)
    assert result.enc_e == pytest.approx(enc.enc_parallel(FOUR_KT / 300e3, TAU), rel=0.02)


def test_resistor_with_5pf(resistor_5pf):
    # Above 106 kHz the node integrates the current, so the shaped pulse and
    # the ENC change. The prediction follows the same definition by another route.
    r, c = 300e3, 5e-12
    referred = resistor_5pf.onoise ** 2 / np.abs(resistor_5pf.transfer) ** 2
    assert np.max(np.abs(referred / (FOUR_KT / r) - 1)) < 0.02

    f = np.geomspace(1e-2, 1e12, 200001)
    transfer2 = r ** 2 / (1 + (2 * np.pi * f * r * c) ** 2)
    weight2 = 1 / (1 + (2 * np.pi * f * TAU) ** 2) ** 3
    noise = math.sqrt(np.trapezoid(weight2 * transfer2 * FOUR_KT / r, f))
    a, b = 1 / (r * c), 1 / TAU
    t = np.linspace(0, 2e-6, 400001)
    wave = Q / c / (TAU * (b - a)) ** 3 * (np.exp(-a * t) - np.exp(-b * t) * (1 + (b - a) * t + ((b - a) * t) ** 2 / 2))
    result = enc.enc_from_data(resistor_5pf.freq, resistor_5pf.onoise, resistor_5pf.transfer)
    assert result.enc_e == pytest.approx(noise / wave.max(), rel=0.02)


def test_series_noise_gives_series_enc(tmp_path):
    data = run_deck(os.path.join(DECKS, "series.sp"), tmp_path)
    result = enc.enc_from_data(data.freq, data.onoise, data.transfer)
    assert result.enc_e == pytest.approx(enc.enc_series(FOUR_KT * 100, 5e-12, TAU), rel=0.02)


# PER DEVICE

@pytest.fixture(scope="module")
def two_resistors(tmp_path_factory):
    return run_deck(os.path.join(CASES, "enc_two_resistors.sp"), tmp_path_factory.mktemp("two"))


def test_devices_add_up(two_resistors):
    data = two_resistors
    assert sorted(data.devices) == ["r1", "r2"]
    total = enc.enc_from_data(data.freq, data.onoise, data.transfer).enc_e
    split = enc.enc_by_device(data.freq, data.devices, data.transfer, onoise=data.onoise)
    assert sum(device.enc_e ** 2 for device in split.values()) == pytest.approx(total ** 2, rel=0.01)
    assert split["r1"].share == pytest.approx(0.75, rel=0.01)
    assert split["r2"].share == pytest.approx(0.25, rel=0.01)


def test_devices_largest_first(two_resistors):
    data = two_resistors
    for order in (["r1", "r2"], ["r2", "r1"]):
        spectra = {name: data.devices[name] for name in order}
        assert list(enc.enc_by_device(data.freq, spectra, data.transfer)) == ["r1", "r2"]


def test_devices_must_add_up_to_the_total(two_resistors):
    data = two_resistors
    for scale, fails in ((1.0095, False), (0.9905, False), (1.0105, True), (0.9895, True)):
        spectra = {name: density * math.sqrt(scale) for name, density in data.devices.items()}
        if fails:
            with pytest.raises(ValueError, match="add up"):
                enc.enc_by_device(data.freq, spectra, data.transfer, onoise=data.onoise)
        else:
            enc.enc_by_device(data.freq, spectra, data.transfer, onoise=data.onoise)


# BAD INPUTS

def test_good_file_reads():
    data = enc.read_run(os.path.join(CASES, "enc_good.dat"))
    assert data.freq.size == 7 and np.all(data.transfer == 3e5)


@pytest.mark.parametrize("name, message", [
    ("enc_missing_noise.dat", "onoise_spectrum"),
    ("enc_missing_ac.dat", "no AC transfer"),
    ("enc_garbled.dat", "not a number"),
    ("enc_short_row.dat", "fields"),
    ("enc_nonmonotonic.dat", "not increasing"),
    ("enc_mismatch", "grids differ"),
    ("enc_absent", "no such data file"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        enc.read_run(os.path.join(CASES, name))


# COMMAND LINE

def test_command_line(resistor, capsys):
    assert enc.main([os.path.dirname(resistor.paths[0])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["enc_e", "enc_direct_e"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(enc.enc_parallel(FOUR_KT / 300e3, TAU), rel=0.02)


def test_command_line_fails_on_bad_input():
    done = subprocess.run([sys.executable, "-m", "bigrid.sizing.enc", os.path.join(CASES, "enc_garbled.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr and "enc_e" not in done.stdout

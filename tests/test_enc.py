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
CORNER = 1 / (2 * np.pi * TAU)
R_F = 300e3
AT_CORNER = R_F / (1 + 1j * GRID / CORNER)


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
    assert result.row_kind == "input"    # equal to rounding on an exactly flat transfer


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


# CHAIN AND INPUT-REFERRED

def white_current(i_n2, transfer):
    return math.sqrt(i_n2) * np.abs(transfer)


def series_current(e_n2, c_total, transfer):
    return math.sqrt(e_n2) * 2 * np.pi * GRID * c_total * np.abs(transfer)


def test_input_peak_is_the_shapers_own():
    for transfer in (np.full(GRID.size, R_F), AT_CORNER):
        result = enc.enc_from_data(GRID, np.full(GRID.size, 1e-7), transfer)
        assert result.peak_input_a == pytest.approx(Q * enc.peak_per_charge(2) / TAU, rel=0.005)


def test_flat_transfer_gives_one_figure():
    transfer = R_F / (1 + 1j * GRID / 2e9)
    result = enc.enc_from_data(GRID, 1e-7 * np.sqrt(1 + 1e6 / GRID), transfer)
    assert result.enc_input_e == pytest.approx(result.enc_chain_e, rel=0.01)


def test_pole_at_the_corner():
    # Z_T times W is 1/(1 + s tau)^4, CR-RC^3 on the charge with the same tau:
    # the chain falls by 15 % on a series noise and rises by 10 % on a parallel one.
    e_n2, c_total = 1e-18, 5e-12
    series = enc.enc_from_data(GRID, series_current(e_n2, c_total, AT_CORNER), AT_CORNER)
    assert series.enc_chain_e == pytest.approx(enc.enc_series(e_n2, c_total, TAU, 3), rel=0.02)
    assert series.enc_input_e == pytest.approx(enc.enc_series(e_n2, c_total, TAU), rel=0.02)
    assert series.enc_chain_e < 0.87 * series.enc_input_e

    i_n2 = FOUR_KT / R_F
    parallel = enc.enc_from_data(GRID, white_current(i_n2, AT_CORNER), AT_CORNER)
    assert parallel.enc_chain_e == pytest.approx(enc.enc_parallel(i_n2, TAU, 3), rel=0.02)
    assert parallel.enc_chain_e > 1.08 * parallel.enc_input_e


@pytest.mark.parametrize("noise, kind", [(lambda: white_current(FOUR_KT / R_F, AT_CORNER), "chain"),
                                         (lambda: series_current(1e-18, 5e-12, AT_CORNER), "input")])
def test_row_takes_the_larger_figure(noise, kind):
    result = enc.enc_from_data(GRID, noise(), AT_CORNER)
    assert result.row_kind == kind
    assert result.enc_e == max(result.enc_chain_e, result.enc_input_e)


def figures(chain, referred):
    return enc.Enc(enc_chain_e=chain, enc_input_e=referred, enc_direct_e=0, noise_v=0, peak_v=0,
                   noise_input_a=0, peak_input_a=0, noise_direct_v=0, peak_direct_v=0)


def test_row_picks_in_both_orders():
    for chain, referred, kind in ((500.0, 499.0, "chain"), (499.0, 500.0, "input"), (500.0, 500.0, "input"),
                                  (500.0 * (1 + 1e-12), 500.0, "input")):
        result = figures(chain, referred)
        assert (result.row_kind, result.enc_e) == (kind, 500.0)
    with pytest.raises(ValueError, match="both ENC figures"):
        figures(500.0, math.nan).enc_e


@pytest.mark.parametrize("transfer", [np.full(GRID.size, R_F), AT_CORNER,
                                      R_F / (1 + 1j * GRID / 40e6 - (GRID / 20e6) ** 2)])
def test_white_current_gives_parallel_enc_on_any_transfer(transfer):
    i_n2 = FOUR_KT / R_F
    result = enc.enc_from_data(GRID, white_current(i_n2, transfer), transfer)
    assert result.enc_input_e == pytest.approx(enc.enc_parallel(i_n2, TAU), rel=0.02)


def test_devices_split_on_either_figure():
    spectra = {"rf": white_current(FOUR_KT / R_F, AT_CORNER), "amp": series_current(4e-18, 5e-12, AT_CORNER)}
    onoise = np.sqrt(spectra["rf"] ** 2 + spectra["amp"] ** 2)
    total = enc.enc_from_data(GRID, onoise, AT_CORNER)
    shares = {}
    for kind, figure in (("chain", total.enc_chain_e), ("input", total.enc_input_e)):
        split = enc.enc_by_device(GRID, spectra, AT_CORNER, onoise=onoise, kind=kind)
        assert sum(device.enc_e ** 2 for device in split.values()) == pytest.approx(figure ** 2, rel=0.01)
        shares[kind] = split["amp"].share
    assert shares["chain"] < shares["input"] - 0.05
    with pytest.raises(ValueError, match="kind"):
        enc.enc_by_device(GRID, spectra, AT_CORNER, kind="row")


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
    assert result.enc_chain_e == pytest.approx(noise / wave.max(), rel=0.02)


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
    total = enc.enc_from_data(data.freq, data.onoise, data.transfer).enc_chain_e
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

def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    figures = [line.split(" = ") for line in lines if " = " in line]
    devices = [line.split() for line in lines if line.startswith("device ")]
    return [name for name, _ in figures], {name: float(value) for name, value in figures}, devices


def test_command_line(resistor, capsys):
    assert enc.main([os.path.dirname(resistor.paths[0])]) == 0
    names, figures, _ = printed(capsys)
    assert names == ["enc_chain_e", "enc_input_e", "enc_e", "enc_direct_e"]
    expected = enc.enc_parallel(FOUR_KT / 300e3, TAU)
    for name in ("enc_chain_e", "enc_input_e", "enc_e"):
        assert figures[name] == pytest.approx(expected, rel=0.02)


def test_command_line_splits_the_larger_figure(tmp_path, capsys):
    # 83.3 fF on 300 kOhm puts the pole at the corner, so the chain is the larger
    data = run_deck(os.path.join(CASES, "enc_two_resistors.sp"), tmp_path,
                    ("r2 in 0 1.2meg\n", "r2 in 0 1.2meg\ncin in 0 83.333f\n"))
    assert enc.main([str(tmp_path), "--devices"]) == 0
    _, figures, devices = printed(capsys)
    assert figures["enc_chain_e"] > 1.08 * figures["enc_input_e"]
    assert figures["enc_e"] == figures["enc_chain_e"]
    assert sum(float(device[3]) ** 2 for device in devices) == pytest.approx(figures["enc_e"] ** 2, rel=0.01)
    assert sorted(device[1] for device in devices) == sorted(data.devices)


def test_command_line_fails_on_bad_input():
    done = subprocess.run([sys.executable, "-m", "bigrid.sizing.enc", os.path.join(CASES, "enc_garbled.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr and "enc_e" not in done.stdout

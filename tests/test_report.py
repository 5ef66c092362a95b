import math
import os
import shutil

import numpy as np
import pytest

from bigrid.sizing import enc, equations, gmid, ngspice
from bigrid.tia import report, sizer

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
Q = 1.602176634e-19


# REGION CLASSIFIER
def op(gm_id, vds, vdsat, i=1e-6):
    return {"id": i, "gm": gm_id * i, "vds": vds, "vdsat": vdsat}


@pytest.mark.parametrize("gm_id, level", [(20.5, "weak"), (19.5, "moderate"), (10.5, "moderate"), (9.5, "strong")])
def test_region_levels_either_side_of_each_bound(gm_id, level):
    assert report.region(op(gm_id, 0.5, 0.1))["level"] == level


def test_region_of_pmos_uses_magnitudes():
    assert report.region({"id": -1e-6, "gm": 2e-5, "vds": -0.3, "vdsat": -0.1})["margin"] == pytest.approx(0.2)


def test_region_without_current_fails():
    with pytest.raises(ValueError):
        report.region(op(20, 0.5, 0.1, i=0.0))


@pytest.mark.parametrize("first, second", [(0.05, 0.20), (0.20, 0.05)])
def test_worst_saturation_in_both_orders(first, second):
    regions = {"M1": {"margin": first}, "MD2": {"margin": second}}
    name, margin = report.worst_saturation(regions)
    assert margin == min(first, second)
    assert name == ("M1" if first < second else "MD2")


def test_worst_saturation_ignores_devices_not_required():
    regions = {"MB2B": {"margin": -0.3}, "M1": {"margin": 0.1}}
    assert report.worst_saturation(regions) == ("M1", 0.1)


def test_worst_saturation_without_devices_fails():
    with pytest.raises(ValueError):
        report.worst_saturation({"CFD": {"margin": 0.1}})


# POLE FIT AND LOOP GAIN
def two_pole(freq, r_f, omega_u, omega_c):
    s = 2j * np.pi * freq
    return r_f / (1 + s / omega_u + (s / omega_c) ** 2)


def test_fit_recovers_known_poles():
    freq = np.logspace(3, 9, 121)
    fit = report.fit_poles(freq, two_pole(freq, 3e5, 3e7, 8e7))
    assert fit["r_f"] == pytest.approx(3e5, rel=1e-6)
    assert fit["omega_d"] == pytest.approx(3e7, rel=1e-6)
    assert fit["omega_c"] == pytest.approx(8e7, rel=1e-6)
    assert fit["xi"] == pytest.approx(3 / 8, rel=1e-6)


def test_fit_refuses_a_transfer_that_never_falls():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(ValueError):
        report.fit_poles(freq, np.full(len(freq), 3e5 + 0j))


def test_loop_phase_margin_of_a_known_loop():
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    loop = 100 / ((1 + s * 1e-6) * (1 + s * 1e-7))
    pm, ugf = report.loop_phase_margin(freq, loop)
    assert pm == pytest.approx(19.83, abs=0.05)     # crossover at 4.907 MHz by a dense numeric search
    assert ugf == pytest.approx(4.907e6, rel=2e-3)


def test_loop_below_one_at_dc_fails():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        report.loop_phase_margin(freq, 0.5 / (1 + 2j * np.pi * freq * 1e-6))


def test_tian_probe_on_a_known_loop(tmp_path):
    with open(os.path.join(CASES, "tian_two_pole.sp")) as handle:
        ngspice.run(handle.read(), str(tmp_path), "tian")
    freq, loop = report.tian_loop(str(tmp_path / "tian1.dat"), str(tmp_path / "tian2.dat"))
    s = 2j * np.pi * freq
    assert np.allclose(loop, 100 / ((1 + s * 1e-6) * (1 + s * 1e-7)), rtol=1e-3)
    pm, _ = report.loop_phase_margin(freq, loop)
    assert pm == pytest.approx(19.83, abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("frequency a b\n1 2 3\n2 4\n", "fields"),
    ("frequency a b\n1 2 3\n2 x 5\n3 1 1\n", "not a number"),
    ("frequency a b\n2 2 3\n1 4 5\n3 1 1\n", "does not rise"),
    ("frequency a b\n", "no data rows"),
])
def test_bad_data_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        report.read_complex(str(path))


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such"):
        report.read_complex(str(tmp_path / "none.dat"))


# VARIANTS
def test_variant_changes_one_device_only():
    with open(sizer.NETLIST) as handle:
        text = handle.read()
    before = report.device_size(text, "M1")
    changed = report.variant(text, "M1", w=before["W"] / 4)
    assert report.device_size(changed, "M1")["W"] == before["W"] / 4
    assert report.device_size(changed, "M2") == report.device_size(text, "M2")
    with pytest.raises(ValueError):
        report.variant(text, "M9", w=1)


# THE SIZED NETLIST AT TT AGAINST A SECOND METHOD
@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = sizer.read_params()
    work = str(tmp_path_factory.mktemp("sizing"))
    return design, report.run_all(design, work, ("tt",), jobs=1)["tt"]


def test_searches_reach_each_r_f(tt):
    _, result = tt
    for tag, target in (("150k", 150e3), ("300k", 300e3), ("450k", 450e3)):
        assert result["points"][tag]["rf_sim"] == pytest.approx(target, rel=0.01)


def test_phase_margin_two_pole_against_loop_probe(tt):
    _, result = tt
    for point in result["points"].values():
        assert point["model"].phase_margin == pytest.approx(point["pm_loop"], abs=5.0)


def test_rise_time_two_pole_against_transient(tt):
    _, result = tt
    predicted = result["points"]["300k"]["model"].rise_time * 1e9
    assert predicted == pytest.approx(result["rise_ns"], rel=0.3)


def test_enc_of_mp_f_against_its_shot_noise(tt):
    # MP_f in weak inversion carries 2qI_f at IN, which the CR-RC^2 closed form turns into ENC_p
    _, result = tt
    i_f = result["points"]["300k"]["i_b"]
    closed = enc.enc_parallel(2 * Q * i_f, enc.TAU)
    assert result["enc_split"]["MPF"] == pytest.approx(closed, rel=0.3)


def test_enc_of_m1_against_the_table_series_noise(tt):
    # M1's drain noise at 10 MHz from the gm/ID table, scaled to M1's width and referred through g_m1
    design, result = tt
    point = result["points"]["300k"]
    m1 = design["devices"]["M1"]
    table = gmid.load("nfet_01v8_lvt", "tt", m1["l"], m1["finger_w"])
    row = gmid.at_gm_id(table, point["regions"]["M1"]["gm_id"])
    sid = row["sid_10M"] * m1["fingers"] * m1["units"]
    g_m1 = point["parts"]["g_m1"]
    closed = enc.enc_series(sid / g_m1 ** 2, point["parts"]["c_t"], enc.TAU)
    assert result["enc_split"]["M1"] == pytest.approx(closed, rel=0.3)


def test_clean_design_within_the_rows_at_tt(tt):
    _, result = tt
    assert result["enc"].enc_e < 600
    assert result["rise_ns"] < 30
    assert all(point["pm_loop"] > 60 for point in result["points"].values())
    assert all(point["worst"][1] > 0 for point in result["points"].values())


@pytest.mark.parametrize("corner", [
    "tt", "ss",
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the pfet_01v8_lvt table starts at |V_GS| = 0.1 V, which at ff is not deep in weak "
        "inversion, so the peak gm/ID gives n = 2.05 and r_f_weak at ff is too high"))),
])
def test_weak_inversion_slope_is_physical(corner):
    assert 1.0 < report.weak_slope(corner) < 1.8


def test_report_flags_a_difference_over_20_percent_with_its_reason(tt):
    _, result = tt
    text = report.format_report({"tt": result})
    assert "| r_f_weak | 150k |" in text
    assert "(over 20 %)" in text and "MP_f leaves weak inversion" in text
    assert "| r_f | 300k |" in text and "ENC at 300 kOhm" in text


# LINEARITY
def test_inl_of_a_straight_line_is_zero():
    charges = np.array(report.LIN_CHARGES)
    assert report.inl(charges, 5e12 * charges + 1e-4) == pytest.approx(0.0, abs=1e-9)


def test_inl_by_hand():
    # peaks 0, 1, 2, 4 at charges 0..3: line 1.3 q - 0.2, residuals 0.2, -0.1, -0.4, 0.3, full scale 4
    assert report.inl([0, 1, 2, 3], [0, 1, 2, 4]) == pytest.approx(100 * 0.4 / 4)


@pytest.mark.parametrize("where", [0, -1])
def test_inl_finds_the_outlier_at_either_end(where):
    charges = np.arange(1.0, 10.0)
    peaks = charges.copy()
    peaks[where] += 0.5
    assert report.inl(charges, peaks) > 3.0


@pytest.mark.parametrize("charges, peaks", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [1, float("nan"), 3])])
def test_inl_refuses_short_or_garbled_input(charges, peaks):
    with pytest.raises(ValueError):
        report.inl(charges, peaks)


def test_lin_peaks_of_a_missing_file_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        report.lin_peaks(str(tmp_path / "lin.dat"))


# A SEARCH OFF ITS TARGET
def failed_point():
    return {"points": {"300k": {"failed": "the I_B search ended 0.05 off in log R_f"}}}


def test_failures_name_each_search_off_target(tt):
    _, result = tt
    assert report.failures({"tt": result}) == []
    assert report.failures({"ss": failed_point()}) == ["ss 300k: the I_B search ended 0.05 off in log R_f"]


def test_fault_table_prints_no_figure_for_a_failed_search(tt):
    _, result = tt
    text = report.format_faults({"tt": result}, {"input_quarter_width": {"tt": failed_point()},
                                                 "mp0_four_times_width": {"tt": failed_point()}})
    assert text.count("no figure") == 5
    assert "| yes |" not in text


# THE ROW'S ENC FIGURE
def figures(chain, referred):
    return enc.Enc(enc_chain_e=chain, enc_input_e=referred, enc_direct_e=700.0, noise_v=0, peak_v=0,
                   noise_input_a=0, peak_input_a=0, noise_direct_v=0, peak_direct_v=0)


@pytest.mark.parametrize("chain, referred, fails", [(610.0, 590.0, True), (590.0, 610.0, True), (590.0, 595.0, False)])
def test_quarter_width_fault_judged_on_the_larger_figure(chain, referred, fails):
    clean = {"tt": {"enc": figures(500.0, 520.0), "points": {}}}
    faults = {"input_quarter_width": {"tt": {"enc": figures(chain, referred), "points": {}}},
              "mp0_four_times_width": {"tt": {"points": {}}}}
    line = next(line for line in report.format_faults(clean, faults).splitlines() if line.startswith("| M1 at W/4"))
    assert f"| {chain:.0f} / {referred:.0f} / {max(chain, referred):.0f} |" in line
    assert line.endswith("| yes |" if fails else "| no |")


def test_report_prints_both_figures_and_the_larger(tt):
    _, result = tt
    total = result["enc"]
    text = report.format_report({"tt": result})
    assert f"| {total.enc_chain_e:.0f} |" in text and f"| {total.enc_input_e:.0f} |" in text
    assert f"| row's figure, the larger ({total.row_kind}) | {max(total.enc_chain_e, total.enc_input_e):.0f} |" in text


@pytest.mark.parametrize("value, words", [(540.0, "met"), (540.2, "missed by 0.2 e"), (539.9, "met")])
def test_enc_aim_just_either_side(value, words):
    assert report._aim(value) == words


def test_sizing_command_refuses_a_missing_sizes_file(tmp_path, capsys):
    from bigrid import cli
    code = cli.main(["sizing", "--corners", "tt", "--params", str(tmp_path / "none.toml"),
                     "--work", str(tmp_path / "work"), "--out", str(tmp_path / "report.md")])
    assert code == 1 and "no sizes file" in capsys.readouterr().out
    assert not (tmp_path / "report.md").exists()


def test_weak_slope_reads_the_table_of_the_drawn_mp_f():
    longer = {"model": "pfet_01v8_lvt", "l": 1.0, "finger_w": 1.0}
    assert report.weak_slope("tt", longer) != pytest.approx(report.weak_slope("tt"), rel=0.05)
    assert report.weak_slope("tt", dict(sizer.MP)) == report.weak_slope("tt")

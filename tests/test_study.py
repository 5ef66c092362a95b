import math
import os

import numpy as np
import pytest

from bigrid.sizing import enc
from bigrid.tia import study
from bigrid.tia.study import StudyError

PF = 1e-12


def clean_result(enc_e=500.0):
    point = {"idd": 150e-6, "i_b": 200e-9, "worst": ("MPF", 0.18), "parts": {"g_m1": 3e-3},
             "regions": {"M1": {"gm_id": 22.0, "margin": 0.2}, "MD2": {"gm_id": 14.0, "margin": 0.25}}}
    return {"points": {"300k": point},
            "enc": enc.Enc(enc_chain_e=enc_e, enc_input_e=enc_e, enc_direct_e=700.0, noise_v=1e-4, peak_v=2e-7,
                           noise_input_a=1e-13, peak_input_a=2e-13, noise_direct_v=1e-4, peak_direct_v=1e-7),
            "enc_split": {"M1": 300.0, "MD2": 200.0, "MPF": 250.0, "MB2A": 150.0, "MB2B": 100.0}}


# NOISE SLOPE
def test_slope_of_a_straight_line():
    c_in = np.array([2, 4, 6, 8, 10]) * PF
    slope, intercept = study.noise_slope(c_in, 100 + 30 * c_in / PF)
    assert slope == pytest.approx(30.0, rel=1e-9)
    assert intercept == pytest.approx(100.0, rel=1e-9)


def test_slope_ignores_points_below_two_picofarad():
    c_in = np.array([0, 1, 1.99, 2, 5, 10]) * PF
    enc_e = 100 + 30 * c_in / PF
    enc_e[:3] = [900.0, 5.0, 4000.0]
    slope, intercept = study.noise_slope(c_in, enc_e)
    assert slope == pytest.approx(30.0, rel=1e-9)
    assert intercept == pytest.approx(100.0, rel=1e-9)


def test_slope_takes_points_in_any_order():
    c_in = np.array([10, 2, 6, 0, 4]) * PF
    assert study.noise_slope(c_in, 100 + 30 * c_in / PF)[0] == pytest.approx(30.0, rel=1e-9)


def test_slope_needs_two_values_from_two_picofarad():
    with pytest.raises(StudyError, match="two C_IN values"):
        study.noise_slope([0, 1 * PF, 2 * PF], [100, 130, 160])
    with pytest.raises(StudyError, match="two C_IN values"):
        study.noise_slope([1.999 * PF, 5 * PF], [160, 250])


def test_slope_refuses_unequal_or_garbled_lists():
    with pytest.raises(StudyError, match="against"):
        study.noise_slope([2 * PF, 4 * PF, 6 * PF], [160, 220])
    with pytest.raises(StudyError, match="not finite"):
        study.noise_slope([2 * PF, 4 * PF, 6 * PF], [160, float("nan"), 280])


# BUDGET SHARES
def test_shares_add_to_one_hundred():
    split = {"M1": 315.0, "MD2": 219.0, "MPF": 264.0, "MB2 stack": 208.0, "MD1": 3.25}
    result = study.shares(split)
    assert math.fsum(result.values()) == pytest.approx(100.0, abs=1e-9)
    assert result["M1"] == pytest.approx(100 * 315.0 ** 2 / sum(v ** 2 for v in split.values()))


def test_shares_do_not_depend_on_order():
    forward = {"M1": 315.0, "MPF": 264.0, "MD2": 219.0, "MB2 stack": 208.0}
    backward = dict(reversed(list(forward.items())))
    assert study.shares(forward) == study.shares(backward)
    assert study.shares({"a": 3.0, "b": 4.0}) == {"a": 36.0, "b": 64.0}
    assert study.shares({"b": 4.0, "a": 3.0}) == {"a": 36.0, "b": 64.0}


def test_shares_refuse_empty_negative_or_silent():
    with pytest.raises(StudyError, match="no devices"):
        study.shares({})
    with pytest.raises(StudyError, match="M1"):
        study.shares({"M1": -1.0, "MD2": 2.0})
    with pytest.raises(StudyError, match="MD2"):
        study.shares({"M1": 1.0, "MD2": float("inf")})
    with pytest.raises(StudyError, match="no noise power"):
        study.shares({"M1": 0.0, "MD2": 0.0})


def test_group_split_adds_in_power_and_names_a_missing_device():
    groups = study.group_split(clean_result()["enc_split"], study.SPLIT_GROUPS, "case")
    assert groups["MB2 stack"] == pytest.approx(math.hypot(150.0, 100.0))
    split = dict(clean_result()["enc_split"])
    del split["MB2B"]
    with pytest.raises(StudyError, match="MB2B"):
        study.group_split(split, study.SPLIT_GROUPS, "case")
    with pytest.raises(StudyError, match="no ENC split"):
        study.group_split(None, study.SPLIT_GROUPS, "case")


# MISSING OR GARBLED RESULTS
def test_enc_of_a_clean_result():
    assert study.enc_of(clean_result(512.0), "tt") == 512.0


def test_a_corner_without_enc_fails():
    result = clean_result()
    del result["enc"]
    with pytest.raises(StudyError, match="tt: no ENC"):
        study.enc_of(result, "tt")


@pytest.mark.parametrize("value", [float("nan"), 0.0, -3.0, "512", None])
def test_a_garbled_enc_fails(value):
    result = clean_result()
    result["enc"] = enc.Enc(enc_chain_e=value, enc_input_e=value, enc_direct_e=0, noise_v=0, peak_v=0,
                            noise_input_a=0, peak_input_a=0, noise_direct_v=0, peak_direct_v=0)
    with pytest.raises(StudyError, match="not a positive number"):
        study.enc_of(result, "ss")


def test_a_missed_search_refuses_the_enc():
    result = clean_result()
    result["points"]["300k"] = {"failed": "the I_B search ended 0.3 off in log R_f"}
    with pytest.raises(StudyError, match="I_B search"):
        study.enc_of(result, "ff")
    result["points"] = {}
    with pytest.raises(StudyError, match="300 kOhm"):
        study.enc_of(result, "ff")
    with pytest.raises(StudyError, match="no result"):
        study.enc_of(None, "ff")


def test_a_failed_run_is_kept_with_its_reason(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "sizing.out").write_text("Circuit: probe\nFatal: Pclm = -0.12 is not positive.\n")
    reason = study.failure_reason("ngspice failed (exit 1)", str(folder))
    assert "Pclm" in reason
    assert study.failure_reason("ngspice failed (exit 1)", str(tmp_path / "absent")) == "ngspice failed (exit 1)"
    assert study.summary({"label": "M1 L = 0.15 um", "error": reason}) == {"failed": reason}


def test_a_budget_of_a_failed_run_fails():
    with pytest.raises(StudyError, match="committed, ss: ngspice"):
        study.budget({"label": "committed, ss", "error": "ngspice failed (exit 1)"})


# SOURCES OF ONE DEVICE
def write_run(folder, m1_sources, total_scale=1.0):
    freq = np.geomspace(1e3, 1e9, 121)
    name = "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt"
    columns = {"frequency": freq}
    total = np.sqrt(sum(values ** 2 for values in m1_sources.values())) * total_scale
    columns["onoise_spectrum"] = total
    columns[name] = total
    for source, values in m1_sources.items():
        columns[f"{name}.{source}"] = values
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "noise.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "ac_300k.dat"), "w") as handle:
        handle.write("frequency vr(outv) vi(outv)\n")
        for f in freq:
            handle.write(f"{f:.9e} {-3e5:.9e} {0.0:.9e}\n")
    return freq


def design_m1():
    return {"devices": {"M1": {"model": "nfet_01v8_lvt"}}}


def test_source_split_of_m1(tmp_path):
    freq = np.geomspace(1e3, 1e9, 121)
    thermal = np.full(freq.shape, 2e-6)
    flicker = 2e-6 * np.sqrt(1e5 / freq)
    gate = np.full(freq.shape, 1e-7)
    write_run(str(tmp_path), {"id": thermal, "1overf": flicker, "igs": gate, "rg": gate})
    split = study.source_split(str(tmp_path), design_m1(), "M1")
    assert set(split) == {"thermal", "1/f", "other"}
    assert split["thermal"] > split["1/f"] > split["other"] > 0
    assert split["other"] == pytest.approx(math.sqrt(2) * split["thermal"] * 1e-7 / 2e-6, rel=1e-6)


def test_source_split_needs_the_thermal_column(tmp_path):
    freq = np.geomspace(1e3, 1e9, 121)
    write_run(str(tmp_path), {"1overf": 1e-6 * np.sqrt(1e5 / freq), "igs": np.full(freq.shape, 1e-7)})
    with pytest.raises(StudyError, match=r"\.id"):
        study.source_split(str(tmp_path), design_m1(), "M1")


def test_source_split_refuses_sources_that_miss_the_total(tmp_path):
    freq = np.geomspace(1e3, 1e9, 121)
    write_run(str(tmp_path), {"id": np.full(freq.shape, 2e-6), "1overf": 1e-6 * np.sqrt(1e5 / freq)},
              total_scale=1.2)
    with pytest.raises(StudyError, match="add up"):
        study.source_split(str(tmp_path), design_m1(), "M1")


# FORMAT
@pytest.mark.parametrize("value, text", [(512.2, "512"), (1234.0, "1230"), (0.18205, "0.182"), (99.96, "100"),
                                         (30.04, "30.0"), (-6.204, "-6.20"), (0, "0")])
def test_three_significant_figures(value, text):
    assert study.three(value) == text


def test_clear_removes_an_earlier_run_only(tmp_path):
    for name in ("noise.dat", "ac_300k.dat", "sizing.sp", "sizing.out", "bigrid_tia.spice"):
        (tmp_path / name).write_text("old\n")
    study.clear(str(tmp_path))
    assert sorted(os.listdir(tmp_path)) == ["bigrid_tia.spice"]
    study.clear(str(tmp_path / "absent"))

import pytest

from bigrid.tia import attempts, sizer
from bigrid.tia.study import StudyError


def test_choices_are_put_back():
    ratio, fingers = sizer.RATIO, sizer.MD["fingers"]
    with attempts.choices({"RATIO": 16, "MD.fingers": 3}):
        assert (sizer.RATIO, sizer.MD["fingers"]) == (16, 3)
    assert (sizer.RATIO, sizer.MD["fingers"]) == (ratio, fingers)


def test_unknown_choice_fails_and_changes_nothing():
    ratio = sizer.RATIO
    with pytest.raises(StudyError, match="no design choice RATI0"):
        with attempts.choices({"RATIO": 4, "RATI0": 16}):
            pass
    assert sizer.RATIO == ratio


def test_refused_sizing_is_kept_with_its_reason(tmp_path):
    attempt = attempts.prepare(1, "past the supply row", {"i_d": 180e-6}, str(tmp_path))
    assert "above the 200 uA supply row" in attempt["refused"]


def corner(chain, referred, idd, id_pin, margin, pm, rise):
    point = {"idd": idd, "nodes": {"id": id_pin}, "worst": ("MB2A", margin), "pm_loop": pm}
    figures = type("Figures", (), {"enc_chain_e": chain, "enc_input_e": referred})
    return {"points": {"300k": point}, "enc": figures, "rise_ns": rise}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_in_both_orders(first, second):
    cases = [corner(500, 520, 180e-6, 0.15, 0.030, 85.0, 4.8), corner(505, 515, 184e-6, 0.13, 0.020, 84.0, 5.0)]
    lin = [{"inl_pct": 2.3}, {"inl_pct": 1.7}]
    summary = attempts.summarise({"tt": cases[first], "ff": cases[second]},
                                 {"tt": lin[first], "ff": lin[second]})
    assert summary["idd"] == 184e-6 and summary["id_pin"] == 0.13
    assert summary["worst"] == ("MB2A", 0.020) and summary["pm"] == 84.0
    assert summary["rise"] == 5.0 and summary["inl"] == 2.3


def test_table_prints_the_larger_figure_of_the_worst_corner():
    row = {"label": "case", "enc": {"tt": (500.0, 530.0), "ss": (545.0, 520.0), "ff": (490.0, 510.0)},
           "idd": 184e-6, "id_pin": 0.139, "worst": ("MB2A", 0.022), "pm": 85.4, "rise": 4.9, "inl": 2.34}
    line = attempts.table([row])[2]
    assert "| 500 / 530, 545 / 520, 490 / 510 | 545 |" in line


def test_unknown_field_fails():
    with pytest.raises(StudyError, match="MD.fingerz"):
        with attempts.choices({"MD.fingerz": 3}):
            pass

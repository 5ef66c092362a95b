import os

import pytest

from bigrid.sizing import ngspice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{line}
.endc
.end
"""


def test_values_of_a_clean_run(tmp_path):
    log = ngspice.run(DIVIDER.format(line="echo vb = $&v(b)"), str(tmp_path), "divider")
    assert ngspice.values(log, ["vb"])["vb"] == pytest.approx(0.5)


def test_missing_value_fails(tmp_path):
    log = ngspice.run(DIVIDER.format(line="echo vb = $&v(b)"), str(tmp_path), "divider")
    with pytest.raises(ngspice.SimulationError, match="no value for va"):
        ngspice.values(log, ["va"])


def test_error_line_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(DIVIDER.format(line="echo vx = $&v(nonode)"), str(tmp_path), "divider")


def test_failed_measure_fails_the_run(tmp_path):
    deck = DIVIDER.replace("op\n", "dc v1 0 1 0.5\n").format(line="meas dc vx when v(b)=2")
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.run(deck, str(tmp_path), "divider")


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError, match="unknown corner"):
        ngspice.lib_line("nokit")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency a\n", "no data rows"),
    ("frequency a\n1 2\n2 nan\n", "not finite"),
    ("frequency a\n1 2\n2 x\n", "not a number"),
])
def test_bad_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.read_wrdata(str(path))


# THE KIT'S COMPATIBILITY MODE
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_fingers_are_binned_on_their_own_width(tmp_path):
    with open(os.path.join(CASES, "ngspice_four_fingers.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = "* four fingers against one\n" + ngspice.lib_line("tt") + "\n" + body
    found = ngspice.values(ngspice.run(deck, str(tmp_path), "fingers"), ["id_four", "id_one", "vth_four", "vth_one"])
    assert found["vth_four"] == pytest.approx(found["vth_one"], abs=1e-6)
    assert found["id_four"] / found["id_one"] == pytest.approx(4.0, rel=1e-3)
    assert "No compatibility mode" not in (tmp_path / "fingers.out").read_text()


@pytest.mark.parametrize("case", ["ngspice_no_mode.out", "ngspice_echoed_mode.out"])
def test_log_without_the_mode_is_refused(case):
    with open(os.path.join(CASES, case)) as handle:
        log = handle.read()
    with pytest.raises(ngspice.SimulationError, match="Compatibility modes selected: hs a"):
        ngspice.check_mode(log, case)


def test_log_with_the_mode_passes():
    with open(os.path.join(CASES, "ngspice_mode.out")) as handle:
        log = handle.read()
    ngspice.check_mode(log, "ngspice_mode.out")
    assert ngspice.values(log, ["vb"])["vb"] == pytest.approx(0.5)


def test_run_without_the_kit_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SPICEINIT", "set ng_nomodcheck\n")
    with pytest.raises(ngspice.SimulationError, match="binned on their total W"):
        ngspice.run(DIVIDER.format(line="echo vb = $&v(b)"), str(tmp_path), "divider")

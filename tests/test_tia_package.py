import os
import re
import shutil
import subprocess
import sys
import types

import pytest

import bigrid.tia
from bigrid.tia import attempts, sizer
from conftest import imported_modules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIZING = os.path.join(ROOT, "bigrid", "sizing")
SIZING_MODULES = {"gmid.py", "equations.py", "enc.py", "ngspice.py"}


# IMPORT DIRECTION
def upward_imports(folder, package="bigrid.sizing"):
    """(file, module) for each import of bigrid.tia under FOLDER; a folder without its modules fails."""
    sources = sorted(os.path.relpath(os.path.join(where, name), folder)
                     for where, _, names in os.walk(folder) for name in names if name.endswith(".py"))
    missing = SIZING_MODULES - {os.path.basename(name) for name in sources}
    if missing:
        raise FileNotFoundError(f"{folder}: no {', '.join(sorted(missing))}; the direction cannot be read")
    wrong = []
    for name in sources:
        inner = ".".join([package] + os.path.dirname(name).split(os.sep)) if os.path.dirname(name) else package
        for module in sorted(imported_modules(os.path.join(folder, name), inner)):
            if module == "bigrid.tia" or module.startswith("bigrid.tia."):
                wrong.append((name, module))
    return wrong


def test_no_sizing_module_imports_the_amplifier():
    assert upward_imports(SIZING) == []


@pytest.mark.parametrize("line", ["from bigrid import tia", "from bigrid.tia import sizer",
                                  "import bigrid.tia.report", "from ..tia import sizer", "from .. import tia"])
def test_a_sizing_module_that_imports_the_amplifier_is_found(tmp_path, line):
    folder = tmp_path / "sizing"
    shutil.copytree(SIZING, folder, ignore=shutil.ignore_patterns("tables", "__pycache__"))
    path = folder / "equations.py"
    path.write_text(path.read_text() + f"\n{line}\n")
    assert {name for name, _ in upward_imports(str(folder))} == {"equations.py"}


LOADED = ("import importlib, sys; "
          "[importlib.import_module('bigrid.sizing.' + name) for name in ('gmid', 'equations', 'enc', 'ngspice')]; "
          "print(' '.join(sorted(name for name in sys.modules if name.startswith('bigrid.tia'))) or 'none')")


def tia_modules_loaded(root):
    """The bigrid.tia modules in sys.modules after importing every sizing module from ROOT."""
    run = subprocess.run([sys.executable, "-c", LOADED], cwd=root, env={**os.environ, "PYTHONPATH": root},
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout.split()


def test_importing_the_sizing_modules_loads_nothing_of_the_amplifier():
    assert tia_modules_loaded(ROOT) == ["none"]


def test_an_import_the_source_reading_misses_is_loaded(tmp_path):
    shutil.copytree(os.path.join(ROOT, "bigrid"), tmp_path / "bigrid",
                    ignore=shutil.ignore_patterns("tables", "__pycache__"))
    path = tmp_path / "bigrid" / "sizing" / "equations.py"
    path.write_text(path.read_text() + "\nimport importlib\nimportlib.import_module('bigrid.tia.sizer')\n")
    assert upward_imports(str(tmp_path / "bigrid" / "sizing")) == []
    assert "bigrid.tia.sizer" in tia_modules_loaded(str(tmp_path))


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: an import inside a function, by a module name built at run time, is neither read from the "
    "source nor loaded by importing the module, so both direction tests pass it"))
def test_an_import_by_a_built_name_inside_a_function_is_found(tmp_path):
    shutil.copytree(os.path.join(ROOT, "bigrid"), tmp_path / "bigrid",
                    ignore=shutil.ignore_patterns("tables", "__pycache__"))
    path = tmp_path / "bigrid" / "sizing" / "equations.py"
    path.write_text(path.read_text() + "\n\ndef amplifier():\n"
                    "    import importlib\n    return importlib.import_module('bigrid.' + 'tia')\n")
    found = upward_imports(str(tmp_path / "bigrid" / "sizing"))
    assert found or tia_modules_loaded(str(tmp_path)) != ["none"]


def test_a_sizing_folder_without_its_modules_fails(tmp_path):
    (tmp_path / "gmid.py").write_text("import math\n")
    with pytest.raises(FileNotFoundError, match="enc.py, equations.py, ngspice.py"):
        upward_imports(str(tmp_path))


# THE DESIGN CHOICES THAT size() READS (D35)
def test_the_package_binds_no_name_of_the_sizer():
    """bigrid.tia holds its modules and nothing else, so no name there can hide sizer's choices."""
    public = {name: value for name, value in vars(bigrid.tia).items() if not name.startswith("_")}
    assert not [name for name, value in public.items() if not isinstance(value, types.ModuleType)]
    assert isinstance(bigrid.tia.sizer, types.ModuleType) and callable(sizer.size)


@pytest.mark.parametrize("settings, ratio", [
    (dict(attempts.BEFORE), 8),
    ({**attempts.BEFORE, "i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.03}, 16),
])
def test_a_ratio_set_as_the_attempts_set_it_reaches_size(settings, ratio):
    settings = dict(settings)
    inputs = {key: settings.pop(key) for key in attempts.INPUTS}
    with attempts.choices(settings):
        design = sizer.size(**inputs)
    md1, md2 = design["devices"]["MD1"], design["devices"]["MD2"]
    assert design["bias"]["ratio"] == ratio
    assert md2["units"] == ratio * md1["units"]
    assert md1["fingers"] == md2["fingers"] == settings["MD.fingers"]


def test_180_ua_at_1_to_8_is_refused_through_the_attempts():
    attempt = attempts.prepare(1, "180 uA at 1:8", {"i_d": 180e-6}, "/nonexistent")
    assert "1:8 reference" in attempt["refused"] and "supply row" in attempt["refused"]


@pytest.mark.parametrize("changes, field, expected", [
    ({"CORNER": "ss"}, ("inputs", "corner"), "ss"),
    ({"RESISTOR.width": 0.7}, ("filters", "r_ohm"), None),
])
def test_the_corner_and_resistor_width_are_read_at_each_call(changes, field, expected):
    before = sizer.size()
    with attempts.choices(changes):
        after = sizer.size()
    table, key = field
    assert after[table][key] != before[table][key]
    if expected is not None:
        assert after[table][key] == expected
    assert sizer.size()[table][key] == before[table][key]


# VIEWS WITHOUT SIZING (D36)
def quarter_m1(tmp_path):
    text = open(sizer.PARAMS).read()
    section = re.search(r"\[devices\.M1\]\n(.*?)\n\n", text, re.S)
    fields = dict(line.split(" = ") for line in section.group(1).splitlines())
    quarter = float(fields["finger_w"]) / 4
    edited = section.group(0).replace(f"finger_w = {fields['finger_w']}\n", f"finger_w = {quarter:g}\n")
    assert edited != section.group(0)
    path = tmp_path / "bigrid_tia.toml"
    path.write_text(text.replace(section.group(0), edited))
    return str(path), quarter, int(fields["fingers"]) * int(fields["units"])


def netlist_sizes(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [f"X{name}"])
    values = dict(re.findall(r"\b(W|nf)=([0-9.eE+-]+)", line))
    return float(values["W"]), int(values["nf"])


def test_views_only_keeps_the_edited_finger_width_and_the_bias(tmp_path, monkeypatch):
    params, quarter, fingers = quarter_m1(tmp_path)
    with open(sizer.BIAS, "rb") as handle:
        bias = handle.read()
    stamp = os.stat(sizer.BIAS).st_mtime_ns

    def refuse(*args, **kwargs):
        raise AssertionError("--views-only called size()")
    monkeypatch.setattr(sizer, "size", refuse)
    netlist = tmp_path / "cells" / "bigrid_tia.spice"
    assert sizer.main(["--views-only", "--params", params, "--schematic", str(tmp_path / "xschem" / "bigrid_tia.sch"),
                       "--netlist", str(netlist)]) == 0
    w, nf = netlist_sizes(netlist.read_text(), "M1")
    assert nf == fingers and w / nf == pytest.approx(quarter, rel=1e-9)
    committed_w, committed_nf = netlist_sizes(open(sizer.NETLIST).read(), "M1")
    assert committed_nf == nf and committed_w == pytest.approx(4 * w, rel=1e-9)
    with open(sizer.BIAS, "rb") as handle:
        assert handle.read() == bias
    assert os.stat(sizer.BIAS).st_mtime_ns == stamp
    assert sorted(os.listdir(tmp_path)) == ["bigrid_tia.toml", "cells", "xschem"]


@pytest.mark.parametrize("case, message", [
    (None, "no sizes file"),
    ("tia_sizes_garbled.toml", "not TOML"),
    ("tia_sizes_missing_device.toml", "missing devices"),
])
def test_views_only_refuses_a_missing_or_garbled_sizes_file(tmp_path, capsys, case, message):
    params = str(tmp_path / "absent.toml") if case is None else os.path.join(CASES, case)
    netlist = tmp_path / "bigrid_tia.spice"
    assert sizer.main(["--views-only", "--params", params, "--schematic", str(tmp_path / "bigrid_tia.sch"),
                       "--netlist", str(netlist)]) == 1
    assert message in capsys.readouterr().out
    assert not netlist.exists() and not (tmp_path / "bigrid_tia.sch").exists()


@pytest.mark.parametrize("option", [["--i-d", "150e-6"], ["--i-d", "185e-6"], ["--bias", "/nonexistent/bias.inc"]])
def test_views_only_takes_no_sizing_input(tmp_path, option):
    with pytest.raises(SystemExit):
        sizer.main(["--views-only", *option, "--params", sizer.PARAMS,
                    "--netlist", str(tmp_path / "n.spice"), "--schematic", str(tmp_path / "bigrid_tia.sch")])
    assert os.listdir(tmp_path) == []


def edited(tmp_path, device, old, new):
    text = open(sizer.PARAMS).read()
    section = re.search(rf"\[devices\.{device}\]\n.*?(?:\n\n|\Z)", text, re.S).group(0)
    assert old in section
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(section, section.replace(old, new)))
    return str(path)


@pytest.mark.parametrize("device, old, new, message", [
    ("M1", "finger_w = 5\n", 'finger_w = "5"\n', "not a positive length"),
    ("M1", "finger_w = 5\n", "finger_w = -5\n", "not a positive length"),
    ("M1", "fingers = 42\n", 'fingers = "42"\n', "not a whole count"),
    ("M1", "fingers = 42\n", "fingers = 2.5\n", "not a whole count"),
    ("MD2", "units = 16\n", "units = true\n", "not a whole count"),
    ("M1", 'd = "X"\n', 'd = "XX"\n', "expected"),
    ("RFB", "l = 135.605\n", "l = 0.495\n", "at least 0.5 um"),
    ("RFB", 'model = "res_xhigh_po_0p35"\n', "model = 3\n", "not a device name"),
])
def test_a_garbled_value_in_the_sizes_file_is_refused(tmp_path, device, old, new, message):
    with pytest.raises(sizer.SizingError, match=message):
        sizer.read_params(edited(tmp_path, device, old, new))


def test_the_least_resistor_length_passes(tmp_path):
    assert sizer.read_params(edited(tmp_path, "RFB", "l = 135.605\n", "l = 0.5\n"))["devices"]["RFB"]["l"] == 0.5


def test_a_folder_given_as_the_sizes_file_is_refused(tmp_path):
    with pytest.raises(sizer.SizingError, match="cannot read"):
        sizer.read_params(str(tmp_path))


def test_a_schematic_of_another_name_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        sizer.main(["--views-only", "--schematic", str(tmp_path / "other.sch"), "--netlist", str(tmp_path / "n.spice")])
    assert os.listdir(tmp_path) == []


def test_sizing_writes_every_file_where_it_is_told(tmp_path):
    stamps = {path: os.stat(path).st_mtime_ns for path in (sizer.PARAMS, sizer.BIAS, sizer.SCHEMATIC, sizer.NETLIST)}
    assert sizer.main(["--params", str(tmp_path / "sizes.toml"), "--bias", str(tmp_path / "bias.inc"),
                       "--schematic", str(tmp_path / "bigrid_tia.sch"), "--netlist", str(tmp_path / "n.spice")]) == 0
    assert sorted(os.listdir(tmp_path)) == ["bias.inc", "bigrid_tia.sch", "n.spice", "sizes.toml"]
    assert {path: os.stat(path).st_mtime_ns for path in stamps} == stamps
    assert (tmp_path / "bias.inc").read_bytes() == open(sizer.BIAS, "rb").read()


@pytest.mark.parametrize("views_only", [True, False])
def test_an_output_folder_that_is_a_file_is_refused(tmp_path, capsys, views_only):
    (tmp_path / "file").write_text("")
    folder = tmp_path / "file"
    options = ["--views-only"] if views_only else ["--params", str(tmp_path / "s.toml"), "--bias", str(folder / "b.inc")]
    assert sizer.main([*options, "--schematic", str(folder / "bigrid_tia.sch"), "--netlist", str(folder / "n.spice")]) == 1
    assert "error:" in capsys.readouterr().out
    assert not (tmp_path / "s.toml").exists()

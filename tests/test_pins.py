import os
import subprocess
import sys

from bigrid import checks

from conftest import patched_copy

PORTS = ["GB", "IB", "IN", "NB1", "NB2", "VSS"]


def test_ib_sink_pins_shifted_fails_the_pins_check(tmp_path):
    copy, env = patched_copy(tmp_path, "ib_sink_pins_shifted")
    run = subprocess.run([sys.executable, "-m", "bigrid.tia.blocks", "--out", "out", "--backend", "laygo2",
                          "--only", "tia_ib_sink"], cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    failures = checks.run(os.path.join(copy, "out", "gds", "tia_ib_sink.gds"))
    assert failures and all(line.startswith("tia_ib_sink: pins: met2 pin of ") for line in failures), failures

    # 0.70 um right, less the 0.16 um that each met2 line reaches past its pin
    for port in PORTS:
        assert any(f"pin of {port} " in line and "runs off its met2" in line and "0.540 um by 0.260 um" in line
                   for line in failures), port

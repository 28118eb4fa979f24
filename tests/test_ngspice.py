import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ngspice  # noqa: E402


def test_process_cpu_time_counts_children():
    before = ngspice.process_cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    spent = ngspice.process_cpu_seconds() - before
    # the child spends about a second; a count of this process alone would stay near zero
    assert 0.2 < spent < 20

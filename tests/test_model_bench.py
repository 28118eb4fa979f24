import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model_bench  # noqa: E402


class Eye:
    """Stands in for a statistical eye with a fixed width at 1e-12."""

    def __init__(self, width):
        self.width = width

    def width_ui(self):
        return self.width


def test_open_eye_is_trained():
    assert model_bench.closed_eye(Eye(0.76), 2) is None
    # one grid step open is still an eye to centre on
    assert model_bench.closed_eye(Eye(0.02), 2) is None


def test_closed_eye_is_not_trained():
    reason = model_bench.closed_eye(Eye(0.0), 2)
    assert reason.startswith("wake not run") and "boost 2" in reason and "0.0000 UI" in reason


def test_unreadable_width_is_not_trained():
    assert model_bench.closed_eye(Eye(math.nan), 1) is not None
    assert model_bench.closed_eye(Eye(-0.1), 1) is not None

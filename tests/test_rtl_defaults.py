import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.defaults import BOOST_DEFAULT, CTLE_OFFSET_MID, DECISION_WORDS, SETTLE_WAIT_WORDS, TRIM_MID  # noqa: E402

PARAMETER = re.compile(r"localparam\s+(?:logic\s*\[\d+:0\]|int)\s+(\w+)\s*=\s*(?:\d+'d)?(\d+)\s*;")


def package_values(text):
    """Decimal localparams of the RTL package, by name."""
    return {name: int(value) for name, value in PARAMETER.findall(text)}


def test_parser_reads_sized_and_integer_values():
    text = "localparam logic [1:0] BOOST_DEFAULT_2G = 2'd3;\n  localparam int RUN_WORDS = 16;"
    assert package_values(text) == {"BOOST_DEFAULT_2G": 3, "RUN_WORDS": 16}


def test_parser_skips_a_garbled_line():
    assert "SETTLE_WAIT_WORDS" not in package_values("localparam logic [7:0] SETTLE_WAIT_WORDS = 8'h20;")


def test_rtl_reset_values_match_the_model_defaults():
    values = package_values((ROOT / "rtl" / "rx_pkg.sv").read_text())
    expected = {"BOOST_DEFAULT_2G": BOOST_DEFAULT[2e9], "BOOST_DEFAULT_1G": BOOST_DEFAULT[1e9],
                "SETTLE_WAIT_WORDS": SETTLE_WAIT_WORDS, "OFFSET_MID": CTLE_OFFSET_MID, "TRIM_MID": TRIM_MID,
                "DECISION_WORDS": DECISION_WORDS}
    for name, value in expected.items():
        assert name in values, f"{name} missing from the RTL package"
        assert values[name] == value, f"{name} is {values[name]} in the RTL and {value} in the model defaults"


def test_lp_mode_boost_default_is_zero():
    # lp_mode forces boost 0, so the 1 Gb/s default must agree
    assert BOOST_DEFAULT[1e9] == 0

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import net_caps  # noqa: E402
from net_caps import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "net_caps"
PAIRS = [("inp", "inn"), ("src_p", "src_n")]


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9)


def test_totals_of_known_netlist():
    total = net_caps.totals(net_caps.read_caps(CASES / "pair.spice"))
    assert total["inp"] == femto(15)
    assert total["inn"] == femto(12)
    # the continued card and the self capacitor of src_p
    assert total["src_n"] == femto(19)
    assert total["src_p"] == femto(18)
    assert total["vdd"] == femto(30)


def test_mismatch_of_known_pair():
    entries = net_caps.balance(net_caps.read_caps(CASES / "pair.spice"), PAIRS, [])
    inputs = entries[0]
    assert inputs["total"] == (femto(15), femto(12))
    assert inputs["mismatch"] == pytest.approx(3 / 13.5 * 100)
    # inp to src_n is matched against inn to src_p, which has none
    assert inputs["others"]["src_n"] == ("src_p", femto(1), 0.0)
    assert inputs["others"]["vss"] == ("vss", femto(4), femto(2))


@pytest.mark.parametrize("pairs", [PAIRS, [("inn", "inp"), ("src_n", "src_p")]])
def test_swapped_pair_gives_same_mismatch(pairs):
    entries = net_caps.balance(net_caps.read_caps(CASES / "pair.spice"), pairs, [])
    assert entries[0]["mismatch"] == pytest.approx(22.222, abs=1e-3)
    assert entries[1]["mismatch"] == pytest.approx(100 / 18.5, abs=1e-3)
    assert sorted(entries[0]["total"]) == [femto(12), femto(15)]


def test_check_fails_over_the_limit(capsys):
    arguments = [str(CASES / "pair.spice"), "--check", "--pair", "inp", "inn", "--pair", "src_p", "src_n"]
    assert net_caps.main(arguments) == 1
    assert "inp/inn, src_p/src_n" in capsys.readouterr().err
    arguments = [str(CASES / "pair.spice"), "--check", "--pair", "vdd", "vdd"]
    assert net_caps.main(arguments) == 0


@pytest.mark.parametrize("name", ["missing.spice", "garbled.spice", "nocaps.spice"])
def test_missing_or_garbled_netlist_fails(name):
    with pytest.raises(NetlistError):
        net_caps.read_caps(CASES / name)
    assert net_caps.main([str(CASES / name)]) == 2


def test_pair_missing_from_netlist_fails():
    with pytest.raises(NetlistError):
        net_caps.balance(net_caps.read_caps(CASES / "pair.spice"), [("outp", "outn")], [])


def test_sampler_pairs_are_checked(capsys):
    assert net_caps.main([str(CASES / "sampler.spice"), "--cell", "rx_sampler", "--check"]) == 1
    captured = capsys.readouterr()
    assert "over the limit: intp/intn" in captured.err
    assert "regp/regn" not in captured.err
    assert "mismatch   9.5 %" in captured.out
    # winp and winn are mirrored, so regp to winp is matched against regn to winn
    entries = net_caps.balance(net_caps.read_caps(CASES / "sampler.spice"), *net_caps.CELLS["rx_sampler"])
    regen = next(entry for entry in entries if entry["pair"] == ("regp", "regn"))
    assert regen["others"]["winp"] == ("winn", femto(1), femto(1))


def test_sampler_netlist_lacks_the_ctle_pairs():
    assert net_caps.main([str(CASES / "sampler.spice"), "--check"]) == 2
    with pytest.raises(SystemExit):
        net_caps.main([str(CASES / "sampler.spice"), "--cell", "rx_unknown"])

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sampler  # noqa: E402
from sampler import SamplerError  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "behavioural_cells.spice"


def log_text(steps, least=None, largest=None):
    lines = [f"step_code{code} = {step}" for code, step in enumerate(steps)]
    lines += [f"offset_step_mv = {min(steps) if least is None else least}",
              f"offset_step_max_mv = {max(steps) if largest is None else largest}",
              "input_cm_v = 0.708", "dac_margin_mv = 141.2", "trim_range_mv = 42.16", "resolve_ps = 386.2",
              "kickback_mv = 1.87", "input_cap_ff = 19.8", "Note: a line that is no figure"]
    return "\n".join(lines) + "\n"


STEPS = [5.89, 5.80, 5.70, 5.61, 5.61, 5.52, 5.61, 5.42, 5.52, 5.52, 5.61, 5.61, 5.70, 5.70, 5.80]


def test_figures_known_answer():
    found = sampler.figures(log_text(STEPS))
    assert found["offset_step_mv"] == 5.42 and found["offset_step_max_mv"] == 5.89
    assert found["step_code7"] == 5.42 and found["input_cm_v"] == 0.708


@pytest.mark.parametrize("least, largest", [(5.52, None), (None, 5.80), (5.89, 5.42)])
def test_figures_refuse_extremes_that_the_steps_do_not_give(least, largest):
    with pytest.raises(SamplerError):
        sampler.figures(log_text(STEPS, least, largest))


def test_figures_refuse_a_missing_step_or_figure():
    text = log_text(STEPS)
    with pytest.raises(SamplerError):
        sampler.figures(text.replace("step_code14 = 5.8\n", ""))
    with pytest.raises(SamplerError):
        sampler.figures(text.replace("resolve_ps = 386.2\n", ""))
    with pytest.raises(SamplerError):
        sampler.figures("")


@pytest.mark.parametrize("value", ["x1", "nan", "inf"])
def test_figures_refuse_a_garbled_value(value):
    with pytest.raises(SamplerError):
        sampler.figures(log_text(STEPS).replace("kickback_mv = 1.87", f"kickback_mv = {value}"))


def test_forced_common_mode():
    assert sampler.forced_common_mode(None) is None
    assert sampler.forced_common_mode(" ") is None
    assert sampler.forced_common_mode("0.85") == 0.85
    for text in ("850", "0.1", "high"):
        with pytest.raises(SamplerError):
            sampler.forced_common_mode(text)


def test_trim_current_is_the_mean_of_both_samplers():
    assert sampler.trim_current({"trim_even_ua": 6.30, "trim_odd_ua": 6.20}) == pytest.approx(6.25e-6)
    assert sampler.trim_current({"trim_even_ua": 6.20, "trim_odd_ua": 6.30}) == pytest.approx(6.25e-6)


@pytest.mark.parametrize("even, odd", [(-6.3, -6.3), (0.0, 6.3), (6.3, 3.0)])
def test_trim_current_refuses_reversed_missing_or_unlike_currents(even, odd):
    with pytest.raises(SamplerError):
        sampler.trim_current({"trim_even_ua": even, "trim_odd_ua": odd})


def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    return {"header": str(header), "netlist": str(CELLS), "corner": "tt"}


def test_sampler_deck_takes_the_common_mode_and_current(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = sampler.sampler_deck(setup(tmp_path), 0.70783, 6.3017e-6)
    assert ".param input_cm=0.70783 trim_current=6.3017e-06" in text
    assert sampler.DEFAULTS not in text
    assert text.splitlines()[0] == "snapwakerx sampler testbench"
    assert f'.include "{CELLS}"' in text and "sg13g2_stdcell.spice" in text


def test_sampler_deck_refuses_a_deck_without_its_defaults(tmp_path, monkeypatch):
    deck = tmp_path / "sampler.sp"
    deck.write_text("title\n.param input_cm=0.8\n.end\n")
    monkeypatch.setattr(sampler, "DECK", deck)
    with pytest.raises(SamplerError):
        sampler.sampler_deck(setup(tmp_path), 0.8, 6.25e-6)


def test_front_end_deck_senses_each_trim_into_rx_bias(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = sampler.front_end_deck(setup(tmp_path))
    assert "vsense_even trim_even bias_even 0" in text and "vsense_odd trim_odd bias_odd 0" in text
    assert "xeven ctle_p ctle_n high even even_n low low low high trim_even vdd 0 rx_sampler" in text
    assert "vpins pins 0 0.2" in text and "rsource_p pins pin_p 50" in text

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import ctrl_settle  # noqa: E402

VDD = 1.2
TONE = ctrl_settle.TONE_HZ
REFERENCE = 0.15 * np.exp(0.3j)


def trace(change, settled_at, settle_after, stop=8e-6, step=2e-9):
    """A controlled run: en rises at 0.5 us, side at change; the tone is at the reference
    phasor except for settle_after seconds after each control edge, where it is halved."""
    time = np.arange(0, stop, step)
    en = np.where(time >= 0.5e-6, VDD, 0.0)
    side = np.where(time >= change, VDD, 0.0)
    settled = np.where(((time >= settled_at[0]) & (time < change)) | (time >= settled_at[1]), VDD, 0.0)
    scale = np.ones_like(time)
    for edge in (0.5e-6, change):
        scale[(time >= edge) & (time < edge + settle_after)] = 0.5
    vout = scale * np.real(REFERENCE * np.exp(2j * np.pi * TONE * time))
    return {"time": time, "vout": vout, "en": en, "range_b": np.zeros_like(time), "side": side,
            "settled": settled}


REFERENCES = {(0, 0): (REFERENCE, 0.0), (0, 1): (REFERENCE, 0.0)}


def test_a_late_settled_has_a_positive_margin():
    run = trace(change=4e-6, settled_at=(2.5e-6, 6e-6), settle_after=0.5e-6)
    margins = ctrl_settle.settle_margins(run, REFERENCES, VDD)
    assert len(margins) == 2
    assert all(margin > 0 for _, margin, _, _ in margins)
    # the output needs whole cycles from the change, so it settles within a cycle of 0.5 us
    took = margins[1][3]
    assert 0.5e-6 <= took <= 0.5e-6 + 2 / TONE


def test_an_early_settled_has_a_negative_margin():
    run = trace(change=4e-6, settled_at=(2.5e-6, 4.2e-6), settle_after=1.5e-6)
    margins = ctrl_settle.settle_margins(run, REFERENCES, VDD)
    assert margins[1][1] < 0


def test_a_step_in_the_mean_keeps_the_output_unsettled():
    run = trace(change=4e-6, settled_at=(2.5e-6, 4.5e-6), settle_after=0.0)
    late = (run["time"] >= 4e-6) & (run["time"] < 5.5e-6)
    run["vout"] = run["vout"] + np.where(late, 0.2 * abs(REFERENCE), 0.0)
    margins = ctrl_settle.settle_margins(run, REFERENCES, VDD)
    assert margins[1][1] < 0


def test_settled_in_a_setting_without_a_held_run_fails():
    run = trace(change=4e-6, settled_at=(2.5e-6, 6e-6), settle_after=0.5e-6)
    with pytest.raises(ctrl_settle.BenchError):
        ctrl_settle.settle_margins(run, {(0, 0): (REFERENCE, 0.0)}, VDD)


def test_too_few_settled_rises_fail():
    run = trace(change=4e-6, settled_at=(2.5e-6, 6e-6), settle_after=0.5e-6)
    with pytest.raises(ctrl_settle.BenchError):
        ctrl_settle.check_controls(run, VDD)


def test_pwl_steps_with_one_nanosecond_edges():
    text = ctrl_settle.pwl([(0, 0), (0.1, 1), (0.1, 1), (2.0, 0)], 1.2)
    assert text == "pwl(0 0 1e-07 0 1.01e-07 1.2 2e-06 1.2 2.001e-06 0)"


def test_input_vector_has_the_wrapper_width():
    wrapper = (ROOT / "tb" / "ormira_ctrl_cosim.sv").read_text()
    assert "[18:0] pins_in" in wrapper
    assert len(ctrl_settle.controller_inputs()) == 19
    assert ctrl_settle.controller_inputs()[:3] == ["clk", "rst_n", "rx_on"]

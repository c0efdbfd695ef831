import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import direction, draws, parameters, ppf, reference, search, stage  # noqa: E402
from model.network import Element, MultiPort, Network  # noqa: E402
from conftest import design_parameters  # noqa: E402


X = 0.01


# ONE STAGE AGAINST THE REFERENCE
def test_peak_sits_at_b_max():
    b = np.linspace(0.99, 1.01, 40001)
    irr = stage.stage_irr_db(b, X)
    assert b[np.argmax(irr)] == pytest.approx(reference.b_max(X), abs=1e-6)


def test_peak_is_four_over_x_squared():
    peak = stage.stage_irr_db(reference.b_max(X), X)[0]
    assert abs(peak - 10 * math.log10(4 / X ** 2)) < 0.2
    assert peak == pytest.approx(reference.db(reference.irr_peak(X)), abs=1e-6)


@pytest.mark.parametrize("b", [0.25, 0.5, 0.8, 0.95, 1.05, 1.25, 2.0, 4.0])
def test_curve_follows_the_closed_forms(b):
    model = stage.stage_irr_db(b, X)[0]
    assert model == pytest.approx(reference.db(reference.irr_both(b, X)), abs=1e-6)
    # away from the peak the amplitude error sets the curve, near it the phase error
    assert model <= min(reference.db(reference.irr_amplitude(b, X)), reference.db(reference.irr_phase(b, X))) + 1e-9


@pytest.mark.parametrize("b", [0.25, 4.0])
def test_amplitude_form_rules_far_from_the_peak(b):
    assert stage.stage_irr_db(b, X)[0] == pytest.approx(reference.db(reference.irr_amplitude(b, X)), abs=0.01)


def test_curve_moves_with_x():
    assert stage.stage_irr_db(1.0, 0.02)[0] == pytest.approx(stage.stage_irr_db(1.0, X)[0] - 6.02, abs=0.05)


def test_stage_command_prints_pairs_over_the_range():
    result = subprocess.run([sys.executable, "-m", "model", "stage", "--x", "0.01"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    pairs = np.array([[float(v) for v in line.split()] for line in result.stdout.splitlines()])
    assert pairs.shape[1] == 2 and pairs.shape[0] > 50
    assert pairs[0, 0] == pytest.approx(0.25) and pairs[-1, 0] == pytest.approx(4.0)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert pairs[:, 1].max() == pytest.approx(46.0, abs=0.2)


# NODAL EQUATIONS
def test_divider_by_nodal_equations():
    network = Network([Element("top", "in", "mid", "r", 1e3), Element("bottom", "mid", "0", "r", 3e3)], ["in"])
    voltages = network.solve(np.array([1.0]), {"in": np.ones((1, 1))})
    assert voltages[0, 0, network.index["mid"]] == pytest.approx(0.75)


def test_rc_pole():
    network = Network([Element("r", "in", "out", "r", 1e3), Element("c", "out", "0", "c", 1e-9)], ["in"])
    omega = np.array([1e6])
    out = network.solve(omega, {"in": np.ones((1, 1))})[0, 0, 0]
    assert out == pytest.approx(1 / (1 + 1j), rel=1e-12)


def test_adjoint_equals_direct_injection():
    elements = [Element("a", "in", "x", "r", 2e3), Element("b", "x", "y", "c", 1e-9),
                Element("c", "y", "0", "r", 5e3), Element("d", "x", "0", "c", 2e-10),
                MultiPort("m", ["x", "y"], [[1e-4, -2e-5], [3e-5, 2e-4]], [[0, 1e-10], [0, 0]])]
    network = Network(elements, ["in"])
    omega = np.array([2e6])
    z, held = network.adjoint(omega, {"y": 1.0})
    # push 1 A into x with the source at zero: Y V = e_x
    free, _ = network.matrices(omega)
    direct = np.linalg.solve(free[0, 0], np.eye(2)[network.index["x"]])
    assert z[0, 0, network.index["x"]] == pytest.approx(direct[network.index["y"]], rel=1e-12)
    through = network.solve(omega, {"in": np.ones((1, 1))})[0, 0, network.index["y"]]
    assert held[0, 0, 0] == pytest.approx(through, rel=1e-12)


# PARAMETERS
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(design_parameters())[:-40])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("follower"),
    lambda d: d["stages"].pop(),
    lambda d: d["stages"][0]["qp"].pop("r"),
    lambda d: d["stages"][1]["in"].update(r=-1e4),
    lambda d: d["stages"][2]["ip"].update(to="xx"),
    lambda d: d["stages"][0]["ip"].update(c_unit_sigma=[1e-4]),
    lambda d: d["summer"]["b"]["weight"].update(qn="loud"),
    lambda d: d["follower"]["a"].update(rout=float("nan")),
    lambda d: d["follower"]["b"]["parts"].pop("source"),
    lambda d: d["follower"]["a"]["parts"]["device"].pop("l"),
    lambda d: d["stages"][0]["qn"].pop("ron_per_vt"),
    lambda d: d.update(format="another format"),
])
def test_incomplete_parameters_fail(change):
    data = design_parameters()
    change(data)
    with pytest.raises(parameters.ParameterError):
        parameters.from_dict(data)


@pytest.mark.parametrize("command", ["irr", "noise", "basis", "draws"])
def test_commands_read_a_parameter_file(tmp_path, command):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(design_parameters()))
    result = subprocess.run([sys.executable, "-m", "model", command, str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "range" in result.stdout or "draws" in result.stdout


def test_direction_command_refuses_too_few_draws(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(design_parameters()))
    result = subprocess.run([sys.executable, "-m", "model", "direction", str(path), "--count", "100"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot place a tail" in result.stderr


def test_command_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model", "irr", str(tmp_path / "absent.json")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no parameter file" in result.stderr


# THE THREE-STAGE FILTER
def test_nominal_filter_rejects_the_image(params):
    for name in parameters.RANGES:
        irr = ppf.irr_db(params, name, ppf.band(params, name))[0]
        assert irr.min() > 50


def test_side_one_puts_the_wanted_sequence_back_behind_the_swap():
    wanted, image = ppf.PIN_SEQUENCES[1]
    assert ppf.behind_side(wanted, 1) == ppf.WANTED
    assert ppf.behind_side(image, 1) == ppf.IMAGE
    assert ppf.behind_side(ppf.WANTED, 0) == ppf.WANTED


def test_side_one_keeps_the_image_rejection_and_its_mismatch(params):
    deviations = draws.draw(params, 20, seed=3)
    frequencies = ppf.band(params, "b")
    straight = ppf.irr_db(params, "b", frequencies, deviations)
    crossed = ppf.irr_db(params, "b", frequencies, deviations, side=1)
    np.testing.assert_array_equal(crossed, straight)


def test_the_wrong_sequence_at_side_one_is_the_image(params):
    frequencies = ppf.band(params, "a")
    swapped = ppf.outputs(params, "a", frequencies, ppf.Deviations(), ppf.behind_side(ppf.WANTED, 1))
    _, image = ppf.irr_and_image(params, "a", frequencies)
    np.testing.assert_allclose(swapped, image)


def test_zeros_sit_where_the_stages_put_them(params):
    # range A: the switched halves double each stage's capacitor
    for frequency in (1 / (2 * math.pi * 1e4 * 4 * c) for c in (2.9e-12, 2.05e-12, 1.45e-12)):
        near = ppf.irr_db(params, "a", [frequency])[0, 0]
        assert near > 75


def test_gain_follows_the_summer_and_followers(params):
    gain = ppf.gain_db(params, "a", [2e6])[0, 0]
    assert 0 < gain < 20 * math.log10(1.86 * 0.877 * 2)


def test_opposite_deviation_costs_more_than_common(params):
    common = ppf.Deviations()
    common.r[0, 0, :] = 0.004
    opposite = ppf.Deviations()
    opposite.r[0, 0, :] = [0.004, -0.004, 0.004, -0.004]
    frequencies = ppf.band(params, "a")
    nominal = ppf.irr_db(params, "a", frequencies).min()
    assert ppf.irr_db(params, "a", frequencies, common).min() == pytest.approx(nominal, abs=0.5)
    assert ppf.irr_db(params, "a", frequencies, opposite).min() < nominal - 1


def test_noise_refers_to_the_differential_input(params):
    table = ppf.noise(params, "a", 2e6)
    parts = sum(v ** 2 for k, v in table.items() if k != "total")
    assert table["total"] == pytest.approx(math.sqrt(parts), rel=1e-9)
    # the four 1 kohm sources refer to the differential I input as one 1 kohm, 4.07 nV/rtHz at 27 C
    assert table["sources"] == pytest.approx(4.07e-9, rel=0.02)
    assert table["PPF stage 1 resistors"] > 0 and table["summer"] > 0


# PATTERNS
def test_spec_pattern_moves_i_and_q_opposite(params):
    vectors = search.element_space()
    sigmas = dict(zip((v.name for v in vectors), search.spec_pattern(params, "a", (+1, -1), vectors)))
    assert sigmas["stage 1 ip R"] == 3 and sigmas["stage 1 qp C"] == -3 and sigmas["stage 1 in switch"] == 3
    assert sigmas["stage 2 ip R"] == 0 and sigmas["stage 3 qn C"] == 0
    # followers opposite to stage 1: the I followers move towards less gm, the Q ones towards more
    assert sigmas["follower ip device l"] < 0 < sigmas["follower qp device l"]
    assert sigmas["follower ip source vt"] > 0 > sigmas["follower qn source vt"]
    follower = [sigmas[f"follower ip {part} {parameter}"] for part in parameters.FOLLOWER_PARTS
                for parameter in parameters.FOLLOWER_PARAMETERS]
    assert np.linalg.norm(follower) == pytest.approx(3.0, rel=1e-12)


def test_follower_gm_direction_follows_the_rout_slopes(params):
    direction, spread = search.follower_gm_direction(params, "a")
    # slopes in ohm a sigma: the device's length dominates, then the source's threshold
    slopes = {"device l": (384.92 - 392.44) / 6, "source vt": (390.17 - 386.03) / 6}
    assert direction[("device", "l")] == pytest.approx(-slopes["device l"] / spread, rel=1e-9)
    assert direction[("source", "vt")] == pytest.approx(-slopes["source vt"] / spread, rel=1e-9)
    assert 1.3 < spread < 1.6
    # moved by 3 along it, each parameter takes its own side's measured line
    expected = 388.0
    for (part, parameter), share in direction.items():
        move = params.follower["a"].parts[part][parameter]
        expected += share * ((move.rout_up - 388.0) if share > 0 else (388.0 - move.rout_down))
    assert expected == pytest.approx(388.0 - 3 * spread, abs=0.7)
    vectors = search.element_space()
    row = np.zeros(len(vectors))
    for column, vector in enumerate(vectors):
        if vector.kind == "follower" and vector.branch == "qp":
            row[column] = 3 * direction.get((vector.part, vector.parameter), 0.0)
    deviations = search.pattern_deviations(params, "a", row, vectors)
    rout, _, _ = ppf.follower_values(params.follower["a"], deviations.follower)
    assert rout[0, parameters.BRANCHES.index("qp")] == pytest.approx(expected, rel=1e-12)
    assert rout[0, parameters.BRANCHES.index("ip")] == pytest.approx(388.0)


def test_four_spec_patterns_cover_both_relative_signs():
    assert sorted(search.spec_patterns_signs()) == [(-1, -1), (-1, 1), (1, -1), (1, 1)]


def test_basis_search_lands_on_stage_one_and_the_followers(params):
    result = search.basis_search(params, "a")
    worst_five = [vector for _, vector in result.losses[:5]]
    assert all(v.kind == "follower" or v.stage == 0 for v in worst_five)
    assert {"stage 1", "followers"} <= set(search.pattern_stages(result))
    assert result.pattern_db < result.nominal_db - 2
    # every part moved sits at 3 sigma, so the corner lies 3 sqrt(N) sigma out
    moved = np.count_nonzero(result.pattern)
    assert set(np.abs(result.pattern[result.pattern != 0])) == {3.0}
    assert result.length == pytest.approx(3 * math.sqrt(moved))


# THE STATISTICAL BOUND
def test_candidate_lines_up_with_the_nominal_image():
    # slopes of two vectors, one in phase with the image and one in quadrature: with the nominal
    # image real the first moves it most, with it imaginary the second
    slopes = np.array([[1.0 + 0j], [1j]])
    assert direction.candidates(np.array([1.0 + 0j]), slopes, 3.0)[0] == pytest.approx([1.0, 0.0], abs=1e-12)
    assert direction.candidates(np.array([1j]), slopes, 3.0)[0] == pytest.approx([0.0, 1.0], abs=1e-12)
    # unequal slopes, in both orders: the unit vector leans to the larger
    for first, second in ((2.0, 1.0), (1.0, 2.0)):
        unit = direction.candidates(np.array([1e-9 + 0j]), np.array([[first + 0j], [second + 0j]]), 3.0)[0]
        assert unit == pytest.approx(np.array([first, second]) / math.hypot(first, second), abs=1e-9)


def test_scaled_direction_has_the_stated_length(params):
    minima = draws.band_minimum(params, draws.draw(params, 3000, 11))["a"]
    found = direction.statistical_bound(params, "a", minima)
    assert np.linalg.norm(found.unit) == pytest.approx(1.0, rel=1e-12)
    assert np.linalg.norm(found.sigmas) == pytest.approx(found.length, rel=1e-12)
    assert 2.8 < found.length < 4.0
    # the model at that length sits on the draws' tail
    assert found.model_db == pytest.approx(found.quantile_db, abs=0.01)
    assert found.quantile_db == pytest.approx(np.quantile(minima, 0.00135))
    assert direction.share_below(minima, found.model_db) == pytest.approx(0.135, abs=0.1)
    assert 1.6e6 <= found.frequency <= 2.4e6


def test_tail_share_known_answer():
    minima = np.arange(1000.0)
    assert direction.share_below(minima, 10.0) == pytest.approx(1.0)
    assert direction.share_below(minima[::-1], 10.0) == pytest.approx(1.0)
    assert direction.tail_quantile(minima, 0.01) == pytest.approx(9.99)


def test_too_few_or_garbled_draws_fail():
    with pytest.raises(ValueError):
        direction.tail_quantile(np.arange(500.0))
    with pytest.raises(ValueError):
        direction.tail_quantile(np.append(np.arange(1000.0), np.nan))


# DRAWS
def test_draws_repeat_with_the_seed(params):
    first = draws.band_minimum(params, draws.draw(params, 20, 7))
    second = draws.band_minimum(params, draws.draw(params, 20, 7))
    other = draws.band_minimum(params, draws.draw(params, 20, 8))
    assert np.array_equal(first["a"], second["a"])
    assert not np.array_equal(first["a"], other["a"])


def test_draws_spread_about_nominal(params):
    minimum = draws.band_minimum(params, draws.draw(params, 200, 3))
    nominal = ppf.irr_db(params, "a", ppf.band(params, "a")).min()
    assert minimum["a"].max() <= nominal + 0.5
    assert 0.05 < minimum["a"].std() < 1.0


def test_yield_counts_both_bands():
    minimum = {"a": np.array([45.0, 39.0, 50.0, 41.0]), "b": np.array([45.0, 50.0, 39.9, 40.0])}
    assert draws.yield_share(minimum) == pytest.approx(50.0)


def test_chunks_give_the_same_answer(params, monkeypatch):
    deviations = draws.draw(params, 12, 5)
    whole = ppf.irr_db(params, "b", [4e6], copy.deepcopy(deviations))
    monkeypatch.setattr(ppf, "CHUNK", 5)
    assert np.allclose(ppf.irr_db(params, "b", [4e6], deviations), whole)


# FINGERS, SPREAD AND LEVEL
def with_fingers(data, part, fingers, rout=None, level=None):
    for name in ("a", "b"):
        spread = data["follower"][name]["spread"][part]
        spread["fingers"] = fingers
        if rout is not None:
            spread["rout"] = rout
        if level is not None:
            spread["level"] = level
    return parameters.from_dict(data)


def test_finger_spread_adds_half_the_trace_of_its_matrix_times_the_scatter():
    matrix = [[0.4, 0.1, 0.0], [0.1, 0.0, -0.2], [0.0, -0.2, 0.3]]
    params = with_fingers(design_parameters(), "device", 8, rout=matrix)
    deviations = ppf.Deviations(2)
    scatter = np.array([[7.0, 1.0, 0.0], [1.0, 5.0, 2.0], [0.0, 2.0, 9.0]])
    deviations.follower_spread[1, 2, parameters.FOLLOWER_PARTS.index("device")] = scatter
    rout, _, _ = ppf.follower_values(params.follower["a"], deviations.follower, deviations.follower_spread)
    expected = 0.5 * (0.4 * 7 + 2 * 0.1 * 1 + 2 * -0.2 * 2 + 0.3 * 9)
    assert rout[1, 2] - 388.0 == pytest.approx(expected, rel=1e-12)
    assert rout[0, 2] == pytest.approx(388.0) and rout[1, 0] == pytest.approx(388.0)


def test_a_follower_level_moves_its_branch_switches_in_range_a_only(params):
    # A follower part that only moves the DC level: range A sees it through the switches' Ron,
    # range B, whose switches are off, does not.
    data = design_parameters()
    for name in ("a", "b"):
        move = data["follower"][name]["parts"]["source"]["vt"]
        move.update({"rout_up": 388.0, "rout_down": 388.0, "gain_up": [0.877, -9e-4], "gain_down": [0.877, -9e-4],
                     "level_up": 0.35 + 3e-3, "level_down": 0.35 - 3e-3})
    moved = parameters.from_dict(data)
    deviations = ppf.Deviations(1)
    deviations.follower[0, 0, parameters.FOLLOWER_PARTS.index("source"), 0] = 1.0
    _, _, level = ppf.follower_values(moved.follower["a"], deviations.follower)
    assert level[0, 0] == pytest.approx(1e-3, rel=1e-9) and not level[0, 1:].any()
    for band, changes in (("a", True), ("b", False)):
        frequencies = ppf.band(moved, band, 5)
        shift = ppf.irr_db(moved, band, frequencies, deviations) - ppf.irr_db(moved, band, frequencies)
        assert (np.abs(shift).max() > 1e-3) == changes
    # and it is the switches' Ron that carries it: one branch's Ron moved by the same share
    # in every stage gives the same figure
    same = ppf.Deviations(1)
    same.ron[0, :, 0] = moved.stages[0]["ip"].ron_per_level * 1e-3
    frequencies = ppf.band(moved, "a", 5)
    assert np.allclose(ppf.irr_db(moved, "a", frequencies, deviations), ppf.irr_db(moved, "a", frequencies, same),
                       atol=1e-9)


def test_draws_give_each_finger_its_own_draw():
    params = with_fingers(design_parameters(), "source", 12)
    deviations = draws.draw(params, 4000, 11)
    part = parameters.FOLLOWER_PARTS.index("source")
    # the part's mean in its own sigmas spreads by one; the fingers' scatter has n - 1 on its
    # diagonal on average and nothing off it; a part of one instance has no scatter
    assert deviations.follower[:, :, part].std() == pytest.approx(1.0, rel=0.03)
    scatter = deviations.follower_spread[:, :, part].mean(axis=(0, 1))
    assert np.allclose(np.diag(scatter), 11.0, rtol=0.03)
    assert np.abs(scatter - np.diag(np.diag(scatter))).max() < 0.3
    assert not deviations.follower_spread[:, :, parameters.FOLLOWER_PARTS.index("device")].any()


@pytest.mark.parametrize("change, message", [
    (lambda d: d["follower"]["a"]["spread"]["device"].update(rout=[[0, 1, 0], [0, 0, 0], [0, 0, 0]]), "symmetric"),
    (lambda d: d["follower"]["b"]["spread"]["source"].update(fingers=0), "not a count"),
    (lambda d: d["follower"]["a"].update(gain=0.877), "pair"),
    (lambda d: d.update(parasitics=[["s1_ip", "s1_ip", 1e-15]]), "both ends"),
    (lambda d: d.update(parasitics=[["s1_ip", "0", -1e-15]]), "positive"),
])
def test_a_malformed_parameter_file_is_refused(change, message):
    data = design_parameters()
    change(data)
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.from_dict(data)


def test_joined_pieces_are_the_whole(params):
    deviations = draws.draw(params, 7, 4)
    whole = ppf.Deviations.joined([deviations.part(0, 3), deviations.part(3, 7)])
    assert whole.draws == 7
    for key in ppf.Deviations.ARRAYS:
        assert np.array_equal(getattr(whole, key), getattr(deviations, key))
    assert all(np.array_equal(whole.c_units[k], deviations.c_units[k]) for k in deviations.c_units)


# THE SIDE CELL'S PATH
def with_side(data, phase=2.4e-5):
    """The side path's parts on every follower: only the PMOS length moves, and it turns the
    gain's phase by phase at 3 sigma, longer lagging."""
    for name in ("a", "b"):
        follower = data["follower"][name]
        still = {"rout_up": 388.0, "gain_up": follower["gain"], "level_up": 0.35,
                 "rout_down": 388.0, "gain_down": follower["gain"], "level_down": 0.35}
        real, imag = follower["gain"]
        for part in parameters.SIDE_PARTS:
            follower["parts"][part] = {parameter: dict(still) for parameter in parameters.FOLLOWER_PARAMETERS}
        follower["parts"]["side_p"]["l"].update(gain_up=[real, imag - phase * real],
                                                 gain_down=[real, imag + phase * real])
        follower["spread"]["side_p"]["fingers"] = 8
        follower["spread"]["side_n"]["fingers"] = 2
    return parameters.from_dict(data)


def test_a_longer_side_pmos_lags_its_own_branch_only():
    params = with_side(design_parameters())
    deviations = ppf.Deviations(1)
    deviations.follower[0, parameters.BRANCHES.index("qp"), parameters.FOLLOWER_PARTS.index("side_p"), 2] = 1.5
    rout, gain, level = ppf.follower_values(params.follower["a"], deviations.follower)
    base = complex(0.877, -9e-4)
    assert gain[0, 1] - base == pytest.approx(-0.5 * 2.4e-5 * 0.877j, rel=1e-9)
    assert np.allclose(np.delete(gain[0], 1), base) and np.allclose(rout, 388.0) and not level.any()
    frequencies = ppf.band(params, "b", 5)
    shift = ppf.irr_db(params, "b", frequencies, deviations) - ppf.irr_db(params, "b", frequencies)
    assert 1e-3 < np.abs(shift).max() < 0.5
    # the same deviation moves nothing in a model without the side path
    plain = parameters.from_dict(design_parameters())
    assert np.allclose(ppf.irr_db(plain, "b", frequencies, deviations), ppf.irr_db(plain, "b", frequencies),
                       atol=1e-12)


def test_the_followers_phase_grows_with_frequency_over_the_band():
    gain = np.array([0.877 - 9e-4j, 0.8 + 1e-3j])
    over = ppf.over_band(gain, [3.2e6, 4e6, 4.8e6], 4e6)
    assert over[:, 1] == pytest.approx(gain)
    assert over[0] == pytest.approx([0.877 - 7.2e-4j, 0.877 - 9e-4j, 0.877 - 1.08e-3j])


def test_draws_give_the_side_path_its_fingers_and_leave_the_rest_alone():
    plain = draws.draw(parameters.from_dict(design_parameters()), 3000, 7)
    sided = draws.draw(with_side(design_parameters()), 3000, 7)
    side = [parameters.FOLLOWER_PARTS.index(part) for part in parameters.SIDE_PARTS]
    rest = [index for index in range(len(parameters.FOLLOWER_PARTS)) if index not in side]
    assert not plain.follower[:, :, side].any() and not plain.follower_spread[:, :, side].any()
    assert np.array_equal(plain.follower[:, :, rest], sided.follower[:, :, rest])
    assert np.array_equal(plain.r, sided.r) and np.array_equal(plain.ron, sided.ron)
    for index, fingers in zip(side, (2, 8)):
        assert sided.follower[:, :, index].std() == pytest.approx(1.0, rel=0.03)
        scatter = sided.follower_spread[:, :, index].mean(axis=(0, 1))
        assert np.allclose(np.diag(scatter), fingers - 1, rtol=0.05)


def test_half_a_side_path_is_refused():
    data = design_parameters()
    data["follower"]["a"]["parts"]["side_p"] = data["follower"]["a"]["parts"]["switch"]
    with pytest.raises(parameters.ParameterError, match="side_p without the rest"):
        parameters.from_dict(data)
    data["follower"]["a"]["parts"]["side_n"] = data["follower"]["a"]["parts"]["switch"]
    with pytest.raises(parameters.ParameterError, match="same parts"):
        parameters.from_dict(data)

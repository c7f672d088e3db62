# ------------------------------------------------------------------------------
# test_residual_generator.py   Random length offsets and the generator test
# ------------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.config import accuracy, method
from jigsaw.corners.layout import positions
from jigsaw.corners.model import Components, Point
from jigsaw.kit import Kit
from jigsaw.netlist import read_subcircuit
from jigsaw.residual import ResidualError
from jigsaw.residual.generator import (MISMATCH, adjacent_pairs, device_sigmas, generator_test, judge,
                                       length_sigmas, offsets, pooled_correlation, settings,
                                       write_samples)
from planted import run_planted

CASES  = Path(__file__).resolve().parent / "cases"
PATCH  = ROOT / "tests" / "faults" / "correlated_neighbours.patch"
CELL   = "sg13g2_dfrbp_1"
BOUNDS = {"samples_min": 50, "samples_max": 200}

MISMATCH_TEXT = """* made-up mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_dl_mm      = {nmos}
.param sg13g2_lv_pmos_dl_mm      = {pmos}
"""


def kit_with(tmp_path, text):
    (tmp_path / MISMATCH).write_text(text)
    return SimpleNamespace(models_dir=tmp_path)


def correlated(rho, count):
    """Two columns of count draws whose correlation, recomputed from them, is exactly rho."""
    normal = np.random.Generator(np.random.PCG64(17)).standard_normal((count, 2))
    basis, _ = np.linalg.qr(normal - normal.mean(axis=0))
    first, second = basis[:, 0], basis[:, 1]
    return np.column_stack([first, rho * first + math.sqrt(1 - rho ** 2) * second])


# ------------------------------------------------------------------------------
# Mismatch parameters of the kit
# ------------------------------------------------------------------------------

def test_kit_sigmas_read():
    sigmas = length_sigmas(Kit())
    assert set(sigmas) == {"n", "p"}
    assert all(0 < value < 1e-7 for value in sigmas.values())


@pytest.mark.parametrize("nmos, pmos", [(2e-9, 3.5e-9), (3.5e-9, 2e-9)])
def test_sigma_follows_polarity(tmp_path, nmos, pmos):
    sigmas = length_sigmas(kit_with(tmp_path, MISMATCH_TEXT.format(nmos=nmos, pmos=pmos)))
    assert sigmas == {"n": nmos, "p": pmos}
    inverter = read_subcircuit(CASES / "stacks.spice", "stack_alone")
    assert list(device_sigmas(inverter, sigmas)) == [pmos, nmos]


def test_continuation_and_comment_read(tmp_path):
    text = ".PARAM sg13g2_lv_nmos_dl_mm = 2e-9 $ one sigma\n.param x = 1\n+ sg13g2_lv_pmos_dl_mm=3e-9\n"
    assert length_sigmas(kit_with(tmp_path, text)) == {"n": 2e-9, "p": 3e-9}


@pytest.mark.parametrize("text, message", [
    (MISMATCH_TEXT.replace(".param sg13g2_lv_pmos", "* .param sg13g2_lv_pmos"), "does not set sg13g2_lv_pmos_dl_mm"),
    (MISMATCH_TEXT + ".param sg13g2_lv_nmos_dl_mm = 2e-9\n", "sets sg13g2_lv_nmos_dl_mm more than once"),
    (MISMATCH_TEXT.replace("{nmos}", "{{2e-9*agauss}}"), "sg13g2_lv_nmos_dl_mm = .* not a plain number"),
    (MISMATCH_TEXT.replace("{nmos}", "0"), "sg13g2_lv_nmos_dl_mm = 0 is not a positive length"),
    (MISMATCH_TEXT.replace("{pmos}", "-2e-9"), "sg13g2_lv_pmos_dl_mm = -2e-9 is not a positive length"),
])
def test_garbled_mismatch_fails(tmp_path, text, message):
    kit = kit_with(tmp_path, text.format(nmos=2e-9, pmos=2e-9))
    with pytest.raises(ResidualError, match=message) as caught:
        length_sigmas(kit)
    assert MISMATCH in str(caught.value) and "\n" not in str(caught.value)


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(ResidualError, match=f"sg13g2_lv_nmos_dl_mm and sg13g2_lv_pmos_dl_mm from .*{MISMATCH}"):
        length_sigmas(SimpleNamespace(models_dir=tmp_path))


# ------------------------------------------------------------------------------
# Stated seed and samples
# ------------------------------------------------------------------------------

def test_stated_settings_read():
    assert settings() == (method()["residual"]["seed"], method()["residual"]["samples"])


@pytest.mark.parametrize("samples", [50, 200])
def test_samples_at_either_end_pass(samples):
    assert settings({"seed": 1, "samples": samples}, BOUNDS) == (1, samples)


@pytest.mark.parametrize("stated", [{"seed": 1, "samples": 49}, {"seed": 1, "samples": 201},
                                    {"seed": 1, "samples": 50.0}, {"seed": 1}, {"samples": 50},
                                    {"seed": -1, "samples": 50}, {"seed": True, "samples": 50}])
def test_bad_settings_fail(stated):
    with pytest.raises(ResidualError, match="spec/method.toml \\[residual\\]"):
        settings(stated, BOUNDS)


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def test_offsets_repeat_and_extend():
    sigmas = [2e-9, 3e-9, 2e-9]
    short, long = offsets(sigmas, 50, 6), offsets(sigmas, 200, 6)
    assert short.shape == (50, 3)
    assert np.array_equal(short, long[:50])
    assert not np.array_equal(short, offsets(sigmas, 50, 7))


def test_offsets_carry_their_sigmas():
    sigmas = np.array([2e-9, 5e-9])
    drawn = offsets(sigmas, 10000, 6)

    # The sample sigma of 10,000 normal draws has a relative spread of 1/sqrt(20,000)
    assert np.all(np.abs(drawn.std(axis=0) / sigmas - 1) < 4 / math.sqrt(20000))
    assert np.all(np.abs(drawn.mean(axis=0)) < 4 * sigmas / math.sqrt(10000))


@pytest.mark.parametrize("sigmas, count", [([2e-9], 0), ([], 10), ([2e-9, 0.0], 10),
                                           ([2e-9, math.nan], 10), ([2e-9], 10.0)])
def test_bad_draws_fail(sigmas, count):
    with pytest.raises(ResidualError):
        offsets(sigmas, count, 6)


# ------------------------------------------------------------------------------
# Sample netlists
# ------------------------------------------------------------------------------

def inverter():
    """stack_alone with components (1, 1)/sqrt 2 at 8 nm^2 and (1, -1)/sqrt 2 at 2 nm^2, so
    that vertex +- puts XP0 at 133 nm and XN0 at 139 nm."""
    subcircuit = read_subcircuit(CASES / "stacks.spice", "stack_alone")
    vectors = np.array([[1.0, 1.0], [1.0, -1.0]]) / math.sqrt(2)
    return subcircuit, Components(["XP0", "XN0"], np.array([8.0, 2.0]), vectors, 2)


VERTEX = Point("vertex_+-", "vertex", (3.0, -3.0))


def test_sample_lengths_and_titles(tmp_path):
    subcircuit, found = inverter()
    drawn = np.array([[1.5e-9, -2.25e-9], [-0.5e-9, 0.0], [0.0, 4e-9]])
    paths = write_samples(subcircuit, found, VERTEX, drawn, tmp_path)
    assert [p.name for p in paths] == ["vertex_+-_sample_1.sp", "vertex_+-_sample_2.sp",
                                       "vertex_+-_sample_3.sp"]
    assert paths[1].read_text().splitlines()[0] == "* stack_alone corner vertex_+- z=+3,-3 sample 2"
    read = [{t.name: round(t.length * 1e9, 9) for t in read_subcircuit(p, "stack_alone").transistors}
            for p in paths]
    assert read == [{"XP0": 134.5, "XN0": 136.75}, {"XP0": 132.5, "XN0": 139.0},
                    {"XP0": 133.0, "XN0": 143.0}]


@pytest.mark.parametrize("offset", [-139e-9, -140e-9])
def test_length_of_zero_fails_before_any_file(tmp_path, offset):
    subcircuit, found = inverter()
    drawn = np.array([[0.0, 0.0], [0.0, offset]])
    with pytest.raises(ResidualError, match="sample 2 at vertex_\\+- gives XN0 the gate length .* not above zero"):
        write_samples(subcircuit, found, VERTEX, drawn, tmp_path)
    assert not list(tmp_path.iterdir())


def test_offsets_of_another_shape_fail(tmp_path):
    subcircuit, found = inverter()
    with pytest.raises(ResidualError, match="each of the 2 devices"):
        write_samples(subcircuit, found, VERTEX, np.zeros((3, 3)), tmp_path)


# ------------------------------------------------------------------------------
# Adjacency
# ------------------------------------------------------------------------------

def test_nearest_device_in_micrometres():
    # In a 10 by 2 um cell the rows are 1.5 um apart along x and 0.5 um along y, although
    # the scaled coordinates put them 0.3 and 0.5 apart
    places = {"A": (0.0, 0.0), "B": (0.3, 0.0), "C": (0.0, 0.5), "D": (0.3, 0.5)}
    assert adjacent_pairs(places, (10.0, 2.0)) == [("A", "C"), ("B", "D")]
    assert adjacent_pairs(places, (2.0, 10.0)) == [("A", "B"), ("C", "D")]


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_nearest_of_unequal_distances_either_order(order):
    # 1 and 2 um apart on a line in a 10 um wide cell
    where = dict(zip(order, [(-1.0, 0.0), (-0.8, 0.0), (-0.4, 0.0)]))
    found = adjacent_pairs(where, (10.0, 2.0))
    nearest = {frozenset(order[:2]), frozenset(order[1:])}
    assert {frozenset(pair) for pair in found} == nearest


def test_equally_near_devices_both_pair():
    places = {"A": (-0.2, 0.0), "B": (0.0, 0.0), "C": (0.2, 0.0)}
    assert adjacent_pairs(places, (10.0, 2.0)) == [("A", "B"), ("B", "C")]


@pytest.mark.parametrize("places, size, message", [
    ({"A": (0.0, 0.0)}, (10.0, 2.0), "no pair is adjacent"),
    ({"A": (0.0, 0.0), "B": (math.nan, 0.0)}, (10.0, 2.0), "not a finite"),
    ({"A": (0.0, 0.0), "B": (0.5, 0.0)}, (0.0, 2.0), "not positive"),
])
def test_bad_places_fail(places, size, message):
    with pytest.raises(ResidualError, match=message):
        adjacent_pairs(places, size)


# ------------------------------------------------------------------------------
# Pooled correlation
# ------------------------------------------------------------------------------

COUNT = 10000
LIMIT = 4 / math.sqrt(COUNT)


@pytest.mark.parametrize("share", [0.999, -0.999])
def test_correlation_just_inside_passes(share):
    found = judge(pooled_correlation(correlated(share * LIMIT, COUNT), ["A", "B"], [("A", "B")], 4))
    assert found.value == pytest.approx(share * LIMIT, rel=1e-9)
    assert (found.count, found.limit) == (COUNT, pytest.approx(LIMIT))


@pytest.mark.parametrize("share", [1.001, -1.001])
def test_correlation_just_past_fails(share):
    drawn = correlated(share * LIMIT, COUNT)
    with pytest.raises(ResidualError, match="beyond the limit of 0.04$"):
        judge(pooled_correlation(drawn, ["A", "B"], [("A", "B")], 4))


def test_generator_with_correlated_neighbours_fails():
    # Six devices in a row, each neighbour pair at 0.1 correlation
    names = [f"X{k}" for k in range(6)]
    pairs = list(zip(names, names[1:]))
    share = np.eye(6) + 0.1 * (np.eye(6, k=1) + np.eye(6, k=-1))
    normal = np.random.Generator(np.random.PCG64(6)).standard_normal((COUNT, 6))
    drawn = normal @ np.linalg.cholesky(share).T * 2e-9
    found = pooled_correlation(drawn, names, pairs, 4)
    assert found.value == pytest.approx(0.1, abs=0.02)
    with pytest.raises(ResidualError, match="pooled correlation of adjacent devices"):
        judge(found)


def test_no_adjacent_pair_fails():
    with pytest.raises(ResidualError, match="no adjacent pair"):
        pooled_correlation(offsets([2e-9, 2e-9], 100, 6), ["A", "B"], [], 4)


@pytest.mark.parametrize("drawn, pairs, message", [
    (np.ones((100, 2)), [("A", "B")], "A does not vary"),
    (np.zeros((100, 3)), [("A", "B")], "two rows of 2 devices"),
    (np.zeros((1, 2)), [("A", "B")], "two rows of 2 devices"),
    (np.arange(200.0).reshape(100, 2), [("A", "C")], "names C, which was not drawn"),
])
def test_garbled_draws_fail(drawn, pairs, message):
    with pytest.raises(ResidualError, match=message):
        pooled_correlation(drawn, ["A", "B"], pairs, 4)


# ------------------------------------------------------------------------------
# Generator test on the flip-flop's layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    kit = Kit()
    subcircuit = read_subcircuit(kit.spice, CELL)
    places = positions(kit, subcircuit, tmp_path_factory.mktemp("lvs"))
    return subcircuit, places, kit.size(CELL), length_sigmas(kit)


def test_every_flop_device_has_a_neighbour(flop):
    subcircuit, places, size, _ = flop
    pairs = adjacent_pairs(places, size)
    assert {name for pair in pairs for name in pair} == {t.name for t in subcircuit.transistors}
    assert ("XN11", "XN13") in pairs


def test_generator_of_the_flop_passes(flop):
    subcircuit, places, size, sigmas = flop
    found = generator_test(subcircuit, places, size, sigmas)
    bounds = accuracy()["residual"]
    assert found.count == len(adjacent_pairs(places, size)) * bounds["generator_draws"]
    assert found.limit == pytest.approx(bounds["generator_sigmas"] / math.sqrt(found.count))
    assert abs(found.value) <= found.limit


def test_unplaced_device_fails(flop):
    subcircuit, places, size, sigmas = flop
    with pytest.raises(ResidualError, match="XN11 has no position"):
        generator_test(subcircuit, {k: v for k, v in places.items() if k != "XN11"}, size, sigmas)


def test_correlated_neighbours_fail_the_generator_test(tmp_path):
    done = run_planted(PATCH, __file__, "test_generator_of_the_flop_passes", tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "1 failed" in done.stdout, done.stdout
    assert "pooled correlation of adjacent devices" in done.stdout, done.stdout

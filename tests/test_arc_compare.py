# ------------------------------------------------------------------------------
# test_arc_compare.py   Discovered arcs against the kit's
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from jigsaw import ROOT
from jigsaw.arc_compare import (CompareError, Difference, Split, canonical_when, differences,
                                judge, kit_arcs, read_explained, reason)
from jigsaw.kit import Kit

CORNER = "slow_1p08V_125C"
CELL   = "sg13g2_dfrbp_1"

DFRBP = {
    ("Q",       "CLK",     "rising_edge",     "non_unate",      None),
    ("Q_N",     "CLK",     "rising_edge",     "non_unate",      None),
    ("Q",       "RESET_B", "clear",           "positive_unate", None),
    ("Q_N",     "RESET_B", "preset",          "negative_unate", None),
    ("D",       "CLK",     "setup_rising",    None,             None),
    ("D",       "CLK",     "hold_rising",     None,             None),
    ("RESET_B", "CLK",     "recovery_rising", None,             None),
    ("RESET_B", "CLK",     "removal_rising",  None,             None),
    ("CLK",     "CLK",     "min_pulse_width", None,             None),
    ("RESET_B", "RESET_B", "min_pulse_width", None,             None),
}

ENTRY = '''
[[difference]]
cell        = "sg13g2_dfrbp_1"
kind        = "wrong when"
pin         = "D"
related_pin = "CLK"
timing_type = "setup_rising"
own_when    = "!SCE"
reason      = "only in one scan mode"
'''


@pytest.fixture(scope="module")
def kit():
    return Kit()


def explained(tmp_path, text):
    path = tmp_path / "explained.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reading the kit
# ------------------------------------------------------------------------------

def test_kit_arcs_of_dfrbp(kit):
    assert kit_arcs(kit.kit_cell_text(CELL, CORNER), CELL) == DFRBP


def test_kit_arcs_keep_when_and_repeats(kit):
    found = kit_arcs(kit.kit_cell_text("sg13g2_sdfbbp_1", CORNER), "sg13g2_sdfbbp_1")
    assert ("Q", "CLK", "rising_edge", "non_unate", "SCE") in found
    assert ("Q", "CLK", "rising_edge", "non_unate", None) in found
    assert ("SET_B", "RESET_B", "non_seq_setup_rising", None, None) in found


def test_garbled_kit_text_fails():
    with pytest.raises(CompareError, match="does not parse"):
        kit_arcs("cell (x) { pin (A) { timing ( { } }", "x")
    with pytest.raises(CompareError, match="no timing arc"):
        kit_arcs('cell (x) { pin (A) { direction : input; } }', "x")
    with pytest.raises(CompareError, match="no related_pin"):
        kit_arcs('cell (x) { pin (A) { timing () { timing_type : setup_rising; } } }', "x")


def test_when_compared_by_meaning():
    assert canonical_when('"SCE"') == canonical_when("!(!SCE)") == "SCE"
    assert canonical_when("B*A") == canonical_when("A&B")
    assert canonical_when("A+B") == canonical_when("B|A")
    assert canonical_when("!SCE") != canonical_when("SCE")
    assert canonical_when(None) is None
    with pytest.raises(CompareError, match="cannot read the when"):
        canonical_when("A&(B")


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------

def changed(arcs, old, new):
    return (arcs - {old}) | ({new} if new else set())


def test_equal_sets_have_no_difference():
    assert differences(CELL, DFRBP, set(DFRBP)) == []


def test_missing_arc():
    recovery = ("RESET_B", "CLK", "recovery_rising", None, None)
    (found,) = differences(CELL, DFRBP, changed(DFRBP, recovery, None))
    assert found == Difference(CELL, "missing arc", "RESET_B", "CLK", "recovery_rising",
                               (None, None), None)
    assert found.text().startswith("sg13g2_dfrbp_1 missing arc: RESET_B from CLK recovery_rising")


def test_extra_arc():
    extra = ("Q", "D", "combinational", "positive_unate", None)
    (found,) = differences(CELL, DFRBP, DFRBP | {extra})
    assert (found.kind, found.pin, found.kit, found.own) == ("extra arc", "Q", None,
                                                             ("positive_unate", None))


def test_wrong_sense():
    clear = ("Q", "RESET_B", "clear", "positive_unate", None)
    (found,) = differences(CELL, DFRBP, changed(DFRBP, clear, clear[:3] + ("negative_unate", None)))
    assert (found.kind, found.kit, found.own) == ("wrong sense", ("positive_unate", None),
                                                  ("negative_unate", None))


def test_wrong_when():
    setup = ("D", "CLK", "setup_rising", None, None)
    (found,) = differences(CELL, DFRBP, changed(DFRBP, setup, setup[:4] + ("SCE",)))
    assert (found.kind, found.kit, found.own) == ("wrong when", (None, None), (None, "SCE"))


def test_sense_and_when_both_wrong_are_missing_and_extra():
    clear = ("Q", "RESET_B", "clear", "positive_unate", None)
    found = differences(CELL, DFRBP, changed(DFRBP, clear, clear[:3] + ("negative_unate", "D")))
    assert sorted(d.kind for d in found) == ["extra arc", "missing arc"]


def test_repeated_kit_arc_is_missing_in_either_order():
    when = ("Q", "CLK", "rising_edge", "non_unate", "SCE")
    plain = ("Q", "CLK", "rising_edge", "non_unate", None)
    for kit_set, own_set, kind in ((DFRBP | {when}, DFRBP, "missing arc"),
                                   (DFRBP, DFRBP | {when}, "extra arc")):
        (found,) = differences(CELL, kit_set, own_set)
        assert found.kind == kind and ("non_unate", "SCE") in (found.kit, found.own)
    assert plain in DFRBP


# ------------------------------------------------------------------------------
# Explanations
# ------------------------------------------------------------------------------

def test_explanation_matches_and_stale_ones_fail(tmp_path):
    table = read_explained(explained(tmp_path, ENTRY))
    wrong = Difference(CELL, "wrong when", "D", "CLK", "setup_rising", (None, None), (None, "!SCE"))
    other = Difference(CELL, "wrong when", "D", "CLK", "setup_rising", (None, None), (None, "SCE"))
    assert table == {wrong: "only in one scan mode"}
    assert judge([wrong], table, {CELL}) == ([], [])
    assert judge([other], table, {CELL}) == ([other], [wrong])
    assert judge([], table, {"sg13g2_dlhq_1"}) == ([], [])


@pytest.mark.parametrize("text, message", [
    ("[[difference", "cannot read"),
    ("", "no \\[\\[difference\\]\\] entry"),
    (ENTRY.replace('reason      = "only in one scan mode"', ""), "lacks 'reason'"),
    (ENTRY.replace("only in one scan mode", " "), "empty reason"),
    (ENTRY.replace("wrong when", "wrong edge"), "unknown kind"),
    (ENTRY + ENTRY, "repeats an earlier entry"),
    (ENTRY.replace('"!SCE"', '"!(SCE"'), "cannot read the when"),
])
def test_garbled_explanations_fail(tmp_path, text, message):
    with pytest.raises(CompareError, match=message):
        read_explained(explained(tmp_path, text))


def test_missing_explanation_file_fails(tmp_path):
    with pytest.raises(CompareError, match="cannot read"):
        read_explained(tmp_path / "absent.toml")


def test_committed_table_reads():
    table = read_explained(ROOT / "spec" / "kit_arc_differences.toml")
    assert all(reason.endswith(".") for reason in table.values())
    assert {d.cell for d in table} == {"sg13g2_sdfbbp_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2",
                                       "sg13g2_dllrq_1"}
    assert Split("sg13g2_dfrbp_1", "clear") in table


# ------------------------------------------------------------------------------
# Arcs split by side state
# ------------------------------------------------------------------------------

SPLIT = '''
[[split]]
cells        = ["sg13g2_dfrbp_1"]
timing_types = ["clear", "preset"]
reason       = "one arc for each side state"
'''

KIT_CLEAR = {("Q", "RESET_B", "clear", "positive_unate", None)}


def own_clears(whens, sense="positive_unate"):
    return {("Q", "RESET_B", "clear", sense, canonical_when(w)) for w in whens}


def test_disjoint_whens_are_one_split():
    (found,) = differences(CELL, KIT_CLEAR, own_clears(["!CLK&D", "CLK&D", "!D"]))
    assert found.kind == "split arc"
    assert found.own == ("positive_unate", "!CLK&!D|!CLK&D|CLK&!D|CLK&D")


@pytest.mark.parametrize("whens, sense", [
    (["!CLK", "!CLK&D"], "positive_unate"),
    (["!CLK", "CLK"], "negative_unate"),
])
def test_overlap_or_other_sense_is_no_split(whens, sense):
    found = differences(CELL, KIT_CLEAR, own_clears(whens, sense))
    assert {d.kind for d in found} == {"missing arc", "extra arc"}


def test_split_rule_explains_and_goes_stale(tmp_path):
    table = read_explained(explained(tmp_path, ENTRY + SPLIT))
    found = differences(CELL, KIT_CLEAR, own_clears(["!CLK", "CLK"]))
    assert reason(table, found[0]) == "one arc for each side state"
    unexplained, stale = judge(found, table, {CELL})
    assert unexplained == [] and Split(CELL, "clear") not in stale
    other = differences("sg13g2_dfrbp_2", KIT_CLEAR, own_clears(["!CLK", "CLK"]))
    assert judge(other, table, {"sg13g2_dfrbp_2"})[0] == other
    _, stale = judge([], table, {CELL})
    assert Split(CELL, "clear") in stale and Split(CELL, "preset") in stale


@pytest.mark.parametrize("text, message", [
    (SPLIT.replace('reason       = "one arc for each side state"', ""), "lacks 'reason'"),
    (SPLIT.replace('["clear", "preset"]', "[]"), "empty cells, timing types or reason"),
    (SPLIT + SPLIT, "repeats sg13g2_dfrbp_1 clear"),
])
def test_garbled_split_rules_fail(tmp_path, text, message):
    with pytest.raises(CompareError, match=message):
        read_explained(explained(tmp_path, ENTRY + text))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_comparison_without_records_fails(tmp_path, monkeypatch):
    result = subprocess.run([sys.executable, "-m", "jigsaw", "arcs", "sg13g2_nosuch_1",
                             "--report", str(tmp_path / "report.md")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"python -m jigsaw arcs: sg13g2_nosuch_1 has no discovery record at "
        f"{ROOT / 'build' / 'discovery' / 'sg13g2_nosuch_1.json'}; run discovery first"]
    assert not (tmp_path / "report.md").exists()


def test_discovery_of_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jigsaw", "discover", "sg13g2_nosuch_1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        "python -m jigsaw discover: not in the ihp-sg13g2 cell list: sg13g2_nosuch_1"]

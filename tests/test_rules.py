"""layout/rules.py on small layouts drawn here, each with a known count of violations."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

ACTIV, NSD, NSD_BLOCK, PSD = (1, 0), (7, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
M1_PIN, TM1, TM2 = (8, 2), (126, 0), (134, 0)
METALN = {"Metal2": M2, "Metal3": M3, "Metal4": M4, "Metal5": M5}

FIGURES = ["lub_violations", "wide_metal1_violations", "wide_metal_2to5_violations",
           "wide_metal_10um_violations", "wide_topmetal2_violations", "tie_count",
           "nplus_regions"]
RULE_FIGURES = FIGURES[:5]


def gds(tmp_path, shapes, cell="angle_rail", name="t.gds", child=None):
    """Writes one top cell with `shapes` [(layer, (x1, y1, x2, y2) in um)]; `child` shapes go
    into a subcell placed twice, at the origin and 100 um up."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("sub")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for dy in (0, 100):
            top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(0, dy))))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(path, cell="angle_rail"):
    found, _ = rules.measure(path, cell)
    return found


def notes(path, cell="angle_rail"):
    return rules.measure(path, cell)[1]


def tie(x, y, w=1.0, h=1.0):
    """A substrate tie: P+ Activ (Activ under pSD) outside any n-well."""
    return [(ACTIV, (x, y, x + w, y + h)), (PSD, (x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2))]


def nplus(x, y, w=2.0, h=2.0):
    return [(ACTIV, (x, y, x + w, y + h))]


def only(found, **expected):
    """Every rule figure is zero except those named."""
    want = {name: 0 for name in RULE_FIGURES}
    want.update(expected)
    return {name: found[name] for name in RULE_FIGURES} == want


# ---------------------------------------------------------------- a clean layout

def clean_shapes():
    shapes = tie(0, 0) + nplus(5, 0) + nplus(0, 15)
    shapes += [(NWELL, (30, 0, 40, 10))] + nplus(32, 2) + [(ACTIV, (35, 2, 37, 4)),
                                                           (PSD, (34.5, 1.5, 37.5, 4.5))]
    # wide and narrow lines at legal spaces on every metal
    for i, layer in enumerate([M1, M2, M3, M4, M5]):
        y = 50 + 20 * i
        shapes += [(layer, (0, y, 20, y + 0.5)), (layer, (0, y + 0.75, 20, y + 1.25)),
                   (layer, (0, y + 1.5, 20, y + 1.7)), (layer, (0, y + 1.9, 20, y + 2.1)),
                   (layer, (0, y + 3, 20, y + 15)), (layer, (0, y + 15.7, 20, y + 27.7))]
    shapes += [(TM2, (50, 0, 56, 60)), (TM2, (61.5, 0, 67.5, 60))]
    return shapes


def test_clean_layout_gives_zero_on_every_rule(tmp_path):
    found = figures(gds(tmp_path, clean_shapes()))
    assert only(found)
    # the tie in the n-well is no substrate tie, nor the N+ there an N+ area outside it
    assert found["tie_count"] == 1
    assert found["nplus_regions"] == 2


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("far, count", [(15, 0), (19.9, 0), (20.1, 1), (25, 1)])
def test_lub_counts_nplus_beyond_20um(tmp_path, far, count):
    # a 1 um N+ square whose far side lies `far` um from the tie, level with it
    found = figures(gds(tmp_path, tie(0, 0) + nplus(far, 0, 1, 1)))
    assert only(found, lub_violations=count)
    assert (found["tie_count"], found["nplus_regions"]) == (1, 1)


@pytest.mark.parametrize("offset, count", [(13, 0), (15, 1)])
def test_lub_reach_is_round(tmp_path, offset, count):
    # tie corner to the N+ square's far corner 13*sqrt(2) = 18.4 um and 15*sqrt(2) = 21.2 um:
    # a reach grown square passes both
    found = figures(gds(tmp_path, tie(0, 0) + nplus(offset, offset, 1, 1)))
    assert found["lub_violations"] == count


def test_lub_ignores_nplus_inside_nwell(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (20, -5, 35, 10))] + nplus(26, 0)
    found = figures(gds(tmp_path, shapes))
    assert only(found)
    assert (found["tie_count"], found["nplus_regions"]) == (1, 0)


def test_lub_ignores_nplus_under_pwell_block(tmp_path):
    shapes = tie(0, 0) + [(PWELL_BLOCK, (20, -5, 35, 10))] + nplus(26, 0)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["nplus_regions"]) == (0, 0)


@pytest.mark.parametrize("end, count", [(19, 0), (30, 1)])
def test_lub_long_strip_counts_its_far_end(tmp_path, end, count):
    # one N+ strip from 5 um off the tie to `end` um off it
    found = figures(gds(tmp_path, tie(0, 0) + [(ACTIV, (6, 0, 1 + end, 0.5))]))
    assert found["lub_violations"] == count
    assert found["nplus_regions"] == 1


def test_lub_strip_passing_the_reach_at_both_ends_is_two_pieces(tmp_path):
    # an N+ strip 2 um above the tie, from 40 um left of it to 40 um right of it
    found = figures(gds(tmp_path, tie(0, 0) + [(ACTIV, (-40, 3, -25, 3.5)),
                                               (ACTIV, (-25, 3, 26, 3.5)),
                                               (ACTIV, (26, 3, 41, 3.5))]))
    assert (found["lub_violations"], found["nplus_regions"]) == (2, 1)


def test_lub_counts_each_far_area(tmp_path):
    shapes = tie(0, 0) + nplus(30, 0) + nplus(0, 30) + nplus(40, 40) + nplus(5, 0)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["nplus_regions"]) == (3, 4)


def test_lub_nearest_of_several_ties_counts(tmp_path):
    # 44 to 46 um from the first tie but 13 to 15 um from the second; 29 um beyond it
    shapes = tie(0, 0) + tie(60, 0) + nplus(45, 0) + nplus(90, 0)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["tie_count"], found["nplus_regions"]) == (1, 2, 2)


def test_lub_pplus_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-3, -3, 4, 4))] + nplus(6, 0)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["tie_count"], found["nplus_regions"]) == (1, 0, 1)
    assert any("no substrate tie" in line for line in notes(gds(tmp_path, shapes, name="b.gds")))


def test_lub_nsd_is_no_tie(tmp_path):
    # Activ under nSD (7/0) rather than pSD (14/0) is N+ Activ, not a tie
    shapes = [(ACTIV, (0, 0, 1, 1)), (NSD, (-0.2, -0.2, 1.2, 1.2))] + nplus(30, 0)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["tie_count"], found["nplus_regions"]) == (2, 0, 2)


def test_lub_nsd_block_is_no_nplus(tmp_path):
    shapes = tie(0, 0) + nplus(30, 0) + [(NSD_BLOCK, (29, -1, 33, 3))]
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["nplus_regions"]) == (0, 0)


def test_lub_ring_tie_reaches_inward_only_20um(tmp_path):
    # a ring of ties 100 um across, 1 um wide: its centre lies 49 um inside
    ring = [(0, 0, 100, 1), (0, 99, 100, 100), (0, 0, 1, 100), (99, 0, 100, 100)]
    shapes = [(ACTIV, box) for box in ring]
    shapes += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in ring]
    shapes += nplus(49, 49) + nplus(10, 10)
    found = figures(gds(tmp_path, shapes))
    assert (found["lub_violations"], found["tie_count"], found["nplus_regions"]) == (1, 1, 2)


def test_lub_reads_subcells(tmp_path):
    # N+ 25 um off the tie inside a subcell placed twice
    found = figures(gds(tmp_path, tie(0, 0), child=nplus(26, 0)))
    assert (found["lub_violations"], found["nplus_regions"]) == (2, 2)


def test_lub_without_activ_is_zero_with_a_note(tmp_path):
    path = gds(tmp_path, [(M1, (0, 0, 5, 0.2))])
    assert only(figures(path))
    assert any(line.startswith("note:") and "no Activ" in line for line in notes(path))


# ---------------------------------------------------------------- wide lines

def pair(layer, width, gap, length=2.0, shift=0.0, width2=None, y=0.0):
    """Two lines along x: `width` wide, then `width2` wide `gap` above, shifted by `shift`."""
    width2 = width if width2 is None else width2
    return [(layer, (0, y, length, y + width)),
            (layer, (shift, y + width + gap, shift + length, y + width + gap + width2))]


@pytest.mark.parametrize("gap, count", [(0.20, 1), (0.25, 0)])
def test_metal1_wide_space(tmp_path, gap, count):
    assert only(figures(gds(tmp_path, pair(M1, 0.5, gap))), wide_metal1_violations=count)


def test_metal1_narrow_beside_narrow_is_not_ours(tmp_path):
    assert only(figures(gds(tmp_path, pair(M1, 0.2, 0.20))))


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_metal1_narrow_beside_wide_counts(tmp_path, first, second):
    found = figures(gds(tmp_path, pair(M1, first, 0.20, width2=second)))
    assert only(found, wide_metal1_violations=1)


@pytest.mark.parametrize("width, count", [(0.30, 0), (0.32, 1)])
def test_metal1_wide_means_wider_than_0_3(tmp_path, width, count):
    assert only(figures(gds(tmp_path, pair(M1, width, 0.20))), wide_metal1_violations=count)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_parallel_run_above_1um(tmp_path, run, count):
    shapes = pair(M1, 0.5, 0.20, length=3.0, shift=3.0 - run)
    assert only(figures(gds(tmp_path, shapes)), wide_metal1_violations=count)


def test_metal1_three_wide_lines_are_two_violations(tmp_path):
    shapes = [(M1, (0, 0, 2, 0.5)), (M1, (0, 0.7, 2, 1.2)), (M1, (0, 1.4, 2, 1.9))]
    assert only(figures(gds(tmp_path, shapes)), wide_metal1_violations=2)


def test_metal1_wide_part_of_a_narrow_line(tmp_path):
    # a 0.2 um line with a 0.5 um wide, 3 um long stretch, beside a narrow line at 0.2 um
    shapes = [(M1, (0, 0, 10, 0.2)), (M1, (4, -0.3, 7, 0.2)), (M1, (0, 0.4, 10, 0.6))]
    assert only(figures(gds(tmp_path, shapes)), wide_metal1_violations=1)
    # the same stretch only 0.8 um long is no run above 1 um
    shapes = [(M1, (0, 0, 10, 0.2)), (M1, (4, -0.3, 4.8, 0.2)), (M1, (0, 0.4, 10, 0.6))]
    assert only(figures(gds(tmp_path, shapes, name="b.gds")))


def test_metal1_pin_purpose_is_not_metal(tmp_path):
    shapes = [(M1, (0, 0, 2, 0.5)), (M1_PIN, (0, 0.7, 2, 1.2))]
    assert only(figures(gds(tmp_path, shapes)))


@pytest.mark.parametrize("name", list(METALN))
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metaln_wide_space(tmp_path, name, gap, count):
    found = figures(gds(tmp_path, pair(METALN[name], 0.5, gap)))
    assert only(found, wide_metal_2to5_violations=count)


def test_metal1_rule_is_0_22_not_0_24(tmp_path):
    assert only(figures(gds(tmp_path, pair(M1, 0.5, 0.23))))


@pytest.mark.parametrize("width, count", [(0.39, 0), (0.41, 1)])
def test_metaln_wide_means_wider_than_0_39(tmp_path, width, count):
    found = figures(gds(tmp_path, pair(M3, width, 0.23)))
    assert only(found, wide_metal_2to5_violations=count)


@pytest.mark.parametrize("a, b", [(M2, M5), (M5, M2)])
def test_metaln_sums_its_layers(tmp_path, a, b):
    # two violations on one layer and one on another: 3, whichever layer holds two
    shapes = [(a, (0, 0, 2, 0.5)), (a, (0, 0.73, 2, 1.23)), (a, (0, 1.46, 2, 1.96))]
    shapes += pair(b, 0.5, 0.23, y=10)
    assert only(figures(gds(tmp_path, shapes)), wide_metal_2to5_violations=3)


@pytest.mark.parametrize("layer", [M1, M2, M3, M4, M5])
@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.7, 0)])
def test_10um_wide_space(tmp_path, layer, gap, count):
    found = figures(gds(tmp_path, pair(layer, 12, gap, length=20)))
    assert only(found, wide_metal_10um_violations=count)


def test_10um_needs_a_run_above_10um(tmp_path):
    found = figures(gds(tmp_path, pair(M2, 12, 0.5, length=20, shift=11)))
    assert only(found)


def test_10um_needs_a_line_wider_than_10um(tmp_path):
    found = figures(gds(tmp_path, pair(M4, 9.9, 0.5, length=20)))
    assert only(found)


@pytest.mark.parametrize("a, b", [(M1, M4), (M4, M1)])
def test_10um_sums_its_layers(tmp_path, a, b):
    shapes = [(a, (0, 0, 20, 12)), (a, (0, 12.5, 20, 24.5)), (a, (0, 25, 20, 37))]
    shapes += pair(b, 12, 0.5, length=20, y=100)
    assert only(figures(gds(tmp_path, shapes)), wide_metal_10um_violations=3)


def test_10um_and_narrow_rule_both_count_a_close_pair(tmp_path):
    found = figures(gds(tmp_path, pair(M1, 12, 0.2, length=20)))
    assert only(found, wide_metal1_violations=1, wide_metal_10um_violations=1)


@pytest.mark.parametrize("gap, length, count", [(4.5, 60, 1), (5.5, 60, 0), (4.5, 40, 0)])
def test_topmetal2_wide_space(tmp_path, gap, length, count):
    found = figures(gds(tmp_path, pair(TM2, 6, gap, length=length)))
    assert only(found, wide_topmetal2_violations=count)


def test_topmetal2_two_violations(tmp_path):
    shapes = [(TM2, (0, 0, 60, 6)), (TM2, (0, 10.5, 60, 16.5)), (TM2, (0, 21, 60, 27))]
    assert only(figures(gds(tmp_path, shapes)), wide_topmetal2_violations=2)


def test_topmetal2_not_within_inductor(tmp_path):
    shapes = pair(TM2, 6, 4.5, length=60) + [(IND, (-5, -5, 65, 25))]
    assert only(figures(gds(tmp_path, shapes)))


def test_topmetal1_is_not_topmetal2(tmp_path):
    shapes = pair(TM1, 6, 4.5, length=60) + [(M1, (0, -5, 5, -4.8))]
    assert only(figures(gds(tmp_path, shapes)))


# ---------------------------------------------------------------- the script

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    shapes = clean_shapes() + nplus(60, 60) + pair(M3, 0.5, 0.23, y=200)
    result = run(gds(tmp_path, shapes, cell="macro"), "--cell", "macro")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    printed = [line for line in lines if not line.startswith("note:")]
    assert printed == [f"{name} = {value}" for name, value in [
        ("lub_violations", 1), ("wide_metal1_violations", 0), ("wide_metal_2to5_violations", 1),
        ("wide_metal_10um_violations", 0), ("wide_topmetal2_violations", 0),
        ("tie_count", 1), ("nplus_regions", 3)]]
    the_notes = [line for line in lines if line.startswith("note:")]
    assert any("LU.b" in line for line in the_notes)
    assert any("Mn.e" in line and "Metal3" in line for line in the_notes)
    assert not any("=" in line for line in the_notes)
    assert result.stderr == ""


def test_script_default_cell_is_angle_rail(tmp_path):
    result = run(gds(tmp_path, clean_shapes()))
    assert result.returncode == 0, result.stderr
    assert "lub_violations = 0" in result.stdout.splitlines()


def test_script_strict_fails_on_a_violation(tmp_path):
    result = run(gds(tmp_path, clean_shapes() + pair(M3, 0.5, 0.23, y=200)), "--strict")
    assert result.returncode == 1
    assert "wide_metal_2to5_violations = 1" in result.stdout.splitlines()
    assert "wide_metal_2to5_violations" in result.stderr


def test_script_strict_passes_a_clean_layout(tmp_path):
    result = run(gds(tmp_path, clean_shapes()), "--strict")
    assert result.returncode == 0, result.stderr


def failure(result, words):
    assert result.returncode != 0
    assert result.stdout == ""  # never a figure for a check that could not run
    assert words in result.stderr
    assert "Traceback" not in result.stderr


def test_script_missing_gds(tmp_path):
    failure(run(tmp_path / "nowhere.gds"), "no such file")


def test_script_default_gds_missing(tmp_path):
    # the default path, relative to the working directory, missing in an empty one
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    failure(result, "build/layout/angle_rail.gds: no such file")


def test_script_non_gds_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("lub_violations = 0\n")
    failure(run(path), "not a GDS file")


def test_script_truncated_gds(tmp_path):
    whole = gds(tmp_path, clean_shapes()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    failure(run(path), "unreadable")


def test_script_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    failure(run(path), "not a GDS file")


def test_script_missing_top_cell(tmp_path):
    failure(run(gds(tmp_path, clean_shapes(), cell="other")), "no cell 'angle_rail'")


def test_script_cell_without_rule_layers(tmp_path):
    failure(run(gds(tmp_path, [((200, 0), (0, 0, 10, 10)), (TM1, (0, 0, 10, 10))])),
            "no shapes on any layer")


def test_measure_raises_on_missing_cell(tmp_path):
    with pytest.raises(rules.RuleError, match="top cells: other"):
        rules.measure(gds(tmp_path, clean_shapes(), cell="other"), "angle_rail")


def test_macro_sized_layout_runs_in_seconds(tmp_path):
    # about 300 devices over 180 x 170 um: N+ and P+ areas, tie rows every 15 um, and metal
    # lines on every layer at legal spaces
    shapes = []
    for row in range(10):
        y = 17 * row
        shapes += [(ACTIV, (0, y, 180, y + 0.5)), (PSD, (-0.2, y - 0.2, 180.2, y + 0.7))]
        for col in range(30):
            x = 6 * col
            shapes += nplus(x + 0.5, y + 2, 4, 3) + [(M1, (x + 0.5, y + 5.5, x + 4.5, y + 5.8))]
        for k, layer in enumerate([M1, M2, M3, M4, M5]):
            shapes += [(layer, (0, y + 7 + 1.6 * k, 180, y + 7.5 + 1.6 * k)),
                       (layer, (0, y + 7.8 + 1.6 * k, 180, y + 8.0 + 1.6 * k))]
    path = gds(tmp_path, shapes)
    found = figures(path)
    assert only(found)
    assert (found["tie_count"], found["nplus_regions"]) == (10, 300)

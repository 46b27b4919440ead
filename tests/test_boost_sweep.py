"""Boost finger sweep: sizes edit, values, corner of most current and the least count"""

import shutil

import pytest
from conftest import SIZES, SPEC, load_study

boost_sweep = load_study("boost_sweep")
StudyError = boost_sweep.project.StudyError

CORNERS = ["tt", "ss", "ff", "ss_lowrc", "ff_highrc"]
TEMPS = [-40.0, 27.0, 85.0]


# Sizes edit
def test_resize_moves_the_boost_alone():
    text = SIZES.read_text()
    _, old = boost_sweep.boost_count(text)
    moved = boost_sweep.resized(text, 53)
    print(f"boost from {old} to {boost_sweep.boost_count(moved)[1]} fingers")
    assert boost_sweep.boost_count(moved)[1] == 53
    assert moved.split("[boost_replica]")[1] == text.split("[boost_replica]")[1]
    assert moved.split("[boost]")[0] == text.split("[boost]")[0]


SAMPLE = '[cg]\nnf = 40\n\n[boost]\nmodel = "pfet_01v8"\nnf = 5\n\n[boost_replica]\nnf = 1\n'


def test_resize_of_a_sample():
    assert boost_sweep.resized(SAMPLE, 12) == SAMPLE.replace("nf = 5", "nf = 12")


@pytest.mark.parametrize("old, new", [("[boost]\n", "[boosted]\n"), ("nf = 5", "nf = five"), ("nf = 5", "nf = 5.5"),
                                      ("nf = 5", "nf = 0"), ("nf = 5", "nf = 5\nnf = 6"), ("nf = 5\n", "")])
def test_garbled_boost_count_fails(old, new):
    with pytest.raises(StudyError):
        boost_sweep.boost_count(SAMPLE.replace(old, new, 1))


def test_patch_gives_the_count(tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "boost_resized.patch"
    path.write_text(boost_sweep.patch_text(text, 53, "Deliberate test bug: a probe.\n"))
    print(path.read_text())
    boost_sweep.check_patch(path, text, 53)
    with pytest.raises(StudyError):
        boost_sweep.check_patch(path, text, 54)


# Specification and values
def test_current_row_of_the_specification():
    assert boost_sweep.current_row(SPEC) == (800, TEMPS)


def test_specification_without_the_current_row_fails(tmp_path):
    bad = tmp_path / "bad.limits.toml"
    bad.write_text(SPEC.read_text().replace('name = "current"\n', 'name = "supply"\n', 1))
    with pytest.raises(StudyError):
        boost_sweep.current_row(bad)


def values(tmp_path, lines=(), netlist="layout", skip=None):
    path = tmp_path / "values.csv"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for temp in TEMPS:
            if (corner, temp) != skip:
                rows.append(f"current,{corner} temp={temp:g},{700 + temp:.4f},uA,{netlist}")
    rows.append("iref_line,tt temp=27,5.0,%,schematic")
    path.write_text("\n".join([*rows, *lines]) + "\n")
    return path


def test_values_read_every_point(tmp_path):
    points = boost_sweep.read_points(values(tmp_path), "layout", CORNERS, TEMPS)
    print(points)
    assert len(points) == 15 and points["ss_lowrc", 85.0] == 785.0


REFUSED = {"garbled": {"lines": ["current,tt temp=85,7.0e2.1,uA,layout"]}, "schematic": {"netlist": "schematic"},
           "point": {"skip": ("ff", 85.0)}, "twice": {"lines": ["current,tt temp=85,790.0,uA,layout"]},
           "corner": {"lines": ["current,sf temp=85,790.0,uA,layout"]}}


@pytest.mark.parametrize("case", REFUSED)
def test_values_refused(tmp_path, case):
    with pytest.raises(StudyError) as error:
        boost_sweep.read_points(values(tmp_path, **REFUSED[case]), "layout", CORNERS, TEMPS)
    print(error.value)


def test_missing_values_fail(tmp_path):
    with pytest.raises(StudyError) as error:
        boost_sweep.read_points(tmp_path / "absent.csv", "layout", CORNERS, TEMPS)
    print(error.value)


@pytest.mark.parametrize("points", [{("ff", 85.0): 818.59, ("ss_lowrc", 85.0): 812.0},
                                    {("ss_lowrc", 85.0): 812.0, ("ff", 85.0): 818.59}])
def test_corner_of_most_current_in_both_orders(points):
    assert boost_sweep.most(points) == ("ff", 85.0)


def test_no_points_fail():
    with pytest.raises(StudyError):
        boost_sweep.most({})


# Least count
def counted(table):
    """An evaluation over a table of counts, which records the counts it was asked for."""
    asked = []

    def evaluate(count):
        asked.append(count)
        return table(count)
    return evaluate, asked


def just_past(count):
    """Current rising with the count that first reaches 816 uA at 53 fingers, by 0.01 uA."""
    return 815.99 + 0.02 * (count - 52) if count >= 52 else 815.99 - 3.0 * (52 - count)


def test_double_and_bisect_pick_the_count_just_past():
    evaluate, asked = counted(just_past)
    chosen = boost_sweep.bisect(evaluate, *boost_sweep.double(evaluate, 5, 816.0, 320), 816.0)
    print(f"asked {asked}, chose {chosen}")
    assert chosen == 53 and {52, 53} <= set(asked)


@pytest.mark.parametrize("start", [40, 46, 52, 53, 54, 70])
def test_gallop_and_bisect_pick_the_count_just_past(start):
    evaluate, asked = counted(just_past)
    chosen = boost_sweep.bisect(evaluate, *boost_sweep.gallop(evaluate, start, 5, 816.0, 320), 816.0)
    print(f"from {start}: asked {asked}, chose {chosen}")
    assert chosen == 53


def test_exactly_the_target_reaches_it():
    evaluate, _ = counted(lambda count: 800.0 + 2.0 * (count - 40))
    assert boost_sweep.bisect(evaluate, *boost_sweep.double(evaluate, 5, 816.0, 320), 816.0) == 48


@pytest.mark.parametrize("search", ["double", "gallop"])
def test_a_floor_that_reaches_the_target_fails(search):
    with pytest.raises(StudyError):
        if search == "double":
            boost_sweep.double(lambda count: 820.0, 5, 816.0, 320)
        else:
            boost_sweep.gallop(lambda count: 820.0, 46, 5, 816.0, 320)


@pytest.mark.parametrize("search", ["double", "gallop"])
def test_no_count_up_to_the_limit_fails(search):
    with pytest.raises(StudyError):
        if search == "double":
            boost_sweep.double(lambda count: 800.0, 5, 816.0, 320)
        else:
            boost_sweep.gallop(lambda count: 800.0, 46, 5, 816.0, 320)


@pytest.mark.parametrize("figures", [{46: 820.0, 47: 815.0}, {47: 815.0, 46: 820.0}])
def test_falling_current_fails(figures):
    with pytest.raises(StudyError):
        boost_sweep.check_rising(figures, "extracted")


def test_rising_current_passes():
    boost_sweep.check_rising({5: 747.25, 53: 818.59, 46: 796.83}, "extracted")


# Tools
@pytest.mark.parametrize("tool", ["signoff", "magic"])
def test_sweep_needs_its_tools(tmp_path, capsys, monkeypatch, tool):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in boost_sweep.TOOLS:
        if name != tool:
            (tools / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(tools))
    out = tmp_path / "results"
    out.mkdir()
    (out / "earlier.txt").write_text("an earlier result\n")
    assert boost_sweep.project.main(boost_sweep.study, ["--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"needs {tool}" in error and (out / "earlier.txt").exists()


def test_sweep_needs_a_patch_folder(tmp_path, capsys):
    out = tmp_path / "results"
    assert boost_sweep.project.main(boost_sweep.study, ["--out", str(out), "--patches", str(tmp_path / "absent")]) == 2
    print(capsys.readouterr().err)
    assert not out.exists()

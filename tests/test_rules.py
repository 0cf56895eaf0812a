"""Latch-up tap rules"""

import math
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from rapidports.layout import rules
from rapidports.layout.common import new_layout
from rapidports.tech import sky130

ROOT = Path(__file__).resolve().parents[1]

# The probes below place devices by the limit, so LU.2 and LU.3 must agree.
LIMIT = sky130.RULES["LU.2"]
assert sky130.RULES["LU.3"] == LIMIT


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*sky130.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def _write(layout, tmp_path, name="layout.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def _run(*arguments):
    done = subprocess.run([sys.executable, "-m", "rapidports.layout.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"rules {' '.join(map(str, arguments))}: exit {done.returncode}")
    print(done.stdout + done.stderr)
    return done


def _slice(layout, name="rf_slice_8", taps=True):
    """A slice 30 x 6 um with its n-well along the top edge, one device of each kind and,
    unless taps is false, a tap of each kind."""
    cell = layout.create_cell(name)
    _box(cell, "boundary", 0, 0, 30, 6)
    _box(cell, "nwell", 0, 3.5, 30, 6)
    _box(cell, "diff", 4.0, 2.2, 4.5, 2.7)
    _box(cell, "diff", 6.0, 4.0, 7.0, 4.5)
    if taps:
        _box(cell, "tap", 1.0, 1.0, 1.5, 1.5)
        _box(cell, "tap", 1.0, 4.5, 1.5, 5.0)
    return cell


def _array(layout, lower, upper, name="rf_array_8x8"):
    """Two slices, the upper one mirrored about the shared edge at y = 6 um."""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(lower.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(upper.cell_index(), db.Trans(0, True, 0, 12000)))
    return cell


def _figures(report):
    return {well.name: well.distance for well in report.wells}


# clean array

def test_clean_array_passes(tmp_path, capsys):
    layout = new_layout()
    cell = _slice(layout)
    _array(layout, cell, cell)
    path = _write(layout, tmp_path)

    report = rules.check(path)
    print("\n".join(report.lines()))
    assert report.passed, report.problems
    assert report.top == "rf_array_8x8"
    assert len(report.slices) == 2
    assert [well.name for well in report.wells] == ["n-well 1", "substrate"]
    well, substrate = report.wells
    assert well.box == db.DBox(0, 3.5, 30, 8.5)

    # the far corner of the n diffusion from the p tap corner at (1.5, 1.5)
    expected = math.hypot(4.5 - 1.5, 2.7 - 1.5)
    assert substrate.distance == pytest.approx(expected, abs=0.005)
    assert well.distance == pytest.approx(math.hypot(7.0 - 1.5, 4.5 - 4.0), abs=0.005)

    # the printed figure
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("rules: substrate:"))
    printed = float(line.split(" up to ")[1].split()[0])
    print(f"substrate printed {printed} um, hand calculation {expected:.4f} um")
    assert printed == pytest.approx(expected, abs=0.005)
    assert out.splitlines()[-1] == "rules: PASS"


def test_top_slice_counts_as_one(tmp_path):
    layout = new_layout()
    _slice(layout)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    assert report.passed
    assert report.slices == ["rf_slice_8 at (0.000, 0.000)"]


def test_layout_without_slices_says_so(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("port")
    _box(cell, "tap", 0, 0, 0.5, 0.5)
    _box(cell, "diff", 2.0, 0, 2.5, 0.5)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    assert report.passed
    assert "no slices" in report.lines()[0]


# limits

def _probe(layout, rule, x, y):
    """A tap at the origin and a device whose far corner lies at (x, y) um from the tap corner."""
    cell = layout.create_cell("probe")
    if rule == "LU.3":
        _box(cell, "nwell", -1, -1, x + 2, y + 2)
    _box(cell, "tap", 0, 0, 0.5, 0.5)
    _box(cell, "diff", x, y, x + 0.5, y + 0.5)
    return cell


@pytest.mark.parametrize("rule", ["LU.2", "LU.3"])
@pytest.mark.parametrize("x, y, passes", [
    (LIMIT, 0.0, True),
    (LIMIT + 0.005, 0.0, False),
    (0.6 * LIMIT, 0.8 * LIMIT, True),
    (0.6 * LIMIT, 0.8 * LIMIT + 0.005, False),
])
def test_limit(tmp_path, rule, x, y, passes):
    layout = new_layout()
    _probe(layout, rule, x, y)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    well = report.wells[0]
    assert well.rule == rule
    assert well.distance == pytest.approx(math.hypot(x, y), abs=0.001)
    assert report.passed == passes
    if not passes:
        assert len(report.problems) == 1
        assert report.problems[0].startswith(f"{rule}: ")
        assert f"{math.hypot(x, y):.3f} um" in report.problems[0]


# several n-wells

def _well(cell, left, distance, tap=True):
    _box(cell, "nwell", left, 0, left + 20, 3)
    if tap:
        _box(cell, "tap", left + 1, 1, left + 1.5, 1.5)
    _box(cell, "diff", left + 1 + distance, 1, left + 1.5 + distance, 1.5)


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_each_well_keeps_its_own_figure(tmp_path, first, second):
    layout = new_layout()
    cell = layout.create_cell("wells")
    _well(cell, 0, first)
    _well(cell, 30, second)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    assert report.passed
    by_left = {well.box.left: well.distance for well in report.wells if well.box is not None}
    assert by_left == {0: pytest.approx(first, abs=0.001), 30: pytest.approx(second, abs=0.001)}
    worst = report.worst
    assert worst.distance == pytest.approx(max(first, second), abs=0.001)
    assert worst.box.left == (0 if first > second else 30)
    assert worst.where.x == pytest.approx(worst.box.left + 1.5 + max(first, second), abs=0.001)


def test_well_without_n_tap_fails(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("wells")
    _well(cell, 0, 3.0)
    _well(cell, 30, 3.0, tap=False)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    assert report.problems == ["LU.3: n-well 2 holds 1 p diffusion and no n tap"]
    assert _figures(report)["n-well 2"] is None


# taps of each slice

def test_slice_without_taps_fails_though_its_neighbour_reaches(tmp_path):
    layout = new_layout()
    tapped = _slice(layout)
    bare = _slice(layout, "rf_slice_8_untapped", taps=False)
    _array(layout, tapped, bare)
    report = rules.check(_write(layout, tmp_path))
    print("\n".join(report.lines()))
    assert all(distance <= LIMIT for distance in _figures(report).values())
    assert report.problems == [
        "slice rf_array_8x8/rf_slice_8_untapped at (0.000, 6.000) has no n tap inside its outline",
        "slice rf_array_8x8/rf_slice_8_untapped at (0.000, 6.000) has no p tap inside its outline",
    ]


def test_slice_prefix_option(tmp_path):
    layout = new_layout()
    cell = _slice(layout, "bit_slice", taps=False)
    _array(layout, cell, cell)
    path = _write(layout, tmp_path)
    assert rules.check(path).slices == []
    report = rules.check(path, slice_prefix="bit_")
    print("\n".join(report.lines()))
    assert len(report.slices) == 2
    assert sum(problem.startswith("slice rf_array_8x8/bit_slice") for problem in report.problems) == 4


# command line

def test_command_line_pass_and_fail(tmp_path):
    layout = new_layout()
    _probe(layout, "LU.2", LIMIT, 0.0)
    clean = _write(layout, tmp_path, "clean.gds")
    layout = new_layout()
    _probe(layout, "LU.2", LIMIT + 0.005, 0.0)
    faulty = _write(layout, tmp_path, "faulty.gds")

    done = _run(clean)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "rules: PASS"
    done = _run(clean, faulty)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "rules: FAIL (1 problems)"
    assert (f"rules: LU.2: n diffusion at ({LIMIT + 0.505:.3f}, 0.000) in the substrate lies "
            f"{LIMIT + 0.005:.3f} um from the nearest p tap, beyond {LIMIT:.3f} um") in done.stdout


def test_inputs_that_cannot_be_checked(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    layout = new_layout()
    layout.create_cell("first")
    layout.create_cell("second")
    two_tops = _write(layout, tmp_path, "two_tops.gds")
    cases = [
        ([tmp_path / "absent.gds"], "no layout at"),
        ([garbled], "can't be read"),
        ([two_tops], "holds 2 top cells (first, second)"),
        ([two_tops, "--top", "third"], "holds no cell third"),
    ]
    for arguments, reason in cases:
        done = _run(*arguments)
        assert done.returncode == 2
        assert reason in done.stderr
        assert "PASS" not in done.stdout
    # --top picks the cell, and an empty one fails because nothing in it was judged
    picked = _run(two_tops, "--top", "first")
    assert "top first" in picked.stdout and "holds no diffusion" in picked.stdout
    assert picked.returncode == 1
    with pytest.raises(rules.RuleError, match="unknown kit 'nokit'"):
        rules.check(two_tops, top="first", kit="nokit")


# speed

def test_block_of_eight_thousand_devices(tmp_path):
    layout = new_layout()
    bits = 64
    cell = layout.create_cell("rf_slice_64")
    _box(cell, "boundary", 0, 0, 2.0 * bits + 2, 6)
    _box(cell, "nwell", 0, 3.5, 2.0 * bits + 2, 6)
    for bit in range(bits):
        x = 2.0 * bit + 2
        for row in range(2):
            _box(cell, "diff", x, 0.5 + row, x + 0.5, 0.9 + row)
            _box(cell, "diff", x, 4.0 + row, x + 0.5, 4.4 + row)
    for x in range(0, 2 * bits + 2, 16):
        _box(cell, "tap", x + 0.5, 1.0, x + 1.0, 1.5)
        _box(cell, "tap", x + 0.5, 4.5, x + 1.0, 5.0)
    array = layout.create_cell("rf_array_32x64")
    for word in range(0, 32, 2):
        array.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, 0, 12000 * (word // 2))))
        array.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, True, 0, 12000 * (word // 2 + 1))))
    path = _write(layout, tmp_path)

    start = time.perf_counter()
    report = rules.check(path)
    elapsed = time.perf_counter() - start
    print("\n".join(report.lines()[:3]))
    print(f"checked {32 * bits * 4} diffusion shapes in {elapsed:.1f} s")
    assert report.passed
    assert len(report.slices) == 32
    assert elapsed < 30


def test_expected_slice_count(tmp_path):
    # a layout whose slices were renamed leaves the outline rule nothing to judge
    path = tmp_path / "renamed.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rf_array")
    for index, (x, y) in enumerate(((0, 0), (0, 20000))):
        piece = layout.create_cell(f"block_{index}")
        piece.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(0, 0, 20000, 20000))
        piece.shapes(layout.layer(*sky130.LAYERS["diff"])).insert(db.Box(1000, 1000, 2000, 2000))
        piece.shapes(layout.layer(*sky130.LAYERS["tap"])).insert(db.Box(3000, 1000, 4000, 2000))
        top.insert(db.CellInstArray(piece.cell_index(), db.Trans(x, y)))
    layout.write(str(path))
    print("checking two renamed slices against an expected count of 2")
    report = rules.check(path, slices=2)
    assert not report.passed and any("0 slices" in problem for problem in report.problems)
    assert rules.check(path).passed


def test_layout_without_diffusion_fails(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rf_slice_8")
    cell.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(0, 0, 10000, 4000))
    cell.shapes(layout.layer(*sky130.LAYERS["tap"])).insert(db.Box(100, 100, 500, 500))
    layout.write(str(path))
    print("checking a slice that holds taps but no diffusion")
    report = rules.check(path, slices=1)
    assert any("no diffusion" in problem for problem in report.problems)


# guard ring

def _ring(cell, x1, y1, x2, y2, width=0.3, gap=0.0):
    """A p tap ring of the width given around the box, with a gap in its bottom side when gap is set."""
    if gap:
        middle = (x1 + x2) / 2
        _box(cell, "tap", x1 - width, y1 - width, middle, y1)
        _box(cell, "tap", middle + gap, y1 - width, x2 + width, y1)
    else:
        _box(cell, "tap", x1 - width, y1 - width, x2 + width, y1)
    _box(cell, "tap", x1 - width, y2, x2 + width, y2 + width)
    _box(cell, "tap", x1 - width, y1, x1, y2)
    _box(cell, "tap", x2, y1, x2 + width, y2)


def _ringed(tmp_path, gap=0.0, outside=False):
    layout = new_layout()
    lower, upper = _slice(layout), _slice(layout, "rf_slice_8_upper")
    top = layout.create_cell("rf_8x8")
    top.insert(db.CellInstArray(_array(layout, lower, upper).cell_index(), db.Trans()))
    _ring(top, -1.0, -1.0, 31.0, 13.0, gap=gap)
    if outside:
        _box(top, "diff", 32.0, 5.0, 32.5, 5.5)
    return _write(layout, tmp_path)


def test_closed_ring_passes(tmp_path):
    report = rules.check(_ringed(tmp_path), ring=True)
    assert report.passed, report.lines()
    assert "guard ring (-1.300, -1.300)-(31.300, 13.300) closed" in report.lines()


@pytest.mark.parametrize("gap", [0.005, 0.5])
def test_ring_with_a_gap_fails(tmp_path, gap):
    report = rules.check(_ringed(tmp_path, gap=gap), ring=True)
    assert not report.passed
    assert "guard ring: no p tap closes on itself, so nothing is enclosed" in report.problems


def test_diffusion_outside_the_ring_fails(tmp_path):
    report = rules.check(_ringed(tmp_path, outside=True), ring=True)
    assert not report.passed
    assert report.problems == ["guard ring: 1 piece of diffusion or tap outside the ring (-1.300, -1.300)-(31.300, 13.300), "
                               "the first at (32.250, 5.250)"]


def test_ring_is_judged_only_when_asked(tmp_path):
    assert rules.check(_ringed(tmp_path, gap=0.005)).passed


def test_ring_option_on_the_command_line(tmp_path):
    closed = _run("--ring", _ringed(tmp_path))
    assert closed.returncode == 0 and "closed" in closed.stdout
    opened = _run("--ring", _ringed(tmp_path, gap=0.005))
    assert opened.returncode == 1 and "no p tap closes on itself" in opened.stdout

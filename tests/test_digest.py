"""Digest of the views"""

import klayout.db as db
import pytest

from rapidports.views.digest import DigestError, views_digest

NETLIST = """** sch_path: {folder}/xschem/rf_8x8.sch
.subckt rf_8x8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
x1 A Y VDD VSS rf_leaf
.ends

* expanding   symbol:  rf_leaf.sym # of pins=4
** sch_path: {folder}/xschem/rf_leaf.sch
.subckt rf_leaf A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends
"""


def leaf_shapes(layout, change):
    diffusion, poly, metal = layout.layer(65, 20), layout.layer(66, 20), layout.layer(68, 20)
    shift = 5 if change == "moved shape" else 0
    return [
        (diffusion, db.Box(0, 0, 420, 800)),
        (poly, db.Polygon([db.Point(150, -130), db.Point(300, -130), db.Point(300, 930 + shift), db.Point(150, 930 + shift)])),
        (metal, db.Path([db.Point(0, 400), db.Point(700, 400)], 140)),
        (layout.layer(68, 16 if change == "label datatype" else 5),
         db.Text("Y" if change != "label text" else "Z", db.Trans(350, 400))),
    ]


def write_layout(path, order="forward", change=None, extra_top=False):
    """A block rf_8x8 over an array of rf_leaf and one rf_tie, its cells made in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    names = ["rf_8x8", "rf_leaf", "rf_tie"] + (["rf_spare"] if extra_top else [])
    if order == "reverse":
        names.reverse()
    cells = {name: layout.create_cell(name) for name in names}

    # Draw the cells, the leaf's shapes in the given order
    shapes = leaf_shapes(layout, change)
    for index, shape in (reversed(shapes) if order == "reverse" else shapes):
        cells["rf_leaf"].shapes(index).insert(shape)
    cells["rf_tie"].shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 200, 200))
    cells["rf_tie"].shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 140, 140))
    if extra_top:
        cells["rf_spare"].shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 90, 90))

    # Place the leaves
    columns = 3 if change == "array count" else 4
    leaf = db.CellInstArray(cells["rf_leaf"].cell_index(), db.Trans(0, 0), db.Vector(1000, 0), db.Vector(0, 1200), columns, 2)
    tie_at = db.Trans(db.Trans.R90, 4200 + (10 if change == "moved instance" else 0), 0)
    instances = [leaf, db.CellInstArray(cells["rf_tie"].cell_index(), tie_at)]
    for instance in (reversed(instances) if order == "reverse" else instances):
        cells["rf_8x8"].insert(instance)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_views(root, order="forward", change=None, extra_top=False, netlist=NETLIST):
    write_layout(root / "build" / "gds" / "rf_8x8.gds", order, change, extra_top)
    (root / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (root / "build" / "netlist" / "rf_8x8.spice").write_text(netlist.format(folder=root))
    return root


def cell_order(path):
    layout = db.Layout()
    layout.read(str(path))
    return [cell.name for cell in layout.each_cell()]


def test_same_design_written_in_another_order_gives_the_same_digest(tmp_path):
    first = write_views(tmp_path / "first", "forward")
    second = write_views(tmp_path / "second", "reverse")
    print(f"same_design: cells read back as {cell_order(first / 'build/gds/rf_8x8.gds')} "
          f"and {cell_order(second / 'build/gds/rf_8x8.gds')}")
    assert (first / "build/gds/rf_8x8.gds").read_bytes() != (second / "build/gds/rf_8x8.gds").read_bytes()
    assert views_digest(first) == views_digest(second)
    assert views_digest(first) == views_digest(first)
    assert views_digest(first).startswith("sha256:") and len(views_digest(first)) == len("sha256:") + 64


@pytest.mark.parametrize("change", ["moved shape", "moved instance", "array count", "label datatype", "label text"])
def test_changed_layout_changes_the_digest(tmp_path, change):
    print(f"changed_layout: {change}")
    same = views_digest(write_views(tmp_path / "same"))
    changed = views_digest(write_views(tmp_path / "changed", change=change))
    assert changed != same


def test_cell_outside_the_block_leaves_the_digest(tmp_path):
    print("outside_block: another top cell beside rf_8x8")
    same = views_digest(write_views(tmp_path / "same"))
    assert views_digest(write_views(tmp_path / "extra", extra_top=True)) == same


def test_changed_netlist_line_changes_the_digest(tmp_path):
    print("changed_netlist: W=0.84 of the pull-up becomes W=1.0")
    same = views_digest(write_views(tmp_path / "same"))
    changed = views_digest(write_views(tmp_path / "changed", netlist=NETLIST.replace("W=0.84", "W=1.0")))
    assert changed != same


def test_changed_comment_line_leaves_the_digest(tmp_path):
    print("changed_comment: every '*' line of the netlist rewritten")
    same = views_digest(write_views(tmp_path / "same"))
    comments = NETLIST.replace("*.PININFO A:I", "*.PININFO A:B").replace("# of pins=4", "# of pins=5")
    assert views_digest(write_views(tmp_path / "changed", netlist=comments)) == same


def test_other_netlist_of_the_block_counts(tmp_path):
    print("other_netlist: rf_leaf.spice added and then changed")
    root = write_views(tmp_path)
    alone = views_digest(root)
    (root / "build" / "netlist" / "rf_leaf.spice").write_text(".subckt rf_leaf A Y VDD VSS\n.ends\n")
    added = views_digest(root)
    (root / "build" / "netlist" / "rf_leaf.spice").write_text(".subckt rf_leaf A Y VDD VSS\nR1 A Y 1k\n.ends\n")
    assert len({alone, added, views_digest(root)}) == 3


@pytest.mark.parametrize("fault, message", [
    ("no layout", "no such layout"),
    ("no netlist", "no such netlist"),
    ("garbled layout", "can't be read as GDS"),
    ("no block cell", "holds no cell rf_8x8"),
])
def test_missing_or_unreadable_view_fails(tmp_path, fault, message):
    print(f"missing_view: {fault}")
    root = write_views(tmp_path)
    layout = root / "build" / "gds" / "rf_8x8.gds"
    if fault == "no layout":
        layout.unlink()
    elif fault == "no netlist":
        (root / "build" / "netlist" / "rf_8x8.spice").unlink()
    elif fault == "garbled layout":
        layout.write_bytes(b"not a layout\n" * 10)
    else:
        other = db.Layout()
        other.create_cell("rf_other").shapes(other.layer(68, 20)).insert(db.Box(0, 0, 10, 10))
        other.write(str(layout))
    with pytest.raises(DigestError, match=message):
        views_digest(root)
    assert issubclass(DigestError, ValueError)

"""Liberty check against the access bench"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rapidports.views import check_liberty, liberty
from rapidports.views.check_liberty import BENCH_LOAD_PF, BENCH_SLEW_NS, Table, read_liberty
from rapidports.views.digest import views_digest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
SLEWS = (0.05, 0.1, 0.4)
LOADS = (0.01, 0.05, 0.15)

# Each rc figure equals its derate, so a Liberty value of 1 at the bench point derates onto
# it. The release reads 0.590 ns against 1.180, where 0.5 derates onto it. The transitions
# take no derate.
RC = {"read_rise50_ns": 1.160, "read_fall50_ns": 1.130, "bus_release_ns": 0.590,
      "read_rise_transition_ns": 0.300, "read_fall_transition_ns": 0.250}
DERATES = {"derate_late_rise": "1.160", "derate_late_fall": "1.130", "derate_late_disable": "1.180"}

# Liberty values at the bench point, 2% above the rc figures once derated and equal to the rc
# transitions, with port B faster
BENCH = {
    ("QA", "three_state_enable", "rise_transition"): 0.300, ("QB", "three_state_enable", "rise_transition"): 0.290,
    ("QA", "three_state_enable", "fall_transition"): 0.250, ("QB", "three_state_enable", "fall_transition"): 0.245,
    ("QA", "three_state_enable", "cell_rise"): 1.02, ("QB", "three_state_enable", "cell_rise"): 0.98,
    ("QA", "three_state_enable", "cell_fall"): 1.02, ("QB", "three_state_enable", "cell_fall"): 0.97,
    ("QA", "three_state_disable", "cell_rise"): 0.49, ("QA", "three_state_disable", "cell_fall"): 0.51,
    ("QB", "three_state_disable", "cell_rise"): 0.46, ("QB", "three_state_disable", "cell_fall"): 0.47,
}
TABLES = {"three_state_enable": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
          "three_state_disable": ("cell_rise", "cell_fall")}
SENSE = {"three_state_enable": "positive_unate", "three_state_disable": "negative_unate"}

POST_LOG = """access: reading build/signoff/regfile/spec/access/{corner}
access: QB[7] of word 7 in evaluation 0 sets read_access_ns at 1.547 ns
read_access_ns = 1.547
read_rise50_ns = {read_rise50_ns:.3f}
read_fall50_ns = {read_fall50_ns:.3f}
bus_release_ns = {bus_release_ns:.3f}
read_rise_transition_ns = {read_rise_transition_ns:.3f}
read_fall_transition_ns = {read_fall_transition_ns:.3f}
reads_timed = 8.000
"""


def values(bench):
    """Rows of a table that reads bench at the bench point and rises with slew and load."""
    rows = [[bench + 0.5 * (slew - BENCH_SLEW_NS) + 2 * (load - BENCH_LOAD_PF) for load in LOADS] for slew in SLEWS]
    rows[SLEWS.index(BENCH_SLEW_NS)][LOADS.index(BENCH_LOAD_PF)] = bench
    return ", \\\n                  ".join('"' + ", ".join(f"{value:.4f}" for value in row) + '"' for row in rows)


def liberty_text(corner, digest, bench=None, header=None):
    """A Liberty of rf_8x8 laid out as make lib writes it."""
    bench = BENCH | (bench or {})
    fields = {"run": "make lib on a test case", "digest": digest, **DERATES} | (header or {})
    lines = ["/*", f" * Liberty of rf_8x8 at {corner}: a test case of check_liberty.",
             *(f" * {key}: {value}" for key, value in fields.items() if value is not None),
             " * Not yet characterised: setup and hold.", " */",
             f"library (rf_8x8__{corner}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             "  capacitive_load_unit (1, pf);",
             "  lu_table_template (clk2_by_load) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{", ".join(map(str, SLEWS))}");',
             f'    index_2 ("{", ".join(map(str, LOADS))}");',
             "  }",
             "  cell (rf_8x8) {",
             "    area : 2400;",
             "    pin (CLK2) {", "      direction : input;", "      clock : true;", "      capacitance : 0.004;", "    }"]
    for bus in ("QA", "QB"):
        lines += [f"    bus ({bus}) {{", "      bus_type : bus_8;", "      direction : output;",
                  '      three_state : "!CLK2 | !RFEN | RW";']
        for kind, tables in TABLES.items():
            lines += ["      timing () {", '        related_pin : "CLK2";', f"        timing_type : {kind};",
                      f"        timing_sense : {SENSE[kind]};"]
            for table in tables:
                lines += [f"        {table} (clk2_by_load) {{",
                          f"          values ({values(bench.get((bus, kind, table), 0.2))});",
                          "        }"]
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def write_views(root):
    """A one-cell block and its netlist, enough for views_digest."""
    layout = db.Layout()
    layout.create_cell("rf_8x8").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 2000))
    (root / "build" / "gds").mkdir(parents=True)
    layout.write(str(root / "build" / "gds" / "rf_8x8.gds"))
    (root / "build" / "netlist").mkdir(parents=True)
    (root / "build" / "netlist" / "rf_8x8.spice").write_text(
        f"** sch_path: {root}/xschem/rf_8x8.sch\n.subckt rf_8x8 A Y VDD VSS\nR1 A Y 1k\n.ends\n")


def write_case(root, bench=None, header=None, corner="tt"):
    """Views, a Liberty and a post log at every corner, with the changes given at one."""
    write_views(root)
    digest = views_digest(root)
    for each in CORNERS:
        changed = each == corner
        (root / "lib").mkdir(exist_ok=True)
        (root / "lib" / f"rf_8x8__{each}.lib").write_text(
            liberty_text(each, digest, bench if changed else None, header if changed else None))
        folder = root / "build" / "signoff" / "regfile" / "spec" / "access" / each
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(POST_LOG.format(corner=each, **RC))
    return root


def run(root, capsys):
    """Exit code and printed lines of check_liberty on a case."""
    code = check_liberty.main(["--lib", str(root / "lib" / "rf_8x8__{corner}.lib"),
                               "--access", str(root / "build/signoff/regfile/spec/access/{corner}/post.log"),
                               "--views", str(root)])
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


def first_row(text):
    """The first row of values in a Liberty, that of cell_rise of the enable of QA."""
    return re.search(r'values \("([^"]*)"', text).group(1)


def row(lines, corner, figure):
    found = [line.split() for line in lines if line.split()[:2] == [corner, figure]]
    assert len(found) == 1, lines
    return found[0]


def test_consistent_case_passes_from_the_command_line(tmp_path):
    print("consistent: every corner 2% above the rc figures, run as python -m from the case's root")
    root = write_case(tmp_path)
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "rapidports.views.check_liberty"], cwd=root, env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[-1] == "check-liberty: passed, 15 of 15 comparisons in bounds"
    for corner in CORNERS:
        assert row(lines, corner, "read_rise50_ns")[2:] == ["QA", "cell_rise", "1.0200", "1.160", "1.1832", "1.160", "1.0200", "pass"]
        assert row(lines, corner, "read_fall50_ns")[2:] == ["QA", "cell_fall", "1.0200", "1.130", "1.1526", "1.130", "1.0200", "pass"]
        assert row(lines, corner, "bus_release_ns")[2:] == ["QA", "cell_fall", "0.5100", "1.180", "0.6018", "0.590", "1.0200", "pass"]
        assert row(lines, corner, "read_rise_transition_ns")[2:] == ["QA", "rise_transition", "0.3000", "-", "0.3000", "0.300", "1.0000", "pass"]
        assert row(lines, corner, "read_fall_transition_ns")[2:] == ["QA", "fall_transition", "0.2500", "-", "0.2500", "0.250", "1.0000", "pass"]


def test_liberty_of_the_project_template_passes(tmp_path, capsys):
    # Each capacitance-only figure is the rc figure over 1.13, so liberty.derate raises the
    # ratio by 2% and rounds it up to 1.153, and every derated value reads 2% above its rc figure.
    print("project_template: a Liberty that liberty.render writes from the project's template at each corner")
    root = write_case(tmp_path)
    digest = views_digest(root)
    pins = {f"{name}[{bit}]": 0.002 for name, width in (("MD", 8), ("Y", 8), ("ADA", 3), ("ADB", 3)) for bit in range(width)}
    pins |= {name: 0.003 for name in ("RFS", "RFEN", "RW", "CLK1", "CLK2")}

    def table(bench):
        return [[bench * (1 + 0.8 * (slew - BENCH_SLEW_NS) + 3 * (load - BENCH_LOAD_PF)) for load in LOADS] for slew in SLEWS]

    capacitance = {name: rc / 1.13 for name, rc in RC.items()}
    arcs = {bus: {"delay_rise": table(capacitance["read_rise50_ns"]), "delay_fall": table(capacitance["read_fall50_ns"]),
                  "transition_rise": table(0.3), "transition_fall": table(0.25),
                  "disable_rise": table(capacitance["bus_release_ns"] * 0.9),
                  "disable_fall": table(capacitance["bus_release_ns"])} for bus in ("QA", "QB")}
    late = {key: liberty.derate(RC[name], capacitance[name])
            for key, name in (("rise", "read_rise50_ns"), ("fall", "read_fall50_ns"), ("disable", "bus_release_ns"))}
    for corner in CORNERS:
        data = {"corner": corner, "slews_ns": list(SLEWS), "loads_pf": list(LOADS), "arcs": arcs, "capacitance_pf": pins,
                "leakage_na": {"0": 1.5, "1": 1.7}, "vdd": 1.8, "temp": 25, "cpu_s": 100}
        text = liberty.render(corner, data, late, "a test case", "a test case of check_liberty", "a test case", digest, 2400.0)
        (root / "lib" / f"rf_8x8__{corner}.lib").write_text(text)
    code, lines = run(root, capsys)
    assert code == 0
    assert lines[-1] == "check-liberty: passed, 15 of 15 comparisons in bounds"
    assert float(row(lines, "tt", "read_rise50_ns")[5]) == 1.153


RISE = ("QA", "three_state_enable", "cell_rise")
FALL = ("QA", "three_state_enable", "cell_fall")
RELEASE = ("QA", "three_state_disable", "cell_fall")
RISE_TRANSITION = ("QA", "three_state_enable", "rise_transition")
FALL_TRANSITION = ("QA", "three_state_enable", "fall_transition")
BELOW = "FAIL, below the rc figure"
FAR_BELOW = "FAIL, more than 5% below the rc figure"
ABOVE = "FAIL, more than 5% above the rc figure"


@pytest.mark.parametrize("figure, key, bench, verdict", [
    ("read_rise50_ns", RISE, 0.9999, BELOW),
    ("read_rise50_ns", RISE, 1.0000, "pass"),
    ("read_rise50_ns", RISE, 1.0499, "pass"),
    ("read_rise50_ns", RISE, 1.0501, ABOVE),
    ("read_fall50_ns", FALL, 0.9999, BELOW),
    ("read_fall50_ns", FALL, 1.0000, "pass"),
    ("read_fall50_ns", FALL, 1.0499, "pass"),
    ("read_fall50_ns", FALL, 1.0501, ABOVE),
    ("bus_release_ns", RELEASE, 0.4999, BELOW),
    ("bus_release_ns", RELEASE, 0.5000, "pass"),
    ("bus_release_ns", RELEASE, 0.5249, "pass"),
    ("bus_release_ns", RELEASE, 0.5251, ABOVE),
    ("read_rise_transition_ns", RISE_TRANSITION, 0.2849, FAR_BELOW),
    ("read_rise_transition_ns", RISE_TRANSITION, 0.2851, "pass"),
    ("read_rise_transition_ns", RISE_TRANSITION, 0.3149, "pass"),
    ("read_rise_transition_ns", RISE_TRANSITION, 0.3151, ABOVE),
    ("read_fall_transition_ns", FALL_TRANSITION, 0.2374, FAR_BELOW),
    ("read_fall_transition_ns", FALL_TRANSITION, 0.2376, "pass"),
    ("read_fall_transition_ns", FALL_TRANSITION, 0.2624, "pass"),
    ("read_fall_transition_ns", FALL_TRANSITION, 0.2626, ABOVE),
])
def test_derated_value_next_to_the_bounds(tmp_path, capsys, figure, key, bench, verdict):
    # The rc figure and the derate are equal for the delays, 1.160 and 1.130 ns, so a Liberty
    # value of 1 derates exactly onto the rc figure and 1.05 onto 5% above it. The release reads
    # 0.590 ns against 1.180, so 0.5 and 0.525 take those places. 0.0001 either side is 0.01%.
    # The transitions of 0.300 and 0.250 ns take no derate, so their bounds lie at 0.285 and
    # 0.315 ns and at 0.2375 and 0.2625 ns.
    print(f"bounds: {figure} from a Liberty value of {bench} at ss_hot, expected {verdict}")
    # Keep port B's transition clear of the bound, so that port A's sets the figure
    other = {("QB", *key[1:]): 0.2} if "transition" in key[2] else {}
    code, lines = run(write_case(tmp_path, bench={key: bench} | other, corner="ss_hot"), capsys)
    found = row(lines, "ss_hot", figure)
    assert float(found[4]) == bench
    assert " ".join(found[9:]) == verdict
    if verdict == "pass":
        assert code == 0
    else:
        assert code == 1
        assert lines[-1] == "check-liberty: FAILED, 1 of 15 comparisons out of bounds, 0 of 15 not made and 0 other failures"


@pytest.mark.parametrize("figure, bench, arc", [
    ("read_rise50_ns", {("QA", "three_state_enable", "cell_rise"): 1.03, ("QB", "three_state_enable", "cell_rise"): 0.95}, "QA cell_rise"),
    ("read_rise50_ns", {("QA", "three_state_enable", "cell_rise"): 0.95, ("QB", "three_state_enable", "cell_rise"): 1.03}, "QB cell_rise"),
    ("read_fall50_ns", {("QA", "three_state_enable", "cell_fall"): 1.03, ("QB", "three_state_enable", "cell_fall"): 0.95}, "QA cell_fall"),
    ("read_fall50_ns", {("QA", "three_state_enable", "cell_fall"): 0.95, ("QB", "three_state_enable", "cell_fall"): 1.03}, "QB cell_fall"),
    ("bus_release_ns", {("QA", "three_state_disable", "cell_rise"): 0.45, ("QA", "three_state_disable", "cell_fall"): 0.515,
                        ("QB", "three_state_disable", "cell_rise"): 0.47, ("QB", "three_state_disable", "cell_fall"): 0.46}, "QA cell_fall"),
    ("bus_release_ns", {("QA", "three_state_disable", "cell_rise"): 0.46, ("QA", "three_state_disable", "cell_fall"): 0.47,
                        ("QB", "three_state_disable", "cell_rise"): 0.515, ("QB", "three_state_disable", "cell_fall"): 0.45}, "QB cell_rise"),
    ("read_rise_transition_ns", {RISE_TRANSITION: 0.310, ("QB", "three_state_enable", "rise_transition"): 0.280}, "QA rise_transition"),
    ("read_rise_transition_ns", {RISE_TRANSITION: 0.280, ("QB", "three_state_enable", "rise_transition"): 0.310}, "QB rise_transition"),
    ("read_fall_transition_ns", {FALL_TRANSITION: 0.258, ("QB", "three_state_enable", "fall_transition"): 0.230}, "QA fall_transition"),
    ("read_fall_transition_ns", {FALL_TRANSITION: 0.230, ("QB", "three_state_enable", "fall_transition"): 0.258}, "QB fall_transition"),
])
def test_worst_arc_sets_the_figure(tmp_path, capsys, figure, bench, arc):
    # Only the larger value passes, since each smaller one derates more than 4% below the rc figure,
    # or for a transition lies more than 5% below it
    print(f"worst_arc: {arc} sets {figure} at tt")
    code, lines = run(write_case(tmp_path, bench=bench), capsys)
    found = row(lines, "tt", figure)
    assert " ".join(found[2:4]) == arc
    assert float(found[4]) == max(bench.values())
    assert code == 0


def test_interpolation_by_hand(tmp_path):
    # index_1 (0.05, 0.2) by index_2 (0.01, 0.09) holds 1.0 and 1.4 on its first row, 1.6 and 2.2
    # on its second. The bench point lies (0.1 - 0.05) / (0.2 - 0.05) = 1/3 of the way along
    # index_1 and (0.05 - 0.01) / (0.09 - 0.01) = 1/2 along index_2. At a transition of 0.05 the
    # table reads 1.0 + 0.4 / 2 = 1.2, at 0.2 it reads 1.6 + 0.6 / 2 = 1.9, and between them
    # 1.2 + (1.9 - 1.2) / 3 = 1.43333 ns.
    print("interpolation: a 2 by 2 table at 0.1 ns and 0.05 pF against 1.43333 ns")
    assert Table([0.05, 0.2], [0.01, 0.09], [[1.0, 1.4], [1.6, 2.2]]).at(0.1, 0.05, "hand") == pytest.approx(1.433333, abs=1e-6)

    # The same table set on its own indices inside a Liberty, over the template's
    text = liberty_text("tt", "sha256:" + "0" * 64)
    table = ('index_1 ("0.05, 0.2");\n          index_2 ("0.01, 0.09");\n'
             '          values ("1.0, 1.4", \\\n                  "1.6, 2.2");')
    start = text.index("values (")
    text = text[:start] + table + text[text.index(");", start) + 2:]
    (tmp_path / "rf_8x8__tt.lib").write_text(text)
    _, arcs = read_liberty(tmp_path / "rf_8x8__tt.lib", "tt")
    arc = arcs["QA", "three_state_enable", "cell_rise"]
    assert arc.index_1 == [0.05, 0.2] and arc.index_2 == [0.01, 0.09]
    assert arc.at(BENCH_SLEW_NS, BENCH_LOAD_PF, "hand") == pytest.approx(1.433333, abs=1e-6)
    assert arcs["QB", "three_state_enable", "cell_rise"].at(BENCH_SLEW_NS, BENCH_LOAD_PF, "bench") == pytest.approx(0.98)


def test_changed_view_fails(tmp_path, capsys):
    print("changed_view: the netlist changes after the Liberty was written")
    root = write_case(tmp_path)
    written = views_digest(root)
    netlist = root / "build" / "netlist" / "rf_8x8.spice"
    netlist.write_text(netlist.read_text().replace("R1 A Y 1k", "R1 A Y 2k"))
    built = views_digest(root)
    code, lines = run(root, capsys)
    assert code == 1
    assert built != written
    mismatches = [line for line in lines if "characterised from the views of digest" in line]
    assert len(mismatches) == 3
    assert all(written in line and built in line for line in mismatches)
    assert lines[-1] == "check-liberty: FAILED, 0 of 15 comparisons out of bounds, 0 of 15 not made and 3 other failures"


def test_missing_views_fail(tmp_path, capsys):
    print("missing_views: no layout to digest")
    root = write_case(tmp_path)
    (root / "build" / "gds" / "rf_8x8.gds").unlink()
    code, lines = run(root, capsys)
    assert code == 1
    assert any("no such layout" in line for line in lines)
    assert lines[-1] == "check-liberty: FAILED, 0 of 15 comparisons out of bounds, 0 of 15 not made and 1 other failure"


def test_missing_liberty_fails(tmp_path, capsys):
    print("missing_liberty: no Liberty at ss_hot")
    root = write_case(tmp_path)
    (root / "lib" / "rf_8x8__ss_hot.lib").unlink()
    code, lines = run(root, capsys)
    assert code == 1
    assert any(line.startswith("check-liberty: ss_hot: ") and "rf_8x8__ss_hot.lib: can't be read" in line for line in lines)
    assert lines[-1] == "check-liberty: FAILED, 0 of 10 comparisons out of bounds, 5 of 15 not made and 1 other failure"


@pytest.mark.parametrize("header, message", [
    ({"run": None}, "names no run"),
    ({"run": ""}, "names no run"),
    ({"digest": None}, "holds no digest"),
    ({"digest": "sha256:1234"}, "is not sha256: and 64 hex digits"),
    ({"derate_late_rise": None}, "holds no derate_late_rise"),
    ({"derate_late_fall": None}, "holds no derate_late_fall"),
    ({"derate_late_disable": None}, "holds no derate_late_disable"),
    ({"derate_late_fall": "0"}, "derate_late_fall is '0', where a positive number is expected"),
    ({"derate_late_rise": "-1.16"}, "derate_late_rise is '-1.16', where a positive number is expected"),
    ({"derate_late_disable": "slow"}, "derate_late_disable is 'slow', where a positive number is expected"),
])
def test_incomplete_header_fails(tmp_path, capsys, header, message):
    print(f"header: {header} at ff_cold")
    code, lines = run(write_case(tmp_path, header=header, corner="ff_cold"), capsys)
    assert code == 1
    assert any(line.startswith("check-liberty: ff_cold: ") and message in line for line in lines)
    assert lines[-1] == "check-liberty: FAILED, 0 of 10 comparisons out of bounds, 5 of 15 not made and 1 other failure"


def replace_once(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("fault, edit, message", [
    ("unclosed group", lambda text: text[:text.rindex("}")], "is never closed"),
    ("extra brace", lambda text: text + "}\n", "closes no group"),
    ("missing open brace", lambda text: replace_once(text, "timing () {", "timing ()"), "where ; is expected"),
    ("short row", lambda text: replace_once(text, first_row(text), first_row(text).rsplit(", ", 1)[0]),
     "hold 3 rows of 2, 3, 3 numbers, where 3 rows of 3 are expected"),
    ("missing row", lambda text: replace_once(text, f'"{first_row(text)}", \\\n                  ', ""),
     "hold 2 rows of 3, 3 numbers, where 3 rows of 3 are expected"),
    ("not a number", lambda text: replace_once(text, first_row(text), first_row(text).replace("0.9150", "0.91S0")),
     "is not a list of numbers"),
    ("stray backslash", lambda text: replace_once(text, ", \\\n", ", \\ x\n"), "can't read"),
    ("missing table", lambda text: re.sub(r"(timing_type : three_state_disable;.*?)        cell_fall \(clk2_by_load\) \{.*?\}\n",
                                          r"\1", text, count=1, flags=re.DOTALL), "holds 0 cell_fall tables"),
    ("missing transition table", lambda text: re.sub(r"(timing_type : three_state_enable;.*?)        fall_transition \(clk2_by_load\) \{.*?\}\n",
                                                     r"\1", text, count=1, flags=re.DOTALL), "holds 0 fall_transition tables"),
    ("missing template", lambda text: replace_once(text, "lu_table_template (clk2_by_load)", "lu_table_template (other)"),
     "names no lu_table_template"),
    ("index out of order", lambda text: replace_once(text, 'index_2 ("0.01, 0.05, 0.15")', 'index_2 ("0.01, 0.15, 0.05")'),
     "does not rise strictly"),
    ("bench point outside", lambda text: replace_once(text, 'index_1 ("0.05, 0.1, 0.4")', 'index_1 ("0.2, 0.3, 0.4")'),
     "0.1 lies outside index_1"),
    ("another unit", lambda text: replace_once(text, "capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"),
     "where (1, pf) is expected"),
    ("another corner", lambda text: replace_once(text, "library (rf_8x8__tt)", "library (rf_8x8__ss_hot)"),
     "where library (rf_8x8__tt) is expected"),
])
def test_garbled_liberty_fails(tmp_path, capsys, fault, edit, message):
    print(f"garbled: {fault} at tt")
    root = write_case(tmp_path)
    path = root / "lib" / "rf_8x8__tt.lib"
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    code, lines = run(root, capsys)
    assert code == 1
    assert any(line.startswith("check-liberty: tt: ") and message in line for line in lines)
    assert lines[-1].startswith("check-liberty: FAILED")


def test_missing_post_log_fails(tmp_path, capsys):
    print("missing_post_log: no post.log at ff_cold")
    root = write_case(tmp_path)
    (root / "build/signoff/regfile/spec/access/ff_cold/post.log").unlink()
    code, lines = run(root, capsys)
    assert code == 1
    assert any(line.startswith("check-liberty: ff_cold: ") and "post.log: can't be read" in line for line in lines)
    assert lines[-1] == "check-liberty: FAILED, 0 of 10 comparisons out of bounds, 5 of 15 not made and 1 other failure"


@pytest.mark.parametrize("fault, old, new, message", [
    ("no read_fall50_ns", "read_fall50_ns = 1.130\n", "", "prints read_fall50_ns 0 times"),
    ("read_fall50_ns twice", "read_fall50_ns = 1.130\n", "read_fall50_ns = 1.130\nread_fall50_ns = 1.130\n",
     "prints read_fall50_ns 2 times"),
    ("no read_rise_transition_ns", "read_rise_transition_ns = 0.300\n", "", "prints read_rise_transition_ns 0 times"),
    ("garbled transition", "read_fall_transition_ns = 0.250", "read_fall_transition_ns = 0.25O",
     "read_fall_transition_ns is '0.25O', which is not a number"),
    ("garbled figure", "read_rise50_ns = 1.160", "read_rise50_ns = 1.16O", "read_rise50_ns is '1.16O', which is not a number"),
    ("empty figure", "bus_release_ns = 0.590", "bus_release_ns =", "bus_release_ns is '', which is not a number"),
    ("zero figure", "bus_release_ns = 0.590", "bus_release_ns = 0.000", "where a positive time is expected"),
])
def test_incomplete_post_log_fails(tmp_path, capsys, fault, old, new, message):
    print(f"post_log: {fault} at ss_hot")
    root = write_case(tmp_path)
    path = root / "build/signoff/regfile/spec/access/ss_hot/post.log"
    path.write_text(replace_once(path.read_text(), old, new))
    code, lines = run(root, capsys)
    assert code == 1
    assert any(line.startswith("check-liberty: ss_hot: ") and message in line for line in lines)
    assert lines[-1].startswith("check-liberty: FAILED")


def test_bench_point_follows_the_access_bench():
    # clk2 ramps linearly from 0 to the supply, so its 10% to 90% transition is 0.8 of the ramp
    print(f"bench_point: {BENCH_SLEW_NS} ns and {BENCH_LOAD_PF} pF against benches/access.sp")
    deck = (ROOT / "benches" / "access.sp").read_text()
    clock = re.search(r"^vclk2 clk2 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    times = [float(time.rstrip("n")) for time in clock[0::2]]
    levels = clock[1::2]
    ramps = {round(times[step + 1] - times[step], 6)
             for step in range(len(times) - 1) if levels[step:step + 2] in (["0", "{vdd}"], ["{vdd}", "0"])}
    assert ramps and all(ramp == pytest.approx(BENCH_SLEW_NS / 0.8) for ramp in ramps)

    # Every output of the block carries the same capacitor
    loads = re.findall(r"^cq[ab]\d+ q[ab]\d+ 0 (\S+)$", deck, re.MULTILINE)
    assert len(loads) == 16
    assert all(float(load.rstrip("f")) * 1e-3 == pytest.approx(BENCH_LOAD_PF) for load in loads)

    # The deck script sets the same ramp
    spec = importlib.util.spec_from_file_location("access_deck", ROOT / "benches" / "access_deck.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert 0.8 * script.RAMP_NS == pytest.approx(BENCH_SLEW_NS)

"""Liberty and late derates of rf_8x8"""

import copy
import json
import re

import pytest

from rapidports.views import liberty
from rapidports.views.digest import DigestError
from rapidports.views.liberty import LibertyError

CORNERS = ("tt", "ss_hot", "ff_cold")
SLEWS, LOADS = [0.05, 0.1, 0.4], [0.01, 0.05, 0.15]
KEYS = ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "disable_rise", "disable_fall")
PINS = ([f"MD[{bit}]" for bit in range(8)] + [f"Y[{bit}]" for bit in range(8)]
        + [f"ADA[{bit}]" for bit in range(3)] + [f"ADB[{bit}]" for bit in range(3)]
        + ["RFS", "RFEN", "RW", "CLK1", "CLK2"])
DIGEST = "sha256:" + "5a" * 32
LATE = {"rise": 1.157, "fall": 1.124, "disable": 1.172}
NOTE = ["read_rise50_ns 1.340/1.182 = 1.1337", "read_fall50_ns 1.064/0.966 = 1.1014", "bus_release_ns 0.549/0.478 = 1.1485"]

# Each table starts from its own value, QB lies 0.05 ns above QA, and the rows and columns
# step by 0.01 and 0.001 ns, so every number of a Liberty names the table it came from
START = {"delay_rise": 1.1, "delay_fall": 0.9, "transition_rise": 0.3, "transition_fall": 0.2,
         "disable_rise": 0.5, "disable_fall": 0.4}

# Figures of the access bench at tt, as in build/signoff/regfile.sim.access/spec/access/tt/post.log
POST_LOG = """access: reading build/signoff/regfile.sim.access/spec/access/tt
access: QA[0] of word 7 in evaluation 1 sets bus_release_ns at {bus_release_ns} ns
read_access_ns = 1.546
read_rise50_ns = {read_rise50_ns}
read_fall50_ns = {read_fall50_ns}
bus_release_ns = {bus_release_ns}
reads_timed = 8.000
"""
RC = {"read_rise50_ns": "1.180", "read_fall50_ns": "0.950", "bus_release_ns": "0.560"}

LEF = """VERSION 5.8 ;
MACRO rf_8x8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 70.460 BY 59.110 ;
END rf_8x8
END LIBRARY
"""


def table(bus, key):
    offset = 0.05 if bus == "QB" else 0.0
    return [[round(START[key] + offset + 0.01 * row + 0.001 * column, 4) for column in range(3)] for row in range(3)]


def characterised(corner="tt", leakage=(2.0755, 2.0833)):
    return {
        "slews_ns": SLEWS, "loads_pf": LOADS,
        "arcs": {bus: {key: table(bus, key) for key in KEYS} for bus in ("QA", "QB")},
        "capacitance_pf": {pin: round(0.001 + 0.0001 * index, 4) for index, pin in enumerate(PINS)},
        "leakage_na": {"0": leakage[0], "1": leakage[1]},
        "corner": corner, "vdd": {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}[corner],
        "temp": {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}[corner], "cpu_s": 220.1,
    }


def render(data=None, late=LATE, corner="tt"):
    return liberty.render(corner, data or characterised(corner), late, NOTE, "make lib on a test case",
                          "the access bench on a test case", DIGEST, 4164.8906)


def group(text, head):
    """The body of the first group that opens with head."""
    start = text.index("{", text.index(head))
    depth = 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start + 1:index]
    raise AssertionError(f"{head} is never closed")


def timings(bus_body):
    """{timing_type: {table: rows}} of one output bus."""
    found = {}
    for body in re.findall(r"timing \(\) \{(.*?)\n      \}", bus_body, re.DOTALL):
        kind = re.search(r"timing_type : (\w+);", body).group(1)
        tables = {}
        for name, values in re.findall(r"(\w+) \(clk2_by_load\) \{\s*values \((.*?)\);", body, re.DOTALL):
            tables[name] = [[float(value) for value in row.split(", ")] for row in re.findall(r'"([^"]*)"', values)]
        found[kind] = tables
    return found


def pins(text):
    """{pin: body} of every pin group of the cell."""
    return dict(re.findall(r"(?<!\w)pin \(([^)]+)\) \{([^{}]*)\}", group(text, "cell (rf_8x8)")))


# Derates

@pytest.mark.parametrize("rc, table, expected", [
    (1.340, 1.182, 1.157),       # 1.13367 * 1.02 = 1.15635, up to 1.157
    (1.064, 0.966, 1.124),       # 1.10145 * 1.02 = 1.12348, up to 1.124
    (1.05, 1.0, 1.071),          # 1.05 * 1.02 = 1.071 exactly, which floats put at 1071.0000000000002 thousandths
    (1.1, 1.0, 1.122),           # 1.122 exactly
    (1.1221 / 1.02, 1.0, 1.123), # just past 1.122
    (1.0, 1.0, 1.020),
    (0.9805, 1.0, 1.001),        # 1.00011, just above 1, up to 1.001
    (0.9803, 1.0, 1.000),        # 0.99991, just below 1, up to 1.000
    (0.95, 1.0, 1.000),          # 0.969, held at 1
])
def test_derate_against_hand_calculation(rc, table, expected):
    print(f"derate: {rc:.5f} over {table} with 2% of margin gives {expected}")
    assert liberty.derate(rc, table) == pytest.approx(expected, abs=1e-9)


def write_log(folder, rc=None):
    log = folder / "rc.log"
    log.write_text(POST_LOG.format(**(RC | (rc or {}))))
    return log


def test_derates_from_access_log_and_tables(tmp_path):
    # At the bench point (0.1 ns, 0.05 pF: row 1, column 1) QB is the later bus in every table:
    # delay_rise 1.1 + 0.05 + 0.011 = 1.161, delay_fall 0.961, disable_rise 0.561 and
    # disable_fall 0.461. 1.180 / 1.161 = 1.01637, by 1.02 1.03669, up to 1.037;
    # 0.950 / 0.961 = 0.98855, by 1.02 1.00832, up to 1.009; the release takes the later
    # disable table, 0.560 / 0.561 = 0.99822, by 1.02 1.01818, up to 1.019.
    print("derates: rise, fall and release of the access bench at tt against QB's tables")
    late, note = liberty.derates(write_log(tmp_path), characterised(), "liberty.json")
    assert late == pytest.approx({"rise": 1.037, "fall": 1.009, "disable": 1.019}, abs=1e-9)
    assert note == ["read_rise50_ns 1.180/1.161 = 1.0164", "read_fall50_ns 0.950/0.961 = 0.9886",
                    "bus_release_ns 0.560/0.561 = 0.9982"]


@pytest.mark.parametrize("later, expected", [("QA", 1.000), ("QB", 1.037)])
def test_later_bus_sets_the_derate(tmp_path, later, expected):
    # QB's 1.161 gives 1.180 / 1.161 * 1.02 = 1.03669, up to 1.037. With QA's value at the bench
    # point raised to 1.211, QA sets it: 1.180 / 1.211 * 1.02 = 0.99390, held at 1.
    print(f"derates: the later bus {later} sets the rise derate at {expected}")
    data = characterised()
    if later == "QA":
        data["arcs"]["QA"]["delay_rise"][1][1] = 1.211
    late, _ = liberty.derates(write_log(tmp_path), data, "liberty.json")
    assert late["rise"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("rc, remove, grid, message", [
    ({}, True, None, "rc.log: can't be read"),
    ({"read_fall50_ns": "1.O64"}, False, None, "rc.log: read_fall50_ns is '1.O64', which is not a number"),
    ({"read_rise50_ns": "1.340 ns"}, False, None, "rc.log: prints no read_rise50_ns"),
    ({"read_rise50_ns": "0.000"}, False, None, "rc.log: read_rise50_ns is 0.0"),
    ({"read_rise50_ns": "0.001"}, False, None, None),
    ({"bus_release_ns": "-0.549"}, False, None, "rc.log: bus_release_ns is -0.549"),
    ({}, False, ("slews_ns", [0.05, 0.2, 0.4]), "liberty.json: the grid does not hold the access bench's clk2 transition"),
    ({}, False, ("loads_pf", [0.01, 0.06, 0.15]), "liberty.json: the grid does not hold the access bench's clk2 transition"),
])
def test_derates_fail_on_missing_or_garbled_input(tmp_path, rc, remove, grid, message):
    print(f"derates: an input that fails with '{message}'" if message else "derates: a 1 ps figure passes")
    log = write_log(tmp_path, rc)
    if remove:
        log.unlink()
    data = characterised()
    if grid:
        data[grid[0]] = grid[1]
    if message is None:
        liberty.derates(log, data, "liberty.json")
        return
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.derates(log, data, "liberty.json")


# Characterisation

def drop(*path):
    def change(data):
        for key in path[:-1]:
            data = data[key]
        del data[path[-1]]
    return change


def put(value, *path):
    def change(data):
        for key in path[:-1]:
            data = data[key]
        data[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (put("ss_hot", "corner"), "holds corner ss_hot, where tt is expected"),
    (drop("corner"), "holds corner None"),
    *[(drop(key), f"holds no {key}") for key in ("slews_ns", "loads_pf", "arcs", "capacitance_pf", "leakage_na",
                                                  "vdd", "temp", "cpu_s")],
    (drop("arcs", "QB"), "the table delay_rise of QB is missing"),
    (drop("arcs", "QA", "disable_fall"), "the table disable_fall of QA is missing"),
    (put([[1.0] * 3] * 2, "arcs", "QA", "delay_fall"), "the table delay_fall of QA is missing or not 3 by 3"),
    (put([[1.0] * 3, [1.0] * 2, [1.0] * 3], "arcs", "QB", "transition_rise"), "transition_rise of QB is missing or not 3 by 3"),
    (put([0.05, 0.1], "slews_ns"), "not 2 by 3"),
    (put(0.0, "arcs", "QA", "transition_fall", 2, 1), "the table transition_fall of QA holds a value that is not a positive time"),
    (put(-0.4, "arcs", "QB", "disable_rise", 0, 0), "the table disable_rise of QB holds a value"),
    (put("0.4", "arcs", "QB", "disable_fall", 1, 2), "the table disable_fall of QB holds a value"),
    (put(0.0001, "arcs", "QA", "transition_fall", 2, 1), None),
    (drop("capacitance_pf", "CLK2"), "the capacitance of CLK2 is missing or not positive"),
    (put(0.0, "capacitance_pf", "MD[3]"), "the capacitance of MD[3] is missing or not positive"),
    (drop("leakage_na", "1"), "the leakage with every bit at 1 is missing or not positive"),
    (put("2.0", "leakage_na", "0"), "the leakage with every bit at 0 is missing or not positive"),
])
def test_characterisation_fails_on_wrong_file(tmp_path, change, message):
    print(f"characterisation: a file that fails with '{message}'" if message else "characterisation: 0.1 ps passes")
    data = characterised()
    change(data)
    path = tmp_path / "liberty.json"
    path.write_text(json.dumps(data))
    if message is None:
        assert liberty.characterisation(path, "tt") == data
        return
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.characterisation(path, "tt")


@pytest.mark.parametrize("text, message", [(None, "can't be read"), ('{"corner": "tt",', "not JSON")])
def test_characterisation_missing_or_not_json(tmp_path, text, message):
    print(f"characterisation: a file that fails with '{message}'")
    path = tmp_path / "liberty.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.characterisation(path, "tt")


# Liberty

def test_render_arcs_take_their_tables():
    # A released bus has no transition of its own, so the disable arc repeats the enable arc's
    print("render: each table of the enable and disable arcs of QA and QB comes from its own characterised table")
    text = render()
    expected = {
        "three_state_enable": {"cell_rise": "delay_rise", "rise_transition": "transition_rise",
                               "cell_fall": "delay_fall", "fall_transition": "transition_fall"},
        "three_state_disable": {"cell_rise": "disable_rise", "rise_transition": "transition_rise",
                                "cell_fall": "disable_fall", "fall_transition": "transition_fall"},
    }
    for bus in ("QA", "QB"):
        found = timings(group(text, f"bus ({bus})"))
        assert set(found) == set(expected)
        for kind, tables in expected.items():
            assert set(found[kind]) == set(tables), f"{bus} {kind}"
            for name, key in tables.items():
                assert found[kind][name] == table(bus, key), f"{bus} {kind} {name}"
    template = group(text, "lu_table_template (clk2_by_load)")
    assert 'index_1 ("0.05, 0.1, 0.4");' in template
    assert 'index_2 ("0.01, 0.05, 0.15");' in template
    assert "variable_1 : input_net_transition;" in template


def test_render_header():
    print("render: the header names the run, the digest and the three derates")
    header = render(late={"rise": 1.157, "fall": 1.124, "disable": 1.2}).split("*/")[0]
    assert " * run: make lib on a test case\n" in header
    assert f" * digest: {DIGEST}\n" in header
    assert " * derate_late_rise: 1.157\n" in header
    assert " * derate_late_fall: 1.124\n" in header
    assert " * derate_late_disable: 1.200\n" in header
    assert " * derate_run: the access bench on a test case\n" in header
    assert all(f" *   {line}\n" in header for line in NOTE)
    assert "220.1 s of ngspice CPU" in header


@pytest.mark.parametrize("corner, voltage, temperature, process", [
    ("tt", "1.8", "27", "tt"), ("ss_hot", "1.62", "125", "ss"), ("ff_cold", "1.98", "-40", "ff")])
def test_render_operating_conditions(corner, voltage, temperature, process):
    print(f"render: {corner} at {voltage} V and {temperature} C")
    text = render(corner=corner)
    assert f"library (rf_8x8__{corner}) {{" in text
    assert f"process {process}, {voltage} V, {temperature} C" in text
    conditions = group(text, f"operating_conditions ({corner})")
    assert f"voltage : {voltage};" in conditions
    assert f"temperature : {temperature};" in conditions
    assert f"voltage_map (VDD, {voltage});" in text


def test_render_pin_capacitances():
    print("render: each input pin carries its own capacitance, and only the clocks are clocks")
    found = pins(render())
    assert set(found) == set(PINS)
    for index, pin in enumerate(PINS):
        capacitance = re.search(r"capacitance : ([\d.]+);", found[pin]).group(1)
        assert float(capacitance) == pytest.approx(0.001 + 0.0001 * index, abs=1e-9), pin
        assert ("clock : true;" in found[pin]) == (pin in ("CLK1", "CLK2")), pin


@pytest.mark.parametrize("leakage", [(2.0, 3.0), (3.0, 2.0)])
def test_render_leakage_of_the_leakier_state(leakage):
    # 3.0 nA at 1.8 V is 5.4 nW
    print(f"render: leakage of {leakage[0]} and {leakage[1]} nA by state gives 5.4 nW")
    text = render(characterised(leakage=leakage))
    assert "cell_leakage_power : 5.4;" in text
    assert f"every bit 0: {leakage[0]}, every bit 1: {leakage[1]}" in text


def test_area_from_lef_size(tmp_path):
    # 70.460 * 59.110 = 4164.8906 square microns
    print("area: SIZE 70.460 BY 59.110 gives 4164.8906")
    lef = tmp_path / "rf_8x8.lef"
    lef.write_text(LEF)
    cell_area = liberty.area(lef)
    assert cell_area == pytest.approx(4164.8906, abs=1e-6)
    assert "area : 4164.8906;" in group(liberty.render("tt", characterised(), LATE, NOTE, "", "", DIGEST, cell_area),
                                        "cell (rf_8x8)")


@pytest.mark.parametrize("text, message", [(None, "can't be read"), (LEF.replace("SIZE", "SIZES"), "holds no SIZE"),
                                           (LEF.replace("59.110", "59.11O"), "holds no SIZE")])
def test_area_fails_on_missing_or_garbled_lef(tmp_path, text, message):
    print(f"area: a LEF that fails with '{message}'")
    lef = tmp_path / "rf_8x8.lef"
    if text is not None:
        lef.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.area(lef)


# Constraints

@pytest.mark.parametrize("late, rise, fall", [
    ({"rise": 1.18, "fall": 1.12, "disable": 1.15}, "1.180", "1.150"),
    ({"rise": 1.12, "fall": 1.18, "disable": 1.15}, "1.150", "1.180"),
    ({"rise": 1.10, "fall": 1.11, "disable": 1.172}, "1.172", "1.172"),
])
def test_sdc_takes_the_larger_derate_of_each_edge(late, rise, fall):
    print(f"sdc: derates {late} give {rise} on the rise and {fall} on the fall")
    lines = liberty.sdc("ss_hot", late, "make lib on a test case").splitlines()
    commands = [line for line in lines if not line.startswith("#") and line]
    assert commands == [f"set_timing_derate -late -rise -cell_delay {rise} [get_cells $rf_8x8_instances]",
                        f"set_timing_derate -late -fall -cell_delay {fall} [get_cells $rf_8x8_instances]"]
    assert "# run: make lib on a test case" in lines
    assert any("lib/rf_8x8__ss_hot.lib" in line for line in lines)


# Main

def write_corners(folder, corners=CORNERS):
    for corner in corners:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "liberty.json").write_text(json.dumps(characterised(corner)))
        write_log(folder / corner)
    (folder / "rf_8x8.lef").write_text(LEF)


def arguments(folder):
    return ["--characterised", str(folder / "{corner}" / "liberty.json"), "--rc", str(folder / "{corner}" / "rc.log"),
            "--lef", str(folder / "rf_8x8.lef"),
            "--run", "make lib on a test case", "--derate-run", "the access bench on a test case",
            "--out", str(folder / "lib")]


def test_main_writes_every_corner(tmp_path, monkeypatch):
    print("main: a Liberty and constraints for each of tt, ss_hot and ff_cold")
    monkeypatch.setattr(liberty, "views_digest", lambda: DIGEST)
    write_corners(tmp_path)
    assert liberty.main(arguments(tmp_path)) == 0
    for corner in CORNERS:
        text = (tmp_path / "lib" / f"rf_8x8__{corner}.lib").read_text()
        assert f"library (rf_8x8__{corner})" in text
        assert f" * digest: {DIGEST}\n" in text
        assert " * derate_late_disable: 1.019\n" in text
        constraints = (tmp_path / "lib" / f"rf_8x8__{corner}.sdc").read_text()
        assert "set_timing_derate -late -rise -cell_delay 1.037 [get_cells $rf_8x8_instances]" in constraints
        assert "set_timing_derate -late -fall -cell_delay 1.019 [get_cells $rf_8x8_instances]" in constraints


@pytest.mark.parametrize("missing", CORNERS)
def test_main_with_missing_characterisation(tmp_path, monkeypatch, capsys, missing):
    print(f"main: no characterisation at {missing}")
    monkeypatch.setattr(liberty, "views_digest", lambda: DIGEST)
    write_corners(tmp_path)
    (tmp_path / missing / "liberty.json").unlink()
    assert liberty.main(arguments(tmp_path)) == 1
    assert f"{missing}/liberty.json: can't be read" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_main_without_views(tmp_path, monkeypatch, capsys):
    print("main: no layout to take the digest of")

    def missing():
        raise DigestError("build/gds/rf_8x8.gds: no such layout, which make gds writes")
    monkeypatch.setattr(liberty, "views_digest", missing)
    write_corners(tmp_path)
    assert liberty.main(arguments(tmp_path)) == 1
    assert "no such layout" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_main_with_characterisation_of_another_corner(tmp_path, monkeypatch, capsys):
    print("main: the characterisation of tt in the folder of ff_cold")
    monkeypatch.setattr(liberty, "views_digest", lambda: DIGEST)
    write_corners(tmp_path)
    (tmp_path / "ff_cold" / "liberty.json").write_text(json.dumps(characterised("tt")))
    assert liberty.main(arguments(tmp_path)) == 1
    assert "holds corner tt, where ff_cold is expected" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# Second simulation

# Values at clk2 transition 0.1 ns and load 0.05 pF, from
# build/signoff/regfile_characterise.sim.characterise/spec/characterise/tt/liberty.json of make lib at commit de646ff
CHARACTERISED = {
    "delay_rise": {"QA": 1.30726, "QB": 1.34307}, "delay_fall": {"QA": 1.05479, "QB": 1.0214},
    "transition_rise": {"QA": 0.3449, "QB": 0.3316}, "transition_fall": {"QA": 0.29789, "QB": 0.28679},
}

# The access bench on the rc block at tt in the same make lib: read_rise50_ns and read_fall50_ns of
# build/signoff/regfile.sim.access/spec/access/tt/post.log, and the transitions that the post script
# prints from its access.dat
ACCESS = {"delay_rise": 1.332, "delay_fall": 1.054, "transition_rise": 0.343, "transition_fall": 0.294}


@pytest.mark.parametrize("edge, other", [("delay_rise", "delay_fall"), ("transition_rise", "transition_fall")])
def test_characterised_value_agrees_with_access_bench(edge, other):
    # The access bench runs at the table's middle point on the same netlist, and its figure is the
    # later of the two ports, so the later bus of the table must agree with it within 5%. The
    # falls are 14 to 21% shorter, so the same check tells a swapped edge apart.
    print(f"tt: {edge} {max(CHARACTERISED[edge].values())} ns against {ACCESS[edge]} ns of the access bench")
    for name in (edge, other):
        assert max(CHARACTERISED[name].values()) / ACCESS[name] == pytest.approx(1, abs=0.05)
    assert max(CHARACTERISED[edge].values()) / ACCESS[other] != pytest.approx(1, abs=0.05)
    assert max(CHARACTERISED[other].values()) / ACCESS[edge] != pytest.approx(1, abs=0.05)

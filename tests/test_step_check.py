"""Time-step check of the Liberty's read arcs at the lightest grid point"""

import pytest
from test_characterise import HAND, stored, write_read

from rapidports.views import characterise, step_check
from rapidports.views.characterise import MeasureError

SLEWS = (0.05, 0.1, 0.4)
LOADS = (0.01, 0.05, 0.15)
TABLES = {"three_state_enable": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
          "three_state_disable": ("cell_rise", "cell_fall")}

# The run's figures, and the Liberty's values at the lightest point, equal to them
RUN = {("a", "delay_rise"): 1.170, ("a", "delay_fall"): 0.940, ("a", "transition_rise"): 0.130,
       ("a", "transition_fall"): 0.160, ("b", "delay_rise"): 1.210, ("b", "delay_fall"): 0.900,
       ("b", "transition_rise"): 0.115, ("b", "transition_fall"): 0.140}
TABLE_OF = dict(step_check.ARCS)


def rows(first):
    """A table that reads first at the lightest point and rises with transition and load."""
    return ", ".join('"' + ", ".join(f"{first + 0.3 * row + 2 * (load - LOADS[0]):.5f}" for load in LOADS) + '"'
                     for row in range(len(SLEWS)))


def liberty_text(values):
    lines = ["/*", " * Liberty of rf_8x8 at tt: a test case of step_check.", " * run: a test case",
             " * digest: sha256:" + "0" * 64, " * derate_late_rise: 1.01", " * derate_late_fall: 1.01",
             " * derate_late_disable: 1.01", " */",
             "library (rf_8x8__tt) {", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);",
             "  lu_table_template (clk2_by_load) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{", ".join(map(str, SLEWS))}");', f'    index_2 ("{", ".join(map(str, LOADS))}");', "  }",
             "  cell (rf_8x8) {"]
    for port, bus in step_check.BUSES.items():
        lines += [f"    bus ({bus}) {{", "      direction : output;"]
        for kind, tables in TABLES.items():
            lines += ["      timing () {", '        related_pin : "CLK2";', f"        timing_type : {kind};"]
            for table in tables:
                arc = next((arc for arc, name in step_check.ARCS if name == table), None)
                first = values.get((port, arc), 0.5) if kind == "three_state_enable" else 0.5
                lines += [f"        {table} (clk2_by_load) {{", f"          values ({rows(first)});", "        }"]
            lines.append("      }")
        lines.append("    }")
    return "\n".join(lines + ["  }", "}"]) + "\n"


def log_text(figures):
    lines = ["step_check: clk2 transition 0.05 ns, 0.01 pF on every output"]
    lines += [f"{step_check.name(port, arc)} = {value:.5f}" for (port, arc), value in figures.items()]
    return "\n".join(lines) + "\n"


def write_case(tmp_path, table=None, run=None, log=None):
    lib = tmp_path / "rf_8x8__tt.lib"
    lib.write_text(liberty_text(RUN | (table or {})))
    path = tmp_path / "command.log"
    path.write_text(log if log is not None else log_text(RUN | (run or {})))
    return ["--compare", "--lib", str(lib), "--log", str(path)]


def test_compare_passes_with_equal_values(tmp_path, capsys):
    print("step_check: a Liberty equal to the run passes all eight comparisons")
    assert step_check.main(write_case(tmp_path)) == 0
    assert "passed, 8 of 8" in capsys.readouterr().out


@pytest.mark.parametrize("port, arc", [("a", "transition_fall"), ("b", "transition_fall"), ("a", "transition_rise"),
                                       ("b", "delay_rise"), ("a", "delay_fall")])
@pytest.mark.parametrize("ratio, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_compare_bounds_each_way(tmp_path, capsys, port, arc, ratio, passes):
    print(f"step_check: Q{port.upper()} {arc} at {ratio} of the run {'passes' if passes else 'fails'}")
    assert step_check.main(write_case(tmp_path, table={(port, arc): RUN[port, arc] * ratio})) == (0 if passes else 1)
    out = capsys.readouterr().out
    if not passes:
        bus = step_check.BUSES[port]
        line = next(line for line in out.splitlines() if f" {bus} " in line and TABLE_OF[arc] in line)
        assert ("below" if ratio < 1 else "above") in line
        assert "7 of 8" not in out and "1 of 8 comparisons out of bounds" in out


@pytest.mark.parametrize("log, message", [
    (None, "can't be read"),
    ("", "prints qa_delay_rise_ns 0 times"),
    (log_text(RUN).replace("qb_transition_fall_ns = 0.14000", "qb_transition_fall_ns = 0.14ns"), "not a number"),
    (log_text(RUN).replace("qa_delay_fall_ns = 0.94000", "qa_delay_fall_ns = nan"), "positive time"),
    (log_text(RUN) + "qa_delay_rise_ns = 1.17\n", "2 times"),
    (log_text({key: value for key, value in RUN.items() if key != ("b", "transition_rise")}), "qb_transition_rise_ns 0 times"),
])
def test_compare_with_missing_or_garbled_log(tmp_path, capsys, log, message):
    print(f"step_check: a log that fails with '{message}'")
    arguments = write_case(tmp_path, log=log if log is not None else "")
    if log is None:
        (tmp_path / "command.log").unlink()
    assert step_check.main(arguments) == 1
    out = capsys.readouterr().out
    assert message in out and "FAILED" in out


def test_compare_with_missing_table(tmp_path, capsys):
    print("step_check: a Liberty without QB's fall_transition fails")
    arguments = write_case(tmp_path)
    lib = tmp_path / "rf_8x8__tt.lib"
    text = lib.read_text()
    start = text.index("fall_transition", text.index("bus (QB)"))
    end = text.index("}", start)
    lib.write_text(text[:start] + text[end + 1:])
    assert step_check.main(arguments) == 1
    assert "0 fall_transition tables" in capsys.readouterr().out


def test_compare_with_missing_liberty(tmp_path, capsys):
    print("step_check: a missing Liberty fails")
    arguments = write_case(tmp_path)
    (tmp_path / "rf_8x8__tt.lib").unlink()
    assert step_check.main(arguments) == 1
    assert "can't be read" in capsys.readouterr().out


# Run

def fake_simulate(decks, extra):
    """Straight ramps, with port A's ramps longer by extra[pattern] in the run of each pair of words."""
    def simulate(folder, text):
        pattern = int(folder.name.split("_")[-1])
        decks[folder.name] = text

        def drives(port, bit, evaluation):
            drive = HAND[port, evaluation]
            return drive._replace(ramp=drive.ramp + extra[pattern]) if port == "a" else drive
        return write_read(folder, drives, values=stored(characterise.PATTERNS[pattern]))
    return simulate


@pytest.mark.parametrize("extra", [(0.05, 0.02), (0.02, 0.05)])
def test_run_takes_the_later_pair_of_words(tmp_path, monkeypatch, capsys, extra):
    # A straight ramp spends 0.8 of its length from 10% to 90%. Port A's rise is HAND's ramp
    # of 0.4 ns in its second evaluation with either pair of words. Its fall is the ramp of
    # 0.3 ns of its first evaluation with 0x00 and 0xff, and 0.4 ns with 0x55 and 0xaa,
    # where some bits fall in each evaluation.
    print(f"step_check: port A's ramps longer by {extra[0]} and {extra[1]} ns in the two runs")
    decks = {}
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "rf_8x8.spice",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(characterise, "simulate", fake_simulate(decks, extra))
    assert step_check.main([]) == 0
    out = capsys.readouterr().out
    assert f"qa_transition_rise_ns = {0.8 * (0.40 + 0.05):.5f}" in out
    assert f"qa_transition_fall_ns = {0.8 * max(0.30 + extra[0], 0.40 + extra[1]):.5f}" in out
    assert f"qb_transition_fall_ns = {0.8 * 0.35:.5f}" in out
    assert sorted(decks) == ["step_0", "step_1"]
    for pattern, text in enumerate(decks[name] for name in sorted(decks)):
        words = characterise.PATTERNS[pattern]
        assert text.splitlines()[0] == (f"Read arcs of rf_8x8, clk2 transition 0.05 ns, load 0.01 pF, "
                                        f"words 0x{words[0]:02x} and 0x{words[7]:02x}")
        assert "tran 5p 17n 0 5p" in text.splitlines()


def test_run_with_failed_simulation(tmp_path, monkeypatch, capsys):
    print("step_check: a run whose read.dat is missing prints no figure and fails")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "rf_8x8.spice",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(characterise, "simulate", lambda folder, text: folder)
    assert step_check.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and "read.dat" in captured.err


def test_run_without_environment(monkeypatch, capsys):
    print("step_check: a run without SIGNOFF_DIR fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(characterise, "simulate", lambda folder, text: pytest.fail("ngspice ran"))
    assert step_check.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_read_arcs_raise_on_missing_data(tmp_path):
    print("step_check: read_arcs of an empty folder raises")
    with pytest.raises(MeasureError):
        characterise.read_arcs(tmp_path)

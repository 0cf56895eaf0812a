"""The behavioural Verilog of rf_8x8 and make check-verilog"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "measure"))

import pattern_cases as cases  # noqa: E402
from rapidports.measure import pattern  # noqa: E402
from rapidports.regfile import block  # noqa: E402
from rapidports.views import check_liberty, check_verilog, verilog  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "verilog_write_drives_bus.patch"
LIBERTY = str(ROOT / "lib" / "rf_8x8__{corner}.lib")


def expected_samples(path):
    """The samples that the truth table gives for a pattern file: words in read cycles, z in the others."""
    found = {}
    for number, read in enumerate(pattern.expected(pattern.cycles(path)), start=1):
        found[number] = ("z" * 8, "z" * 8) if read is None else (f"{read['a']:08b}", f"{read['b']:08b}")
    return found


def write_fixtures(folder, samples=None):
    """Sample files as the pattern post script writes them, from the truth table unless given."""
    for run, (path, corners) in check_verilog.RUNS.items():
        found = samples or expected_samples(ROOT / path)
        for corner in corners:
            pattern.write_samples(folder / f"{run}-{corner}.txt", run, corner, "tests", ROOT / path,
                                  [found[number] for number in sorted(found)])


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "rf_8x8.v"
    path.write_text(verilog.block_verilog(liberty=LIBERTY))
    return path


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_icarus_runs_each_pattern_file_as_the_truth_table_says(model, run, monkeypatch):
    monkeypatch.chdir(ROOT)
    path, _ = check_verilog.RUNS[run]
    assert check_verilog.simulate(model, path, run) == expected_samples(ROOT / path)


def overlap_bench(tmp_path, model, body):
    bench = tmp_path / "tb.v"
    bench.write_text(f"""`timescale 1ns / 1ps
module tb;
    reg [7:0] md = 8'h3c, y = 8'h00; reg rfs = 1, rfen = 1, rw = 1, clk1 = 0, clk2 = 0;
    reg [2:0] ada = 0, adb = 1; wire [7:0] qa, qb; wire vdd, vss;
    rf_8x8 dut (.MD(md), .Y(y), .RFS(rfs), .RFEN(rfen), .RW(rw), .ADA(ada), .ADB(adb),
                .CLK1(clk1), .CLK2(clk2), .QA(qa), .QB(qb), .VDD(vdd), .VSS(vss));
    initial begin
        #1 clk1 = 1; #3 clk1 = 0; #1 clk2 = 1; #4 clk2 = 0;
        {body}
        $finish;
    end
endmodule
""")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(bench)], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    return "\n".join(line for line in out.splitlines() if "$finish" not in line)


def test_overlapping_clocks_give_x(tmp_path, model):
    # Word 0 holds 3c; a read in which clk1 rises while clk2 is high
    out = overlap_bench(tmp_path, model, "#1 rw = 0; #4 clk2 = 1; #1 $display(\"%b\", qa); #1 clk1 = 1; #0.5 $display(\"%b\", qa);")
    assert out.split() == ["00111100", "xxxxxxxx"]


def test_an_address_change_while_clk2_is_high_gives_x(tmp_path, model):
    out = overlap_bench(tmp_path, model, "#1 rw = 0; #4 clk2 = 1; #1 ada = 2; #0.5 $display(\"%b %b\", qa, qb);")
    assert out.split() == ["xxxxxxxx", "xxxxxxxx"]


def test_a_read_with_no_clk1_pulse_since_the_last_read_gives_x(tmp_path, model):
    # Word 0 holds 3c; two reads with no clk1 pulse between them, then one after a pulse
    out = overlap_bench(tmp_path, model, "#1 rw = 0; #1 clk2 = 1; #1 $display(\"%b\", qa); #1 clk2 = 0; "
                        "#2 clk2 = 1; #1 $display(\"%b\", qa); #1 clk2 = 0; "
                        "#1 clk1 = 1; #2 clk1 = 0; #1 clk2 = 1; #1 $display(\"%b\", qa); #1 clk2 = 0;")
    assert out.split() == ["00111100", "xxxxxxxx", "00111100"]


def test_a_write_or_a_disabled_read_keeps_the_bitlines_precharged(tmp_path, model):
    # After the write of the bench, a read with rfen low and then an enabled read, with no clk1 pulse
    out = overlap_bench(tmp_path, model, "#1 rw = 0; rfen = 0; #1 clk2 = 1; #1 clk2 = 0; "
                        "#1 rfen = 1; #1 clk2 = 1; #1 $display(\"%b\", qa); #1 clk2 = 0;")
    assert out.split() == ["00111100"]


def test_a_write_with_rfen_low_leaves_the_buses_released(tmp_path, model):
    out = overlap_bench(tmp_path, model, "#1 rfen = 0; #4 clk2 = 1; #1 $display(\"%b %b\", qa, qb);")
    assert out.split() == ["zzzzzzzz", "zzzzzzzz"]


def test_the_verilog_ports_follow_the_symbol(model):
    text = model.read_text()
    header = text[text.index("module rf_8x8 ("):text.index(");")]
    ports = []
    for line in header.splitlines()[1:]:
        words = line.replace(",", "").split()
        if not words:
            continue
        name = words[-1]
        width = next((int(word[1:].split(":")[0]) + 1 for word in words if word.startswith("[")), 0)
        ports += [f"{name}[{index}]" for index in range(width)] if width else [name]
    assert ports == block.block_ports(8, 8)


# make check-verilog

def test_a_model_that_agrees_passes(tmp_path, model, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    write_fixtures(tmp_path)
    assert check_verilog.main([str(model), str(tmp_path)]) == 0
    assert "all 1536 sampled bits agree" in capsys.readouterr().out


def test_the_planted_write_drive_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    template = tmp_path / "rf_8x8.v.j2"
    template.write_text((ROOT / "src" / "rapidports" / "views" / "templates" / "rf_8x8.v.j2").read_text())
    lines = PATCH.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-s", str(template), str(PATCH)], check=True, cwd=tmp_path)
    model = tmp_path / "rf_8x8.v"
    model.write_text(verilog.block_verilog(template=template, liberty=LIBERTY))
    write_fixtures(tmp_path)
    assert check_verilog.main([str(model), str(tmp_path)]) == 1
    assert "in Verilog and z in the transistor run" in capsys.readouterr().out


@pytest.mark.parametrize("got, want", [("0", "z"), ("z", "0"), ("1", "0"), ("0", "1"), ("x", "1")])
def test_compare_reports_a_differing_bit_in_either_order(got, want):
    model = {1: ("0000000" + got, "00000000")}
    transistor = {1: ("0000000" + want, "00000000")}
    found = check_verilog.compare(model, transistor, "here")
    assert found == [f"here, cycle 1: QA[0] is {got} in Verilog and {want} in the transistor run"]


def test_compare_passes_equal_samples():
    assert check_verilog.compare({1: ("zzzzzzzz", "0101x101")}, {1: ("zzzzzzzz", "0101x101")}, "here") == []


def test_missing_samples_fail(tmp_path, model, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert check_verilog.main([str(model), str(tmp_path)]) == 1
    assert "no samples" in capsys.readouterr().err


def test_a_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    write_fixtures(tmp_path)
    assert check_verilog.main([str(tmp_path / "none.v"), str(tmp_path)]) == 1
    assert "no model" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("corner tt", "corner ss_hot"), "not pattern at tt"),
    (lambda text: text.replace("cycle 3 ", "cycle 3 garbled "), "can't read the line"),
    (lambda text: text.replace("cycle 16 ", "cycle 15 "), "cycle 15 is listed twice"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "holds cycles"),
    (lambda text: text.replace(" zzzzzzzz", " zzzzzzz", 1), "does not hold 8 bits"),
])
def test_garbled_samples_fail(tmp_path, model, monkeypatch, capsys, change, message):
    monkeypatch.chdir(ROOT)
    write_fixtures(tmp_path)
    path = tmp_path / "pattern-tt.txt"
    path.write_text(change(path.read_text()))
    assert check_verilog.main([str(model), str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_samples_of_another_pattern_fail(tmp_path, model, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    write_fixtures(tmp_path)
    path = tmp_path / "all_words-tt.txt"
    text = path.read_text().splitlines()
    text[3] = text[3][:-4] + "0000"
    path.write_text("\n".join(text) + "\n")
    assert check_verilog.main([str(model), str(tmp_path)]) == 1
    assert "another version" in capsys.readouterr().err


# The samples that the pattern post script takes from a run

def test_samples_of_a_clean_run_are_the_truth_table():
    waves = cases.Waves()
    found = pattern.samples(waves.build(), waves.plan, waves.timing)
    expected = expected_samples(cases.PATTERN)
    assert {number: words for number, words in enumerate(found, start=1)} == expected


def test_a_driven_bus_in_a_write_and_a_level_in_between_are_sampled():
    waves = cases.Waves()
    write = next(number for number, cycle in enumerate(waves.plan) if cycle.kind == "write")
    read = next(number for number, cycle in enumerate(waves.plan) if cycle.kind == "read")
    rail = waves.rails[write]["a", 0]
    waves.hold("qa0", waves.timing.begin(write), waves.timing.begin(write + 1), (1 - rail) * cases.VDD)
    sample = waves.sample(read)
    waves.hold("qb7", sample - 0.05, sample + 0.05, 0.5 * cases.VDD)
    found = pattern.samples(waves.build(), waves.plan, waves.timing)
    assert found[write][0] == "zzzzzzz" + str(1 - rail)
    assert found[read][1][0] == "x"


def test_the_specify_block_takes_each_delay_from_the_liberty_at_the_bench_point(model):
    # Verilog orders a path's six delays 01, 10, 0z, z1, 1z, z0, and each is min:typ:max
    # from the Liberty at ff_cold, tt and ss_hot
    point = (check_liberty.BENCH_SLEW_NS, check_liberty.BENCH_LOAD_PF)
    arcs = {corner: check_liberty.read_liberty(LIBERTY.format(corner=corner), corner)[1]
            for corner in ("ff_cold", "tt", "ss_hot")}
    text = model.read_text()
    for bus in ("QA", "QB"):
        line = next(line for line in text.splitlines() if f"(CLK2 *> {bus})" in line)
        delays = [[float(value) for value in triple.split(":")]
                  for triple in line.split("= (")[1].rstrip(");").split(", ")]
        want = {name: [round(arcs[corner][bus, kind, table].at(*point, "test"), 3) for corner in arcs]
                for name, kind, table in (("z1", "three_state_enable", "cell_rise"),
                                          ("z0", "three_state_enable", "cell_fall"),
                                          ("0z", "three_state_disable", "cell_rise"),
                                          ("1z", "three_state_disable", "cell_fall"))}
        assert delays == [want["z1"], want["z0"], want["0z"], want["z1"], want["1z"], want["z0"]]
        # the slow corner is the slowest and a fall is shorter than a rise
        assert all(low < typical < high for low, typical, high in delays)
        assert want["z0"][1] < want["z1"][1]


def test_icarus_with_specify_delays_a_read_by_the_typical_liberty_value(tmp_path, model):
    # Word 0 holds 3c: QA[0] reads 0, and Icarus gives every bit the delay of the lowest bit
    bench = tmp_path / "tb.v"
    bench.write_text("""`timescale 1ns / 1ps
module tb;
    reg [7:0] md = 8'h3c, y = 8'h00; reg rfs = 1, rfen = 1, rw = 1, clk1 = 0, clk2 = 0;
    reg [2:0] ada = 0, adb = 1; wire [7:0] qa, qb; wire vdd, vss;
    rf_8x8 dut (.MD(md), .Y(y), .RFS(rfs), .RFEN(rfen), .RW(rw), .ADA(ada), .ADB(adb),
                .CLK1(clk1), .CLK2(clk2), .QA(qa), .QB(qb), .VDD(vdd), .VSS(vss));
    always @(qa) if (qa === 8'h3c) $display("%.3f", $realtime);
    initial begin
        #1 clk1 = 1; #3 clk1 = 0; #1 clk2 = 1; #4 clk2 = 0;
        #1 rw = 0; clk1 = 1; #2 clk1 = 0; #1 clk2 = 1; #4 clk2 = 0; #2 $finish;
    end
endmodule
""")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(model), str(bench)],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    point = (check_liberty.BENCH_SLEW_NS, check_liberty.BENCH_LOAD_PF)
    fall = check_liberty.read_liberty(LIBERTY.format(corner="tt"), "tt")[1]["QA", "three_state_enable", "cell_fall"]
    # clk2 rises for the read at 13 ns
    assert float(out.split()[0]) == pytest.approx(13 + round(fall.at(*point, "test"), 3), abs=0.001)


def test_a_missing_liberty_fails_the_verilog(tmp_path):
    with pytest.raises(check_liberty.LibertyError):
        verilog.block_verilog(liberty=str(tmp_path / "rf_8x8__{corner}.lib"))

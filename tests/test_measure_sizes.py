"""Extracted MOS sizes"""

from pathlib import Path

import pytest

from rapidports.measure import sizes

CASES = Path(__file__).parent / "cases" / "sizes"
FOUR = ["--kind", "nfet", "--w", "0.42", "--l", "0.15", "--nf", "4"]


def _run(case, capsys, arguments=FOUR):
    with capsys.disabled():
        print(f"checking {case}")
    code = sizes.main([*arguments, "--netlist", str(CASES / case)])
    return code, capsys.readouterr()


def _figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


def test_matching_fingers_give_no_error(capsys):
    code, output = _run("four_fingers.spice", capsys)
    assert code == 0
    # four fingers of 0.42 um make 1.68 um of total width
    assert _figures(output.out) == {"errors": 0, "fingers": 4, "width_um": 1.68}


def test_one_line_with_fingers_counts_each_finger(capsys):
    code, output = _run("merged.spice", capsys)
    assert code == 0 and _figures(output.out)["errors"] == 0


@pytest.mark.parametrize("case", ["narrow_finger.spice", "long_finger.spice", "three_fingers.spice", "five_fingers.spice", "wrong_model.spice"])
def test_each_size_just_off_is_an_error(case, capsys):
    code, output = _run(case, capsys)
    assert code == 0
    assert _figures(output.out)["errors"] >= 1


def test_other_request_orders(capsys):
    code, output = _run("three_fingers.spice", capsys, ["--kind", "nfet", "--w", "0.42", "--l", "0.15", "--nf", "3"])
    assert _figures(output.out)["errors"] == 0
    code, output = _run("four_fingers.spice", capsys, ["--kind", "nfet", "--w", "0.42", "--l", "0.15", "--nf", "1", "--copies", "4"])
    assert _figures(output.out)["errors"] == 0
    code, output = _run("four_fingers.spice", capsys, ["--kind", "nfet", "--w", "0.42", "--l", "0.15", "--nf", "1", "--copies", "5"])
    assert _figures(output.out)["errors"] == 1


@pytest.mark.parametrize("case", ["garbled.spice", "no_device.spice", "absent.spice"])
def test_bad_netlists_fail_without_a_figure(case, capsys):
    code, output = _run(case, capsys)
    assert code == 1
    assert output.out == ""
    assert output.err

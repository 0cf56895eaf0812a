"""Time-step check of the Liberty's read arcs at the fastest point of its grid"""

# make lib runs this at tt in two parts, after it writes the Liberty.
#
# Run: as the command of the bench step_check in signoff/regfile_characterise.toml, on
# rf_8x8 extracted with wire resistance, it runs the characteriser's read deck at the
# grid's lightest point (clk2 transition 0.05 ns, 0.01 pF on every output), where the
# output edges are fastest and a long time step draws them out most. It runs once for
# each pair of words 0 and 7, with time steps of at most STEP_PS, and prints each bus's
# delays and transitions, each the later of the two pairs, as the characteriser's tables
# take them.
#
# Compare (--compare): the Liberty's tables of the clk2-to-output arcs at that point
# against those figures; the check fails where a table lies more than check-liberty's
# MARGIN either side of the run.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from rapidports.measure.wrdata import MeasureError
from rapidports.views import characterise
from rapidports.views.check_liberty import MARGIN, LibertyError, figure, judge, read_figures, read_liberty, summary

# The grid's lightest point, and the longest time step of the check's runs
SLEW_NS, LOAD_PF = characterise.SLEWS_NS[0], characterise.LOADS_PF[0]
STEP_PS = 5.0

# The characteriser's arc and the Liberty table of three_state_enable that holds it
ARCS = (
    ("delay_rise", "cell_rise"),
    ("delay_fall", "cell_fall"),
    ("transition_rise", "rise_transition"),
    ("transition_fall", "fall_transition"),
)
BUSES = {"a": "QA", "b": "QB"}

CORNER = "tt"
LOG = "build/signoff/regfile_characterise.sim.step_check/spec/step_check/{corner}/command.log"
LIB = "lib/rf_8x8__{corner}.lib"


def name(port, arc):
    return f"q{port}_{arc}_ns"


# Run

def measure(root, header, netlist, step_ps=STEP_PS):
    """{port: {arc: ns}}: the later of the two pairs of words at the lightest point."""
    decks = [(root / f"step_{pattern}", characterise.read_deck(header, netlist, SLEW_NS, LOAD_PF, stored, step_ps))
             for pattern, stored in enumerate(characterise.PATTERNS)]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        folders = list(pool.map(lambda run: characterise.simulate(*run), decks))
    found = [characterise.read_arcs(folder, stored) for folder, stored in zip(folders, characterise.PATTERNS)]
    return {port: {arc: max(arcs[port][arc] for arcs in found) for arc, _ in ARCS} for port in BUSES}


def run():
    try:
        root, header, netlist, *_ = characterise.environment()
        found = measure(root, header, netlist)
    except MeasureError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    print(f"step_check: clk2 transition {SLEW_NS} ns, {LOAD_PF} pF on every output, steps of at most {STEP_PS:g} ps, "
          "the later of the two pairs of words", file=sys.stderr)
    for port in BUSES:
        for arc, _ in ARCS:
            print(f"{name(port, arc)} = {found[port][arc]:.5f}")
    return 0


# Compare

def compare(lib_path, log_path, corner=CORNER):
    """Print each comparison; return (made, out of bounds, problems)."""
    try:
        _, tables = read_liberty(lib_path, corner)
        logged = read_figures(log_path)
    except LibertyError as error:
        print(f"step_check: {error}")
        return 0, 0, 1
    made = failed = problems = 0
    for port, bus in BUSES.items():
        for arc, table_name in ARCS:
            try:
                run_value = figure(logged, name(port, arc), log_path)
                value = tables[bus, "three_state_enable", table_name].at(SLEW_NS, LOAD_PF, f"{lib_path}, {table_name} of {bus}")
            except LibertyError as error:
                print(f"step_check: {error}")
                problems += 1
                continue
            verdict = judge(value, (1 - MARGIN) * run_value, (1 + MARGIN) * run_value,
                            f"FAIL, more than {MARGIN:.0%} below the run", f"FAIL, more than {MARGIN:.0%} above the run")
            print(f"{corner:<6} {bus:<3} {table_name:<16} {value:8.4f} {run_value:8.4f} {value / run_value:7.4f}  {verdict}")
            made += 1
            failed += verdict != "pass"
    return made, failed, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="The Liberty's read arcs at the lightest grid point against runs with short time steps")
    parser.add_argument("--compare", action="store_true", help="compare the Liberty with the bench's figures, rather than run the bench")
    parser.add_argument("--lib", default=LIB.format(corner=CORNER))
    parser.add_argument("--log", default=LOG.format(corner=CORNER))
    arguments = parser.parse_args(argv)
    if not arguments.compare:
        return run()

    print(f"step_check: at clk2 transition {SLEW_NS} ns and load {LOAD_PF} pF, each delay and transition of the Liberty "
          f"must lie within {MARGIN:.0%} of the run with steps of at most {STEP_PS:g} ps")
    print(f"{'corner':<6} {'bus':<3} {'table':<16} {'liberty':>8} {'run':>8} {'ratio':>7}  result")
    made, failed, problems = compare(arguments.lib, arguments.log)
    return summary("step_check", made, len(BUSES) * len(ARCS), failed, problems)


if __name__ == "__main__":
    sys.exit(main())

"""Liberty of rf_8x8 against the access bench"""

import argparse
import math
import re
import sys
from pathlib import Path

from rapidports.views.digest import DigestError, views_digest

CORNERS = ("tt", "ss_hot", "ff_cold")
CELL = "rf_8x8"
BUSES = ("QA", "QB")

# Point of the access bench: clk2 transition from 10% to 90% and the load of every output
BENCH_SLEW_NS = 0.1
BENCH_LOAD_PF = 0.05

# Each derated delay may read up to this share above the rc figure of the bench, and each
# transition this share either side of it; rapidports.views.step_check holds each table at its
# point this share either side of its run
MARGIN = 0.05

# The derated value is the product of two decimals, so a value on a bound can land a
# hair either side of it. This much is forgiven.
ROUNDING_NS = 1e-9

# Figure of the post log, Liberty arcs taken at their worst and the derate applied; a
# transition takes none
FIGURES = (
    ("read_rise50_ns", "three_state_enable", ("cell_rise",), "derate_late_rise"),
    ("read_fall50_ns", "three_state_enable", ("cell_fall",), "derate_late_fall"),
    ("bus_release_ns", "three_state_disable", ("cell_rise", "cell_fall"), "derate_late_disable"),
    ("read_rise_transition_ns", "three_state_enable", ("rise_transition",), None),
    ("read_fall_transition_ns", "three_state_enable", ("fall_transition",), None),
)
DERATES = tuple(derate for *_, derate in FIGURES if derate)

# Tables that each timing group of an output bus must hold
TABLES = {
    "three_state_enable": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "three_state_disable": ("cell_rise", "cell_fall"),
}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | "(?P<string>[^"\\\n]*)"
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.VERBOSE | re.DOTALL)
HEADER_LINE = re.compile(r"^\s*\*\s*([A-Za-z_]\w*):\s*(.*?)\s*$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
DIGEST = re.compile(r"sha256:[0-9a-f]{64}")


class LibertyError(Exception):
    """A Liberty or post log that is missing or garbled."""


class Group:
    def __init__(self, kind, names, line):
        self.kind, self.names, self.line = kind, names, line
        self.attributes = []
        self.groups = []

    def __repr__(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.names[:1] == [name])]

    def values(self, name):
        return [value for key, value in self.attributes if key == name]

    def one(self, name, where, listed=False):
        """The value of an attribute set once, a list of arguments where listed."""
        found = self.values(name)
        if len(found) != 1 or isinstance(found[0], list) != listed:
            kind = "complex" if listed else "simple"
            raise LibertyError(f"{where}: {self} at line {self.line} holds {len(found)} {name}, where one {kind} attribute is expected")
        return found[0]


class Table:
    def __init__(self, index_1, index_2, rows):
        self.index_1, self.index_2, self.rows = index_1, index_2, rows

    def at(self, slew, load, where):
        """Bilinear interpolation at (slew, load), which must lie inside both indices."""
        row, across = position(self.index_1, slew, "index_1", where)
        column, down = position(self.index_2, load, "index_2", where)
        next_row, next_column = min(row + 1, len(self.index_1) - 1), min(column + 1, len(self.index_2) - 1)
        return ((1 - across) * (1 - down) * self.rows[row][column]
                + across * (1 - down) * self.rows[next_row][column]
                + (1 - across) * down * self.rows[row][next_column]
                + across * down * self.rows[next_row][next_column])


def position(index, value, name, where):
    """(i, t) with value = index[i] + t * (index[i + 1] - index[i])."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{where}: {value} lies outside {name} ({index[0]} to {index[-1]})")
    if len(index) == 1:
        return 0, 0.0
    below = max(step for step in range(len(index) - 1) if index[step] <= value)
    return below, (value - index[below]) / (index[below + 1] - index[below])


def tokens(text, where):
    """(kind, text, line) of each token, with comments and line continuations dropped."""
    line, start = 1, 0
    while start < len(text):
        match = TOKEN.match(text, start)
        if not match:
            raise LibertyError(f"{where}, line {line}: can't read '{text[start:start + 20].splitlines()[0]}'")
        kind = match.lastgroup
        if kind in ("string", "mark", "word"):
            yield kind, match.group(kind), line
        line += match.group(0).count("\n")
        start = match.end()


def parse(text, where):
    """The groups at the top of a Liberty file."""
    stream = list(tokens(text, where))
    end_line = stream[-1][2] if stream else 1
    place = 0

    def take(*expected):
        """The next token, which must be a mark among expected or of a kind among them."""
        nonlocal place
        if place >= len(stream):
            raise LibertyError(f"{where}: the file ends inside a statement or group (unbalanced braces?)")
        kind, value, line = stream[place]
        if (kind == "mark" and value not in expected) or (kind != "mark" and kind not in expected):
            raise LibertyError(f"{where}, line {line}: '{value}' where {' or '.join(expected)} is expected")
        place += 1
        return kind, value, line

    def peek():
        """The next mark, or None before any other token and at the end."""
        if place < len(stream) and stream[place][0] == "mark":
            return stream[place][1]
        return None

    def statement(parent):
        _, name, line = take("word")
        _, mark, _ = take(":", "(")

        # Simple attribute
        if mark == ":":
            words = []
            while peek() != ";":
                words.append(take("word", "string")[1])
            take(";")
            if not words:
                raise LibertyError(f"{where}, line {line}: {name} has no value")
            parent.attributes.append((name, " ".join(words)))
            return

        # Arguments of a group or complex attribute
        names = []
        while peek() != ")":
            names.append(take("word", "string")[1])
            if peek() != ")":
                take(",")
        take(")")
        if peek() == "{":
            take("{")
            group = Group(name, names, line)
            while peek() != "}":
                if place >= len(stream):
                    raise LibertyError(f"{where}: {group} at line {line} is never closed (unbalanced braces)")
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            take(";")
            parent.attributes.append((name, names))

    top = Group("file", [], 0)
    while place < len(stream):
        if peek() == "}":
            raise LibertyError(f"{where}, line {stream[place][2]}: a '}}' closes no group (unbalanced braces)")
        statement(top)
    if not top.groups:
        raise LibertyError(f"{where}, line {end_line}: holds no group")
    return top


def numbers(text, where):
    try:
        found = [float(field) for field in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a list of numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise LibertyError(f"{where}: '{text}' holds a number that is not finite")
    return found


def index(group, name, where):
    """An index_1 or index_2 of a table or template, which must rise strictly."""
    found = group.one(name, where, listed=True)
    if len(found) != 1:
        raise LibertyError(f"{where}: {name} of {group} at line {group.line} holds {len(found)} lists, where one is expected")
    values = numbers(found[0], f"{where}, {name} of {group} at line {group.line}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} of {group} at line {group.line} does not rise strictly")
    return values


def table(group, templates, where):
    """A table group on a two-variable template of clk2 transition by output load."""
    if len(group.names) != 1 or group.names[0] not in templates:
        raise LibertyError(f"{where}: {group} at line {group.line} names no lu_table_template of the library")
    template = templates[group.names[0]]
    variables = (template.one("variable_1", where), template.one("variable_2", where))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{where}: {template} varies {variables[0]} by {variables[1]}, "
                           "where input_net_transition by total_output_net_capacitance is expected")

    # Take each index from the table where it sets one, else from its template
    index_1 = index(group if group.values("index_1") else template, "index_1", where)
    index_2 = index(group if group.values("index_2") else template, "index_2", where)

    # Read the values, one row for each entry of index_1
    rows = [numbers(row, f"{where}, values of {group} at line {group.line}") for row in group.one("values", where, listed=True)]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        lengths = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where}: the values of {group} at line {group.line} hold {len(rows)} rows of {lengths} numbers, "
                           f"where {len(index_1)} rows of {len(index_2)} are expected")
    return Table(index_1, index_2, rows)


def header(text, where):
    """The key: value lines of the comment that opens a Liberty file."""
    match = re.match(r"\s*/\*(.*?)\*/", text, re.DOTALL)
    if not match:
        raise LibertyError(f"{where}: does not open with a /* */ header")
    found = {}
    for line in match.group(1).splitlines():
        entry = HEADER_LINE.match(line)
        if entry:
            if entry.group(1) in found:
                raise LibertyError(f"{where}: the header holds {entry.group(1)} twice")
            found[entry.group(1)] = entry.group(2)
    return found


def derates(found, where):
    values = {}
    for name in DERATES:
        if not found.get(name):
            raise LibertyError(f"{where}: the header holds no {name}")
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"{where}: {name} is '{found[name]}', where a positive number is expected")
        values[name] = value
    return values


def read_liberty(path, corner):
    """(header, {(bus, timing_type, table): Table}) of the Liberty of one corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None

    # Check the header
    found = header(text, path)
    if not found.get("run"):
        raise LibertyError(f"{path}: the header names no run")
    if not found.get("digest"):
        raise LibertyError(f"{path}: the header holds no digest")
    if not DIGEST.fullmatch(found["digest"]):
        raise LibertyError(f"{path}: the digest '{found['digest']}' is not sha256: and 64 hex digits")
    found["derates"] = derates(found, path)

    # Find the library, its units and templates
    top = parse(text, path)
    libraries = top.children("library")
    if len(top.groups) != 1 or len(libraries) != 1:
        raise LibertyError(f"{path}: holds {', '.join(map(str, top.groups))}, where one library is expected")
    library = libraries[0]
    if library.names != [f"{CELL}__{corner}"]:
        raise LibertyError(f"{path}: holds {library}, where library ({CELL}__{corner}) is expected")
    if library.one("time_unit", path) != "1ns":
        raise LibertyError(f"{path}: time_unit is {library.one('time_unit', path)}, where \"1ns\" is expected")
    load_unit = library.one("capacitive_load_unit", path, listed=True)
    if len(load_unit) != 2 or load_unit[1].lower() != "pf" or numbers(load_unit[0], path) != [1.0]:
        raise LibertyError(f"{path}: capacitive_load_unit is ({', '.join(load_unit)}), where (1, pf) is expected")
    templates = {group.names[0]: group for group in library.children("lu_table_template") if len(group.names) == 1}

    # Read every table of the file, so that a garbled one fails wherever it is
    def tables(group):
        if group.values("values"):
            table(group, templates, path)
        for child in group.groups:
            tables(child)
    tables(library)

    # Take the arcs of clk2 to each output bus
    cells = library.children("cell", CELL)
    if len(cells) != 1:
        raise LibertyError(f"{path}: holds {len(cells)} cell ({CELL}), where one is expected")
    arcs = {}
    for bus in BUSES:
        pins = cells[0].children("bus", bus) + cells[0].children("pin", bus)
        if len(pins) != 1:
            raise LibertyError(f"{path}: holds {len(pins)} bus ({bus}) in cell ({CELL}), where one is expected")
        for kind, names in TABLES.items():
            timings = [group for group in pins[0].children("timing") if group.values("timing_type") == [kind]]
            if len(timings) != 1:
                raise LibertyError(f"{path}: bus ({bus}) holds {len(timings)} timing groups of {kind}, where one is expected")
            timing = timings[0]
            if timing.values("related_pin") != ["CLK2"]:
                raise LibertyError(f"{path}: the {kind} timing of bus ({bus}) at line {timing.line} is not related to CLK2")
            for name in names:
                groups = timing.children(name)
                if len(groups) != 1:
                    raise LibertyError(f"{path}: the {kind} timing of bus ({bus}) at line {timing.line} "
                                       f"holds {len(groups)} {name} tables, where one is expected")
                arcs[bus, kind, name] = table(groups[0], templates, path)
    return found, arcs


def read_figures(path):
    """The name = value lines of a post log, every one of them a number."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise LibertyError(f"{path}, line {number}: {name} is '{value}', which is not a number") from None
    return found


def figure(found, name, path):
    values = found.get(name, [])
    if len(values) != 1:
        raise LibertyError(f"{path}: prints {name} {len(values)} times, where once is expected")
    if not (math.isfinite(values[0]) and values[0] > 0):
        raise LibertyError(f"{path}: {name} is {values[0]}, where a positive time is expected")
    return values[0]


def judge(value, low, high, below, above):
    """'pass', or the failure below or above when value lies outside low to high by more than ROUNDING_NS."""
    if value < low - ROUNDING_NS:
        return below
    if value > high + ROUNDING_NS:
        return above
    return "pass"


def summary(tool, made, expected, failed, problems):
    """Print the last line of a check and return its exit code: 0 only when every expected comparison was made and passed."""
    if made == expected and not failed and not problems:
        print(f"{tool}: passed, {made} of {expected} comparisons in bounds")
        return 0
    print(f"{tool}: FAILED, {failed} of {made} comparisons out of bounds, "
          f"{expected - made} of {expected} not made and {problems} other {'failure' if problems == 1 else 'failures'}")
    return 1


def check_corner(corner, lib_path, log_path, built_digest):
    """Print the comparisons of one corner; return (made, out of bounds, problems)."""
    try:
        found, arcs = read_liberty(lib_path, corner)
    except LibertyError as error:
        print(f"check-liberty: {corner}: {error}")
        return 0, 0, 1
    problems = 0

    # Compare the digest with the built views
    if built_digest is not None and found["digest"] != built_digest:
        print(f"check-liberty: {corner}: {lib_path} was characterised from the views of digest {found['digest']}, "
              f"but the built views give {built_digest}")
        problems += 1

    # Read the rc figures
    try:
        logged = read_figures(log_path)
    except LibertyError as error:
        print(f"check-liberty: {corner}: {error}")
        return 0, 0, problems + 1

    made = failed = 0
    for name, kind, tables, derate_name in FIGURES:
        try:
            rc = figure(logged, name, log_path)
            candidates = [(arcs[bus, kind, table_name].at(BENCH_SLEW_NS, BENCH_LOAD_PF, f"{lib_path}, {kind} {table_name} of {bus}"),
                           f"{bus} {table_name}")
                          for bus in BUSES for table_name in tables]
        except LibertyError as error:
            print(f"check-liberty: {corner}: {error}")
            problems += 1
            continue

        # Take the worst arc at the bench point, and derate a delay
        value, arc = max(candidates, key=lambda candidate: candidate[0])
        if derate_name:
            derate = found["derates"][derate_name]
            derated = value * derate
            low = rc
            below = "FAIL, below the rc figure"
        else:
            derate, derated = None, value
            low = (1 - MARGIN) * rc
            below = f"FAIL, more than {MARGIN:.0%} below the rc figure"
        verdict = judge(derated, low, (1 + MARGIN) * rc, below, f"FAIL, more than {MARGIN:.0%} above the rc figure")
        shown = f"{derate:7.3f}" if derate_name else f"{'-':>7}"
        print(f"{corner:<8} {name:<23} {arc:<18} {value:8.4f} {shown} {derated:8.4f} {rc:7.3f} {derated / rc:7.4f}  {verdict}")
        made += 1
        failed += verdict != "pass"
    return made, failed, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the Liberty of rf_8x8 against the access bench on the rc block")
    parser.add_argument("--lib", default="lib/rf_8x8__{corner}.lib")
    parser.add_argument("--access", default="build/signoff/regfile/spec/access/{corner}/post.log")
    parser.add_argument("--views", type=Path, default=Path("."), help="the folder that holds build/gds and build/netlist")
    arguments = parser.parse_args(argv)

    # Digest the built views once
    problems = 0
    try:
        built_digest = views_digest(arguments.views)
        print(f"check-liberty: the built views give {built_digest}")
    except DigestError as error:
        print(f"check-liberty: {error}")
        built_digest = None
        problems += 1

    # Compare each corner
    print(f"check-liberty: at clk2 transition {BENCH_SLEW_NS} ns and load {BENCH_LOAD_PF} pF, "
          f"each derated delay must lie from the rc figure to {MARGIN:.0%} above it, "
          f"and each transition within {MARGIN:.0%} of it")
    print(f"{'corner':<8} {'figure':<23} {'arc':<18} {'liberty':>8} {'derate':>7} {'derated':>8} {'rc':>7} {'ratio':>7}  result")
    made = failed = 0
    for corner in CORNERS:
        counts = check_corner(corner, arguments.lib.format(corner=corner), arguments.access.format(corner=corner),
                              built_digest)
        made, failed, problems = made + counts[0], failed + counts[1], problems + counts[2]

    return summary("check-liberty", made, len(CORNERS) * len(FIGURES), failed, problems)


if __name__ == "__main__":
    sys.exit(main())

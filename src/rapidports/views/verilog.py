"""Behavioural Verilog of the register file blocks"""

import argparse
import sys
from pathlib import Path

import jinja2

from rapidports.views import check_liberty

TEMPLATES = Path(__file__).resolve().parent / "templates"

# The specify block takes each delay at the access bench's clk2 transition and load, as
# min:typ:max from the Liberty at these corners
SPECIFY_CORNERS = ("ff_cold", "tt", "ss_hot")
LIBERTY = "lib/rf_8x8__{corner}.lib"


def path_delays(liberty=LIBERTY):
    """{bus: delays} of the specify block, in Verilog's order 01, 10, 0z, z1, 1z, z0.

    A bus rises from high impedance as the enable arc's cell_rise and goes to high
    impedance from 0 as the disable arc's cell_rise, as Liberty names them. The block
    never drives a bus from one level straight to the other, so 01 and 10 take the
    enable arc too.
    """
    point = (check_liberty.BENCH_SLEW_NS, check_liberty.BENCH_LOAD_PF)
    found = {corner: check_liberty.read_liberty(liberty.format(corner=corner), corner)[1] for corner in SPECIFY_CORNERS}
    delays = {}
    for bus in check_liberty.BUSES:
        def triple(kind, name):
            return ":".join(f"{found[corner][bus, kind, name].at(*point, liberty):.3f}" for corner in SPECIFY_CORNERS)
        rise, fall = triple("three_state_enable", "cell_rise"), triple("three_state_enable", "cell_fall")
        off_low, off_high = triple("three_state_disable", "cell_rise"), triple("three_state_disable", "cell_fall")
        delays[bus] = ", ".join([rise, fall, off_low, rise, off_high, fall])
    return delays


def block_verilog(name="rf_8x8", words=8, bits=8, template=TEMPLATES / "rf_8x8.v.j2", liberty=LIBERTY):
    """The model's text, from the template and the Liberty's delays."""
    address = max(1, (words - 1).bit_length())
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = Path(template).read_text()
    return environment.from_string(text).render(name=name, words=words, bits=bits, address=address,
                                                        delays=path_delays(liberty))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the behavioural Verilog of rf_8x8")
    parser.add_argument("output", type=Path)
    parser.add_argument("--template", type=Path, default=TEMPLATES / "rf_8x8.v.j2")
    parser.add_argument("--liberty", default=LIBERTY, help="the Liberty files, with {corner} for the corner")
    arguments = parser.parse_args(argv)
    if not arguments.template.exists():
        sys.exit(f"verilog: no template at {arguments.template}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = block_verilog(template=arguments.template, liberty=arguments.liberty)
    except check_liberty.LibertyError as error:
        sys.exit(f"verilog: {error}")
    arguments.output.write_text(text)
    print(f"verilog: wrote {arguments.output}")


if __name__ == "__main__":
    main()

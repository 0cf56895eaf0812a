"""Behavioural Verilog of the register file blocks"""

import argparse
import sys
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"


def block_verilog(name="rf_8x8", words=8, bits=8, template=TEMPLATES / "rf_8x8.v.j2"):
    """The model's text, from the template."""
    address = max(1, (words - 1).bit_length())
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = Path(template).read_text()
    return environment.from_string(text).render(name=name, words=words, bits=bits, address=address)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the behavioural Verilog of rf_8x8")
    parser.add_argument("output", type=Path)
    parser.add_argument("--template", type=Path, default=TEMPLATES / "rf_8x8.v.j2")
    arguments = parser.parse_args(argv)
    if not arguments.template.exists():
        sys.exit(f"verilog: no template at {arguments.template}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(block_verilog(template=arguments.template))
    print(f"verilog: wrote {arguments.output}")


if __name__ == "__main__":
    main()

# rapid-ports

rapid-ports is a Python library of SKY130 layout primitives, drawn with klayout.db, and the register files that are built from it. The first block is an 8-word by 8-bit register file with two read ports and one write port (2R1W) on the 1.8 V nfet_01v8 and pfet_01v8 devices of sky130A. Its interface and two-phase clocking follow the register file of Design and Characterization of a CMOS 8-bit Microprocessor Data Path (sections Register File Description and Clock/Timing Description).

The block is built one cell at a time. The cells drawn so far are listed below, with the sizes that `make gds` prints, and signoff/pending lists every cell, view, check and figure that is still open.

| Cell | Content | Size |
|---|---|---|
| rf_bitcell | 10T bitcell: a latch, two write access devices and two read stacks | 3.06 x 3.865 um |
| rf_tap | Tap column of one slice, n tap to VDD and p tap to VSS | 0.68 x 3.865 um |

## Using the project

You need the EDA tools and the process kit of the machine: Magic, netgen, xschem, ngspice, KLayout and sky130A under `PDK_ROOT`. You also need the sign-off command `signoff`, which judges every design of the project. Python 3.11 must be on the path as `python3.11`.

| Command | Does |
|---|---|
| `make` | Builds the views that exist so far into build/: layouts (build/gds), netlists from the xschem schematics (build/netlist) and LEF abstracts of the row cells (build/lef) |
| `make test` | Builds everything from source, runs pytest, the own checks and `signoff run` on signoff/regfile.toml and signoff/primitives.toml side by side, and prints signoff/pending |

Each signoff run writes its log to build/signoff-NAME.log, and its wall and CPU time go to the CI log and to build/signoff-times.txt.

make creates a virtual environment in .venv and installs the package with its pinned packages (klayout, numpy, jinja2, spicelib and pytest), which all come from PyPI. The narrow targets `make gds`, `make netlist`, `make lef` and `make primitives` rebuild one kind of view. The layout primitives and their sign-off are described in doc/primitives.md.

The last line of `signoff run` gives the verdict. Only a last line of `SIGNOFF PASS` means that a design is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and such a design is not signed off.

## The bitcell

The bitcell holds a cross-coupled latch (Q and QB), two nfet write access devices gated by the write wordline WWL and two read stacks. Each read stack is an nfet gated by Q in series with an nfet gated by its read wordline, so that a stored 1 discharges the read bitline and a read never disturbs the latch.

| Port | Layer | Direction in the cell |
|---|---|---|
| WBL, WBLB | metal 1 | Write bitlines, horizontal |
| RBLA, RBLB | metal 1 | Read bitlines, horizontal |
| VDD, VSS | metal 1 | Rails on the top and bottom edges |
| WWL, RWLA, RWLB | metal 2 | Wordlines, vertical |

| Device | W/L (um) |
|---|---|
| Latch nfet | 0.42/0.15 |
| Latch pfet | 0.42/0.18 |
| Write access nfet | 0.42/0.15 |
| Read stack nfet | 0.84/0.15 |

The sizes are kept as named values at the top of src/rapidports/regfile/bitcell.py and as literal values in xschem/rf_bitcell.sch. The cell abuts its mirror images on all four sides. Slices are stacked by mirroring about the rails, and words are placed side by side by mirroring about the vertical edges, so that the bitlines and rails run through and the wordlines run from slice to slice. The cell holds no taps and relies on the rf_tap columns of its slice, so signoff checks it as a row cell between rf_tap cells on the site rf_site (0.34 x 3.865 um).

## Repository

| Path | Holds |
|---|---|
| src/rapidports/ | The package: tech (layers and rules), layout (primitives), regfile (register file cells), views (LEF), measure (bench post-processing) |
| xschem/ | Schematics and symbols, with the project's xschemrc |
| benches/ | ngspice testbenches |
| signoff/ | Sign-off configurations, the locked limits and signoff/pending |
| tests/ | pytest tests, with tests/cases for inputs the project writes and tests/faults for the planted faults |
| spice/ | SPICE schematics of the primitive forms |
| doc/ | The primitive guide (primitives.md), the design review table (design_review.rst) and the recorded runs (runs.rst) |

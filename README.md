# rapid-ports

rapid-ports is a Python library of SKY130 layout primitives, drawn with klayout.db, and the register files that are built from it. The first block is an 8-word by 8-bit register file with two read ports and one write port (2R1W) on the 1.8 V nfet_01v8 and pfet_01v8 devices of sky130A. Its interface and two-phase clocking follow the register file of Design and Characterization of a CMOS 8-bit Microprocessor Data Path (sections Register File Description and Clock/Timing Description).

The block is built one cell at a time. The cells drawn so far are listed below, with the sizes that `make gds` prints, and signoff/pending lists every cell, view, check and figure that is still open.

| Cell | Content | Size |
|---|---|---|
| rf_bitcell | 10T bitcell: a latch, two write access devices and two read stacks | 3.06 x 3.865 um |
| rf_tap | Tap column of one slice, n tap to VDD and p tap to VSS, with the four bitlines running through | 0.68 x 3.865 um |
| rf_write_port | Input multiplexer, input latch and the two write bitline drivers of one bit, with a tap column | 9.18 x 3.865 um |
| rf_read_port_a | Keeper, precharge, sense inverter and three-state driver of read port A of one bit, with a tap column | 11.56 x 3.865 um |
| rf_read_port_b | The same circuit for read port B | 11.56 x 3.865 um |
| rf_slice_8 | One bit of all eight words: the write port, eight bitcells with a tap column between each group of four, and both read ports | 57.46 x 3.865 um |
| rf_array_8x8 | Eight slices stacked and mirrored about their shared rails, with no decoders | 57.46 x 30.92 um |
| rf_decoder_8 | Address buffers and decoders A and B with their wordline gates and drivers, one column under each word | 34.34 x 23.19 um |
| rf_control | Read and write enables, output enables, precharge, latch clocks, input selects and the buffered clk2 | 23.12 x 23.19 um |
| rf_8x8 | The whole block: the array over the decoders and the control cell, n+ strips and a p+ guard ring, supply straps and metal 3 pins | 70.46 x 59.11 um |

## Using the project

You need the EDA tools and the process kit of the machine: Magic, netgen, xschem, ngspice, KLayout, Icarus Verilog and sky130A under `PDK_ROOT`. You also need the sign-off command `signoff`, which judges every design of the project. Python 3.11 must be on the path as `python3.11`.

| Command | Does |
|---|---|
| `make` | Builds the views that exist so far into build/: layouts (build/gds), netlists from the xschem schematics (build/netlist) and LEF abstracts of the row cells and of rf_8x8, a CLASS BLOCK abstract with every pin on its metal 3 shape and all other metal as obstructions (build/lef), and the behavioural Verilog of rf_8x8 (build/verilog/rf_8x8.v, from the template src/rapidports/views/templates/rf_8x8.v.j2 and the delays of the committed Liberty) |
| `make test` | Builds everything from source, runs pytest, the own checks and `signoff run` on signoff/regfile.toml and signoff/primitives.toml side by side, then `make check-verilog` and `make check-liberty`, and prints signoff/pending |
| `make check-verilog` | Runs the pattern file and the all-words sequence on the behavioural Verilog in Icarus and compares every sampled bit, z included, with the samples that the transistor runs of the last signoff run wrote to build/samples |
| `make check-liberty` | Holds each committed Liberty (lib/rf_8x8__tt.lib, __ss_hot.lib, __ff_cold.lib) against the access bench of the last signoff run and the built views: it fails when a file, its run, its digest, a derate, a table or a figure is missing or garbled, when the digest of the built layout and schematic netlists differs from the one the Liberty was characterised from, when a clk2-to-output delay or the disable arc, at the access bench's clk2 transition and load and times its late derate, lies below the rc figure of the same corner or more than 5% above it, or when the output transition there lies more than 5% either side of the rc figure. It takes under a second of CPU |
| `make lib` | Characterises rf_8x8 at tt, ss_hot and ff_cold and writes lib/rf_8x8__CORNER.lib and the late derates in lib/rf_8x8__CORNER.sdc: signoff runs rapidports.views.characterise (signoff/regfile_characterise.toml) on the block extracted with wire resistance, then the access bench on the same block for the derates, and rapidports.views.liberty writes the files from the template src/rapidports/views/templates/rf_8x8.lib.j2. Last it runs make check-lib-step. It took 63 min 53 s of wall time and 321 CPU-minutes on eight cores at commit de646ff, so CI does not run it; a design change fails make check-liberty until it runs again |
| `make check-lib-step` | Runs at the end of make lib, or alone: signoff runs rapidports.views.step_check at tt (bench step_check of signoff/regfile_characterise.toml), the characteriser's read deck at the grid's lightest point (clk2 transition 0.05 ns, 0.01 pF on every output) for both pairs of words with steps of at most 5 ps, and the check fails when a clk2-to-output delay or transition of lib/rf_8x8__tt.lib at that point lies more than 5% either side of the later of the two runs, or when a figure or table is missing or garbled. Alone it took 19 min 32 s of wall time and 37 CPU-minutes on the tree of commit 2122aa2, and 20 min 45 s of wall time within make lib at commit de646ff, so CI does not run it |
| `make check-layout` | Checks the latch-up taps of rf_8x8, rf_array_8x8 and rf_slice_8: every diffusion within 15 um of a tap of its own well, taps of both kinds inside every slice outline, and on rf_8x8 a closed p+ guard ring around everything else |
| `make check-fanout` | Checks the schematics of rf_decoder_8 and rf_control: every inner net that drives more than five gates is driven by an inverter |
| `make release-check` | Runs `signoff run signoff/regfile.toml --release`, which adds every planted fault that runs only at a release (the read-stack and write-access timing faults and the bitline short's pattern entry) and fails while signoff/pending holds a row. It took 178 CPU-minutes at commit 145500e, about twice the signoff runs of make test, so CI does not run it (doc/runs.rst, section The pattern on the block's pins) |

The studies that CI does not run are in signoff/regfile_study.toml, which adds the crossing corners (ss 1.62 V at -40 C, ff 1.62 V at 125 C, ss with low resistance and capacitance, ff with high), the slice benches and the spread of read access over 40 mismatch samples at ss_hot to signoff/regfile.toml. signoff/regfile_capacitance.toml runs the leakage and access benches on the block extracted with capacitance alone, for comparison with the rc netlist. signoff extracts the wires once, so its res and cap corners move the kit's resistor and capacitor models but no wire; benches/wire_corner.py copies a run folder with every extracted wire resistor and capacitor scaled, to run a bench again at another interconnect corner with plain ngspice. Run one bench at one corner with, for example, `signoff sim signoff/regfile_study.toml slice_read --corner ss_hot --samples 0`. The deck benches/off_current.sp holds no cell of the project, so you run it with plain `ngspice -b benches/off_current.sp`.

Each signoff run writes its log to build/signoff-NAME.log (build/release-NAME.log for make release-check), and its wall and CPU time go to the CI log and to build/signoff-times.txt (build/release-times.txt). Before the runs start, the same file gets the CPU time of one plain ngspice run of benches/stage_delay.sp, a small deck of the project's own, and each run's CPU is also given as a multiple of it. Machines of the project's kind differ several-fold in speed, so you compare CI times in these multiples.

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

## The slice

A slice holds one bit of every word. Data flows from left to right: the write port drives the write bitlines WBL and WBLB along the slice, and the read bitlines RBLA and RBLB end in the two read ports. The wordlines and the control lines run vertically in metal 2 through every slice, and metal 1 runs horizontally.

| Port | Layer | Function |
|---|---|---|
| MD, Y | metal 1, left edge | Data inputs, md while RFS is 1 |
| RFS, RFS_N | metal 2 | Input select and its complement |
| LAT, LAT_N | metal 2 | Latch clock (clk1), transparent while LAT is 1 |
| WWL[i], RWLA[i], RWLB[i] | metal 2 | Wordlines of word i |
| PCA_N, PCB_N | metal 2 | Precharge of each read port, active low |
| OEA, OEA_N, OEB, OEB_N | metal 2 | Output enable of each read port and its complement |
| QA, QB | metal 1, right edge | Three-state read outputs |
| VDD, VSS | metal 1 | Rails on the top and bottom edges |

| Device | W/L (um) |
|---|---|
| Multiplexer and latch nfets | 0.42/0.15 |
| Multiplexer and latch pfets | 0.42/0.18 |
| Write driver nfet / pfet | 0.7/0.15, 0.8/0.18 |
| Precharge pfet | 0.8/0.18 |
| Keeper pfet | 0.42/1.0 |
| Sense inverter nfet / pfet | 0.7/0.15, 0.42/0.18 |
| NAND to the output pfet, nfets / pfets | 0.7/0.15, 0.42/0.18 with the enable pfet at 0.8/0.18 |
| NOR to the output nfet, nfets / pfets | 0.42/0.15 with the enable nfet at 0.7/0.15, 0.42/0.18 |
| Output driver nfet / pfet | 2 x 0.7/0.15, 4 x 0.8/0.18 |

Every pfet that is off in standby is drawn at 0.18 um or longer. The sizes are named values at the top of src/rapidports/regfile/ports.py and literal values in the xschem schematics.

Each read port reads its bitline from one metal 1 track and drives its output out on the same track, while the other track passes through. Port A therefore takes RBLA and passes RBLB, and port B takes RBLB and passes port A's output QA. Because the two ports use different tracks, the plan's rf_read_port is drawn as two cells, rf_read_port_a and rf_read_port_b, from one generator. The write port ends the read bitlines with short stubs, and port A ends the write bitlines the same way, so that the abutment check finds a partner for every bitline at both ends of the bitcells.

The keeper holds a bitline that reads 0 at VDD. Without it, a bitline left floating in standby leaks down until the sense inverter conducts (doc/runs.rst, section Slice standby current).

The periphery cells are drawn by rapidports.layout.logic, which places devices on a grid of columns one site (0.34 um) apart, with li1 in every column, metal 1 on the bitcell's tracks and metal 2 for the control lines. The slice and array schematics are typed out by xschem/arrays.py, which you run again after a change of a leaf symbol.

## Decoders and control

The decoders and the control cell sit below the array. rf_decoder_8 spans the write port and the eight word columns, and rf_control sits beside it under the two read ports. Both are stacks of six logic rows of the bitcell's height, mirrored about their shared rails like the slices, so that the metal 1 tracks of the two cells meet at their common edge.

Each word column of the decoder holds, from the bottom up, the word select of decoder A and of decoder B (a NOR3 of the address lines), three wordline gates (a NAND3 of the select, the enable and the buffered clk2) and the three wordline drivers. The clk2 nfet of each gate sits next to its output, so every wordline falls a fixed delay after clk2 falls, whatever the address does. The columns keep the pitch of the word columns and mirror as they do, and every wordline leaves the top edge in metal 2 where the array's wordline enters. The address buffers sit in the region under the write port.

| Port | Cell | Layer | Function |
|---|---|---|---|
| ADA[2:0], ADB[2:0] | rf_decoder_8 | metal 2, bottom edge | Addresses of port A (and of writes) and of port B |
| REN, WEN, CLK2B | both | metal 1, common edge | Read enable (rfen and not rw), write enable (rfen and rw) and the buffered clk2 |
| WWL[i], RWLA[i], RWLB[i] | rf_decoder_8 | metal 2, top edge | Wordlines of word i |
| RFS, RFS_N, LAT, LAT_N | rf_decoder_8 | metal 2, top edge | Stubs with no device under the write port's lines, where the block's metal 3 lands |
| CLK1, CLK2, RFEN, RW, RFS | rf_control | metal 2, bottom edge | Block inputs |
| PCA_N, OEA, OEA_N, PCB_N, OEB, OEB_N | rf_control | metal 2, top edge | Precharge and output enables, under the read ports' lines |
| LAT, LAT_N, SEL, SEL_N | rf_control | metal 2 | Latch clock and input select for the slices (SEL drives the slices' RFS), ending below the top edge |

| Device | W/L (um) |
|---|---|
| Address buffers and word selects, nfets / pfets | 0.42/0.15, 0.42/0.18 |
| Wordline gate nfets (a stack of three) / pfets | 0.7/0.15, 0.42/0.18, with the clk2 pfet at 0.8/0.18 |
| Wordline driver nfet / pfet | 0.7/0.15, 0.8/0.18 |
| Control gates, nfets / pfets | 0.42/0.15, 0.42/0.18 |
| Output enable NAND3, nfets / pfets | 0.7/0.15, 0.42/0.18 with two clk2 pfets of 0.8/0.18 |
| Control drivers, nfet / pfet | 0.7/0.15, 0.8/0.18, with six fingers for CLK2B and two for the clk2 inverter, REN and each output enable |

The decoder's gate schematics, the decoder and the control schematic are typed out by xschem/arrays.py as well. The decode bench (benches/decode.sp, typed out by benches/decode_deck.py from benches/decode_cycles.csv) steps both decoders through every address in read and write cycles with rfen high and low, on the extracted decoder and control cell.

## The block

rf_8x8 places rf_array_8x8 over rf_decoder_8 and rf_control, which sit side by side, and the tiler checks every edge that they share. Around this core the block draws:

- an n+ tap strip, tied to its VDD rail, in a well extension beyond every n-well that meets the core's left or right edge,
- a p+ guard ring, tied to every VSS rail, that encloses the core and the strips,
- a VDD and a VSS strap in metal 3 on each side, to which every rail is brought out in metal 1,
- the latch clocks and input selects of the control cell in metal 3, over the decoder to the stubs under the write port's lines,
- a metal 3 pin for every port on the block's edge.

| Port | Edge | Function |
|---|---|---|
| MD[7:0], Y[7:0] | left, one pair in each slice | Data inputs |
| QA[7:0], QB[7:0] | right, one pair in each slice | Three-state read outputs |
| RFS, RFEN, RW, ADA[2:0], ADB[2:0], CLK1, CLK2 | bottom | Input select, enable, read or write, addresses and clocks |
| VDD, VSS | top | Supply, the top ends of the left straps |

The block holds 64 bits in 4164.9 um2, 65.1 um2 a bit. Its schematic xschem/rf_8x8.sch and the symbol xschem/rf_8x8.sym that integration takes are typed out by xschem/arrays.py, and its LEF abstract build/lef/rf_8x8.lef by rapidports.views.lef from the layout; tests/test_views.py holds the port names and order of the symbol, the schematic, the LEF and the layout against each other. signoff extracts the block with wire resistance, and every bench of the block runs on that netlist.

The block is verified with every input changing as clk1 rises, in the 7 ns cycle of the pattern: clk1 high for 2 ns, clk2 rising 0.5 ns after clk1 falls and high for 3.5 ns, and the next clk1 rising 1 ns after clk2 falls. So md, y and rfs settle 2 ns before clk1 falls, ada, adb, rfen and rw settle 2.5 ns before clk2 rises, and every input holds until the next clk1 rises. In this timing the pattern passes at the five table corners and at ss, 1.62 V, -40 C (doc/runs.rst, section Pattern and all-words run). Shorter setups and holds are not characterised, and you must not rely on them. In a 5.5 ns cycle, with the inputs changing 1 ns before clk1 falls and 1.3 ns before clk2 rises, the pattern lost a write at ss_hot and 50 read bits at ss, 1.62 V, -40 C (doc/design_review.rst, X1).

### Liberty

lib/rf_8x8__tt.lib, lib/rf_8x8__ss_hot.lib and lib/rf_8x8__ff_cold.lib are generated views, committed with their generator (make lib, above) and named after the corners that static timing uses. They come from the block extracted with wire resistance, the netlist of the block benches, with words 0 and 7 at 0x00 and 0xff and again at 0x55 and 0xaa, each table taking the slower of the two. The read runs take the access bench's solver settings, steps of at most 250 ps with a truncation-error tolerance (trtol=0.1) that shortens them across every edge, and make check-lib-step holds the tt file's delays and transitions at the grid's lightest point, where the edges are fastest, within 5% of runs with steps of at most 5 ps. They hold the three-state enable arcs of clk2 to QA and QB (delay and transition, by clk2 transition and output load), the disable arcs of clk2 falling, the capacitance of every input pin and the leakage; setup and hold, pulse widths, the gaps between the clocks and the energy are not characterised yet (signoff/pending). signoff extracts the block anew in every run, and the access bench's delays move by about 1% between runs, so each Liberty's header gives late derates for a rising and a falling output and for the disable arc (1.000 to 1.020, doc/runs.rst, section Liberty), and lib/rf_8x8__CORNER.sdc sets them with set_timing_derate on the instances that you name in rf_8x8_instances. The transition tables take no derate. The behavioural Verilog carries the same delays in a specify block, min:typ:max from ff_cold, tt and ss_hot.

### Block benches

The block's timing and standby current are measured on the netlist that signoff extracts with wire resistance, about 10,000 unknowns. ngspice simulates it with its KLU solver. The access, write and leakage benches preload the stored words, the read bitlines, the input latches and the buses with .ic and start without uic, because KLU drops a .nodeset when it falls back to gmin stepping and leaves cells at their metastable point. The pattern and the all-words run reach the block through its pins alone, as a bench must that a layout fault reaches: under a layout fault signoff names only the nets labelled in the top cell. They preload nothing and start from power-up, every source ramped from 0 in 0.4 ns before the first cycle, and every word they read, they write first.

| Bench | Deck | Figures and rows |
|---|---|---|
| access | benches/access.sp, typed out with its read table benches/access_reads.csv by benches/access_deck.py | read_access, and the project's bus_release (clk2 falling to both output devices off, at most 1.0 ns), wordline_fall (clk2 falling to the read wordlines below 10% of VDD, at most 1.0 ns), pattern_release (the release of all sixteen buses) and pattern_precharge_overlap (a read wordline above 10% of VDD while its port's precharge is on, none allowed); the 50%-to-50% delays and the 10%-to-90% output transitions that make check-liberty compares |
| write | benches/write.sp, typed out with benches/write_cells.csv by benches/write_deck.py | write_completion, and the peaks of the write wordlines that must stay low and of every read wordline |
| leakage | benches/leakage.sp, typed out by benches/leakage_deck.py | standby_leakage and the current of each cell group |
| pattern | benches/pattern.sp, typed out from tests/cases/pattern/corner_words.mem by benches/pattern_deck.py | pattern_mismatches and pattern_checked, and the project's pattern_hiz_errors and pattern_hiz_checked |
| all_words | benches/all_words.sp, typed out from tests/cases/pattern/all_words.mem by benches/pattern_deck.py | the project's all_words_mismatches, all_words_checked and all_words_hiz_errors, at tt |
| clock_gap | benches/clock_gap.sp, typed out by benches/clock_gap_deck.py, in signoff/regfile_study.toml only | write_errors after a write whose next clk1 rises gap ns after clk2 falls with the opposite word at md, swept with --at gap=... |

The access and write benches each run two evaluations in the block's own timing (clk2 high for 4 ns, inputs changing 1 ns after clk2 falls, 50 fF on every output), the first from the preloaded state. The access bench reads words 0 and 7 on both ports at once and then swaps them, so that bits 0 and 7 of each port see a read 0 and a read 1 from a bus left at the opposite value. The figures, the crossings and the runs that made them are in doc/runs.rst, section Read access, write and bus release.

The pattern files hold one cycle a line in hexadecimal (rfen, rw, rfs, ada, adb, md, y), which both the ngspice stimulus and an Icarus testbench can read. The corner-word pattern has sixteen cycles: eight enabled reads, a read with rfen low, six enabled writes and a write with rfen low. It writes words 0 and 7 from md and from y and reads them on both ports at once, A and B on different words. The all-words run writes a different word to each address and reads every word on both ports. The pattern runs in 7 ns cycles (the inputs change as clk1 rises, clk1 high for 2 ns, clk2 for 3.5 ns) and the all-words run at tt in 4.5 ns cycles; cycles of 5.5 ns lost a write at ss_hot (doc/design_review.rst, X1). The post script (rapidports.measure.pattern) samples every bus 3 ns after clk2 rises (2 ns in the all-words run) against 90% and 10% of VDD, and judges the write and disabled cycles through a 50 kOhm bias on each bus to the rail opposite the level it holds: a released bus follows it past half the supply by the sample and a driven one does not. The same bias judges the release after each read. A bus that has not moved 1% of the supply towards its bias by the time the next clk1 passes 10% is still driven, which counts as a mismatch. From the distance moved and the 2.5 ns of the bias and the 50 fF load, the post script also prints bus_release_ns, the latest release it implies. It reads late by the share of the bus's own drain and wire capacitance and early by the time that a driver still partly on lets the bus move, so it is a cross-check only: the access bench times the output devices themselves. The pattern and the all-words run take steps of up to 1 ns with looser tolerances, and the access and write benches steps of up to 250 ps with trtol=1; doc/runs.rst, section Pattern and all-words run, compares the settings.

While clk2 is high, a read port drives its bus low from the moment its output enable rises until a stored 1 discharges the bitline and the sense output rises, so a bus that reads 1 twice in a row dips between the two reads. The bus is valid by the read access time, and the datapath samples it when clk2 falls.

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

Design review
=============

The tables below follow every finding of the Design review of the register file plan (R1 to R11), of its second review (S1 to S3), of its third review (R12 to R15) and of its fourth review (R16 to R20). Each row gives the failing case, the fix that the plan now holds or the reason for none, and the test or run that covers it, or else the step of the order of work that will add that test. The steps are 1 bitcell and tap, 2 primitive library, 3 slice with its periphery, 4 decoders and control, 5 whole block, 6 hand-over views, 7 datasheet and 8 next release. The recorded figures are in doc/runs.rst.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1. Leaf cells without taps fail Magic's full DRC on the latch-up rules (LU.2, LU.3) when they are signed off alone.
     - High
     - rf_bitcell is declared a row cell with ``library.tap = "rf_tap"``, so signoff places it between rf_tap cells. The port cells carry their own taps. The MOS primitives are signed off in forms that hold a body tap strip or a guard ring.
     - Covered. ``signoff run signoff/regfile.toml`` passes drc on rf_bitcell and rf_tap, and the Magic log (build/signoff/regfile/drc/magic_drc.log) holds no LU.2 or LU.3 line. ``signoff run signoff/primitives.toml`` passes drc on every MOS form and on every 4x4 array, with no LU.2 or LU.3 line in build/signoff/primitives/drc/magic_drc.log. ``signoff run signoff/regfile.toml`` also passes drc on rf_write_port, rf_read_port_a and rf_read_port_b alone, each with a tap column of its own, and on rf_slice_8 and rf_array_8x8.
   * - R2. At clk2 falling the precharge turns on while the read wordline and the output driver are still on, so it fights the read stack.
     - High
     - Precharge runs while clk1 is high, so the non-overlap gaps separate precharge from evaluation at both edges of clk2. The benches sample the outputs 3 ns after clk2 rises, with clk2 high for 4 ns.
     - Covered. benches/access.sp probes both precharges and all sixteen read wordlines, and its post script prints precharge_overlap_ns, the time during which a read wordline is above 10% of VDD while its port's precharge is on (below 90% of VDD); the row pattern_precharge_overlap holds it at 0, and it is 0 at the five table corners in ``make release-check`` at commit 145500e. Until commit ea92413 the pattern made this figure, 0 at every table corner and crossing (doc/runs.rst, section Pattern and all-words run); it now reaches the block through its pins alone (X2, Y1). The pattern counts a bus that has not left its driven level when the next clk1 rises as a mismatch. tests/test_measure_access.py holds a wordline that stays high into the precharge, one on each port, and one that clears as the precharge turns on.
   * - R3. The pattern cannot reach 128 compared bits, because eight reads that include the read with rfen low give only 112.
     - Medium
     - The sixteen cycles are eight enabled reads, one read with rfen low, six enabled writes and one write with rfen low. Only the data bits of enabled reads count toward checked_bits, and the high-impedance checks are counted in a figure of their own.
     - Covered. tests/cases/pattern/corner_words.mem holds those sixteen cycles, and tests/test_measure_pattern.py counts 128 compared bits from the file alone, checks the kinds of its cycles, and fails a copy with one read fewer (112 bits). pattern_checked is 128 at every table corner.
   * - R4. The write trip sweeps one side only, so a sample whose WBLB-side access device is the weaker one reports the better side and the weak device is missed.
     - High
     - Each sample sweeps WBL with Q = 1 stored and WBLB with QB = 1 stored, and reports the smaller trip. Q and QB are labelled in the bitcell layout so that the benches can probe them under a layout fault.
     - Covered. benches/write_trip.sp sweeps both sides and reports the smaller trip, and tests/test_measure_write_trip.py holds unequal sides in both orders. One run with only the QB-side access length doubled (tests/cases/bitcell/access_qb_double_length.patch) is recorded, with figures in doc/runs.rst, sections QB-side access fault alone and Hold SNM and write trip.
   * - R5. The CI budget was set in wall minutes on eight cores, which can take CI past its 60-minute limit on a machine with two cores.
     - Medium
     - CI is budgeted at 90 core-minutes at most, and ``taskset -c 0,1 bash .ci/run`` must end within 60 minutes. The signoff configurations run side by side, and each signoff run logs its wall and CPU time.
     - Covered. make test logs the wall and CPU time of each signoff run (build/signoff-times.txt). ``taskset -c 0,1 bash .ci/run`` took 33 min 5 s and 60.6 CPU-minutes at commit bfe3522 with the access, write and leakage benches on the rc block, 14 min 20 s and 23.4 CPU-minutes at commit 28b91f1 with the whole block, 10 min 49 s and 17.4 CPU-minutes at commit 776a34e with the decoders, the control cell and the decode bench, against 7 min 22 s and 11.9 CPU-minutes with the slice and the array and 4 min 12 s and 7.2 CPU-minutes before them, with figures in doc/runs.rst, section CI time on two cores.
   * - R6. Liberty characterisation and its check cannot fit in the CI budget at five corners.
     - Medium
     - Liberty is written for tt, ss_hot and ff_cold only, the three corners that static timing uses. The skewed corners are judged by the specification rows.
     - Partly closed. ``make lib`` at commit 85ad83c characterised tt, ss_hot and ff_cold on the rc block, all 16 outputs from each run, two pairs of stored words and the words preloaded with .ic, in 4216.1, 3903.1 and 4560.1 s of ngspice CPU per corner, outside CI; CI runs only make check-liberty, under a second of CPU (doc/runs.rst, section Liberty). signoff's models check (signoff/regfile_lib.toml) is not written yet and stands in signoff/pending as ``regfile_lib:*``, so its arcs item has not run.
   * - R7. Periphery pfets drawn at 0.15 um length leak enough at ff_hot to break the standby leakage budget.
     - High
     - Every pfet that is off in standby is drawn at L >= 0.18 um or stacked. The leakage budget at ff_hot is 1.0 uA for the array, 1.5 uA for the decoders and wordline drivers, 1.5 uA for the slice periphery and 0.5 uA for control.
     - Covered for every cell and for the block. At ff_hot the block extracted with wire resistance draws 0.906 uA against 5 uA (row standby_leakage, ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522), its array 0.228 uA, slice periphery 0.235 uA, decoders 0.283 uA and control 0.160 uA against their budgets (doc/runs.rst, section Whole block). Every pfet of these cells that is off in standby is drawn at 0.18 um (the keeper at 1.0 um). benches/slice_leakage.sp gives 28.5 nA for the eight bitcells and 29.4 nA for the port cells of one slice at ff_hot, so eight slices take 0.23 uA of the array's 1.0 uA and 0.24 uA of the periphery's 1.5 uA, against hand sums of 28.3 and 30.4 nA. ``signoff sim signoff/regfile_study.toml periphery_leakage --corner ff_hot`` on the cells of commit 776a34e gives 282.8 nA for rf_decoder_8 against its 1.5 uA and 117.0 nA for rf_control (before its drivers were widened) against its 0.5 uA, with hand sums of 281.0 and 116.9 nA. Figures in doc/runs.rst, sections Slice standby current and Decoder and control standby current.
   * - R8. The halved read stack either gives a netlist that ngspice refuses, because nfet_01v8 has no model below 0.42 um, or slows the read too little to make read_access miss.
     - Medium
     - Each read-stack nfet is one finger of 0.84 um, so the halved device still simulates. If the fault does not make read_access miss, it is listed as a miss with its figure.
     - A listed miss. tests/faults/read_stack_half_width.patch builds and its copy passes LVS with the halved devices. On the rc block it raises read_access from 2.112 to 2.337 ns at ss_hot and from 1.542 to 1.647 ns at tt (a copy of commit 5e7b00a), inside the 3 ns limit, so its [[fault]] entry against spec:read_access (release = true) is listed in signoff/pending as check:fault_read_stack_half_width. On the slice at commit 46bef48 the read of a 1 took 1.643 ns from the wordline at ss_hot against 1.413 ns. Figures in doc/runs.rst, sections Read access, write and bus release and Read delay from the wordline.
   * - R9. Doubling the length of both write access devices is predicted to leave write_trip far above its limit, so the planted fault would not be caught.
     - Low
     - No fix, because the cell is not weakened to catch a fault. The fault write_access_double_length does not make write_trip miss, and it stays listed as a miss in signoff/pending with both figures.
     - Covered. The fault write_access_double_length in signoff/regfile.toml, with figures in doc/runs.rst, sections Write access fault and Hold SNM and write trip.
   * - R10. One tap strip per slice cannot reach every device of the slice within the latch-up distance of 15 um.
     - High
     - The tiler places an rf_tap column at least every four words, and the port cells carry their own taps. Mirrored neighbours share wells, so the layout check also requires taps of both kinds inside every slice outline.
     - Covered. The slice holds a tap column before each group of four words, and each port cell holds its own. ``make check-layout`` passes on rf_array_8x8 with the largest distance 8.149 um in every n-well and 8.100 um in the substrate, against 15 um, and on rf_8x8 with 9.703 and 8.850 um and its p+ guard ring closed around everything else (tests/test_rules.py holds a closed ring, rings with a gap of one grid and of 0.5 um, and diffusion outside a ring). The fault tap_strip_deleted removes every tap of slice 3, and the check fails on that slice's outline while its worst distance through the neighbours is still 8.235 um. The fault runs in ``signoff run signoff/regfile.toml`` in CI, and tests/test_rules.py holds the check's own cases.
   * - R11. A late write enable at clk2 falling can let a new address raise the next word's write wordline.
     - High
     - The clk2 term gates each wordline at its driver, so every wordline falls within a bounded delay of clk2 falling. The peak of every unselected write wordline must stay below 10% of VDD.
     - Covered. benches/decode.sp changes the address 0.2 ns after clk2 falls after a write and after a read, and the highest peak of any wordline that must stay low is 0.126% of the supply at the table corners (row unselected_wl_peak_pct, ``signoff run signoff/regfile.toml`` at commit 776a34e) and 0.126% at the crossings. Every wordline falls below 10% within 0.811 ns of clk2 falling at ss_hot and 0.877 ns at ss_cold, which is the least address hold time that the Liberty may state. Figures in doc/runs.rst, section Decode bench. On the rc block the write bench changes the address 1 ns after clk2 falls, and the highest unselected write wordline peaks at 1.484% and the highest read wordline at 1.193% of the supply over the table corners (rows write_unselected_wwl_peak_pct and write_read_wl_peak_pct, CI run at commit bfe3522). The access bench's wordline_fall row holds every read wordline below 10% within 0.756 ns of clk2 falling at ss_hot, and 0.833 ns at the ss_cold crossing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1. No functional run addresses words 1 to 6, so a decoder with swapped address bits passes.
     - High
     - A transistor-level run writes a different value to each of the eight words and reads every word on both ports, and the Icarus testbench runs the same sequence. Both runs are gated.
     - Covered at transistor level, open for Icarus. benches/all_words.sp writes a different word to each address through the write port and reads every word on both ports, A and B on different words, on the rc block at tt, and the rows all_words_mismatches (0), all_words_checked (128) and all_words_hiz_errors (0) gate it. The decode bench judges every address of both decoders as well. The Icarus run of the same file comes with the behavioural Verilog (step 6), listed in signoff/pending as check:verilog.
   * - S2. The block states no minimum gap from clk2 falling to clk1 rising.
     - Medium
     - The least clk2-fall to clk1-rise gap is characterised at each corner with opposite data waiting at the input latch and stated in the datasheet and Liberty, and the pattern runs at that gap.
     - Covered by a study, open for the datasheet and the Liberty. benches/clock_gap.sp writes a word and raises clk1 gap ns after clk2 falls with the opposite word at md. At every table corner the word survives every gap from 0 to 0.6 ns and an overlap of 0.2 ns, and it is lost at an overlap of 0.4 ns at tt, ff_cold and sf, so the least gap is 0 with 0.2 ns of margin (doc/runs.rst, section Pattern and all-words run). The pattern runs at the block's own 1 ns gap. The datasheet and the Liberty come with steps 6 and 7, listed in signoff/pending.
   * - S3. The droop bench leaves the other read port idle, so the coupling from its bitline is not exercised.
     - Medium
     - The droop bench reads a stored 1 on port B while port A holds a stored 0 on a floating bitline, then swaps the ports, and reports the smaller margin.
     - Covered. benches/droop.sp reads word 0 (stored 0) on port A while port B reads word 7 (stored 1), then swaps the ports, and rapidports.measure.droop reports the smaller margin, with its cases in tests/test_measure_droop.py. read_droop, taken from the lowest bitline of each evaluate (W5), is met at ff_hot over 40 samples with 778.4 mV in the CI run at commit bfe3522. With the end-of-evaluate figure it was 978.5 mV, and 635.5 mV before the keeper was added. An estimate of the coupling and leakage from the extracted capacitances is compared with one run in doc/runs.rst, section Droop estimate.

Third review
------------

The third review read the timing half of the plan (steps 5b and 5c), the bus release, the droop figure, the simulation of the rc block and the CI budget. The figures of step 5b are from the runs named in doc/runs.rst, section Read access, write and bus release.

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R12. With the access, write, pattern and all-words benches and the timing faults on the rc block, CI takes about 101 CPU-minutes more than before, past what two cores can do in the bound.
     - High
     - The plan's Build and CI section holds a budget table with one bound, 50 minutes for ``taskset -c 0,1 bash .ci/run``. Access and write run two evaluations of about 15 ns each, preloaded with .ic. The two timing fault entries (read-stack and write-access) carry release = true, because their ten rc runs, each about 3.6 CPU-minutes in CI, would add about 36 CPU-minutes to the 60.6 that CI takes without them. The pattern entry of the bitline short carries release = true as well, and the pattern and all-words runs come with step 5c.
     - Covered. ``taskset -c 0,1 bash .ci/run`` at commit 7eb1e16, with the access, write, leakage, pattern and all-words benches on the rc block, ended green in 47 min 21 s of wall time and 90.8 CPU-minutes, of which the pattern took 42.0 and the all-words run 7.0 (doc/runs.rst, section CI time on two cores). The levers are in X4.
   * - R13. A fixed access target near 2.4 ns would leave the halved read stack (about 0.23 ns more) inside 3 ns, so its fault could never be caught.
     - Medium
     - No fixed target. read_access holds at every table corner on the rc block and at the ss_cold crossing, and the worst of 40 mismatch samples at ss_hot stays inside 3 ns. Where two sizings met the rows alike, the one with the larger share of the bitline and sense stages was kept (the sense nfet of 0.7 um, attempt 2). The design is not slowed to catch the fault, which stays listed with both figures.
     - Covered. read_access at ss_hot is 2.112 ns on the rc block (CI run at commit bfe3522) and 2.337 ns with the read stacks at half width (a copy of commit 5e7b00a), so the fault is a listed miss in signoff/pending (check:fault_read_stack_half_width). The 40-sample spread at ss_hot gives a worst of 2.180 ns and a standard deviation of 0.025 ns. Figures in doc/runs.rst, section Read access, write and bus release.
   * - R14. The output devices stayed on 1.2 to 1.5 ns after clk2 fell at ss, so a read followed by a write or a disabled cycle kept driving the bus after rw or rfen had changed, and the wordlines fell about 0.9 ns after clk2 at ss_cold.
     - High
     - The enable path is faster: a clk2 inverter of two fingers, a CLK2B driver of six, output enable drivers of two fingers fed by one shared complement stage, wider NAND and NOR devices and an output pfet of four fingers. The access bench prints bus_release (clk2 falling to both output devices of every measured bit off) and wordline_fall, each a row of the project's own held at 1.0 ns at the five table corners.
     - Covered. bus_release is 0.728 ns at ss_hot and wordline_fall 0.756 ns in ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522, and at the ss_cold crossing 0.864 and 0.833 ns, against 1.179 and 0.858 ns at ss_hot before the change (doc/runs.rst, section Read access, write and bus release). The pattern's release check comes with step 5c.
   * - R15. A Liberty and an arcs check built on the capacitance-only block would state the clk2-to-output arc about 10% faster than the rc block, and its output transitions faster still.
     - Medium
     - Each Liberty is characterised on the rc block, the netlist of the block benches. Its late derates cover only the spread of signoff's extraction between runs (Y4): each is the rc access bench's figure over the Liberty's own value at the bench's point, raised by 2% and at least 1.
     - Covered by make check-liberty in make test: each derated delay must lie from the rc figure of the same CI run to 5% above it, and each output transition within 5% of it. tests/test_check_liberty.py holds a value just past each bound for every arc and transition. Before the Liberty, ``signoff sim signoff/regfile_capacitance.toml access --corner tt,ss_hot --samples 0`` at commit bfe3522 gave read_access 1.345 and 1.906 ns and bus_release 0.484 and 0.659 ns on the capacitance-only block, against 1.542 and 2.112 ns and 0.550 and 0.728 ns on the rc block in the CI run at the same commit (doc/runs.rst, section Read access, write and bus release).

Findings of the slice step
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1. Slices mirror about their shared rails, which put the rail mcon of a cell and of its mirror image 0.06 um apart (ct.2, li.3). The bitcell carried this from the first step, because no stack of bitcells had been through DRC.
     - High
     - Every rail contact sits half of ct.2 inside the cell edge, so the two images are exactly ct.2 apart, and the rail grows a pad around it. RBLA and RBLB moved up 0.065 um into the slack under the read wordline pads, so the bitcell keeps its 3.06 x 3.865 um outline and its hold SNM and write trip figures.
     - ``signoff run signoff/regfile.toml`` passes drc on rf_array_8x8. The hold_snm and write_trip worst figures (461.3 and 348.1 mV) are unchanged after the move.
   * - T2. In standby both clocks are low for as long as the system wants, and a read bitline left floating leaks down until its sense inverter conducts. The 20 ns evaluate of the droop row can't show it.
     - High
     - Each read port has a keeper, a 0.42/1.0 pfet from VDD to the bitline gated by the sense output, which holds a bitline that reads 0. It slows the read of a 1 at ss_hot from 1.283 to 1.413 ns from the wordline.
     - benches/slice_leakage.sp holds the slice in standby for 20 us. Without the keeper the bitlines of a slice with every word at 1 fall to 1.71 V and each read port draws about 90 nA and rising. With it the slice draws 57.9 nA, the sum of its groups. Figures in doc/runs.rst, section Slice standby current.
   * - T3. A planted fault's copy imported this checkout's source through the absolute path of the editable install, so a patch to the generators was never built.
     - High
     - The Makefile exports PYTHONPATH=src, a relative path, so each copy's own source comes first.
     - The fault tap_strip_deleted, which patches the array generator, fails make check-layout in its copy in CI. The read_stack_half_width copy passes LVS with the halved devices.
   * - T4. Halving the read stacks moved the read wordline pads onto the RBLB track, so the fault's layout could not be drawn, and a crash catches nothing.
     - Medium
     - The bitcell plan keeps a fixed room of 0.84 um for the read stacks (READ_ROOM), so a narrower stack changes no other part of the cell. The drawn cell is unchanged (XOR-compared before and after).
     - The half-width copy builds and passes LVS, see R8.
   * - T5. The logic row builder drew neighbouring chains, neighbouring gate contacts and via pads closer than their rules, accepted a contact on a foreign net and devices below the model's size, and left half-stored chains and half-built rows after an error.
     - Medium
     - Each case is refused with a LayoutError where it is placed, and the row runs the spacing rules of every layer it drew before it returns.
     - tests/test_logic.py and tests/test_slice.py hold one case for each, and a case just inside each limit.
   * - T6. One read port cell can't serve both ports, because port A reads the RBLA track and passes RBLB, and port B reads the RBLB track.
     - Low
     - One generator draws rf_read_port_a and rf_read_port_b, where the plan names one rf_read_port. Port B carries port A's output QA through on the track that RBLA frees.
     - The abutment check of rf_slice_8 matches every edge port, and LVS passes on both cells and on the slice.
   * - T7. A change to the array generator's imports left the tap-strip fault's patch unable to apply, so signoff's faults item turned from a catch into an error, which only a full run showed.
     - Medium
     - The patch was written again against the current tree, and the other patches were rewritten so that none needs fuzz or an offset.
     - tests/test_patches.py applies every fault and study patch in a dry run, with a case that must fail on a file whose context moved.

Findings of the decoder step
----------------------------

The decoder step adds rf_decoder_8 (796.3 um2) and rf_control (473.1 um2) under rf_array_8x8 (1692.6 um2, of which the 64 bitcells take 756.9 um2), from ``signoff run signoff/regfile.toml`` at commit 776a34e. In that run the decode bench gives no error in 36 cycles at every table corner, with clk2-to-wordline delays of 0.448 ns (ff_cold) to 0.888 ns (ss_hot) rising to 50% and 0.408 to 0.811 ns falling to 10%. At the four crossings (``signoff sim signoff/regfile_study.toml decode --corner CORNER`` on the same cells) it gives no error either, with the slowest rise of 1.050 ns and fall of 0.877 ns at ss 1.62 V -40 C, and no peak of a wordline that must stay low above 0.126% of the supply. Each corner's figures are in doc/runs.rst, section Decode bench.

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - U1. The first decode run (``signoff sim signoff/regfile_study.toml decode --corner tt`` on the tree before the change, not committed, judged over the six cycles it finished) took 0.788 ns at tt from clk2 to a wordline. The same run's deck, probed at the control cell's inner nodes, put 0.33 ns of it in the CLK2B driver, whose two fingers carried 24 wordline gate inputs and about 37 fF of wire. That would have left a read at ss_hot little of its 3 ns.
     - Medium
     - The CLK2B driver has four fingers, and the clk2 inverter before it is of driver size.
     - The decode bench gives a rise of 0.642 ns at tt and 0.888 ns at ss_hot, and a stage-effort estimate gives 0.742 ns at tt (doc/runs.rst, sections Decode bench and Delay from clk2 to a wordline).
   * - U2. At the ss_cold crossing a wordline fell below 10% 1.009 ns after clk2 fell, later than the 1 ns after which the benches change the address, so the inputs would change inside that corner's address hold time.
     - Medium
     - The clk2 pfet of each wordline gate, which lifts the driver's input as clk2 falls, is 0.8 um wide instead of 0.42 um. It slows the rise by about 0.05 ns, because CLK2B carries more gate.
     - The decode bench at the crossings gives a fall of 0.877 ns at ss_cold and 0.811 ns at ss_hot (doc/runs.rst, section Decode bench).
   * - U3. benches/off_current.sp ran with plain ngspice without the kit's hsa compatibility mode, which signoff's own runs select, so the 0.8/0.18 pfet read 7.38 nA where the models give 9.89 nA, and hand sums built on it fell 22% short of the decoder's and control cell's simulated standby current.
     - Medium
     - The project root holds a .spiceinit that selects the hsa mode for the decks run outside signoff. The slice's hand sum in doc/runs.rst is worked out again with the new figures.
     - The hand sums of the decoder and control cell (281.0 and 116.9 nA) agree with benches/periphery_leakage.sp (282.8 and 117.0 nA), and the slice's (28.3 and 30.4 nA) with benches/slice_leakage.sp (28.5 and 29.4 nA).
   * - U4. ngspice stopped the decode bench at the clk2 edge at 68 ns with a time step of 1e-23 s, where its breakpoint and the 10 ps print grid fall a rounding error apart, so the run gave no figure.
     - Low
     - The bench prints on a 20 ps grid (STEP_PS in benches/decode_deck.py).
     - The decode bench runs to its end at every table corner and crossing.
   * - U5. The decoder and the control cell hold their rails in pieces, one for each pair of strips, and the decoder its read enable and clock in one piece for each strip. A bench of the control cell alone left two of its VDD pieces floating, and its standby current read 0.3 nA.
     - Medium
     - Both cells are listed with their pieces joined (``joined`` in signoff/regfile.toml), as rf_array_8x8 is, and the block's straps join them (step 5).
     - benches/periphery_leakage.sp gives 117.0 nA for the control cell, the hand sum of its off devices.
   * - U6. The write port's control lines RFS, RFS_N, LAT and LAT_N reach the array's bottom edge above the decoder, which drives none of them, so the block's abutment check would find no partner for them, while the control cell's own latch clock and select lines reached its top edge where the read ports have none.
     - Medium
     - The decoder carries four metal 2 stubs with no device under those lines, where the block's metal 3 from the control cell will land, and the control cell's LAT, LAT_N, SEL and SEL_N lines stop 0.3 um below its top edge.
     - tests/test_decoder.py requires a port of the same name at the same x on the decoder's or the control cell's top edge for every metal 2 port on the array's bottom edge, and none of their own besides.
   * - U7. Nothing checked that a net driving more than five gates has a buffer.
     - Low
     - rapidports.regfile.fanout counts the gates on every net of a schematic (an nfet and a pfet for each input) and fails on an inner net with more than five that no inverter drives. ``make check-fanout`` runs it on rf_decoder_8 (largest fanout 24 on CLK2B, an input port) and rf_control (largest 4) in CI.
     - tests/test_fanout.py holds a NAND with five and with six loads, an inverter and a port with six, unequal fanouts in both orders, and broken netlists.


Findings of the block step
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - V1. The array's bottom rail and the periphery's top rail meet along their shared edge, and each cell labels its rail at other places, so the abutment check reported every label of each side as a port with no partner.
     - Medium
     - Metal that runs along an edge, longer there than it reaches inwards, has its port at the middle of its stretch of edge, where a neighbour's rail that abuts along the whole length has its own. A wire that crosses an edge keeps its port where its label projects.
     - tests/test_abutment.py holds rails labelled at different places in both orders, a rail that stops short by one grid, which fails, and the crossing wires of the probe cell. The tiler builds rf_core_8x8 with no violation.
   * - V2. ngspice found no operating point of the rf_8x8 netlist that signoff extracts with wire resistance. Neither gmin nor source stepping, the KLU solver, every resistor capped at 1 MOhm nor leaving out the .nodeset lines ended within 5 minutes, and a 20 ns transient from the initial conditions took 106 s without settling. The decoder and control cell extracted with resistance settle in seconds, and so does the block extracted with capacitance alone.
     - Medium
     - The netlist was sound and the fault was the bench's: gmin stepping dropped the .nodeset lines and left bitcells at their metastable point. The benches preload with .ic, run under the KLU solver and take a short transient without uic, so the leakage bench runs on the rc block. The row's earlier reason in signoff/pending, which started with tool:, was not true and is removed.
     - ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522 passes standby_leakage with 0.906 uA at ff_hot on the rc block, where the capacitance-only block gave 0.863 uA at commit 28b91f1 (doc/runs.rst, section Whole block).
   * - V3. QA and QB leave each slice on neighbouring metal 1 tracks, 0.37 um apart, closer than two metal 3 pins may run, and the via pad of one blocks the other's track.
     - Low
     - QB's via stack sits 1.2 um farther out than QA's, QB passes QA's via pad in li1, and each jogs in metal 3 to a pin of its own 0.45 um either side of the middle of its slice, QB on the side of its own track.
     - ``signoff run signoff/regfile.toml`` passes drc and lvs on rf_8x8, and tests/test_block.py finds every port as one metal 3 pin on its edge, each slice's pins in its own band.
   * - V4. The decoder's stubs under the write port's lines were 1 um long, too short for the four metal 3 routes from the control cell to land on them one above the other.
     - Low
     - The stubs are 2.8 um long, and the routes run 0.65 um apart.
     - ``signoff run signoff/regfile.toml`` passes drc and lvs on rf_8x8 (CI run at commit 28b91f1).

Findings of the timing step
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - W1. The access bench at a 10 ps step took 10 min 22 s of CPU for one corner, which would not fit five corners and the write bench in the CI bound.
     - Medium
     - The benches stepped at 50 ps. At tt the read access moved from 1.933 to 1.936 ns and the release from 0.840 to 0.848 ns (the layout of commit 0005669), well inside the rows' margins. From commit 545667f they step at most 250 ps with trtol=1 (X4).
     - One access run at tt at each step, doc/runs.rst, section Read access, write and bus release.
   * - W2. When a bus was already at the value read, the post script took the crossing before clk2 rose and printed a negative access time.
     - Medium
     - A bus that is at its final level when clk2 rises and stays there counts as a delay of 0, and the read table of the deck starts each bus at the opposite value, so the timed reads are real edges.
     - tests/test_measure_access.py holds a bus held at its value, which gives 0, and access_reads_timed (at least 8) fails a run whose reads were not timed.
   * - W3. While clk2 is high, a read port drives its bus low from the moment its output enable rises until a stored 1 has discharged the bitline, so a bus that reads 1 twice in a row dips between the two reads (NGA0 is up again 1.782 to 2.116 ns after clk2 rises at tt).
     - Low
     - No fix: the bus is valid by the read access time and the datapath samples it when clk2 falls, as in the reference clocking. The README states the dip. A sense path that holds the bus until the bitline settles would put the bitline stage back on the critical path twice.
     - The pattern and the all-words run sample every bus 3 ns after clk2 rises and pass at every corner they run at; the all-words run reads 1 twice in a row on bits 1 and 7 of port A (its cycles 10 and 11). The depth of the dip is not measured.
   * - W4. One complement stage OE_N fed both output-enable complement drivers and four other gates, a fanout of six, which make check-fanout refused.
     - Low
     - One shared stage OE_N to OE_M of driver size feeds both complement drivers. It costs 0.036 ns of release at ss_hot (0.693 to 0.729 ns).
     - ``make check-fanout`` passes on rf_control (OE_N drives five gates).
   * - W5. The droop figure took the bitline at the end of the evaluate, after the keeper had restored it, where the row asks for the margin through the evaluate.
     - Medium
     - rapidports.measure.droop takes the lowest bitline of each evaluate (lowest_a_mv, lowest_b_mv).
     - tests/test_measure_droop.py holds a case whose lowest point lies inside the evaluate and a restored end. read_droop at ff_hot over 40 samples gives 778.4 mV in ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522, against 978.5 mV with the old figure.
   * - W6. signoff extracts the wires of a cell once, so its res and cap corners change the kit's resistor and capacitor models but no wire, and the ss_hot_low_rc crossing gives the same access as ss_hot.
     - Medium
     - benches/wire_corner.py copies a run folder with every extracted wire resistor and capacitor scaled, and the copy runs with plain ngspice. The kit's interconnect corners put metal 1 at 1.33 times the nominal resistance and 1.15 times the coupling capacitance at their maximum.
     - tests/test_wire_corner.py. With every wire resistor times 1.33 and capacitor times 1.15, the access bench gives read_access 2.292 ns at ss_hot and 2.640 ns at ss_cold, bus_release 0.791 and 0.939 ns and wordline_fall 0.828 and 0.920 ns, all inside their rows (doc/runs.rst, section Read access, write and bus release).

Findings of the pattern step
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - X1. In cycles of 5.5 ns, with clk1 high for 1 ns from the moment the inputs change, the pattern lost a write at ss_hot and 50 read bits at the ss_cold crossing. The input latch clock LAT, one 0.8 um driver for the eight write ports, starts to rise 0.4 ns after clk1 and takes about 0.9 ns from 10% to 90% at ss_hot, and the input select SEL settles 1.3 ns after rfs changes, so the latch closed on the old word. The slow reads at ss_cold were not traced.
     - Medium
     - The pattern runs in 7 ns cycles, with clk1 high for 2 ns after the inputs change and 2.5 ns of setup before clk2 rises, and the all-words run at tt in 4.5 ns cycles. The block is not changed, because it meets its specification's 10 ns timing. The setup of md, y and rfs before clk1 falls, which these runs show to be over 1 ns at ss_hot, goes into the Liberty and the datasheet (steps 6 and 7); wider LAT and SEL drivers would shorten it.
     - The pattern passes at the five table corners in 7 ns cycles in CI, at ss_cold in 7 ns cycles, and at the five table corners and four crossings in 10 ns cycles (doc/runs.rst, section Pattern and all-words run).
   * - X2. The bitline-short fault's pattern entry can't run: under a layout fault signoff names only the nets labelled in the top cell, and the pattern bench preloads the stored words with .ic and probes the output devices, wordlines and precharge inside the block, so ngspice stops with '.ic syntax error'.
     - Low
     - The pattern and the all-words decks reach the block through its pins alone: no node is preloaded, every word they read is written first, the run starts from power-up, and each bus's weak bias holds it at 0 before the first cycle. The release before the next clk1 is judged on the buses: a bus that has not moved 1% of the supply towards its bias when clk1 passes 10% is still driven. The precharge overlap and the release of the output devices moved to the access bench (rows pattern_precharge_overlap and pattern_release, the latter over all sixteen buses). The tool: row is gone.
     - tests/test_measure_pattern.py fails the deck of commit 8b87ec3 (tests/cases/pattern/preloaded_pattern.sp), a deck with any one .ic, .nodeset or probe inside the block, and a deck script that would write one. ``make release-check`` at commit 145500e ran the entry read_bitlines_shorted_pattern through signoff's fault mechanism: caught, with 8 bits of bit 3 wrong at tt (doc/runs.rst, section The pattern on the block's pins).
   * - X3. The pattern takes long steps with ngspice's default trtol, and its release figure reads late against the access bench's: with steps of at most 250 ps, 0.865 against 0.728 ns at ss_hot and 0.638 against 0.550 ns at tt in 10 ns cycles.
     - Low
     - The pattern judges levels at its samples and the release only against the next clk1, 1 ns after clk2 falls, so it keeps the cheaper steps; the late reading is on the safe side of pattern_release. The access bench's bus_release, with steps of at most 250 ps at trtol=0.1, is the figure for the datasheet.
     - doc/runs.rst, section Pattern and all-words run, compares the settings at tt.
   * - X4. With the pattern at five corners and the all-words run, CI took more than 50 minutes on two cores: each rc run factors its 10,000-node matrix about 5,700 times at about 0.1 s each, whatever the length of its cycles, and the access and write benches at 50 ps steps took 3.6 CPU-minutes a run.
     - High
     - The access and write benches take steps of at most 250 ps with trtol=1 (the access bench trtol=0.1 from Y8) and start the operating point from gmin stepping (noopiter): their figures move by at most 13 ps, and write_completion reads up to 50 ps late. The pattern and the all-words run take tstep 200 ps, steps of at most 1 ns and looser abstol and vntol, and the all-words run trtol=20; their verdicts do not change. The pattern's 7 ns cycle removes one clock edge of five from each cycle. The three timing faults run at a release.
     - ``taskset -c 0,1 bash .ci/run`` at commit 7eb1e16 ended green in 47 min 21 s and 90.8 CPU-minutes, 2 min 39 s inside the bound; doc/runs.rst, sections Pattern and all-words run and CI time on two cores, compares the settings.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R16. A timing fault that runs only at a release might reach the access bench as a layout fault, whose .ic lines and inner probes would then find no node, and give no figure.
     - Medium
     - None to the plan: the read-stack fault patches the layout and the schematic alike, so LVS matches and the schematic's names stand. The release check records each release fault's run through signoff's fault mechanism, so that a voided run shows.
     - ``make release-check`` at commit 145500e: the read-stack and write-access entries each gave a figure at all five corners through the fault mechanism (read_access 2.356 ns and write_completion 0.685 ns at ss_hot, both listed misses), and the bitline short's pattern entry was caught (doc/runs.rst, section The pattern on the block's pins).
   * - R17. The models check of the Liberty is neither in CI nor able to block a release.
     - High
     - make test runs every configuration except signoff/regfile_lib.toml; the release check is the only way to a release, and what fails in it goes into signoff/pending as a release: row.
     - Open (step 6). ``make release-check`` exists and runs ``signoff run signoff/regfile.toml --release``; the models check joins it with the Liberty.
   * - R18. The CI guard would pass an optimistic or stale Liberty.
     - High
     - Derates from 50%-to-50% delays, a disable arc of its own, a guard that fails a derated delay below the rc figure or more than 5% above it and an output transition more than 5% either side of it, and a digest of the views. The derates are raised by 2% over the measured ratio, so that the spread of the rc figures between CI runs (Y4) does not put a derated value below the rc figure. A resized input latch moves the setup of md, which the guard does not compare; the digest catches it, because any change of the layout or of a schematic netlist fails the guard until make lib runs again.
     - make check-liberty in make test. tests/test_check_liberty.py holds a derated value just below and at the rc figure, just under and just past 5% above it, for the rise, the fall and the disable, and a transition just inside and just past 5% either side of it; the worst bus in both orders; a missing transition table; a changed view; a missing Liberty; a header without its run, digest or a derate; garbled files; and a missing or incomplete access log. tests/test_digest.py holds the same design written in another order, a moved shape, a changed netlist line and a changed comment line. The digest agreed between two builds in separate clones (doc/runs.rst, section Liberty).
   * - R19. The datasheet check has no source for some figures.
     - Medium
     - Every figure of the datasheet names its source, and the check fails on one with none.
     - Open (step 7), listed in signoff/pending as check:datasheet.
   * - R20. No timing is stated between the two clocks.
     - Medium
     - The Liberty states the least gap from clk2 falling to clk1 rising (0 ns at every table corner, doc/runs.rst, section Clock gap after a write) and from clk1 falling to clk2 rising, and the release constraint bench runs each at its value and 30% short of it.
     - Open: the Liberty of commit e7f9fe8 holds no constraint yet, listed in signoff/pending as views:liberty.

Findings of the pattern's repair and the sign-off cost
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 10 32 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Y1. The precharge overlap was judged in the 7 ns pattern, with gaps of 1 ns after clk2 falls and 0.5 ns before it rises. The access bench that now judges it runs the specification's own timing, with gaps of 2 ns and 1 ns, so a wordline that reaches into the precharge only in the shorter cycle is not measured.
     - Low
     - No change to the access bench, whose figures must stay where they are. The 7 ns pattern still reads every bit through both ports at every table corner, so an overlap there that disturbs a read shows as a mismatch; an overlap too short to disturb a read is not measured in that cycle.
     - The rows pattern_precharge_overlap (access bench) and pattern_mismatches (pattern) at the five table corners, 0 at each in ``make release-check`` at commit 145500e (doc/runs.rst, section The pattern on the block's pins).
   * - Y2. The release that the pattern reads from a bus is a cross-check, not a bound: it reads late by the share of the bus's own drain and wire capacitance, and early by the time that a driver still partly on lets the bus move.
     - Low
     - No fix. The rows bus_release and pattern_release take the access bench's timing of the output devices themselves; the pattern's figure only has to show a bus still driven at the next clk1, where a driver partly on still holds it within 1% of the supply.
     - tests/test_measure_pattern.py holds a bus 0.011 and 0.009 of the supply from its driven level, one that moves away from its bias, and a bus loaded by more than 50 fF. In ``make release-check`` at commit 145500e the pattern reads 0.623 ns at tt where the access bench times its output devices off at 0.550 ns, late by 0.073 ns, and 0.725 against 0.741 ns at ss_hot, early by 0.016 ns (doc/runs.rst, section The pattern on the block's pins).
   * - Y3. CI took 51 min 23 s and 98.1 CPU-minutes on two cores at commit 8b87ec3, past its bound of 50 minutes, on a machine on which each rc access run at tt takes about 135 s of CPU. A slower machine of the project's kind takes several times that CPU for the same run, so CI would not end within its hour there.
     - High
     - The pattern and the all-words run start from power-up with no operating point, and the standby current bench stops at 3 ns. Every other lever that was tried moved a figure by more than 1%, cost more, or changed no iteration count (doc/runs.rst, section Sign-off cost). The rest of the cost is the factorisation of a matrix that the coupling capacitances of the extraction fill, which no bench setting changes. The target of at most 30 CPU-minutes is not met and stands in signoff/pending (check:ci_cost). The CI log carries the CPU time of a speed reference deck and each signoff run's CPU as a multiple of it.
     - ``taskset -c 0,1 bash .ci/run`` at commit 8b87ec3, before the levers, and at commit a039949, after them: 45 min 33 s and 86.7 CPU-minutes, with the speed reference at 4.15 s of CPU and every figure within 1.04% of the run before except the small wordline peaks of Y4 (doc/runs.rst, sections Sign-off cost and CI time on two cores). tests/test_timed.py holds the reference, a missing reference deck, a reference run that fails or prints no figure, and a failing signoff run.
   * - Y4. signoff's extraction does not write the same rc netlist twice: the same devices and wiring total, but a few more or fewer coupling capacitors, in another order and with other node suffixes. So the rc figures of an unchanged deck move between CI runs: delays by up to about 1%, and the peaks of unselected wordlines, about 1% of VDD, by up to 10% of their own value.
     - Low
     - No fix in the project: the extraction is signoff's. The limits lie far from these figures (the peaks are at most 1.45% against a limit of 10%), and a comparison of two runs reads a change of a delay by more than about 1% as the change of a design or a bench, and a change of a small peak only by more than its spread.
     - Three runs of the unchanged write deck, in the CI runs at commits 8b87ec3 and a039949 and in ``make release-check`` at commit 145500e, gave write_unselected_wwl_peak_pct at ss_hot 1.195, 1.175 and 1.083%, and wordline_fall at ss_hot 0.767, 0.759 and 0.761 ns; the cells.spice of the write run at tt holds 22,452 and 22,435 capacitors in the two CI runs (doc/runs.rst, section Figures before and after the levers).
   * - Y5. The setup and hold search judges a read by the level of the bus 3 ns after clk2 rises, so an address or rfen that arrives after clk2 still passes, and its setups against clk2 are negative (-0.117 ns for ADA at tt). Taken into the Liberty, they would give static timing false slack, because the clk2-to-output arc assumes the inputs settled before clk2.
     - Medium
     - Open: the search's values stay out of the Liberty until a read passes only when its last output is valid no later than a set share after the same read with the input settled long before (a push-out criterion), and its write cases are run with the least clk2 pulse width. Listed in signoff/pending as views:liberty.
     - The search's run and its second calculation of the ADA setup (doc/runs.rst, section Setup and hold search); tests/test_constraints.py holds the judging of a step and the bisection.
   * - Y6. Liberty transitions came from the capacitance-only block, 12 to 23% below the rc figures.
     - High
     - Characterised on the rc block, slower of two data patterns.
     - make check-liberty holds each transition within 5% of the rc access bench.
   * - Y7. The README stated no input timing, and the setup search's capacitance-only values read as the block's setup.
     - Medium
     - The README states the pattern's verified timing; doc/runs.rst marks the values.
     - The pattern at the five table corners in CI.
   * - Y8. Read runs let steps grow across fast edges: light-load transitions read up to 12.5% slow.
     - Low
     - Read runs and access bench take trtol=0.1.
     - make check-lib-step: tt table within 5% of 5 ps steps at 0.05 ns, 10 fF.

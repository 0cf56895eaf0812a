Design review
=============

The tables below follow every finding of the Design review of the register file plan (R1 to R11) and of its second review (S1 to S3). Each row gives the failing case, the fix that the plan now holds or the reason for none, and the test or run that covers it, or else the step of the order of work that will add that test. The steps are 1 bitcell and tap, 2 primitive library, 3 slice with its periphery, 4 decoders and control, 5 whole block, 6 hand-over views, 7 datasheet and 8 next release. The recorded figures are in doc/runs.rst.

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
     - Covered. ``signoff run signoff/regfile.toml`` passes drc on rf_bitcell and rf_tap, and the Magic log (build/signoff/regfile/drc/magic_drc.log) holds no LU.2 or LU.3 line. ``signoff run signoff/primitives.toml`` passes drc on every MOS form and on every 4x4 array, with no LU.2 or LU.3 line in build/signoff/primitives/drc/magic_drc.log. The port cells are not drawn yet (step 3), and their drc is listed in signoff/pending.
   * - R2. At clk2 falling the precharge turns on while the read wordline and the output driver are still on, so it fights the read stack.
     - High
     - Precharge runs while clk1 is high, so the non-overlap gaps separate precharge from evaluation at both edges of clk2. The benches sample the outputs 3 ns after clk2 rises, with clk2 high for 4 ns.
     - Open. The pattern bench's overlap and release-level figures are not built yet (step 5). The pattern bench is listed in signoff/pending.
   * - R3. The pattern cannot reach 128 compared bits, because eight reads that include the read with rfen low give only 112.
     - Medium
     - The sixteen cycles are eight enabled reads, one read with rfen low, six enabled writes and one write with rfen low. Only the data bits of enabled reads count toward checked_bits, and the high-impedance checks are counted in a figure of their own.
     - Open. The test of the pattern file is not built yet (step 5). The pattern_checked row is listed in signoff/pending.
   * - R4. The write trip sweeps one side only, so a sample whose WBLB-side access device is the weaker one reports the better side and the weak device is missed.
     - High
     - Each sample sweeps WBL with Q = 1 stored and WBLB with QB = 1 stored, and reports the smaller trip. Q and QB are labelled in the bitcell layout so that the benches can probe them under a layout fault.
     - Covered. benches/write_trip.sp sweeps both sides and reports the smaller trip, and tests/test_measure_write_trip.py holds unequal sides in both orders. One run with only the QB-side access length doubled (tests/cases/bitcell/access_qb_double_length.patch) is recorded, with figures in doc/runs.rst, sections QB-side access fault alone and Hold SNM and write trip.
   * - R5. The CI budget was set in wall minutes on eight cores, which can take CI past its 60-minute limit on a machine with two cores.
     - Medium
     - CI is budgeted at 90 core-minutes at most, and ``taskset -c 0,1 bash .ci/run`` must end within 60 minutes. The signoff configurations run side by side, and each signoff run logs its wall and CPU time.
     - Covered. make test logs the wall and CPU time of each signoff run (build/signoff-times.txt). ``taskset -c 0,1 bash .ci/run`` took 4 min 12 s and 7.2 CPU-minutes, with figures in doc/runs.rst, section CI time on two cores.
   * - R6. Liberty characterisation and its check cannot fit in the CI budget at five corners.
     - Medium
     - Liberty is written for tt, ss_hot and ff_cold only, the three corners that static timing uses. The skewed corners are judged by the specification rows.
     - Open. The Liberty views and their check are not built yet (step 6), listed in signoff/pending.
   * - R7. Periphery pfets drawn at 0.15 um length leak enough at ff_hot to break the standby leakage budget.
     - High
     - Every pfet that is off in standby is drawn at L >= 0.18 um or stacked. The leakage budget at ff_hot is 1.0 uA for the array, 1.5 uA for the decoders and wordline drivers, 1.5 uA for the slice periphery and 0.5 uA for control.
     - Covered for the bitcell. The bitcell pull-up is drawn at 0.42/0.18 (LATCH_P in src/rapidports/regfile/bitcell.py and xschem/rf_bitcell.sch). The periphery and the leakage bench are not built yet (steps 3 to 5), and the leakage row is listed in signoff/pending.
   * - R8. The halved read stack either gives a netlist that ngspice refuses, because nfet_01v8 has no model below 0.42 um, or slows the read too little to make read_access miss.
     - Medium
     - Each read-stack nfet is one finger of 0.84 um, so the halved device still simulates. If the fault does not make read_access miss, it is listed as a miss with its figure.
     - Open. The fault patch and its access figure are not built yet (step 3), listed in signoff/pending.
   * - R9. Doubling the length of both write access devices is predicted to leave write_trip far above its limit, so the planted fault would not be caught.
     - Low
     - No fix, because the cell is not weakened to catch a fault. The fault write_access_double_length does not make write_trip miss, and it stays listed as a miss in signoff/pending with both figures.
     - Covered. The fault write_access_double_length in signoff/regfile.toml, with figures in doc/runs.rst, sections Write access fault and Hold SNM and write trip.
   * - R10. One tap strip per slice cannot reach every device of the slice within the latch-up distance of 15 um.
     - High
     - The tiler places an rf_tap column at least every four words, and the port cells carry their own taps. Mirrored neighbours share wells, so the layout check also requires taps of both kinds inside every slice outline.
     - Open. The tiler's tap columns, make check-layout and the tap-strip fault are not built yet (step 3), listed in signoff/pending.
   * - R11. A late write enable at clk2 falling can let a new address raise the next word's write wordline.
     - High
     - The clk2 term gates each wordline at its driver, so every wordline falls within a bounded delay of clk2 falling. The peak of every unselected write wordline must stay below 10% of VDD.
     - Open. The write bench with its unselected wordline peaks is not built yet (steps 4 and 5). The write bench is listed in signoff/pending.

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
     - Not built yet (steps 4 and 5), listed in signoff/pending.
   * - S2. The block states no minimum gap from clk2 falling to clk1 rising.
     - Medium
     - The least clk2-fall to clk1-rise gap is characterised at each corner with opposite data waiting at the input latch and stated in the datasheet and Liberty, and the pattern runs at that gap.
     - Not built yet (steps 5 to 7), listed in signoff/pending.
   * - S3. The droop bench leaves the other read port idle, so the coupling from its bitline is not exercised.
     - Medium
     - The droop bench reads a stored 1 on port B while port A holds a stored 0 on a floating bitline, then swaps the ports, and reports the smaller margin.
     - Not built yet (step 3), listed in signoff/pending.

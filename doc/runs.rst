Recorded runs
=============

Each figure on this page names the run that made it.

The bitcell figures come from ``signoff run signoff/regfile.toml`` and ``signoff sim`` at commit 0e6c8d7 and later, on the bitcell that Magic extracts, with 40 fixed-seed samples at each corner. ``signoff run signoff/regfile.toml`` at commit 82a8d5a, after the rail contacts and read bitline tracks moved, gave the same worst figures (461.32 mV at sf and 348.07 mV at ss_hot).

Hold SNM and write trip
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm mean minus 3 sigma (mV)
     - write_trip mean minus 3 sigma (mV)
   * - tt
     - 561.4
     - 528.9
   * - ss_hot
     - 562.6
     - 348.1
   * - ff_cold
     - 540.1
     - 710.3
   * - sf
     - 461.3
     - 674.8
   * - fs
     - 601.4
     - 382.1

Write access fault
------------------

The fault write_access_double_length (both access devices from 0.15 to 0.3 um, in the layout and the schematic) is not caught, and it stays listed as a miss in signoff/pending. The doubled length weakens the access devices as predicted, but it also halves their share of the mismatch, so the spread of the write trip shrinks and mean minus 3 sigma rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean mean (mV)
     - Fault mean (mV)
     - Clean mean minus 3 sigma (mV)
     - Fault mean minus 3 sigma (mV)
   * - tt
     - 704.8
     - 654.0
     - 528.9
     - 571.0
   * - ss_hot
     - 523.3
     - 515.8
     - 348.1
     - 429.5

QB-side access fault alone
--------------------------

The patch tests/cases/bitcell/access_qb_double_length.patch doubles only the QB-side access length. The run applies it to a copy and runs ``signoff sim signoff/regfile.toml write_trip`` at tt and ss_hot.

.. list-table::
   :header-rows: 1

   * - Run
     - trip_q_mv
     - trip_qb_mv
     - write_trip_mv
   * - Clean, tt, nominal models
     - 719.4
     - 723.1
     - 719.4
   * - QB side long, tt, nominal models
     - 692.6
     - 708.7
     - 692.6
   * - Clean, ss_hot, nominal models
     - 537.3
     - 541.1
     - 537.3
   * - QB side long, ss_hot, nominal models
     - 525.3
     - 553.0
     - 525.3
   * - Clean, tt, mean of 40 samples
     - 726.9
     - 725.4
     - 704.8
   * - QB side long, tt, mean of 40 samples
     - 698.3
     - 708.7
     - 686.9

The figure falls by 27 mV at tt and 12 mV at ss_hot. Note that most of the fall shows on the Q side, because the QB-side access device also pulls QB up while WBL writes Q. At ss_hot the QB-side trip itself rises by 12 mV. Mean minus 3 sigma rises (553.6 mV at tt against 528.9 mV) for the same reason as in the write access fault.

Slice benches
-------------

The slice figures come from ``signoff sim signoff/regfile_study.toml BENCH --corner CORNER`` at commit 46bef48, on the slice that Magic extracts, with nominal models (``--samples 0``) unless a row names its samples. The runs without the keeper apply tests/cases/slice/no_keeper.patch to a copy of the same commit.

Read droop
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - droop_margin_mv, worst of 40 samples
     - Lowest bitline A in its evaluate (V)
     - Bitline A at the end (V)
   * - ff_hot, with the keeper
     - 978.5
     - 1.651 to 1.656
     - 1.980
   * - ff_hot, without the keeper
     - 635.5
     - 1.582 (nominal)
     - 1.582 (nominal)

The sense inverters trip between 812.0 and 1001.4 mV over the 40 samples at ff_hot (sigma 42 mV), so most of the spread of the figure comes from the trip point.

Droop estimate
~~~~~~~~~~~~~~

One nominal run at ff_hot without the keeper is compared with the estimate dV_A = (C_couple / C_total) dV_B + I_leak t / C_total, which benches/droop_estimate.py prints from a copy of the run folder. C_couple (3.333 fF) and the wire capacitance of RBLA (8.976 fF over 59 capacitors) come from the extracted netlist, the junction and overlap capacitance of the eight read stacks, the precharge pfet and the sense inverter gates (5.8 fF) from the kit's models, and dV_B (2.078 V) from the waveform. C_total is 14.79 fF in the estimate and 15.12 fF from a charge pulse into the floating bitline.

.. list-table::
   :header-rows: 1

   * - Term
     - Estimate (mV)
     - Simulated (mV)
   * - Coupling from bitline B
     - 468.1
     - 458
   * - Leakage of seven cells over 20 ns
     - 1.5
     - about 1, and of the other sign
   * - Estimate, dV_A
     - 469.6
     -
   * - Bitline A below the supply at the end
     -
     - 398.0
   * - Fall of bitline A from the start of the evaluate
     -
     - 492.5

The estimate is 1.18 times the drop below the supply and 0.95 times the fall from the start of the evaluate, so it would catch a factor of 2 or a swapped sense. The formula misses two edges that nearly cancel: the precharge pfet turning off lifts bitline A by 94.5 mV above the supply before the evaluate, and word 0's wordline charges its own stack node and pulls the bitline down by 40.4 mV. With the keeper, the lowest point (1.653 V) lies in the estimated range of 1.629 to 1.662 V, where the keeper restores 42 to 76 mV during bitline B's 0.147 ns fall.

Read delay from the wordline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/slice_read.sp drives the wordlines and output enables directly at the block's clk2 timing, with 50 fF on each output, and measures from the wordline at 50% to the output past 90% (read 1) or 10% (read 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Port A read 1 (ns)
     - Port A read 0 (ns)
     - Port B read 1 (ns)
     - Port B read 0 (ns)
   * - tt
     - 1.009
     - 0.523
     - 0.999
     - 0.488
   * - ss_hot
     - 1.413
     - 0.760
     - 1.403
     - 0.712
   * - ff_cold
     - 0.724
     - 0.368
     - 0.715
     - 0.343
   * - sf
     - 1.108
     - 0.569
     - 1.096
     - 0.527
   * - fs
     - 0.956
     - 0.503
     - 0.948
     - 0.473
   * - ss_hot, read stacks at half width (R8)
     - 1.643
     - 0.756
     - 1.659
     - 0.713
   * - ss_hot, without the keeper
     - 1.283
     - 0.764
     - 1.273
     - 0.714

Slice standby current
~~~~~~~~~~~~~~~~~~~~~

benches/slice_leakage.sp holds a whole slice and the same cells wired with their own supplies in standby for 20 us at ff_hot, once with every word and the input latch at 0 and once at 1.

.. list-table::
   :header-rows: 1

   * - Run
     - Whole slice (nA)
     - Eight bitcells (nA)
     - Port cells (nA)
   * - Every word at 0
     - 55.8
     - 28.5
     - 27.3
   * - Every word at 1
     - 57.9
     - 28.5
     - 29.4
   * - Every word at 1, without the keeper
     - 135.9
     - 28.5
     - 107.4

The groups add up to the whole slice within 0.1 nA. Without the keeper the read bitlines of the slice whose words store 1 have fallen to 1.71 V after 20 us and are still falling, and each read port draws about 90 nA through its sense inverter.

The hand sum takes the off currents of single devices at ff 1.98 V 125 C with the whole supply across them (``ngspice -b benches/off_current.sp`` from the project root, whose .spiceinit selects the kit's hsa compatibility mode as signoff's own runs do): nfet 0.42/0.15 0.076 nA, 0.7/0.15 0.122 nA, 0.84/0.15 0.161 nA, pfet 0.42/0.18 3.46 nA and 0.8/0.18 9.89 nA. A bitcell has one latch pfet and one latch nfet off, 3.54 nA, so eight take 28.3 nA. The write port has one latch pfet, one latch nfet and one device of each write driver off, 13.5 nA. A read port has its sense pfet and one NOR pfet off, 6.9 nA, and the floating output adds about 0.2 nA. With every word at 1, the sixteen read stacks that conduct below an off wordline device add 2.6 nA through the keepers. The sum is 27.8 nA for the port cells with every word at 0 and 30.4 nA at 1. Note that plain ngspice without the hsa mode gives 7.38 nA for the 0.8/0.18 pfet, which this page quoted before the decoder step (doc/design_review.rst, U3).

Crossings
~~~~~~~~~

The crossing corners of signoff/regfile_study.toml, with 40 fixed-seed samples. hold_snm is taken at 1.62 V and retention at 0.5 V, as their rows ask.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm, mean minus 3 sigma (mV)
     - write_trip, mean minus 3 sigma (mV)
     - read_droop, worst (mV)
     - retention, samples that lose a bit
   * - ss 1.62 V, -40 C, high RC (ss_cold)
     - 593.6
     - 364.1
     - 765.7
     - 2 of 40
   * - ff 1.62 V, 125 C, low RC (ff_low_hot)
     - 490.4
     - 454.5
     - 738.6
     - 0 of 40
   * - ss 1.62 V, 125 C, low RC (ss_hot_low_rc)
     - 562.6
     - 348.1
     - 703.1
     - 0 of 40
   * - ff 1.98 V, -40 C, high RC (ff_cold_high_rc)
     - 540.1
     - 710.3
     - 1011.3
     - 0 of 40

Every binding figure holds at the crossings. The extraction corner moves no bitcell figure, because the bitcell is extracted with capacitance only. At ss_cold two samples hold their 1 at 0.5 V with more than 418 mV of margin but lose it as the supply is restored. At fs, where the stretch row does not run in CI, 3 of 40 samples lose a bit at 0.5 V. Both are listed in signoff/pending as stretch rows.

Decoders and control
--------------------

The decoder and control figures come from ``signoff run signoff/regfile.toml`` at commit 776a34e (the five table corners) and from ``signoff sim signoff/regfile_study.toml BENCH --corner CORNER`` on the same cells (the crossings and the studies), on the cells that Magic extracts, with nominal models.

Cell areas
~~~~~~~~~~

The areas are signoff's figures (CELL.area_um2, the bounding box). The decoder spans the write port and the eight word columns, and the control cell the two read ports, so together they are as wide as the array.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - rf_array_8x8, the bitcell array that they serve
     - 54.74 x 30.92
     - 1692.6
   * - The 64 bitcells in it
     - 64 x 3.06 x 3.865
     - 756.9
   * - rf_decoder_8
     - 34.34 x 23.19
     - 796.3
   * - rf_control
     - 20.40 x 23.19
     - 473.1

Wordline loads
~~~~~~~~~~~~~~

``signoff sim signoff/regfile_study.toml wordline_load --corner tt`` charges RWLA[0] and WWL[0] of the extracted rf_array_8x8 from 0 to the supply and divides the charge by the supply. Word 0 stores 1 in every bit, so its read stacks conduct below the wordline gates. RWLA[0] loads its driver with 17.73 fF and WWL[0] with 19.62 fF, and the decode bench puts 18 fF on every read wordline and 20 fF on every write wordline.

As a check, the extracted wiring of RWLA[0] is 7.21 fF and its eight read-stack gates of 0.84/0.15 um add 8.51 fF at 8.44 fF/um2 (the 1.17 fF of the reference inverter's 0.1386 um2 of gate, ``ngspice -b benches/stage_delay.sp``), 15.7 fF in all. WWL[0] has 12.78 fF of wiring and sixteen access gates of 0.42/0.15 um, 21.3 fF in all. The estimates are 0.89 and 1.09 times the simulated loads.

Decode bench
~~~~~~~~~~~~

benches/decode.sp runs the 36 cycles of benches/decode_cycles.csv on the extracted rf_decoder_8 and rf_control: every address of both decoders in read cycles and in write cycles with rfen high, the same with rfen low, and two cycles whose address changes 0.2 ns after clk2 falls, one after a write and one after a read. Rise is clk2 at 50% to the addressed wordline at 50%, and fall is clk2 at 50% to the wordline below 10%, the greatest of each over every enabled cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - decode_errors
     - decode_checked
     - unselected_wl_peak_pct
     - Rise (ns)
     - Fall (ns)
   * - tt
     - 0
     - 36
     - 0.100
     - 0.642
     - 0.576
   * - ss_hot
     - 0
     - 36
     - 0.126
     - 0.888
     - 0.811
   * - ff_cold
     - 0
     - 36
     - 0.090
     - 0.448
     - 0.408
   * - sf
     - 0
     - 36
     - 0.081
     - 0.687
     - 0.592
   * - fs
     - 0
     - 36
     - 0.120
     - 0.617
     - 0.572
   * - ss_cold (crossing)
     - 0
     - 36
     - 0.067
     - 1.050
     - 0.877
   * - ff_low_hot (crossing)
     - 0
     - 36
     - 0.126
     - 0.617
     - 0.570
   * - ss_hot_low_rc (crossing)
     - 0
     - 36
     - 0.126
     - 0.888
     - 0.811
   * - ff_cold_high_rc (crossing)
     - 0
     - 36
     - 0.090
     - 0.448
     - 0.408

Every row holds at every corner and crossing. The highest peak of a wordline that must stay low is 0.13% of the supply, from coupling, and the two early address changes raise no other wordline. The extraction corner moves no figure, because the decoder and the control cell are extracted with capacitance only. RWLB[5], the read wordline B of word 5 in cycle 34, sets the rise at every table corner and the fall at every one but ff_cold.

The fall delay is the least address hold time that the Liberty may state for each corner, 0.811 ns at ss_hot and 0.877 ns at the ss_cold crossing, and the benches change the address 1 ns after clk2 falls. Before the clk2 pfet of each wordline gate was widened from 0.42 to 0.8 um, the same run on the tree before that change (not committed) gave a fall of 1.009 ns and a rise of 0.988 ns at ss_cold, so the benches' inputs would have changed inside that corner's hold time. With the rise at ss_hot, a read is left about 2.1 ns from the wordline to valid data inside the 3 ns of read_access, where the slice took 1.413 ns from an ideal wordline edge (section Read delay from the wordline).

Delay from clk2 to a wordline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rise at tt (0.642 ns) is compared with a stage-effort estimate of the four stages from the clk2 pin to RWLB[5], with d = tau (f + p). The stage delay run (``ngspice -b benches/stage_delay.sp``) gives tau = 20.7 ps and p = 0.38 for the reference inverter (nfet 0.42/0.15, pfet 0.42/0.18, 1.17 fF of input). Each stage's effort f is its load over the reference input capacitance times the drive of its conducting devices against the reference device of the same kind. The wire loads are the extracted capacitances of the net in the decode run.

.. list-table::
   :header-rows: 1

   * - Stage
     - Drive against the reference
     - Load (fF)
     - f
     - Delay (ps)
   * - clk2 inverter in rf_control, falling (nfet 0.7)
     - 1.67
     - 8.41 of driver gates + 3.77 of wire
     - 6.25
     - 137
   * - CLK2B driver, rising (four pfets 0.8)
     - 7.62
     - 50.4 of 24 gate inputs + 37.2 of wire
     - 9.83
     - 211
   * - Wordline gate, falling (three nfets 0.7 in series, p = 1.13)
     - 0.56
     - 2.10 of driver gates + 3.81 of wire
     - 9.09
     - 212
   * - Wordline driver, rising (pfet 0.8)
     - 1.90
     - 18 of array + 0.68 of wire
     - 8.39
     - 182

The estimate is 742 ps, 1.16 times the simulated 0.642 ns, so it would catch a factor of 2. It leaves out the 125 ps input ramp of clk2 and counts the gate loads as the reference inverter's capacitance per area of gate.

Decoder and control standby current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/regfile_study.toml periphery_leakage --corner ff_hot`` holds both clocks, rfen, rw, rfs and every address bit at 0 and reads the supply current of each cell from a source of its own (benches/periphery_leakage.sp).

.. list-table::
   :header-rows: 1

   * - Cell
     - Simulated (nA)
     - Hand sum (nA)
     - Budget at ff_hot
   * - rf_decoder_8
     - 282.8
     - 281.0
     - 1.5 uA (decoders and wordline drivers)
   * - rf_control
     - 117.0
     - 116.9
     - 0.5 uA (control)

The hand sum takes the off currents of section Slice standby current. In the decoder the 24 wordline driver pfets (0.8/0.18) are off, 237.3 nA. Each address buffer has one 0.42 pfet and one 0.42 nfet off, 21.2 nA for six. In each decoder three word selects (words 1, 2 and 4 at address 0) have one 0.42 pfet of their stack off and word 0 has its three nfets off, 21.2 nA for both, and the stacks with two or three off devices are counted as zero. In the control cell eleven driver pfets of 0.8/0.18 are off (WEN, two of REN, four of CLK2B, OEA, OEB, LAT and SEL), 108.8 nA, two 0.42 pfets (the inner stages of OEA_N and OEB_N) 6.9 nA, and eleven nfets 1.2 nA.

Whole block
-----------

rf_8x8 measures 67.74 x 59.11 um, 4004.1 um2 for 64 bits or 62.6 um2 a bit, of which the core (array, decoders and control) takes 54.74 x 54.11 um and the n+ strips, the guard ring, the straps and the pins the rest. ``signoff run signoff/regfile.toml`` in the CI run at commit 28b91f1 passes drc, lvs (1397 devices and 633 nets, pins and sizes) and pex (1055.8 fF of wiring, with wire resistance) on rf_8x8, and catches both the fault read_bitlines_shorted (lvs) and tap_strip_deleted (make check-layout). ``make check-layout`` finds the guard ring closed around the core, every p diffusion within 9.703 um of an n tap and every n diffusion within 8.850 um of a p tap, against 15 um.

Standby current
~~~~~~~~~~~~~~~

``signoff sim signoff/regfile_capacitance.toml leakage --corner ff_hot`` holds the whole block with both clocks and rfen low, once with every word and input latch at 0 and once at 1, on the block extracted with capacitance alone (benches/leakage.sp, typed out by benches/leakage_deck.py). The group currents come from copies of one slice's cells, the decoders and the control cell on supplies of their own, the slice's multiplied by eight.

.. list-table::
   :header-rows: 1

   * - Group
     - Every word at 0 (uA)
     - Every word at 1 (uA)
     - Budget at ff_hot (uA)
   * - Array (64 bitcells)
     - 0.228
     - 0.228
     - 1.0
   * - Slice periphery
     - 0.219
     - 0.235
     - 1.5
   * - Decoders and wordline drivers
     - 0.283
     - 0.283
     - 1.5
   * - Control
     - 0.117
     - 0.117
     - 0.5
   * - Whole block
     - 0.846
     - 0.863
     - 5.0 (standby_leakage)

The groups add up to the whole block within 1 nA. The per-cell figures of the slice and decoder steps add up to the same: eight slices with every word at 1 take 8 x 57.9 nA = 0.463 uA (section Slice standby current), the decoder 0.283 uA and the control cell 0.117 uA (section Decoder and control standby current), 0.863 uA in all.

ngspice finds no operating point of the block as signoff extracts it with wire resistance, so the row standby_leakage stays listed in signoff/pending with the reason, and this run stands in for it.

At the crossings the block draws far less: 0.634 uA at ff 1.62 V 125 C, 0.046 uA at ss 1.62 V 125 C with low resistance and capacitance, 0.0023 uA at ff 1.98 V -40 C with high resistance and capacitance and 0.0012 uA at ss 1.62 V -40 C, each the larger of the two data states (``signoff sim signoff/regfile_capacitance.toml leakage --corner CORNER``).

CI time on two cores
--------------------

With the whole block, extracted with wire resistance, and its bitline-short fault, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 28b91f1 with an empty HOME ended green in 14 min 20 s of wall time and 23.4 CPU-minutes, within the plan's 90 core-minutes. Within it, ``signoff run signoff/regfile.toml`` took 13.5 min of wall time and 22.1 CPU-minutes, of which the specification rows took 625 s and the three faults 181 s, and ``signoff run signoff/primitives.toml`` took 0.4 min and 0.4 CPU-minutes, side by side.

With the decoders, the control cell and the decode bench at the five table corners, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 776a34e with an empty HOME ended green in 10 min 49 s of wall time and 17.4 CPU-minutes. Within it, ``signoff run signoff/regfile.toml`` took 10.3 min of wall time and 16.5 CPU-minutes, of which the specification rows took 474 s, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.3 CPU-minutes, side by side.

Before the decoders, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit ebfabbd with an empty HOME ended green in 7 min 22 s of wall time and 11.9 CPU-minutes, with the slice, the array and the droop bench's 40 samples at ff_hot. Within it, ``signoff run signoff/regfile.toml`` took 6.9 min of wall time and 11.1 CPU-minutes, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.3 CPU-minutes, side by side.

Before the slice, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 5c21be8 with an empty HOME ended green in 4 min 12 s of wall time and 7.2 CPU-minutes (user and system time of the whole run, from /usr/bin/time). Within it, ``signoff run signoff/regfile.toml`` took 3.7 min of wall time and 6.4 CPU-minutes, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.4 CPU-minutes, side by side. An earlier run at commit f986e08, before the split-gate and bottom-gate forms, took 3 min 55 s and 6.7 CPU-minutes.

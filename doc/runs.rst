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

The slice figures come from ``signoff sim signoff/regfile_study.toml BENCH --corner CORNER`` at commit 46bef48, on the slice that Magic extracts, with nominal models (``--samples 0``) unless a row names its samples. The runs without the keeper apply tests/cases/slice/no_keeper.patch to a copy of the same commit. The read ports have changed since (section Read access, write and bus release), so the slice figures below are those of the ports at commit 46bef48, except where a row names another run.

Read droop
~~~~~~~~~~

The droop figure is the lowest bitline of each evaluate against the sense inverter's trip point. Before the block's timing step it was the bitline at the end of the evaluate, after the keeper had restored it (doc/design_review.rst, W5), and the read ports then had a sense nfet of 0.42 um. The first two rows are from that figure and those ports at commit 46bef48; the third is ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522, with the lowest-point figure and the sense nfet of 0.7 um.

.. list-table::
   :header-rows: 1

   * - Run
     - droop_margin_mv, worst of 40 samples
     - Lowest bitline A in its evaluate (V)
     - Bitline A at the end (V)
   * - ff_hot, with the keeper, end-of-evaluate figure
     - 978.5
     - 1.651 to 1.656
     - 1.980
   * - ff_hot, without the keeper, end-of-evaluate figure
     - 635.5
     - 1.582 (nominal)
     - 1.582 (nominal)
   * - ff_hot, with the keeper, lowest-point figure, sense nfet 0.7 um
     - 778.4 (sample 31)
     - 1.662 (sample 31)
     -

At commit 46bef48 the sense inverters tripped between 812.0 and 1001.4 mV over the 40 samples at ff_hot (sigma 42 mV), so most of the spread of the figure comes from the trip point. The wider sense nfet lowers the trip point, which widens the margin for a given bitline, and the lowest point lies below the end of the evaluate, which narrows it; the worst sample's trip point is 883 mV.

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

rf_8x8 measures 70.46 x 59.11 um, 4164.9 um2 for 64 bits or 65.1 um2 a bit (signoff's rf_8x8.area_um2 in the CI run at commit bfe3522). It grew from 67.74 x 59.11 um (4004.1 um2, commit 28b91f1) when the read ports took 31 columns in place of 27 for their wider output devices, and the control cell grew with them to 23.12 um (section Read access, write and bus release). ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522 passes drc, lvs and pex (1080.95 fF of wiring, with wire resistance) on rf_8x8, and catches the faults read_bitlines_shorted (lvs) and tap_strip_deleted (make check-layout). An earlier CI run at commit 28b91f1, before the timing step, found 1397 devices and 633 nets in LVS, and ``make check-layout`` the guard ring closed around the core, every p diffusion within 9.703 um of an n tap and every n diffusion within 8.850 um of a p tap, against 15 um; the figures of the current layout are not recorded here.

Standby current
~~~~~~~~~~~~~~~

benches/leakage.sp (typed out by benches/leakage_deck.py) holds the whole block with both clocks and rfen low, once with every word and input latch at 0 and once at 1. It runs on the block extracted with wire resistance, under the KLU solver, with the stored words preloaded by .ic and a transient of 5 ns without uic, whose last point gives the currents. The group currents come from copies of one slice's cells, the decoders and the control cell on supplies of their own, the slice's multiplied by eight. The figures are ``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522 at ff_hot.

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
     - 0.160
     - 0.160
     - 0.5
   * - Whole block
     - 0.889
     - 0.906
     - 5.0 (standby_leakage)

The groups add up to the whole block within 1 nA. The control cell draws 0.160 uA where it drew 0.117 uA before the timing step, because its wider clock and enable drivers hold more pfet width off. Before, ngspice's default solver found no operating point of the rc block within 5 minutes, and the run stood on the block extracted with capacitance only: 0.846 and 0.863 uA at commit 28b91f1 (``signoff sim signoff/regfile_capacitance.toml leakage --corner ff_hot``). The cause was in the bench: gmin stepping dropped the .nodeset lines and left bitcells at their metastable point (doc/design_review.rst, V2).

At the crossings (``signoff sim signoff/regfile_study.toml leakage --corner CORNER`` at commit bfe3522, on the rc block) the block draws 0.663 uA at ff 1.62 V 125 C, 0.048 uA at ss 1.62 V 125 C with low resistance and capacitance, 0.0023 uA at ff 1.98 V -40 C with high resistance and capacitance and 0.0012 uA at ss 1.62 V -40 C, each the larger of the two data states.

Read access, write and bus release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/access.sp and benches/write.sp run on rf_8x8 as signoff extracts it with wire resistance, under ngspice's KLU solver, with the stored words, bitlines, input latches and buses preloaded by .ic and steps of at most 250 ps, with trtol=0.1 in the access bench and trtol=1 in the write bench (sections Sign-off cost and Liberty). Each runs two evaluations with clk2 high for 4 ns and the inputs changing 1 ns after clk2 falls, and puts 50 fF on every output. read_access is the latest of eight reads (read 0 and read 1 on words 0 and 7, bits 0 and 7, both ports) from clk2 at 50% to the output past 90% or 10% of VDD. bus_release is clk2 falling at 50% to both output devices of every measured bit off (pull-up gate above 90% and pull-down gate below 10% of VDD until the window ends), and wordline_fall clk2 falling to every addressed read wordline below 10%. write_completion is the write wordline at 50% to the later stored node within 10% of its rail.

At a step of 10 ps the access bench took 10 min 22 s of CPU for one corner. At tt it gave 1.933 ns and a release of 0.840 ns where the 50 ps step gives 1.936 and 0.848 ns (the layout of commit 0005669), so the benches then stepped at 50 ps (doc/design_review.rst, W1).

Attempts at the read path
^^^^^^^^^^^^^^^^^^^^^^^^^

Each attempt is a sizing of the read ports and the control cell. Attempts 1 and 2 were trees that were not committed; attempt 3 is commit 5e7b00a. Each row is ``signoff sim signoff/regfile_study.toml access --corner ss_hot,ss_cold --samples 0`` on that tree. The share is the part of read_access at ss_hot taken from the read wordline at 50% to the sense output at 50%, the bitline and sense stages, which a weak read stack lengthens.

.. list-table::
   :header-rows: 1

   * - Attempt
     - read_access ss_hot (ns)
     - bus_release ss_hot (ns)
     - read_access ss_cold (ns)
     - wordline_fall ss_cold (ns)
     - Share of bitline and sense at ss_hot
   * - 0. The block of commit 0005669
     - 2.629
     - 1.179
     - 3.085
     - 0.945
     - 0.23
   * - 1. clk2 inverter of two fingers and CLK2B driver of six; output enable drivers of two fingers with a wider enable NAND3; in the read ports an output pfet of four fingers of 0.8 um and an output nfet of two of 0.7 um, NAND and NOR nfets of 0.7 um and the NAND's enable pfet of 0.8 um (31 columns in place of 27)
     - 2.096
     - 0.693
     - 2.406
     - 0.833
     - not taken
   * - 2. Attempt 1 with a sense nfet of 0.7 um in place of 0.42 um, which lowers the sense trip point
     - 2.111
     - 0.693
     - 2.420
     - 0.833
     - not taken
   * - 3. Attempt 2 with one shared complement stage for both output-enable complement drivers (doc/design_review.rst, W4)
     - 2.111
     - 0.729
     - 2.423
     - 0.832
     - 0.30

Attempts 1 and 2 meet the rows alike. Attempt 2 was kept because its lower trip point moves delay into the bitline stage, where a weak read stack shows, and widens the droop margin. At ss_hot attempt 3 spends 0.782 ns from clk2 to the read wordline, 0.281 ns from the wordline to the bitline at 50%, 0.346 ns to the sense output at 50%, 0.182 ns to the output pfet's gate at 50% and 0.520 ns to the output at 90%; attempt 0 spent 0.913, 0.276, 0.328, 0.209 and 0.903 ns.

Table corners
^^^^^^^^^^^^^

``signoff run signoff/regfile.toml`` in the CI run at commit bfe3522, on the rc block:

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access (ns)
     - read 0 (ns)
     - bus_release (ns)
     - wordline rise (ns)
     - wordline_fall (ns)
     - write_completion (ns)
     - write 0 (ns)
     - Highest unselected write wordline (% of VDD)
     - Highest read wordline in a write (% of VDD)
   * - tt
     - 1.542
     - 1.204
     - 0.550
     - 0.579
     - 0.565
     - 0.383
     - 0.343
     - 1.342
     - 1.003
   * - ss_hot
     - 2.112
     - 1.748
     - 0.728
     - 0.782
     - 0.756
     - 0.570
     - 0.526
     - 1.456
     - 1.183
   * - ff_cold
     - 1.116
     - 0.841
     - 0.411
     - 0.416
     - 0.422
     - 0.271
     - 0.239
     - 1.321
     - 0.965
   * - sf
     - 1.645
     - 1.244
     - 0.576
     - 0.614
     - 0.577
     - 0.378
     - 0.321
     - 1.226
     - 0.817
   * - fs
     - 1.494
     - 1.205
     - 0.536
     - 0.563
     - 0.562
     - 0.408
     - 0.383
     - 1.484
     - 1.193

Every read and write ends at its value (write_errors 0, eight reads and four writes timed at each corner). read_access keeps 0.888 ns of its 3 ns at ss_hot, write_completion 0.930 ns of its 1.5 ns, and the release and the wordline fall keep 0.272 and 0.244 ns of the 1 ns before the inputs change.

Crossings
^^^^^^^^^

``signoff sim signoff/regfile_study.toml access write leakage --corner ss_cold,ff_low_hot,ss_hot_low_rc,ff_cold_high_rc --samples 0`` at commit bfe3522 (the design of commit 5e7b00a):

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access (ns)
     - read 0 (ns)
     - bus_release (ns)
     - wordline_fall (ns)
     - write_completion (ns)
     - Highest unselected write wordline (% of VDD)
     - standby current (uA)
   * - ss 1.62 V, -40 C, high RC (ss_cold)
     - 2.423
     - 1.821
     - 0.864
     - 0.833
     - 0.623
     - 0.965
     - 0.0012
   * - ff 1.62 V, 125 C, low RC (ff_low_hot)
     - 1.493
     - 1.201
     - 0.531
     - 0.555
     - 0.366
     - 1.387
     - 0.663
   * - ss 1.62 V, 125 C, low RC (ss_hot_low_rc)
     - 2.110
     - 1.747
     - 0.729
     - 0.756
     - 0.568
     - 1.464
     - 0.048
   * - ff 1.98 V, -40 C, high RC (ff_cold_high_rc)
     - 1.116
     - 0.841
     - 0.411
     - 0.422
     - 0.270
     - 1.311
     - 0.0023

Every row holds at the crossings, and nothing needed mending there. read_access at ss_cold, the slowest corner, keeps 0.577 ns of its 3 ns, and the release and the wordline fall keep 0.136 and 0.167 ns of the 1 ns before the inputs change. The run at ss_hot_low_rc gives the same figures as ss_hot within 1 ps, because signoff extracts the wires once and its res and cap corners change only the kit's resistor and capacitor models (doc/design_review.rst, W6).

Capacitance-only block
^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/regfile_capacitance.toml access --corner tt,ss_hot --samples 0`` at commit bfe3522 runs the same bench on the block extracted with capacitance only. The ratios are the late derates that the Liberty step will take (doc/design_review.rst, R15).

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access, capacitance only / rc (ns)
     - Ratio
     - bus_release, capacitance only / rc (ns)
     - Ratio
   * - tt
     - 1.345 / 1.542
     - 1.15
     - 0.484 / 0.550
     - 1.14
   * - ss_hot
     - 1.906 / 2.112
     - 1.11
     - 0.659 / 0.728
     - 1.10

Wire corners
^^^^^^^^^^^^

The kit's interconnect corners put metal 1 at 1.33 times its nominal resistance and 1.15 times its coupling capacitance at their maximum. signoff does not vary the extracted wires, so benches/wire_corner.py copied the access runs at ss_hot (the nominal run of the spread above) and at ss_cold (the crossings run above) with every extracted wire resistor times 1.33 and every wire capacitor times 1.15, and each copy ran again with plain ngspice and the start-up file of signoff's run (``SPICE_USERINIT_DIR=build/study/spread/spice ngspice -b run.sp`` in the copy), followed by the access post script. A copy with both factors at 1 gives the figures of the signoff run exactly (2.110, 0.729 and 0.756 ns at ss_hot), which rules out the set-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access (ns)
     - read 0 (ns)
     - bus_release (ns)
     - wordline rise (ns)
     - wordline_fall (ns)
   * - ss_hot, wires at nominal
     - 2.110
     - 1.747
     - 0.729
     - 0.782
     - 0.756
   * - ss_hot, wires at R x 1.33 and C x 1.15
     - 2.292
     - 1.871
     - 0.791
     - 0.857
     - 0.828
   * - ss_cold, wires at nominal
     - 2.423
     - 1.821
     - 0.864
     - 0.911
     - 0.833
   * - ss_cold, wires at R x 1.33 and C x 1.15
     - 2.640
     - 1.967
     - 0.939
     - 1.003
     - 0.920

With every wire at its worst at once, which overstates a real die, every row still holds: read_access keeps 0.360 ns of its 3 ns at ss_cold, and the release and the wordline fall keep 0.061 and 0.080 ns of the 1 ns before the inputs change. The release at ss_cold with the worst wires has the least margin of any figure of this section.

Spread of access
^^^^^^^^^^^^^^^^

``signoff sim signoff/regfile_study.toml access --corner ss_hot --samples 40`` at commit bfe3522 (row read_access_spread, 40 mismatch samples with fixed seeds) gives read_access from 2.081 to 2.180 ns, a mean of 2.129 ns and a standard deviation of 0.025 ns, against 2.110 ns for the nominal run of the same command. The worst sample (12) keeps 0.820 ns of the 3 ns. bus_release over the same samples runs from 0.706 to 0.775 ns, which the post script printed again from each sample's folder.

Planted faults
^^^^^^^^^^^^^^

Each fault was applied to a copy of commit 5e7b00a, built with make views and run with ``signoff sim signoff/regfile.toml access --corner tt,ss_hot`` (or write) in the copy. Both are listed misses in signoff/pending, and their [[fault]] entries run at a release only (release = true).

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - tt, drawn / fault (ns)
     - ss_hot, drawn / fault (ns)
     - Limit (ns)
   * - read_stack_half_width (both read stacks of every bitcell at half width)
     - read_access
     - 1.542 / 1.647
     - 2.112 / 2.337
     - 3.0
   * - write_access_double_length (both write access devices at twice their length)
     - write_completion
     - 0.383 / 0.446
     - 0.570 / 0.649
     - 1.5

The halved stacks add 0.225 ns at ss_hot and 0.105 ns at tt. The wordline rises 0.029 ns sooner in the fault's copy, because its stacks load the wordline with half the gate.

Stage estimate at tt
^^^^^^^^^^^^^^^^^^^^

read_access at tt is compared with a stage-effort estimate of the read of a 1, with d = tau (f + p), tau = 20.7 ps and p = 0.38 of the reference inverter (section Delay from clk2 to a wordline), and the gate loads at 8.44 fF/um2 of gate. The wire loads are the extracted capacitances of the nets in the tt run of the access bench on the tree of attempt 3 (``signoff sim signoff/regfile_study.toml access --corner tt,ss_hot,ss_cold,ff_cold,sf,fs --samples 0`` before it was committed as 5e7b00a, with 50 ps steps); that run's folder was not kept, and its tt figure, 1.541 ns, is 1 ps from the CI run's at commit bfe3522. The bitline counts the wire, the stack and precharge junctions and the sense gates, and the output stage goes to 90% rather than 50%, ln 10 / ln 2 = 3.32 times its 50% delay. The simulated stage delays are the crossings at 50% of each stage's node in the same run, the output at 90%.

.. list-table::
   :header-rows: 1

   * - Stage
     - Drive against the reference
     - Load (fF)
     - Estimate (ps)
     - Simulated (ps)
   * - clk2 inverter in rf_control, falling (two nfets 0.7)
     - 3.33
     - 12.6 of CLK2B driver gates + 5.36 of wire
     - 103
     - 579 for the four stages to the wordline
   * - CLK2B driver, rising (six pfets 0.8)
     - 11.4
     - 50.4 of 24 gate inputs + 37.8 of wire
     - 144
     -
   * - Wordline gate, falling (three nfets 0.7 in series, p = 1.13)
     - 0.56
     - 2.10 of driver gates + 3.78 of wire
     - 211
     -
   * - Wordline driver, rising (pfet 0.8)
     - 1.90
     - 8.51 of eight read-stack gates + 8.33 of wire
     - 165
     -
   * - Read stack on the bitline, falling (two nfets 0.84 in series)
     - 1.0
     - 10.7 of wire + 5.7 of junctions and sense gates
     - 299
     - 180
   * - Sense inverter, rising (pfet 0.42)
     - 1.0
     - 6.2 of keeper, NAND and NOR gates + 3.27 of wire
     - 176
     - 257
   * - Output NAND, falling (two nfets 0.7 in series, p = 0.76)
     - 0.83
     - 4.86 of output pfet gates + 2.33 of wire
     - 168
     - 111
   * - Output pfet into 50 fF, rising to 90% (four pfets 0.8)
     - 7.62
     - 50 + 3.08 of wire
     - 436
     - 414
   * - Total
     -
     -
     - 1702
     - 1541

The estimate is 1.10 times the simulated read access, close enough to catch a factor of 2. The first four stages add up to 623 ps against 579 ps simulated. The simulated bitline stage ends where the bitline crosses half the supply, but the sense inverter, with its nfet of 0.7 um, trips lower, so the rest of the bitline's fall counts in the simulated sense stage. The two stages together are 475 ps in the estimate and 437 ps simulated.

Pattern and all-words run
~~~~~~~~~~~~~~~~~~~~~~~~~

benches/pattern.sp and benches/all_words.sp are typed out by benches/pattern_deck.py from tests/cases/pattern/corner_words.mem and tests/cases/pattern/all_words.mem, and rapidports.measure.pattern judges them. Both run on the rc block. Until commit ea92413 they preloaded the stored words with .ic and probed the output devices, wordlines and precharges inside the block; from that commit they reach the block through its pins alone (section The pattern on the block's pins, below), and the records of this section before it name their commits. The pattern runs in 7 ns cycles: the inputs change as clk1 rises, clk1 stays high for 2 ns, clk2 rises 0.5 ns after clk1 falls and stays high for 3.5 ns, and the next cycle starts 1 ns after clk2 falls. The buses are sampled 3 ns after clk2 rises. The all-words run, at tt alone, runs in 4.5 ns cycles (clk1 for 1 ns, a gap of 0.3 ns, clk2 for 2.2 ns, 1 ns before the next cycle) and samples 2 ns after clk2 rises. Each bus carries 50 fF and 50 kOhm to a bias source at the rail opposite the level it holds.

Cycle
^^^^^

Three cycles were run (the runs below, each on the tree named):

.. list-table::
   :header-rows: 1

   * - Cycle
     - Phases (ns): clk1, gap, clk2, to the next cycle; inputs change
     - Result
   * - 5.5 ns
     - 1.0, 0.3, 3.2, 1.0; as clk1 rises
     - fails: at ss_hot (and ss_hot_low_rc) 12 bits, at the ss_cold crossing 50 bits; passes at tt, ff_cold, sf, ff_low_hot and ff_cold_high_rc (tree of commit 545667f before its deck was changed, not committed)
   * - 10 ns, the block's own
     - 3.0, 1.0, 4.0, 1.0; 1 ns before clk1 rises
     - passes at the five table corners and the four crossings (tree of commit 545667f)
   * - 7 ns
     - 2.0, 0.5, 3.5, 1.0; as clk1 rises
     - passes at the five table corners and at ss_cold (tree of commit 043b3e6 with this cycle, steps of at most 250 ps)

In the 5.5 ns cycles the write of word 7 in cycle 2 lost at ss_hot the four bits that had to turn to 1, so 12 reads of word 7 failed, and at ss_cold 50 read bits failed, most of them reads of 1 that had reached only 0.72 to 0.93 V at the sample. A copy of the ss_hot run with steps of 20 ps and more probes shows the write's cause: the input latch clock LAT starts to rise 0.4 ns after clk1 and takes about 0.9 ns from 10% to 90%, the input select SEL settles 1.3 ns after rfs changes, and the latch node of bit 1 reaches only 0.74 V before LAT falls again, so the latch keeps the old word. The cause of the slow reads at ss_cold was not traced (doc/design_review.rst, X1). The 7 ns cycle keeps clk1 high for 2 ns after rfs and the data change, 2.5 ns of address and control setup before clk2 rises, the sample 3 ns after clk2 rises with 0.5 ns to spare, and 1 ns for the release and the wordline fall. It is the cycle that the datasheet states for the pattern. The cost of a run follows its clock edges more than its length: at tt the 7 ns deck took 569 s of CPU against 710 s for the 10 ns deck, both with steps of at most 250 ps and the machine's other cores busy.

Table corners
^^^^^^^^^^^^^

``signoff run signoff/regfile.toml`` in the CI run at commit 7eb1e16, on the rc block, in 7 ns cycles:

.. list-table::
   :header-rows: 1

   * - Corner
     - mismatches of 128
     - hiz_errors of 128
     - precharge_overlap (ns)
     - release (ns)
   * - tt
     - 0
     - 0
     - 0
     - 0.615
   * - ss_hot
     - 0
     - 0
     - 0
     - 0.866
   * - ff_cold
     - 0
     - 0
     - 0
     - 0.460
   * - sf
     - 0
     - 0
     - 0
     - 0.637
   * - fs
     - 0
     - 0
     - 0
     - 0.610

The all-words run in the same CI run, at tt in 4.5 ns cycles, gives 0 mismatches of 128 bits and 0 high-impedance errors of 128, with a release of 0.698 ns read with trtol=20. The release that the pattern prints is compared with a second simulation, the access bench's bus_release in the same CI run: 0.615 against 0.551 ns at tt. The two benches drive different words through different time steps, and the pattern's reads late (X3 in doc/design_review.rst), but they agree far closer than a factor of 2 and in the sense of the edge.

Crossings
^^^^^^^^^

The crossings ran with the 10 ns deck, ``signoff sim signoff/regfile_study.toml pattern --corner ss_cold,ff_low_hot,ss_hot_low_rc,ff_cold_high_rc --samples 0`` on the tree of commit 545667f, and ss_cold again with the 7 ns deck at steps of at most 250 ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - mismatches of 128
     - hiz_errors of 128
     - precharge_overlap (ns)
     - release (ns)
   * - ss 1.62 V, -40 C, high RC (ss_cold), 10 ns
     - 0
     - 0
     - 0
     - 0.961
   * - ss_cold, 7 ns
     - 0
     - 0
     - 0
     - 0.937
   * - ff 1.62 V, 125 C, low RC (ff_low_hot), 10 ns
     - 0
     - 0
     - 0
     - 0.599
   * - ss 1.62 V, 125 C, low RC (ss_hot_low_rc), 10 ns
     - 0
     - 0
     - 0
     - 0.866
   * - ff 1.98 V, -40 C, high RC (ff_cold_high_rc), 10 ns
     - 0
     - 0
     - 0
     - 0.459

The pattern passes at every crossing it ran at. The deck's final settings of the time step (below) were not run at the crossings. The release at ss_cold reads late like every release of the pattern (X3 in doc/design_review.rst); the access bench gives 0.864 ns there. The 10 ns run of ``signoff sim signoff/regfile.toml pattern all_words --corner tt,ss_hot,ff_cold,sf,fs`` also ran the all-words sequence at all five table corners, and it passed at each (0 mismatches and 0 high-impedance errors), where its rows ask for tt alone.

Time step
^^^^^^^^^

The cost of an rc run is the factorisation of its matrix: at ss_hot the 10 ns pattern deck made 5673 Newton iterations over 1340 time points, and 575 of its 672 s went into factoring (``rusage all``). Runs of the pattern at tt on one core, with the machine's other cores busy, compare the settings (copies of the signoff run folder, ``SPICE_USERINIT_DIR=build/study/spread/spice ngspice -b run.sp``, and the pattern post script; CPU from /usr/bin/time):

.. list-table::
   :header-rows: 1

   * - Deck and setting
     - CPU (s)
     - Time points
     - mismatches, hiz_errors, overlap
     - release_ns
   * - 5.5 ns, steps of at most 50 ps
     - 981
     -
     - 0, 0, 0
     - 0.562
   * - 5.5 ns, at most 250 ps, trtol=1
     - 863
     -
     - 0, 0, 0
     - 0.563
   * - 5.5 ns, at most 250 ps
     - 548 (deck to post log in the signoff run)
     -
     - 0, 0, 0
     - 0.612
   * - 7 ns, at most 250 ps
     - 569
     - 1071
     - 0, 0, 0
     - 0.617
   * - 7 ns, tstep 200 ps, at most 1 ns
     - 534
     - 987
     - 0, 0, 0
     - 0.617
   * - 7 ns, at most 250 ps, abstol=1e-10, vntol=1e-5
     - 549
     - 1071
     - 0, 0, 0
     - 0.617
   * - 7 ns, at most 1 ns, trtol=20
     - 496
     - 858
     - 0, 0, 0
     - 0.735

Every setting gives the same verdicts. The pattern takes tstep 200 ps, steps of at most 1 ns and abstol=1e-10 with vntol=1e-5 at ngspice's default trtol, whose release reads about 0.06 ns late at tt against 50 ps steps. The all-words run, which has no timing row, also takes trtol=20. Gear integration (743 s against 682 s at ss_hot) and reltol=2e-3 (570 s against 548 s) cost more.

For the access bench, on copies of the CI run at commit bfe3522:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - read_access, bus_release, wordline rise, wordline_fall at tt (ns)
   * - Steps of at most 50 ps (the CI run)
     - 215
     - 1.542, 0.550, 0.579, 0.565
   * - 50 ps, noopiter
     - 197
     - 1.542, 0.550, 0.579, 0.565
   * - At most 100 ps
     - 165
     - 1.561, 0.573, 0.588, 0.583
   * - At most 250 ps
     - 130
     - 1.578, 0.592, 0.623, 0.624
   * - At most 250 ps, trtol=3
     - 137
     - 1.547, 0.563, 0.592, 0.596
   * - At most 250 ps, trtol=1
     - 174
     - 1.546, 0.549, 0.588, 0.557

At ss_hot, steps of at most 250 ps with trtol=1 and noopiter give read_access 2.130, bus_release 0.740 and wordline_fall 0.764 ns in 144 s, against 2.112, 0.728 and 0.756 ns in the CI run's 232 s. noopiter, which starts the operating point from gmin stepping where KLU's first Newton solve fails anyway, changes no figure and saves about 20 s a run. So from commit 545667f the access and write benches took steps of at most 250 ps with trtol=1 and noopiter; from commit de646ff the access bench takes trtol=0.1 (section Liberty). In the CI runs at commits 043b3e6 and bfe3522 the two settings give the figures below (each pair is the new setting at commit 043b3e6, then 50 ps steps at commit bfe3522):

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access (ns)
     - bus_release (ns)
     - wordline_fall (ns)
     - write_completion (ns)
   * - tt
     - 1.553 / 1.542
     - 0.550 / 0.550
     - 0.556 / 0.565
     - 0.419 / 0.383
   * - ss_hot
     - 2.122 / 2.112
     - 0.741 / 0.728
     - 0.759 / 0.756
     - 0.620 / 0.570
   * - ff_cold
     - 1.118 / 1.116
     - 0.402 / 0.411
     - 0.410 / 0.422
     - 0.269 / 0.271
   * - sf
     - 1.658 / 1.645
     - 0.574 / 0.576
     - 0.574 / 0.577
     - 0.404 / 0.378
   * - fs
     - 1.497 / 1.494
     - 0.542 / 0.536
     - 0.556 / 0.562
     - 0.431 / 0.408

The access figures move by at most 13 ps, in either direction. write_completion, the time to reach 10% of the rail on a slow tail, reads up to 50 ps (9%) late with the longer steps, on the safe side of its 1.5 ns limit. Every row holds with both settings.

Clock gap after a write
^^^^^^^^^^^^^^^^^^^^^^^

benches/clock_gap.sp writes 0x55 into word 0, which holds 0xAA, with md at 0xAA waiting at the input latch, and clk1 then rises gap ns after clk2 falls (50% to 50%). rapidports.measure.clock_gap counts the bits of word 0 that do not end at the written value (write_errors), and checks that the latch did take the opposite word. ``signoff sim signoff/regfile_study.toml clock_gap --corner tt,ss_hot,ff_cold,sf,fs --at gap=0,0.1,0.2,0.3,0.4,0.6`` and ``--at gap=-0.2,-0.4,-0.6`` at the tree of this step:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gaps of 0 to 0.6 ns
     - Overlap of 0.2 ns (gap -0.2)
     - Overlap of 0.4 ns
     - Overlap of 0.6 ns
   * - tt
     - no error
     - no error
     - 4 bits
     - 4 bits
   * - ss_hot
     - no error
     - no error
     - no error
     - no error
   * - ff_cold
     - no error
     - no error
     - 4 bits
     - 8 bits
   * - sf
     - no error
     - no error
     - 4 bits
     - 4 bits
   * - fs
     - no error
     - no error
     - no error
     - 4 bits

The least gap from clk2 falling to clk1 rising is therefore 0 at every table corner: the clocks must not overlap, and a write survives an overlap of 0.2 ns at every corner. At a gap of 0 the write wordline is still at the full supply when clk1 rises, so it is the delay from clk1 through the latch and the write drivers, not the wordline fall, that protects the word. The datasheet and the Liberty state a least gap of 0 with this margin.

Bitline-short fault in the pattern
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

tests/faults/read_bitlines_shorted.patch was applied to a copy of the tree of commit 545667f, built with make gds netlist, and ``signoff sim signoff/regfile.toml pattern --corner tt`` ran in the copy. signoff extracted the shorted layout, but under a layout fault it names only the nets labelled in the top cell, so the bench's .ic lines for the stored words found no node and ngspice stopped with '.ic syntax error' before the transient. The pattern now reaches the block through its pins alone, and the entry's run through the release check is in section The pattern on the block's pins, below. Its LVS entry catches the short in every CI run.

CPU of the pattern in CI
^^^^^^^^^^^^^^^^^^^^^^^^

With the pattern at five corners and the all-words run, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 7eb1e16 with an empty HOME ended green in 47 min 21 s of wall time and 90.8 CPU-minutes (/usr/bin/time), with the machine otherwise idle, inside the bound of 50 minutes by 2 min 39 s. Within it ``signoff run signoff/regfile.toml`` took 46.4 min of wall time and 89.6 CPU-minutes, of which the specification rows took 2633 s and the faults 152 s. The pattern's five runs took 460 to 606 s each, 42.0 CPU-minutes or 46% of the whole, and the all-words run 417 s, 7.0 CPU-minutes or 8%; the access runs took 115 to 132 s and the write runs 106 to 157 s. The levers were the release entries of the three timing faults, the access and write benches' steps of at most 250 ps with trtol=1 and noopiter, the pattern's 7 ns cycle with the inputs changing as clk1 rises, and the pattern's and all-words run's long steps and looser tolerances (doc/design_review.rst, X4). The same CI at commit 043b3e6, with the 10 ns pattern and steps of at most 250 ps, was stopped after 49 minutes, still running the pattern while six other cores of the machine ran studies.

The pattern on the block's pins
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

From commit ea92413 the pattern and the all-words decks name no net inside the block: no .ic and no probe, as a bench must that a layout fault reaches. Every word that they read, they write first. Before the first cycle each bus's weak bias holds it at 0, and from commit 145500e each run starts from power-up, every source ramped from 0 in 0.4 ns with uic, before clk1 first rises at 0.5 ns. The post script judges everything on the buses. After each read, a bus that has not moved 1% of the supply towards its bias rail when the next clk1 passes 10% is still driven, which counts as a mismatch, and the distance moved, with the 2.5 ns time constant of the 50 kOhm bias and the 50 fF load, gives bus_release_ns. The access bench now probes the output devices of all sixteen buses, both precharges and all sixteen read wordlines, and makes the figures all_buses_release_ns and precharge_overlap_ns, which the rows pattern_release and pattern_precharge_overlap take.

``make release-check`` in a clean clone of commit 145500e (``signoff run signoff/regfile.toml --release`` on eight cores) ran every row at its corners on the rc block. The figures of the pattern and of the access bench that took over its inner rows:

.. list-table::
   :header-rows: 1

   * - Corner
     - mismatches of 128
     - hiz_errors of 128
     - Bus-level release in the pattern (ns)
     - pattern_release: all sixteen buses in the access bench (ns)
     - bus_release in the access bench (ns)
     - pattern_precharge_overlap (ns)
   * - tt
     - 0
     - 0
     - 0.623
     - 0.552
     - 0.550
     - 0
   * - ss_hot
     - 0
     - 0
     - 0.725
     - 0.743
     - 0.741
     - 0
   * - ff_cold
     - 0
     - 0
     - 0.511
     - 0.402
     - 0.402
     - 0
   * - sf
     - 0
     - 0
     - 0.641
     - 0.575
     - 0.574
     - 0
   * - fs
     - 0
     - 0
     - 0.613
     - 0.543
     - 0.541
     - 0

The all-words run at tt in the same run gives 0 mismatches of 128 bits, 0 high-impedance errors of 128 and a bus-level release of 0.589 ns. The bus-level release of the pattern is a second simulation of the release, on the buses alone and in another sequence of reads: it lies 0.018 to 0.109 ns from the access bench's timing of the output devices, on both sides of it, as its two sources of error allow (doc/design_review.rst, Y2), and never near a factor of 2. At ss_hot it reads 0.018 ns early, where a driver still partly on lets the bus move. QA[4] or QB[4] sets pattern_release at every corner, at most 2 ps after the latest of the bits 0 and 7 that bus_release measures.

Without a preload the pattern costs more. At tt, each run alone on one core of an otherwise idle machine (section Sign-off cost, below), the pattern took 489.3 s of CPU and 4501 Newton iterations with the .ic preload of commit 8b87ec3, 541.1 s and 4759 iterations on the pins with its operating point found through gmin stepping, where the unwritten bitcells sit at their metastable point and draw 0.29 mA from the supply, and 490.2 s and 4537 iterations from power-up. Every one of the three gives 0 mismatches and 0 high-impedance errors at tt, and the power-up deck gives the same at ss_hot, ff_cold, sf and fs in runs of the tree of commit 145500e outside signoff, five at once on one machine.

The same release check ran the planted faults with release = true through signoff's fault mechanism, each in a patched copy of the project. Its last line is SIGNOFF FAIL, because signoff/pending holds rows and a release allows none: the tool: row of rf_tap's LVS, and the three listed misses below. It took 65.8 min of wall time and 178.4 CPU-minutes, 2340 times the 4.57 s of the speed reference deck that it ran first.

.. list-table::
   :header-rows: 1

   * - Fault
     - Entry
     - Result
   * - read_bitlines_shorted (RBLA and RBLB of slice 3 joined in the layout)
     - read_bitlines_shorted_pattern, against spec:pattern_mismatches
     - caught: at tt the pattern reads 8 bits wrong, all bit 3 of a word whose bit 3 is 0, read 1 because the other port's read of a stored 1 discharges both joined bitlines (QA[3] in cycles 3, 6, 11 and 15, QB[3] in cycles 4, 9, 14 and 16)
   * - read_bitlines_shorted
     - read_bitlines_shorted, against lvs:rf_8x8 (also in CI)
     - caught
   * - read_stack_half_width
     - read_stack_half_width, against spec:read_access
     - a listed miss: read_access 2.356 ns at ss_hot and 1.659 ns at tt, against 2.125 and 1.546 ns drawn, inside 3 ns
   * - write_access_double_length
     - write_access_double_length_completion, against spec:write_completion
     - a listed miss: write_completion 0.685 ns at ss_hot and 0.504 ns at tt, against 0.621 and 0.418 ns drawn, inside 1.5 ns
   * - write_access_double_length
     - against spec:write_trip (also in CI)
     - a listed miss, as before
   * - tap_strip_deleted and verilog_write_drives_bus
     - against make check-layout and make check-verilog (also in CI)
     - caught

Hand-over views
---------------

``make lef`` writes build/lef/rf_8x8.lef from the layout with rapidports.views.lef: CLASS BLOCK, a size of 70.46 by 59.11 um, the 45 pins each on its metal 3 shape in the symbol's order, the read buses as OUTPUT TRISTATE, and every other shape of li1 and metals 1 to 3 as an obstruction. signoff's lef check passes it in the CI run at commit 7eb1e16: 45 pins, the size, and no piece of metal under no PIN or OBS.

``make verilog`` writes build/verilog/rf_8x8.v from src/rapidports/views/templates/rf_8x8.v.j2 and, from commit e7f9fe8, a specify block with the Liberty's clk2-to-output and disable delays at the access bench's point, min:typ:max from ff_cold, tt and ss_hot; from that commit a read with no clk1 pulse since the last read gives x, as the transistors do. ``make check-verilog``, after signoff in make test, runs the pattern file and the all-words sequence on it in Icarus with the benches' timing and compares every sampled bit, z included, with the samples that the pattern post script of the same signoff run wrote to build/samples: the pattern at the five table corners and the all-words run at tt, 1536 bits in all. In the CI run at commit 7eb1e16 all 1536 agree, and the planted fault verilog_write_drives_bus (tests/faults/verilog_write_drives_bus.patch, a model that drives both buses in write cycles) is caught: 608 of the 1536 bits differ, each a bus driven in Verilog where the transistor run sampled z.

Liberty
~~~~~~~

``make lib`` at commit de646ff (on eight cores) wrote lib/rf_8x8__tt.lib, lib/rf_8x8__ss_hot.lib and lib/rf_8x8__ff_cold.lib and their late derates in lib/rf_8x8__CORNER.sdc, and ran make check-lib-step on them (below), in 63 min 53 s of wall time and 321 CPU-minutes (/usr/bin/time). ``signoff sim signoff/regfile_characterise.toml characterise`` ran rapidports.views.characterise on rf_8x8 extracted with wire resistance, the netlist of the block benches. At each corner it runs eighteen read runs, one for each clk2 transition (0.05, 0.1 and 0.4 ns from 10% to 90%), load on every output (0.01, 0.05 and 0.15 pF) and pair of stored words. Each is the access bench's two evaluations with the access bench's solver settings, steps of at most 250 ps and trtol=0.1 (below). Words 0 and 7 hold 0x00 and 0xff in one run of each pair and the access bench's 0x55 and 0xaa in the other, and the ports read them one way and then the other, so that each of the 16 outputs reads a 0 and a 1 in every run. Each table takes the later of the two runs. One more run raises each input in turn with the block idle, for the pin capacitances, and one run for each data state of the leakage bench gives the leakage. The ngspice runs of the characteriser took 5406.8 s of CPU at tt, 4855.4 s at ss_hot and 5785.3 s at ff_cold.

The Liberty's values at the access bench's clk2 transition (0.1 ns) and load (50 fF), the later of QA and QB, against the access bench of the same ``make lib`` (``signoff sim signoff/regfile.toml access``), and the derates, each the access bench's figure over the Liberty's value, 50% to 50%, raised by 2%, rounded up to a thousandth and at least 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - clk2 to output rise / fall (ns)
     - Transition rise / fall (ns)
     - Disable (ns)
     - Access bench rise / fall / bus_release (ns)
     - Access bench transition rise / fall (ns)
     - Late derates rise / fall / disable
   * - tt
     - 1.343 / 1.055
     - 0.345 / 0.298
     - 0.550
     - 1.332 / 1.054 / 0.539
     - 0.343 / 0.294
     - 1.012 / 1.020 / 1.001
   * - ss_hot
     - 1.869 / 1.532
     - 0.428 / 0.433
     - 0.732
     - 1.856 / 1.531 / 0.721
     - 0.427 / 0.429
     - 1.014 / 1.020 / 1.005
   * - ff_cold
     - 0.955 / 0.732
     - 0.271 / 0.219
     - 0.401
     - 0.946 / 0.732 / 0.393
     - 0.272 / 0.217
     - 1.011 / 1.020 / 1.000

Over the grid the clk2-to-output rise at tt runs from 1.216 ns (0.05 ns transition, 10 fF) to 1.665 ns (0.4 ns, 150 fF), and the rise transition from 0.129 to 0.900 ns. The two pairs of words differ by at most 5.4%, in QB's fall transition at the lightest load, where with 0x55 and 0xaa neighbouring bits switch opposite ways: at tt, 0.05 ns and 10 fF, QB falls in 0.140 ns with 0x55 and 0xaa against 0.133 ns with 0x00 and 0xff, while QA's falls agree within 0.2% (0.160 ns). The pin capacitances are 2.7 to 3.0 fF on MD, 5.7 to 6.4 fF on Y, 9.6 to 9.7 fF on CLK2 and 14.2 to 14.3 fF on CLK1. The leakage with every bit at 0 and at 1 is 2.075 and 2.083 nA at tt, 47.75 and 49.48 nA at ss_hot and 2.280 and 2.231 nA at ff_cold. OpenSTA (read_liberty) and Yosys (read_liberty -lib) read all three files with no warning.

The read runs and the access bench take steps of at most 250 ps with trtol=0.1, which makes ngspice's truncation-error control shorten the steps across every edge. With trtol=1 the steps grew to 90 to 220 ps across the output edges, and the transitions at the grid's lightest point read up to 12% long (doc/design_review.rst, Y8). Copies of the characteriser's read deck at tt, 0.05 ns and 10 fF, for both pairs of words, ran on one extraction of the design (``signoff sim`` of a bench that copies its netlist, at commit e76e482), six or eight at a time on eight cores with rapidports.views.characterise.simulate. The wall time is that of the run with 0x00 and 0xff, a rough guide to CPU on a shared machine; each figure is the later of the two pairs:

.. list-table::
   :header-rows: 1

   * - Steps
     - Time points
     - Wall (s)
     - QA / QB fall transition (ns)
     - QA / QB rise transition (ns)
   * - At most 250 ps, trtol=1 (the setting of make lib at commit 85ad83c)
     - 227
     - 181
     - 0.1773 / 0.1500
     - 0.1335 / 0.1169
   * - At most 25 ps, trtol=1
     - 734
     - 349
     - 0.1626 / 0.1418
     - 0.1320 / 0.1161
   * - At most 10 ps, trtol=1
     - 1747
     - 654
     - 0.1592 / 0.1391
     - 0.1287 / 0.1127
   * - At most 5 ps, trtol=1
     - 3434
     - 1186
     - 0.1585 / 0.1384
     - 0.1282 / 0.1122
   * - At most 250 ps, trtol=0.2
     - 369
     - 292
     - 0.1612 / 0.1407
     - 0.1297 / 0.1135
   * - At most 250 ps, trtol=0.1 (taken)
     - 461
     - 346
     - 0.1600 / 0.1395
     - 0.1291 / 0.1128
   * - At most 250 ps, trtol=0.05
     - 579
     - 387
     - 0.1594 / 0.1392
     - 0.1287 / 0.1128
   * - At most 250 ps, trtol=1, reltol=1e-4
     - 464
     - 355
     - 0.1600 / 0.1395
     - 0.1291 / 0.1128

With trtol=0.1 every transition at that point lies within 1% of the run with steps of at most 5 ps, which itself lies within 0.5% of 10 ps, and every delay within 0.1%. With trtol=1 the two pairs of words seemed to differ in QA's fall (0.168 against 0.177 ns); at 10 ps and with trtol=0.1 they agree within 0.3%. The slower entries were never far off: at 0.4 ns and 150 fF with 0x00 and 0xff, trtol=1 gave the transitions within 0.5% (rise) and 1.1% (fall) of steps of at most 10 ps, and trtol=0.2 within 0.2%. The delays there moved by at most 0.7%.

The access bench at tt, in copies of the run folder of ``signoff sim signoff/regfile.toml access`` on the design of commit e76e482 (``ngspice -b`` with signoff's start-up file, CPU from /usr/bin/time, beside other runs), and its post script:

.. list-table::
   :header-rows: 1

   * - Steps
     - CPU (s)
     - read_access (ns)
     - Transition rise / fall (ns)
     - bus_release (ns)
   * - At most 250 ps, trtol=1
     - 143
     - 1.545
     - 0.348 / 0.308
     - 0.550
   * - At most 250 ps, trtol=0.2
     - 214
     - 1.539
     - 0.345 / 0.295
     - 0.540
   * - At most 250 ps, trtol=0.1 (taken)
     - 251
     - 1.537
     - 0.343 / 0.294
     - 0.539
   * - At most 10 ps, trtol=1
     - 614
     - 1.536
     - 0.343 / 0.292
     - 0.539

trtol=0.1 puts the bench within 0.7% of 10 ps steps for 1.75 times the CPU of trtol=1, some 108 s a corner at tt on this machine; CI runs the bench at five corners. trtol=0.2 would have cost 15% less CPU for a fall 0.8% longer at 10 fF in the read runs; one setting for both keeps the table at the bench's point on the bench's figures. The write bench keeps trtol=1.

make check-lib-step (``signoff sim signoff/regfile_characterise.toml step_check --corner tt``, then ``python -m rapidports.views.step_check --compare``) runs the read deck at 0.05 ns and 10 fF with steps of at most 5 ps for both pairs of words and holds the tt Liberty's delays and transitions there within 5% of the later pair. On the Liberty of make lib at commit 85ad83c it failed 3 of 8: QA's fall transition 0.1784 against 0.1586 ns (1.125 times), QB's fall 0.1486 against 0.1384 ns (1.074) and QB's rise 0.1182 against 0.1123 ns (1.053), where the delays lay within 0.7% (19 min 32 s of wall time and 2222 s of CPU, /usr/bin/time, on the tree committed as 2122aa2). On these files it passes 8 of 8 in the make lib run above, the table lying 0.999 to 1.009 times the run.

Second simulation: at tt the Liberty's later rise of 1.343 ns at the bench's point and the access bench's read_rise50_ns of 1.332 ns agree within 0.9%, its fall of 1.055 ns and read_fall50_ns of 1.054 ns within 0.1%, and its rise and fall transitions of 0.345 and 0.298 ns and the bench's 0.343 and 0.294 ns within 1.4%. The two runs come from separate extractions, and the Liberty takes the latest of all 16 outputs where the bench times bits 0 and 7 (tests/test_liberty.py holds the numbers). A swapped edge would be 13 to 27% off.

Each Liberty carries the digest of the views it came from (rapidports.views.digest: the shapes and instances of every cell under rf_8x8 in build/gds/rf_8x8.gds read with klayout.db, and the schematic netlists ``build/netlist/rf_*.spice`` without their comment lines, which hold the schematic's absolute path). It was sha256:c6d569e3...7500b768 in this worktree, in a clean clone of commit b0a7878 (the same design) built on its own, and in a copy of the GDS written again by klayout; a copy with one box of rf_bitcell moved by 5 nm gave another.

``make check-liberty``, run on these files against the rc access runs of the same ``make lib`` (``python -m rapidports.views.check_liberty --access 'build/signoff/regfile.sim.access/spec/access/{corner}/post.log'``), passes with every derated delay between 1.020 and 1.021 times the rc figure and every transition between 0.996 and 1.013 times it. In the clean clone of the CI run at commit 0938130, after that run, ``python -m rapidports.views.check_liberty`` took 0.19 s of CPU (/usr/bin/time). Each derate puts its delay 2% above the rc figure of the same make lib, and ff_cold's disable derate, clamped at 1, does the same, since the Liberty's release of all 16 outputs switching together lies 2.0% after the access bench's; with the spread of the rc figures between CI runs (doc/design_review.rst, Y4) each keeps about 3% below the bound of 5%.

Setup and hold search
^^^^^^^^^^^^^^^^^^^^^

rapidports.views.constraints, the bench constraints of signoff/regfile_characterise.toml, searches the setup and hold of every input at one grid point (clock and data transitions of 0.1 ns, 50 fF on every output) on the netlist of that configuration, the rc block since commit a4663b1 and the capacitance-only block in the run below: each case runs one ngspice fed through a pipe, which alters the moving source before each short transient, and a bisection takes the two ends of a fixed bracket (the top must pass and the bottom fail, or the search is undecided and the run fails) and 7 halvings, a resolution of 0.027 to 0.055 ns. A read passes when every bus bit is past 90% or 10% of VDD 3 ns after clk2 rises, a write when the addressed word holds the new value and every other word its old one at the end of the run. It ran with a copy of signoff/regfile_characterise.toml holding the bench (``signoff sim build/constraints.toml constraints --corner tt,ss_hot,ff_cold --samples 0``, on the tree of commit 83dd8b7 with the module as committed after it), all 21 searches decided at each corner, in 1368, 1407 and 1983 s of ngspice CPU at tt, ss_hot and ff_cold, twelve ngspice runs sharing six cores. The largest value of each pin (ns; setup and hold of ADA, ADB, RFEN and RW against clk2 rising and falling, of MD, Y and RFS against clk1 falling):

.. list-table::
   :header-rows: 1

   * - Pin
     - tt setup / hold
     - ss_hot setup / hold
     - ff_cold setup / hold
   * - ADA
     - -0.117 / -0.938
     - -0.195 / -1.406
     - -0.078 / -0.625
   * - ADB
     - -0.195 / -1.387
     - -0.273 / -2.043
     - -0.117 / -0.949
   * - RFEN
     - -0.234 / -0.500
     - -0.352 / -0.781
     - -0.117 / -0.312
   * - RW
     - -0.234 / -0.594
     - -0.352 / -0.906
     - -0.117 / -0.375
   * - MD, Y
     - 0.031 / 0.375
     - 0.156 / 0.438
     - -0.062 / 0.281
   * - RFS
     - 0.312 / -0.094
     - 0.531 / -0.188
     - 0.156 / -0.062

These are values of the capacitance-only block, shorter than the block with wire resistance needs, and no setup to design to: on the rc block md, y and rfs changing 1 ns before clk1 falls lost a write at ss_hot (doc/design_review.rst, X1), where this table gives at most 0.531 ns. They do not enter the Liberty. The read criterion lets an address or rfen arrive after clk2 rises and still pass, because the bus only has to be valid at the sample, 3 ns after clk2, where the Liberty's clk2-to-output arc assumes the inputs settled: a setup taken from it would give static timing false slack on the output (doc/design_review.rst, Y5). A second calculation of the ADA setup of a read from word 0 to word 7, the address-to-RWLA[7] delay plus RWLA[7] to the last QA bit at 90% less the 3 ns sample, read off separate runs, gives -1.116, -0.290 and -1.700 ns at tt, ss_hot and ff_cold against the search's -1.055, -0.195 and -1.641 ns for that case, so the search does what its criterion says. The write hold of ADA is negative, where the plan expected it to rest on the wordline fall: at tt the address takes 0.83 ns from ADA at 50% to the old WWL[0] falling through 50%, and clk2 falling takes 0.37 to 0.41 ns to bring WWL[7] through 50%, so the decoder is slower than the wordline fall. At -0.94 ns WWL[7] peaked at 71% of VDD and word 7 kept its value; at -0.97 ns it peaked at 77% and every bit of word 7 flipped. That margin rests on the decoder staying slower than the clk2 term, and in these runs clk2 stays high for 4 ns, so the write of the old word had long completed.

Not characterised yet, and listed in signoff/pending as views:liberty: setup and hold, the least pulse widths, the least gaps between the clocks (R20) and the energy of a read and a write. signoff's models check of these files (``regfile_lib:*``) comes with the release check.

Sign-off cost
-------------

Every rc run of the block spends most of its CPU factoring its matrix. A 2 ns run of the access bench at tt with ``rusage all`` gives 13,537 equations with 121,272 nonzeros, of which factoring makes 871,422 more, and about 0.1 s for each factorisation, 80% of the run's CPU. The fill comes from the coupling capacitances that signoff extracts with the wires. In a copy of that run's netlist with every coupling capacitor split into two capacitors to ground, a diagnosis and not a bench, the fill fell to 255,850 and each factorisation took a twelfth of the time; without the 626 resistors above 1 MOhm, which tie the bodies of the devices through the wells, it fell only to 824,822. No setting of a bench changes this matrix, so the levers below cut the count of Newton iterations or the start-up.

Levers
~~~~~~

Each lever ran alone on one core of an otherwise idle machine, on a copy of the run folder of the CI run at commit 8b87ec3 with the deck edited, under signoff's start-up file (``SPICE_USERINIT_DIR=build/signoff/regfile/spice ngspice -b run.sp``), with the CPU from /usr/bin/time and the Newton iterations from ``rusage all``, and its post script ran on the copy. CPU is user and system time. Two runs with the same count of iterations took 507.1 and 541.1 s, so single CPU figures on this machine differ by up to 7% from run to run, while the counts of iterations repeat.

.. list-table::
   :header-rows: 1

   * - Bench at tt and setting
     - CPU (s)
     - Newton iterations
     - Figures
     - Taken
   * - access, steps of at most 250 ps with trtol=1 (CI's setting at that commit)
     - 135.2
     - 1079
     - read_access 1.546, bus_release 0.551, wordline_fall 0.557 ns
     -
   * - access, 0.01 ns of transient (reading the netlist and the operating point alone)
     - 24.2
     - 119
     -
     - a share of 18%
   * - access with bypass=1
     - 141.7
     - 1088
     - unchanged
     - no, it costs more
   * - access with a save line naming only the 60 vectors that its post script reads
     - 136.4
     - 1079
     - unchanged
     - no, the same CPU
   * - access with ngspice's Sparse 1.3 solver in place of KLU
     - stopped at 878 s, still in gmin stepping
     -
     -
     - no
   * - pattern with the .ic preload of the deck of commit 8b87ec3
     - 489.3
     - 4501
     - 0 mismatches, 0 high-impedance errors, bus release 0.622 ns
     -
   * - pattern on the block's pins, operating point through gmin stepping
     - 541.1
     - 4759
     - 0, 0, 0.623 ns
     -
   * - the same, 0.01 ns of transient
     - 31.4
     - 235
     -
     - a share of 6%
   * - pattern on the block's pins from power-up: ramptime=0.4n and uic
     - 490.2
     - 4537
     - 0, 0, 0.623 ns
     - yes
   * - the same with a save line naming only the 19 vectors that its post script reads
     - 517.8
     - 4537
     - unchanged
     - no, within the spread of the CPU; of its CPU 445 s went to factoring
   * - the same with abstol=1e-9 and vntol=1e-4
     - 510.4
     - 4428
     - 0, 0, 0.623 ns
     - no, within the spread of the CPU
   * - the same with trtol=10
     - 523.7
     - 4414
     - 0, 0, 0.642 ns (+3.0%)
     - no
   * - pattern with trtol=20
     - 460.0
     - 4349
     - 0, 0, 0.581 ns (-6.7%)
     - no
   * - pattern with chgtol=1e-13
     - 527.0
     - 4300
     - 0, 0, 0.646 ns (+3.7%)
     - no
   * - pattern with steps of at most 2 ns
     - 507.1
     - 4754
     - unchanged
     - no, no fewer iterations
   * - pattern with every source a B-source of pwl(time), which sets no breakpoints
     - 332.5
     - 3061
     - the steps pass over clock edges: the post script found a sample after clk2 fell
     - no
   * - the same with breakpoints at the start of each edge from one extra source
     - 468.9
     - 4225
     - 64 mismatches and a bus at 4.6 V
     - no
   * - all_words with the .ic preload of commit 8b87ec3
     - 493.2
     - 3764
     - 0 mismatches, 0 high-impedance errors, bus release 0.589 ns
     -
   * - all_words on the block's pins from power-up
     - 436.4
     - 3708
     - 0, 0, 0.589 ns
     - yes
   * - leakage at ff_hot, 5 ns of transient
     - 234.6
     -
     - standby 0.90604 uA
     -
   * - leakage at ff_hot, 3 ns of transient
     - 206.4
     -
     - standby 0.90592 uA (-0.01%)
     - yes

One deck for the access and the write bench at each corner would read the netlist and find the operating point once, about 24 s of each pair. The locked rows name access.read_access_ns and write.write_completion_ns, so the two stay benches of their own, each its own ngspice run, and this lever was not built. The access and write benches keep their steps (section Time step above), which hold their figures within 1% of the 50 ps steps, and their .ic preload, which their timed first evaluation needs.

Budget
~~~~~~

The budget of the CI run at commit a039949 (section CI time on two cores, below). The CPU of each ngspice run was read once a second from /proc by a sampler outside the project, keyed by its run folder, and summed by bench; the first row is the rest of the run's CPU from /usr/bin/time, which no ngspice run took. Each pattern run took 497 s of CPU on average beside the other core's runs, where alone on a core it took 490 s (subsection Levers).

.. list-table::
   :header-rows: 1

   * - Item
     - Corners or runs
     - CPU-minutes
     - At commit 7eb1e16 (the plan's budget)
   * - Build, pytest, DRC, LVS, PEX, extraction, post scripts, Icarus and the fault copies' layout checks
     -
     - 7.5
     - about 15, with the bitcell and slice benches and decode
   * - Bitcell and slice benches: snm, write_trip, droop, retention
     - 114, 66, 40 and 7 runs
     - 3.9
     -
   * - decode
     - 5
     - 4.8
     -
   * - access, two evaluations, steps of at most 250 ps
     - 5
     - 9.9
     - about 10
   * - write, two evaluations
     - 5
     - 9.1
     - about 10
   * - leakage, 3 ns of transient
     - 1 (ff_hot)
     - 3.1
     - about 3
   * - pattern, 16 cycles of 7 ns, from power-up on the block's pins
     - 5
     - 41.4
     - 42
   * - all_words, 16 cycles of 4.5 ns, from power-up on the block's pins
     - 1 (tt)
     - 6.7
     - 7
   * - ngspice runs of the fault entries in CI (write_access_double_length)
     - 72 runs
     - 0.2
     - about 3 for all faults in CI
   * - Speed reference benches/stage_delay.sp
     - 1
     - 0.07
     -
   * - Total (/usr/bin/time)
     -
     - 86.7
     - 90.8

The target of issue 19, at most 30 CPU-minutes for the whole of make test, is not met: the pattern alone takes 41 CPU-minutes, and every lever that would cut its factorisations moved a figure by more than 1% (subsection Levers). It stands in signoff/pending as check:ci_cost.

Figures before and after the levers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row's figure at each corner in build/signoff/regfile/spec/values.csv of the CI run at commit 8b87ec3 (before) and of the CI run at commit a039949 (after), compared value by value. Every verdict is the same, and every count (mismatches, checked bits, high-impedance errors, decode and write errors, timed reads and writes, retention losses) is equal at every corner. The timing figures that moved:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - 8b87ec3
     - a039949
     - Change
   * - read_access (ns)
     - tt, ss_hot, ff_cold, sf, fs
     - 1.546, 2.128, 1.121, 1.659, 1.501
     - 1.547, 2.128, 1.122, 1.659, 1.502
     - at most +0.09%
   * - write_completion (ns)
     - tt, ss_hot, ff_cold, sf, fs
     - 0.419, 0.623, 0.264, 0.403, 0.430
     - 0.419, 0.624, 0.264, 0.403, 0.431
     - at most +0.23%
   * - bus_release (ns)
     - ss_hot
     - 0.747
     - 0.741
     - -0.80%
   * - wordline_fall (ns)
     - ss_hot
     - 0.767
     - 0.759
     - -1.04%
   * - standby_leakage (uA)
     - ff_hot
     - 0.90604
     - 0.90592
     - -0.01%
   * - write_unselected_wwl_peak_pct (%)
     - tt, ss_hot
     - 1.447, 1.195
     - 1.402, 1.175
     - -3.1%, -1.7% (limit 10)
   * - pattern_release (ns)
     - tt, ss_hot, ff_cold, sf, fs
     - 0.616, 0.865, 0.459, 0.635, 0.607
     - 0.551, 0.741, 0.403, 0.574, 0.541
     - a new measurement, not a lever (below)

The row pattern_release is now made by the access bench from the output devices of all sixteen buses in the specification's timing, where before commit ea92413 the pattern made it in its 7 ns cycles (section The pattern on the block's pins); that change is issue 18's, not a lever's. The others moved with no change of their bench: the write deck is the same at both commits, and the access deck differs only in the vectors that it writes out. They move because signoff's extraction does not write the same netlist twice. The cells.spice of the write run at tt in the two CI runs holds the same devices and the same wiring total (1080.954 fF on rf_8x8), but 22,452 against 22,435 capacitors, in another order and with other node suffixes, so ngspice orders its matrix and takes its steps differently. Three runs of the unchanged write deck, at commits 8b87ec3, 145500e (make release-check) and a039949, gave write_unselected_wwl_peak_pct at ss_hot 1.195, 1.083 and 1.175%, and wordline_fall at ss_hot read 0.767, 0.761 and 0.759 ns. So a comparison within 1% between two CI runs holds for the delays but not for the small wordline peaks, which scatter by up to 10% of their own value between runs of the same deck (doc/design_review.rst, Y4).

CI time on two cores
--------------------

On a slower machine of the same kind, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit c91720c with an empty HOME, otherwise idle throughout, ended green in 69 min 55 s of wall time and 134.0 CPU-minutes (7924 s user and 119 s system time from /usr/bin/time), 19 min 55 s past the bound of 50 minutes. The speed reference benches/stage_delay.sp took 8.31 s of CPU against 4.15 to 7.41 s in the runs below, and the kernel counted no stolen time. Within it ``signoff run signoff/regfile.toml`` took 68.4 min of wall time and 132.2 CPU-minutes, 955 references, against 1047 to 1236 references in the runs below, so the cost in references did not grow. The two cores were busy throughout (132.2 CPU-minutes in 68.4 minutes), so only a cut of the CPU, not another order of the runs, would shorten it. pytest passed 924 tests with 1 expected failure, check-verilog agreed on all 1536 bits and check-liberty passed 15 of 15 comparisons, its derated delays 1.018 to 1.024 times the rc figure and its transitions 1.000 to 1.015 times it.

After the levers, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit a039949 with an empty HOME, on a machine otherwise idle throughout, ended green in 45 min 33 s of wall time and 86.7 CPU-minutes (5117 s user and 85 s system time from /usr/bin/time), 11% less than at commit 8b87ec3 on the same machine and 4 min 27 s inside the bound of 50 minutes. The speed reference benches/stage_delay.sp took 4.15 s of CPU at its start. Within it ``signoff run signoff/regfile.toml`` took 44.6 min of wall time and 85.5 CPU-minutes, 1236 times the reference, of which the specification rows took 2562 s and the faults 117 s, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.3 CPU-minutes, side by side; the CI log's total is 85.8 CPU-minutes, 1240 references. Its budget and figures are in section Sign-off cost, subsections Budget and Figures before and after the levers.

Before the levers of section Sign-off cost, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 8b87ec3 with an empty HOME ended green in 51 min 23 s of wall time and 98.1 CPU-minutes (5790 s user and 96 s system time from /usr/bin/time), past the bound of 50 minutes. Within it ``signoff run signoff/regfile.toml`` took 50.4 min of wall time and 96.7 CPU-minutes. Other simulations of this work ran on other cores of the machine during its first 15 to 20 minutes, so that run is not on an idle machine throughout.

With the access, write and leakage benches on the rc block at their corners, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit bfe3522 with an empty HOME ended green in 33 min 5 s of wall time and 60.6 CPU-minutes (user and system time from /usr/bin/time), while six other cores of the machine ran study simulations. Within it, ``signoff run signoff/regfile.toml`` took 31.9 min of wall time and 59.1 CPU-minutes, of which the specification rows took 1758 s and the faults 155 s, and ``signoff run signoff/primitives.toml`` took 0.4 min and 0.4 CPU-minutes, side by side. Each run of the access bench took 214 to 239 s from its deck to the end of its log, each run of the write bench 182 to 224 s and the leakage bench 175 s, about 80 s of each to read the netlist and find the operating point; the two timing fault entries run only at a release.

With the whole block, extracted with wire resistance, and its bitline-short fault, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 28b91f1 with an empty HOME ended green in 14 min 20 s of wall time and 23.4 CPU-minutes, within the plan's 90 core-minutes. Within it, ``signoff run signoff/regfile.toml`` took 13.5 min of wall time and 22.1 CPU-minutes, of which the specification rows took 625 s and the three faults 181 s, and ``signoff run signoff/primitives.toml`` took 0.4 min and 0.4 CPU-minutes, side by side.

With the decoders, the control cell and the decode bench at the five table corners, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 776a34e with an empty HOME ended green in 10 min 49 s of wall time and 17.4 CPU-minutes. Within it, ``signoff run signoff/regfile.toml`` took 10.3 min of wall time and 16.5 CPU-minutes, of which the specification rows took 474 s, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.3 CPU-minutes, side by side.

Before the decoders, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit ebfabbd with an empty HOME ended green in 7 min 22 s of wall time and 11.9 CPU-minutes, with the slice, the array and the droop bench's 40 samples at ff_hot. Within it, ``signoff run signoff/regfile.toml`` took 6.9 min of wall time and 11.1 CPU-minutes, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.3 CPU-minutes, side by side.

Before the slice, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 5c21be8 with an empty HOME ended green in 4 min 12 s of wall time and 7.2 CPU-minutes (user and system time of the whole run, from /usr/bin/time). Within it, ``signoff run signoff/regfile.toml`` took 3.7 min of wall time and 6.4 CPU-minutes, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.4 CPU-minutes, side by side. An earlier run at commit f986e08, before the split-gate and bottom-gate forms, took 3 min 55 s and 6.7 CPU-minutes.

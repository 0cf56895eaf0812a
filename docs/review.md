# Design review table

This table follows every finding of the design review of the register file plan (R1 to R11) and of the second review (S1 to S3). Each row names the test or run that shows the finding handled, or the step of the order of work that will add it. A figure names the run that made it. The steps are those of the plan: 1 bitcell and tap, 2 primitive library, 3 slice with its periphery, 4 decoders and control, 5 whole block, 6 hand-over views, 7 datasheet, 8 next release.

## First review

| Finding | Covered by | Status |
|---|---|---|
| R1. Leaf cells without taps fail Magic's full DRC | rf_bitcell is a row cell with library.tap = "rf_tap", and `signoff run signoff/regfile.toml` passes drc on rf_bitcell and rf_tap. The Magic log (build/signoff/regfile/drc/magic_drc.log) holds no LU.2 or LU.3 line. `signoff run signoff/primitives.toml` passes drc on every MOS form, each with its own body tap strip or guard ring, and on every 4x4 array, with no LU.2 or LU.3 line in build/signoff/primitives/drc/magic_drc.log. | Covered |
| R2. Precharge fights the read stack at clk2 falling | The pattern bench's overlap and release-level figures, step 5 | Open |
| R3. The pattern could not reach 128 compared bits | A test of the pattern file, step 5 | Open |
| R4. The write trip swept one side only | benches/write_trip.sp sweeps WBL with Q = 1 and WBLB with QB = 1 and reports the smaller trip. tests/test_measure_write_trip.py holds unequal sides in both orders. One run with only the QB-side access length doubled (tests/cases/bitcell/access_qb_double_length.patch) is recorded below. | Covered |
| R5. The CI budget was set in wall minutes on eight cores | make test logs the wall and CPU time of each signoff run (build/signoff-times.txt). `taskset -c 0,1 bash .ci/run` took 4 min 12 s and 7.2 CPU-minutes, recorded below. | Covered |
| R6. Liberty characterisation and its check cannot fit in CI | Liberty for tt, ss_hot and ff_cold only, step 6 | Open |
| R7. Periphery pfets at 0.15 um length break the leakage budget | The bitcell pull-up is drawn at 0.42/0.18 (LATCH_P in src/rapidports/regfile/bitcell.py and xschem/rf_bitcell.sch). The periphery and the leakage bench come with steps 3 to 5. | Covered for the bitcell |
| R8. The halved read stack either crashes or is too small to miss | Each read-stack nfet is one finger of 0.84 um. The fault patch and its access figure come with step 3. | Open |
| R9. The write-access fault is predicted not to miss | The fault write_access_double_length in signoff/regfile.toml, with its figures below | Covered |
| R10. One tap strip per slice cannot reach every device within 15 um | The tiler's tap columns and make check-layout, step 3 | Open |
| R11. A late enable can raise the next word's write wordline | The write bench's unselected wordline peaks, steps 4 and 5 | Open |

## Second review

| Case | Rule for the part | Status |
|---|---|---|
| S1. No functional run addresses words 1 to 6, so a decoder with swapped address bits passes | A transistor-level run writes a different value to each of the eight words and reads every word on both ports, and the Icarus testbench runs the same sequence. Both are gated. | Not built yet (steps 4 and 5), listed in signoff/pending |
| S2. No minimum gap from clk2 falling to clk1 rising | The least clk2-fall to clk1-rise gap is characterised at each corner with opposite data waiting at the input latch, stated in the datasheet and Liberty, and the pattern runs at that gap. | Not built yet (steps 5 to 7), listed in signoff/pending |
| S3. The droop bench leaves the other read port idle | The droop bench reads a stored 1 on port B while port A holds a stored 0 on a floating bitline, then swaps the ports, and reports the smaller margin. | Not built yet (step 3), listed in signoff/pending |

## Recorded runs

The figures below come from `signoff run signoff/regfile.toml` and `signoff sim` at commit 0e6c8d7 and later, on the bitcell that Magic extracts, 40 fixed-seed samples at each corner.

### Hold SNM and write trip (R4, R9)

| Corner | hold_snm mean minus 3 sigma (mV) | write_trip mean minus 3 sigma (mV) |
|---|---|---|
| tt | 561.4 | 528.9 |
| ss_hot | 562.6 | 348.1 |
| ff_cold | 540.1 | 710.3 |
| sf | 461.3 | 674.8 |
| fs | 601.4 | 382.1 |

### Write access fault (R9)

The fault write_access_double_length (both access devices from 0.15 to 0.3 um, in the layout and the schematic) is not caught, and it stays listed as a miss in signoff/pending. The doubled length weakens the access devices as predicted, but it also halves their share of the mismatch, so the spread of the write trip shrinks and mean minus 3 sigma rises.

| Corner | Clean mean (mV) | Fault mean (mV) | Clean mean minus 3 sigma (mV) | Fault mean minus 3 sigma (mV) |
|---|---|---|---|---|
| tt | 704.8 | 654.0 | 528.9 | 571.0 |
| ss_hot | 523.3 | 515.8 | 348.1 | 429.5 |

### QB-side access fault alone (R4)

tests/cases/bitcell/access_qb_double_length.patch doubles only the QB-side access length. The run applies it to a copy and runs `signoff sim signoff/regfile.toml write_trip` at tt and ss_hot.

| Run | trip_q_mv | trip_qb_mv | write_trip_mv |
|---|---|---|---|
| Clean, tt, nominal models | 719.4 | 723.1 | 719.4 |
| QB side long, tt, nominal models | 692.6 | 708.7 | 692.6 |
| Clean, ss_hot, nominal models | 537.3 | 541.1 | 537.3 |
| QB side long, ss_hot, nominal models | 525.3 | 553.0 | 525.3 |
| Clean, tt, mean of 40 samples | 726.9 | 725.4 | 704.8 |
| QB side long, tt, mean of 40 samples | 698.3 | 708.7 | 686.9 |

The figure falls by 27 mV at tt and 12 mV at ss_hot. Note that most of the fall shows on the Q side, because the QB-side access device also pulls QB up while WBL writes Q. At ss_hot the QB-side trip itself rises by 12 mV. Mean minus 3 sigma rises (553.6 mV at tt against 528.9 mV) for the same reason as in the fault above.

### CI time on two cores (R5)

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 5c21be8 with an empty HOME ended green in 4 min 12 s of wall time and 7.2 CPU-minutes (user and system time of the whole run, from /usr/bin/time). Within it, `signoff run signoff/regfile.toml` took 3.7 min of wall time and 6.4 CPU-minutes, and `signoff run signoff/primitives.toml` 0.3 min and 0.4 CPU-minutes, side by side. An earlier run at commit f986e08, before the split-gate and bottom-gate forms, took 3 min 55 s and 6.7 CPU-minutes.

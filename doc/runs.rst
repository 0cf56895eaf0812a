Recorded runs
=============

Each figure on this page names the run that made it.

The bitcell figures come from ``signoff run signoff/regfile.toml`` and ``signoff sim`` at commit 0e6c8d7 and later, on the bitcell that Magic extracts, with 40 fixed-seed samples at each corner.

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

CI time on two cores
--------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 5c21be8 with an empty HOME ended green in 4 min 12 s of wall time and 7.2 CPU-minutes (user and system time of the whole run, from /usr/bin/time). Within it, ``signoff run signoff/regfile.toml`` took 3.7 min of wall time and 6.4 CPU-minutes, and ``signoff run signoff/primitives.toml`` took 0.3 min and 0.4 CPU-minutes, side by side. An earlier run at commit f986e08, before the split-gate and bottom-gate forms, took 3 min 55 s and 6.7 CPU-minutes.

Simulation budget
=================

Every bench is budgeted in nanoseconds of simulated time, so the CI time follows from the measured rate of each extracted cell.

Measured rates
--------------

The extracted ``qrxo`` (two cores, two banks, four lag resistors and the diode, the RC netlist that ``signoff run`` writes) simulates at **1.41 ns per CPU second** on one ngspice thread with the KLU solver, a 10 ps maximum step, and only the four outputs and the supply current saved. Five runs of the lock bench's deck at tt, 1.2 V and 27 C from start 1 (place 13, 12 ns of transient), taken from the sign-off run of the views with 3.14 um lags before the lag was lengthened, started together on an idle 8-core AMD EPYC machine of the chip kind with ngspice 45, took 8.20, 8.48, 8.52, 8.70 and 8.85 s of user and system CPU, and the median sets the rate. Five runs of the lo deck of the same sign-off run (8 ns) took a median of 5.72 s, the same rate. The rate was not measured again after the coupling widened to 22.5 um, and the CI time below is the check that it still holds.

Saving only the probed nodes is what doubled the rate. The lo deck of the qrxo before the lag, which saved every node, ran at 0.70 ns per CPU second (median of five runs of 10.83 to 12.17 s for 8 ns). The default solver took 66 s for that deck at a 5 ps step, and KLU 15 s, with the same supply current to seven digits. You can repeat the measurement after ``make`` with:

.. code-block:: sh

   cp -r build/signoff/qrxo/spec/lock/tt_start_1/lock /tmp/rate
   cd /tmp/rate
   TIMEFORMAT='cpu %U user %S sys'
   time (PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b lock.sp > out.txt 2>&1)

The deck includes its header and netlist from the run folder by absolute path, so keep the run folder while you time it.

The extracted ``rxo_core`` on its fixed capacitor simulated at 1.55 ns per CPU second with the default solver at a 5 ps step, in an earlier measurement on the 11.7 um capacitor (the median of five runs of the core bench at tt). The core bench still runs that way.

Time step
---------

The lo bench's maximum step was chosen against a run at 1 ps, on the same deck as the rate, with KLU:

=========  ===============  ======================  ==========  =========
Max step   Frequency (GHz)  Error against 1 ps      Swing (mV)  CPU (s)
=========  ===============  ======================  ==========  =========
1 ps       2.43743          0                       950.69      75.1
2 ps       2.43729          -0.006 %                950.68      38.7
5 ps       2.43633          -0.045 %                950.42      15.3
10 ps      2.43289          -0.186 %                949.86      11.0
15 ps      2.42727          -0.42 %                 948.51      10.3
20 ps      2.41929          -0.74 %                 945.96      5.7
=========  ===============  ======================  ==========  =========

The largest step whose frequency and swing stay within 0.2 % of the 1 ps run is 10 ps, and the lo bench uses it. It reads the frequency about 0.19 % low, which the band plan's calibration takes up, because the calibration was made from runs at the same step. The six runs ran at once, so their CPU times are a little higher than alone.

CI time
-------

In the sign-off run of the final views, the lo bench found a code in band on its first run at every one of the 27 conditions, so the frequency and current rows cost 27 runs of 8 ns. The lock rows cost one run of 12 ns for each of the eight starts at each of the four corners, and the wrong-sense row one run of 12 ns at each corner. The longest lock in those runs took 3.7 ns, so 12 ns leaves room for the last four cycles that must lie in the window, and a longer lock fails the row instead of passing it. The tail_half fault reruns the frequency row on the halved qrxo, where most conditions die on the first run and the three at slow and -40 C take two.

==========================================  ====  ==============  ===========
Row or step                                 Runs  Simulated time  CPU minutes
==========================================  ====  ==============  ===========
frequency and current (lo on qrxo)          27    216 ns          2.6
lock_time and lock_sense (lock on qrxo)     32    384 ns          4.5
wrong_sense (sense on qrxo)                 4     48 ns           0.6
quadrature (quad on qrxo, 2 runs a sample)  240   1920 ns         22.7
tail_half fault, rerunning frequency        30    240 ns          2.8
coupling_tenth fault, rerunning quadrature  240   1920 ns         22.7
core stretch rows (core bench on rxo_core)  27    270 ns          2.9
total                                             4998 ns         58.8
==========================================  ====  ==============  ===========

A whole run of ``.ci/run`` on a clean clone of commit 276ff89 with an empty HOME, held to 2 cores of this machine with ``taskset -c 0,1``, took 2716 s (45.3 minutes) with every row of the table, and ended in SIGNOFF OPEN. A second run of ``.ci/run`` used two other cores of the machine at the same time. Of that, pytest took 197 s (845 passed, 2 known misses), and in the sign-off run extraction took 105 s, the spec check 1106 s and the faults check 1370 s. That leaves about 15 minutes under the 60-minute limit on 2 cores. The same run took 2593 s with the 20 um coupling, and 790 s before the quadrature row and its fault were added.

The quadrature row and its fault are the largest part. The quad bench's two starts settle within the first cycle (r under 0.001), so 8 ns a run is set by the final phase's slow drift, not by r. In a run of the extracted qrxo at tt the final phase drifted by about 0.02 degrees per ns between 4 and 8 ns. The levers used are that run length, the 10 ps step and saving only the probed nodes. Every sample, corner and row is run.

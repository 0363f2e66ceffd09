Simulation budget
=================

Every bench is budgeted in nanoseconds of simulated time, so the CI time follows from the measured rate of each extracted cell.

Measured rates
--------------

The extracted ``qrxo`` (two cores, two banks and the diode, the RC netlist that ``signoff run`` writes) simulates at **0.70 ns per CPU second** on one ngspice thread with the KLU solver and a 10 ps maximum step. The run is the lo bench's deck at tt, 1.2 V and 27 C at the code it found (place 14), 8 ns of transient. Five runs on an AMD EPYC machine of the chip kind with ngspice 45, started together on an idle 8-core machine, took 10.83, 11.15, 11.29, 11.45 and 12.17 s of user and system CPU, and the median sets the rate. The default solver took 66 s for the same deck at a 5 ps step, and KLU 15 s, with the same supply current to seven digits. You can repeat it after ``make`` with:

.. code-block:: sh

   cp -r build/signoff/qrxo/spec/lo/tt_temp_27_vdd_1.2/code14 /tmp/rate
   cd /tmp/rate
   TIMEFORMAT='cpu %U user %S sys'
   time (PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b lo.sp > out.txt 2>&1)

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

In the sign-off run of the final views, the lo bench found a code in band on its first run at every one of the 27 conditions, so the frequency and current rows cost 27 runs of 8 ns. The tail_half fault reruns the frequency row on the halved qrxo, where most conditions die on the first run and a few take two.

==========================================  ====  ==============  ===========
Row or step                                 Runs  Simulated time  CPU minutes
==========================================  ====  ==============  ===========
frequency and current (lo on qrxo)          27    216 ns          5.1
tail_half fault, rerunning frequency        33    264 ns          6.3
core stretch rows (core bench on rxo_core)  27    270 ns          2.9
total                                                             14.3
==========================================  ====  ==============  ===========

A whole run of ``.ci/run`` on a clean clone with an empty HOME, held to 2 cores of this machine with ``taskset -c 0,1``, took 630 s and ended in SIGNOFF OPEN. Of that, pytest took 159 s, the spec check 225 s and the faults check 200 s.

The quadrature, lock and mixer benches are not built yet. At the qrxo's rate, the architecture's plan of about 6,600 ns would take about 157 CPU minutes, or 79 minutes on 2 cores, which is over the 60-minute limit. The lo_mixer will be slower still than the qrxo. The quadrature and lock work must therefore use the levers that *Murqo architecture* names (saving only the probed nodes, shorter settled starts, early stops), on top of KLU and the 10 ps step.

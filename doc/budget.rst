Simulation budget
=================

Every bench is budgeted in nanoseconds of simulated time, so the CI time follows from one measured rate.

Measured rate
-------------

The extracted ``rxo_core`` (the RC netlist that ``signoff run`` writes, with 60 transistor fingers, 471 resistors and 103 capacitors) simulates at **1.55 ns per CPU second** on one ngspice thread. The run is the core bench at tt, 1.2 V and 27 C, 10 ns of transient at a 5 ps step. Five runs on an AMD EPYC machine of the chip kind with ngspice 45 took 6.30, 6.31, 6.44, 6.48 and 9.28 s of user and system CPU (in rising order), and the median sets the rate. You can repeat it after ``make`` with:

.. code-block:: sh

   cp -r build/signoff/qrxo/spec/core/tt_temp_27_vdd_1.2 /tmp/rate
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/rate/
   cd /tmp/rate
   TIMEFORMAT='cpu %U user %S sys'
   time (PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > out.txt 2>&1)

CI time of the planned benches
------------------------------

The table takes the simulated time of each row from the CI table of *Murqo architecture* (section CI) and divides it by the measured rate. The core is the only extracted cell so far.

==========================================  ====  ==============  ===========
Row or step                                 Runs  Simulated time  CPU minutes
==========================================  ====  ==============  ===========
frequency, swing and current (lo)           27    650 ns          7.0
quadrature                                  120   1,920 ns        20.6
lock, all starts settled by 30 ns           32    1,220 ns        13.1
lock, no start settled                      32    2,340 ns        25.1
stretch rows                                5     240 ns          2.6
tail_half fault, rerunning frequency        27    650 ns          7.0
coupling_tenth fault, rerunning quadrature  120   1,920 ns        20.6
total, starts settled                             about 6,600 ns  70.8
==========================================  ====  ==============  ===========

At the core's rate the total is about 71 CPU minutes, or 35 minutes on 2 cores and 9 minutes on 8, plus installation, tests, views, DRC, LVS and extraction.

The benches run on ``lo_mixer``, which holds two cores, two banks, the bias and the mixer, by estimate about 2.5 times the core's devices. If the rate falls in proportion, the total grows to about 177 CPU minutes, or 89 minutes on 2 cores, which is over the 60-minute limit. The rate must therefore be measured again on the first extracted ``lo_mixer``, and the levers are those that *Murqo architecture* names: saving only the probed nodes, ngspice options, shorter settled starts and early stops.

CI now
------

The core bench runs 27 times 10 ns in each CI run (tt, slow and fast at three supplies and three temperatures), 270 ns or about 2.9 CPU minutes at the measured rate.

A whole run of ``.ci/run`` on a clean clone with an empty HOME, held to 2 cores of this machine with ``taskset -c 0,1``, took 212 s. Of that, pytest took 74 s and the core bench in ``signoff run`` took 96 s.

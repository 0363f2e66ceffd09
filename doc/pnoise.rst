Phase noise
===========

The phase noise bench (``murqo.pnoise``) estimates L(1 MHz) of the QRXO on the extracted lo_mixer, at the code that the corner's content gives (``doc/lo_mixer.rst``, The code for a corner). It prints ``l1m_dbc``, which the specification's stretch row phase_noise reads at tt (-95 dBc/Hz or better), its white and 1/f parts apart (``l1m_white_dbc`` and ``l1m_flicker_dbc``, stretch rows of the project's own), and the figure of merit ``fom_db`` = -L(1 MHz) + 20 log(f / 1 MHz) - 10 log(P / 1 mW), P being the supply's power with the reference and the replica's current (a stretch row of the project's own). ngspice has no periodic noise analysis, so the bench works from the jitter of a run with noise sources, as *Murqo architecture* (section Phase noise bench) plans. The paper's shunt-coupled QRXO reached -99.4 dBc/Hz at 2.37 GHz from 12 mA at 1.8 V, a figure of merit of 153.5 dB by this formula (*Quadrature Generation Techniques in CMOS Relaxation Oscillators*, Section III.A).

Method
------

1. **Operating points.** An 8 ns run of the lo bench's deck at the code saves the nets of one instance of each class. For each transistor class the bench reads the drain current over the last four LO periods from the characterised device (the table of ``murqo.characterise``, at the run's gate, drain and source voltages), and takes the share of the period in which the current exceeds half its peak as the class's conducting fraction, and the mean of the voltages over those samples as its bias. A resistor is biased at the mean voltage across it and always conducts. The classes are those of the architecture: the core pair (the switches of the Schmitt triggers), the coupling devices, the tails, the bias mirror's diode, the loads, the lag resistors, the bank switches whose bit is on (plates at VSS, gate at VDD), the mixer switches (RF and IF held at 0 V by the bench) and the VLO replica.
2. **Densities.** ``.noise`` of each class's schematic device at its bias gives the one-sided density of its drain current (for a resistor the current through it), read through a noiseless current-controlled source: the white part at 1 GHz, and the 1/f part at 1 MHz as the density there less the white part.
3. **Sources.** The bench copies the extracted netlist and adds a trnoise current source across each device of every class, found by its nets, each carrying its device's share of the class's schematic device: a finger's width over the device's width for a transistor, because the extraction keeps every finger as a device of its own (*Design review of the plan*, finding 17), and the whole density for a resistor, which it keeps whole. The mirror's diode has its own source, whose noise the mirror carries to all four tails (finding 18). The switching classes (core pair, coupling devices, mixer switches) carry their on-state density times their conducting fraction: a stationary source of the same mean power, in place of one that follows the device's conduction (a behavioural current of a unit trnoise signal times the square root of the instantaneous density), which would need a table lookup of each device's density in every step. What the scaling leaves out is when in the cycle the noise arrives: the timing is most sensitive to noise on the ramp before the switching point, and a switch that conducts then weighs more than its mean. Left without a source: the bank switches whose bit is off, the dummies, and the bias resistors of the bank and of the mixer's gates, which lie outside the oscillator's loop.
4. **Noisy run.** Every source is scaled by K = 10 in amplitude, so that the jitter stands far above the numerical floor, and the run's L is lowered by 20 log K. trnoise draws a sample every NT = 20 ps and places a breakpoint there. The run is 48 ns at the lo bench's 10 ps step, seeded by ``setseed``. The bench reads the period of the I output from its rising and from its falling zero crossings after 6 ns, about 102 periods each, and the cycle jitter sigma_c is the root of the mean of the two variances. For white noise L(df) = f^3 sigma_c^2 / df^2. A run that is dead or holds fewer than 40 periods prints 0 dBc/Hz, which fails the row, never a figure.
5. **1/f part.** A run of tens of nanoseconds cannot show 1/f noise at 1 MHz. 1/f noise moves the frequency slowly against the period, so for each class with a 1/f part and a current, two 8 ns runs with a DC current of +2 % and -2 % of the device's current across the devices of one instance (split by width, in the sense of its own current) give the sensitivity K_f = df / dI. The classes' 1/f sources are independent and their instances alike, so the frequency noise is S_f = N K_f^2 S_1/f(df) over the class's N instances, with the switching classes' density scaled by the square of their conducting fraction, because a slow fluctuation acts only while the device conducts and its mean over the period is that fraction of it. L(df) = S_f(df) / (2 df^2). Injecting into one instance rather than all of them keeps instances whose sensitivities have opposite signs from cancelling. The two parts are added in power.

Figures at tt
-------------

In the sign-off run of commit 3993068 (``make`` in a clone, on 4 cores), the bench at tt, 1.2 V and 27 C, code place 13, read a cycle jitter of 1477 fs at K = 10 over 102 periods of 2.4474 GHz: a white part of -94.95 dBc/Hz and a 1/f part of -110.03 dBc/Hz, so L(1 MHz) = -94.82 dBc/Hz, and with 8.98 mA from 1.2 V (10.8 mW) a figure of merit of 152.27 dB. The phase_noise row asks for -95 dBc/Hz or better, so this run misses it by 0.18 dB; the row is a stretch row, which gates nothing, and the sign-off passed.

That run is one draw of a noisy run whose random sequence does not repeat (Checks, below). Its noisy deck, run again twice outside ``signoff`` with the same netlist and header, read 1296 and 1272 fs (-96.10 and -96.26 dBc/Hz white), the study's six runs of the bench's noisy deck at NT = 20 ps on the netlist of commit 951acfe read 1257 to 1336 fs (and a trial run of the bench before the study 1340 fs), and four more runs of the sign-off's deck outside ``signoff`` read 1264 to 1357 fs. So the 1477 fs of the sign-off lay above every draw before it, by about three of their sigmas. The sign-offs of the clean-clone CI runs since have read L(1 MHz) = -96.68 and -96.26 dBc/Hz (the two timed runs of commit 7f4f34c), -95.23 dBc/Hz (commit 32e2a06) and -94.98 dBc/Hz (commit 36d4c46): over the six sign-offs and ``signoff sim`` runs, a mean of -95.7 dBc/Hz and a sigma of about 0.75 dB, three times the spread of the study's five seeds, and two of the six miss -95 dBc/Hz. ``signoff sim signoff/qrxo.toml pnoise`` in the same clone afterwards read -96.15 dBc/Hz (white -96.33 dBc/Hz, a figure of merit of 153.60 dB), so the sign-off's environment does not shift the figure; what made that one run differ was not found. The white part is the larger: the 1/f part is 15 dB under it at tt, its largest term the mirror's diode.

What sets it (``python3 -m murqo.cli pnoise-split`` of commit 87c3b3a, in ``make study``, ``doc/results/pnoise_split.csv`` on the netlist of the sign-off run of commit 951acfe): at tt, the white part with each class's sources alone, and each class's 1/f part, as shares of the whole L of that run (-96.09 dBc/Hz):

========  ===========  ===========
Class     White share  1/f share
========  ===========  ===========
lag       0.359
core      0.227        0.005
load      0.216        0.000
tail      0.124        0.002
coupling  0.056        0.002
diode     0.003        0.030
bank      0.003
replica   0.000        0.001
mixer     0.000
========  ===========  ===========

The classes' white parts alone add up to -96.14 dBc/Hz, against -96.27 dBc/Hz for the run with every source, within the spread of a draw. The resistors hold more than half the white part (the lag resistors 36 %, the loads 22 %), the Schmitt triggers' switches 23 % and the tails 12 %. The paper put 24 % of its spot noise in resistor thermal noise, 18 % in the Schmitt-trigger devices' drain thermal noise and 21 % in the coupling devices' flicker noise (*Quadrature Generation Techniques in CMOS Relaxation Oscillators*, Section III.A). Here the coupling devices' 1/f part is 0.2 %: they conduct for 0.31 of the period, and their sensitivity is about that of the switches. The lag resistors, which the paper's circuit does not have, put their noise straight onto the coupling devices' gates. An earlier run of the split, before the noisy run's tolerance below, gave the same order (lag 30 %, load 19 %, core 18 %, tail 10 %).

At the other corners (``doc/results/pnoise_corners.csv``, same run):

======  =========  ========  =========  ==========  ======  ========
Corner  White      1/f       L(1 MHz)   Power       FoM     Code
======  =========  ========  =========  ==========  ======  ========
tt      -96.27     -110.03   -96.09     10.77 mW    153.54  13
slow    -89.56     -99.67    -89.15     8.03 mW     147.92  1
fast    -97.23     -102.33   -96.06     12.67 mW    152.83  26
======  =========  ========  =========  ==========  ======  ========

(dBc/Hz at 1 MHz, FoM in dB.) At slow (1.08 V, 125 C) the white part is 6.7 dB above tt's, and the 1/f part, nearly all from the mirror's diode (-99.73 dBc/Hz, a sensitivity of +1.1 MHz per microampere, of the other sign than at tt), is 10 dB above tt's; at fast (1.32 V, -40 C) the diode's 1/f part is -102.6 dBc/Hz. The first run of the split read the noisy run at slow as dead by the lo bench's 2 % check on the swing, which the noise scaled by K moved by 5.2 % there; the bench now reads a noisy run as dead only where its swing falls by a quarter (``NOISY_TOLERANCE``), after the noiseless run of the operating points has held it to 2 %. A separate run of the bench at slow on the netlist of the sign-off run of commit 3993068, outside ``signoff``, read -89.81 dBc/Hz (white -90.29, 1/f -99.67) and a figure of merit of 148.58 dB. The phase_noise row is read at tt only; at slow the QRXO misses -95 dBc/Hz by 5 to 6 dB.

Where a sizing could move it (not made)
---------------------------------------

These are readings of the split above, not runs of a changed design:

- The lag resistors hold 36 % of the white part at tt. Their thermal noise on the coupling devices' gates scales with their resistance, 746 ohm, drawn at 1.27 times the 587 ohm that the lag table's weakest row needs for the sense (``doc/qrxo.rst``). At 587 ohm their share would fall by about a fifth, about 0.3 dB of L at most, and the sense's margin would be gone; so the lag is not where the bench's figure can be bought.
- The loads (22 %) and the switches (23 %) are the relaxation core's own noise, which a larger swing or current lowers against the timing ramp; the swing at slow, 1.08 V and 125 C is the least (the mixer_swing row's worst condition), where the white part is 6.7 dB above tt's.
- At slow and fast the mirror's diode's 1/f part (-99.7 and -102.6 dBc/Hz) is the largest term of the 1/f part, and at slow it is within 10 dB of the white part. The diode is one 10 um by 0.5 um finger; its 1/f density falls with its gate area, but a wider diode at the same mirror ratio needs a larger reference current, and a longer one a longer tail with less headroom.

Densities
---------

``python3 -m murqo.cli pnoise-study`` (in ``make study``) runs the bench's first two steps at tt and writes each class's operating point and densities to ``doc/results/pnoise_densities.csv``. On the extracted lo_mixer of the sign-off run of commit 951acfe, at code place 13:

========  =======  ==========  ========  ==============  =====================  =============  ==============
Class     Devices  Conducting  Current   White (A2/Hz)   1/f at 1 MHz (A2/Hz)   K_f (Hz/A)     1/f part
========  =======  ==========  ========  ==============  =====================  =============  ==============
core      64       0.425       3.10 mA   3.59e-22        7.07e-21               -2.26e10       -118.9 dBc/Hz
coupling  24       0.312       1.46 mA   1.41e-22        3.97e-21               -2.51e10       -123.1 dBc/Hz
tail      32       1           2.39 mA   2.05e-22        1.26e-21               1.51e10        -122.4 dBc/Hz
diode     1        1           0.33 mA   2.70e-23        1.98e-22               -2.74e11       -111.3 dBc/Hz
load      4        1           2.53 mA   1.28e-22        7.75e-23               6.02e9         -142.5 dBc/Hz
lag       4        1           0         2.23e-23        0
bank      44       1           0         2.74e-22        0
mixer     64       0.318       0         1.73e-22        0
replica   4        1           22 uA     5.23e-24        1.11e-23               1.61e11        -128.4 dBc/Hz
========  =======  ==========  ========  ==============  =====================  =============  ==============

The densities are those of one schematic device of each class (one 80 um switch, one 22.5 um coupling device, one tail, and so on) at its bias, and the current is that device's current there. The lag resistors, the bank switches and the mixer switches carry no DC current (their ends sit at the same mean level), so they have a white part only. The mirror's diode has the largest 1/f part: its noise reaches all four tails at the mirror's ratio of 8, and the frequency falls by 274 kHz for each microampere added across it. The replica's sensitivity comes from ±0.44 uA, a frequency step of about 140 kHz between its two runs.


Checks
------

The method checks, made once by ``pnoise-study`` on the same netlist (``doc/results/pnoise_checks.csv``):

- **trnoise against .noise.** The load rppd's density from ``.noise`` (1.28e-22 A2/Hz, 4kT/R of its 130 ohm), set as a trnoise source of NT = 20 ps across a noiseless 1 kohm resistor in a 2 us run, read back by Welch's method over 10 MHz to 1 GHz as 1.25e-22 A2/Hz: 0.978 times. A one-sided against two-sided slip would read 0.5 or 2.
- **The fingers of one device.** ``.noise`` of the 80 um core switch in 16 fingers, and sixteen times that of one 5 um finger at the same bias, as the extraction writes the fingers, are equal (3.59e-22 A2/Hz, 1.0000). The bench gives each finger 5/80 of the device's density, and ``tests/test_pnoise.py`` holds that the sixteen sources add up to the device's.
- **K and the floor.** The cycle jitter of the noisy run at K = 10 was 1266 fs, at K = 20 2786 fs (2.20 times), and without sources 20 fs, 36 dB under the run at K = 10. The jitter at K = 20 is 10 % over twice that at K = 10, more than the spread of the seeds (below), so at K = 20 the sources begin to move the oscillator beyond the small-signal range; K = 10 is the bench's. Two draws at K = 5, run outside the project's commands with the study's prepared classes, read 619 and 663 fs, 124 and 133 fs for each unit of K, against 126 to 134 at K = 10, so the jitter is linear in K up to 10.
- **NT.** Five seeds at NT = 20 ps read a white part of -96.09 dBc/Hz with a sigma of 0.24 dB, and five at NT = 10 ps -96.09 dBc/Hz with a sigma of 0.57 dB. The noisy run at 20 ps took 113 s against 177 s at 10 ps, each with the machine's other cores busy, so the bench uses 20 ps.
- **Seeds.** The same seed did not give the same figure twice: 1266 and 1309 fs, 0.3 dB apart, as ``signoff`` says of trnoise across runs. The figure is therefore a draw, and the five seeds above give its spread, a sigma of 0.24 dB at the bench's NT.
- **Hand estimate.** On each ramp the off side's tail charges the timing capacitor C, so its current noise S, integrated over the half period, gives a noise voltage at the switching point of (S/2)(T/2)/C^2 in power, and over the ramp's slope I0/C a timing error of S T / (4 I0^2); two ramps a period give L = f^2 S / (2 I0^2 df^2). With the tail's 2.05e-22 A2/Hz and 2.39 mA this is -99.69 dBc/Hz against the bench's white part of -96.29 dBc/Hz in that run: the hand estimate is 0.457 times the bench in power, just outside the factor of 2 that the check asks for. The estimate holds the tails alone; the noise of the switching devices and of the loads at the switching point, which the paper finds to be most of the white part, is not in it. This check is a miss, listed under Open.


Budget
------

The noisy run is the bench's cost: 48 ns of lo_mixer took 117 s with the sources at NT = 20 ps against 56 s without them, and 190 s at NT = 10 ps (``doc/budget.rst``, Phase noise bench). CI runs the bench at tt only, one noisy run and twelve 8 ns sensitivity runs, about 4 CPU minutes.

Open
----

- The hand estimate of the white part, from the tails' noise on the ramp alone, is 0.457 times the bench in power, just outside the factor of 2 that the check asks for (Checks). It leaves out the switches' and the resistors' noise at the switching point, which the class split finds to be most of the white part.
- The bench's figure is a draw: the same seed does not repeat. The study's five seeds spread by a sigma of 0.24 dB, but six runs under ``signoff`` read -94.82 to -96.68 dBc/Hz at tt (Figures at tt), a sigma of about 0.75 dB, and two of them miss the stretch row's -95 dBc/Hz; why the runs under ``signoff`` spread wider than the study's was not found. A longer noisy run narrows the draw at its cost; with a mean of about -95.7 dBc/Hz the row is met only by a margin within the draw's spread.
- At slow the QRXO reads -89.2 to -89.8 dBc/Hz and at fast -96.1 to -96.2 dBc/Hz, and the figure of merit at tt is 152.3 to 153.5 dB over the draws against the paper's 153.5 dB, and 147.9 to 148.6 dB at slow. The split points at the resistors' white noise (the lag resistors and the loads, 58 % at tt) and, at slow and fast, at the mirror's diode's 1/f noise. The sizing step that the next issue asks for was not made in this session: it moves the sizing chain (the lag and band tables, the plan and every view), whose sign-off and 2-core CI time it needs again.
- The switching classes' sources are stationary at their mean power (Method, step 3); a source that follows each device's conduction was not built, so how much the timing of the noise within the cycle moves L is not known.
- The 1/f part injects a DC current across one instance while it conducts and while it does not; for the switching classes the slow part of a real fluctuation acts only while they conduct, which the square of the conducting fraction stands in for.

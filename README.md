# Murqo

Murqo turns a written specification into sized, drawn and signed-off analog blocks on IHP SG13G2. Each block is a typed Python object over the kit's devices (sg13_lv_nmos, rppd and cap_cmim), and the same object writes the ngspice netlist, the GDS (drawn with the kit's SG13_dev PCells in KLayout) and the LEF, so a resized device reaches every view on the next `make`.

The first product is the shunt-coupled quadrature relaxation oscillator (QRXO) for 2.40 to 2.48 GHz from 1.08 to 1.32 V and -40 to 125 C, at a bank code chosen at the supply and temperature of use, with a four-switch passive quadrature mixer as its load. Five cells are sized, drawn and taken through DRC, LVS and RC extraction: the relaxation core `rxo_core`, the capacitor bank `cap_bank`, the whole oscillator `qrxo`, which holds two cores, a bank on each, four lag resistors on the coupling gates that set the sense of rotation, and the bias mirror's diode, and the quadrature mixer `qmixer`, four switches whose AC-coupled gates a replica switch biases (`doc/qmixer.rst`). `lo_mixer` draws the oscillator and the mixer together with their LO routes (`doc/lo_mixer.rst`). Every row of the specification that has a bench (frequency, core_current, quadrature, lock_time, lock_sense, mixer_swing, switch_ratio, iq_coupling, the stretch rows conversion_gain and image_rejection of the mixer bench, `murqo.conversion`, and the stretch row phase_noise with the project's own fom, of the phase noise bench, `murqo.pnoise`, at tt), and the project's own wrong_sense row and crossing rows, are judged on the extracted `lo_mixer`, with the mixer's real load on the oscillator's outputs, the quadrature row over 40 mismatch samples at each of its corners. Two layout rules of the project's own are judged on the drawn GDS (`doc/rules.rst`): every transistor of qrxo, qmixer and lo_mixer lies inside a closed ptap guard ring tied to VSS, and no part of any N+ area of any drawn cell lies farther than 20 um from a substrate tie. Each cell draws the kit's PWell block over the substrate that no transistor's path to a tie within that distance crosses, so that the extraction's ground net stays small (`doc/ground.rst`); `python3 -m murqo.ground NETLIST...` counts the VSS resistors, nodes and device terminals of extracted netlists. Whatever is not built or not met yet is listed in `signoff/pending`.

## Commands

On a fresh machine, from the checkout's root:

| Command | What it does |
|---|---|
| `make` | installs Murqo, sizes the core and plans the band from `specs/qrxo.toml`, writes the netlists, GDS and LEF under `build/`, and runs `signoff run signoff/qrxo.toml` |
| `make test` | installs Murqo with pytest, sizes and draws as `make` does, then runs the tests and `signoff run signoff/qrxo.toml` side by side |

`make update-views` copies the rebuilt netlists and LEF over the committed ones in `cells/` and `lef/`, which sign-off holds equal to the rebuilt views. `make coupling-table` sizes and simulates the schematic qrxo at coupling widths from 2 to 40 um, each with its own lag and band plan and 40 mismatch samples at tt, slow and fast, adds the layout's own error from extracted netlists, and writes `specs/qrxo.coupling.csv`, from which `murqo size` chooses the coupling width. It reads the band plan of the last `make size` and the extracted netlists of `make signoff` and `make coupling-half`, which draws and extracts the qrxo with half the coupling in a copy of the checkout. `make lag-table` simulates the coupled schematic cores from a start in the wrong sense against the lag's length and writes `specs/qrxo.lag.csv`, from which `murqo size` sizes the lag. `make band-table` simulates the coupled schematic cores with that lag against the timing capacitor and writes `specs/qrxo.band.csv`, which the band plan reads. The lag and band tables are made with the sized mixer on the cores' outputs, as lo_mixer joins them. The three tables are refused when they were made for another core (and the lag and band tables for another mixer), so you rerun them after every change of the core's sizing, the coupling table first and the lag table before the band table. After a change of the layout alone, `make coupling-extracted` runs the coupling table's extracted rows again and keeps its schematic rows. `make study` compares the hand equations with ngspice runs of the schematic core, runs 64 random starts at every corner for the chosen lag and two shorter ones, measures the kit's rppd mismatch at three sizes, splits the quadrature error's spread by device class, sweeps the coupling width under a 1 % load skew, lists the capacitance between the I and Q nets of the extracted qrxo and runs the quad bench with and without it, and writes `doc/results/`. It needs Murqo's study extra (`pip install -e ".[study]"`, for the plot), and the sweep's points on the extracted netlist need a `make signoff` and a `make coupling-half` first, the crosstalk study a `make signoff`. `make quad-length` runs the quad bench's two starts for 8 ns on the extracted qrxo at tt over 40 seeds and reads them again cut at shorter lengths, for the bench's run length. `python3 -m murqo.cli crossings` runs the lo bench on the extracted `lo_mixer` at every crossing of transistor and passive corners that `specs/qrxo.toml` lists (slow transistors with fast passives and the reverse, at each supply and temperature of the frequency row), after `make`, and `crossings --qmixer` the mixer's cell bench on the extracted `qmixer`. `python3 -m murqo.cli ratio-check --levels FILE --source WORDS` compares the switch ratio that one lo run of a sign-off printed with the mixer's hand model at the gate levels of the same run (`levels.json` in the run's folder) and writes `doc/results/lo_mixer_ratio.csv`. `murqo size` also sizes the mixer from `specs/qrxo.swing.csv`, the qrxo's output swing at every condition of the frequency row, which `python3 -m murqo.cli swing-table --source WORDS` writes from the last sign-off. `make study` also compares the mixer's hand model with ngspice (`qmixer-check`), runs the LO drive study (`drive-study`), which needs the extracted qrxo of a `make signoff`, and runs the mixer bench on the extracted lo_mixer at tt against the RF level, the gate bias VLO and a quadrature error set on purpose (`mixer-study`, which needs a `make signoff`); give the sign-off's name as `SOURCE=...`. `make study` also runs the phase noise bench's method checks at tt (`pnoise-study`: trnoise against `.noise`, the fingers of one device against the device, the jitter at two scales of the sources and without them, two sample times, five seeds and a hand estimate), which need a `make signoff`, and splits the phase noise at tt by device class and runs the bench at slow and fast (`pnoise-split`). `python3 -m murqo.cli gain-check --levels FILE --source WORDS` compares the mixer bench's gain of one run (`levels.json` in its folder) with the hand model of the switches at the same gate levels.

## Tools

Murqo needs the tools of the machine's chip kind: ngspice with the kit's models, KLayout with the kit's PCells (`PDK_ROOT` must hold ihp-sg13g2), and `signoff`, the sign-off command that judges DRC, LVS, extraction, the LEF, the committed views and the specification's rows. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the block is not signed off yet.

The Python packages are NumPy, SciPy and KLayout's Python module (`klayout`), with pytest for the tests. The own layout rules (`murqo.rules`) read each drawn GDS with the KLayout module. SciPy sizes the core (`scipy.optimize.differential_evolution` over the switch fingers and the mirror ratio, and then over the coupling width), plans the band (the same over the fixed timing capacitor and the bank's unit sides), sizes the mixer (the same over the switch fingers, the coupling capacitor and the replica's current, then `brentq` for the bias resistor), and interpolates the frequency and coupling tables.

## Layout of the repository

| Folder | Contents |
|---|---|
| `specs/` | design targets, sizing choices, the coupling and lag tables, and the band plan's frequency table and calibration; the limits and corners are the locked ones in `signoff/qrxo.limits.toml` |
| `src/murqo/` | devices, blocks, netlist, layout and LEF writers, characterisation, sizing, measurement and study |
| `cells/`, `lef/` | committed netlists and LEF, written by `make update-views` |
| `benches/` | ngspice decks that sign-off runs at every corner, and the lock and quad benches' starts with the scripts that wrote them; the lo, lock and quad benches are `murqo.lo`, `murqo.lock` and `murqo.quad`, and the mixer's cell bench `murqo.qmixer`, which run ngspice themselves; `murqo.bench` holds what they share, among it the band plan's condition for a sign-off corner, matched by the corner's models, supply and temperature and never by its name |
| `doc/` | the design review table, the simulation budget and the study's results |
| `tests/` | pytest tests; `tests/cases/` holds the inputs that the project wrote, `tests/faults/` the planted faults |

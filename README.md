# launchsize

launchsize sizes two-stage Miller amplifiers with a triode nulling device and
proves the sizing on blocks that are laid out and signed off on SKY130 at a
1.2 V supply. The amplifier is the circuit of "Design and Performance
Evaluation of 2-Stage OPAMP with Nulling Resistor and Miller Capacitance"
(section IV), with the device names kept.

The first laid-out cells are the input pair (M1, M2) and the load mirror
(M3, M4). Their sizes are read from the sizing record
build/design/miller_opamp.json, the same record from which the netlist of
the whole amplifier is written.

## 1. Commands

| Command | What it does |
| --- | --- |
| `make` | installs what is missing, sweeps the gm/ID tables, runs the square-law procedure, sizes the amplifier, draws every layout and writes every netlist from source, runs the guard-ring rule check and `signoff run signoff/opamp.toml` |
| `make test` | runs the tests (pytest), after drawing the layouts, sweeping the tables and writing the sizing record they read |
| `make wiring` | extracts miller_opamp with `signoff extract`, prints the wiring capacitance of VA, VZ and OUT, the resistance from the VDD, OUT and VSS ports to each device group and the terminal resistance of each finger, writes the summary of the loop's wiring and predicts the sizing record again with it (section 5.1) |

`make design-wiring` copies the summary that `make wiring` wrote to
designs/miller_opamp_wiring.toml, the engine's input (section 5.1).
`make tables` writes build/tables/DEVICE_CORNER.npz (section 4), `make
squarelaw` writes build/squarelaw/opamp.json (section 3), `make size`
writes the sizing record build/design/miller_opamp.json, `make netlist`
writes build/cells/miller_opamp.spice from it and `make cells` copies that
file to cells/, `make benches` writes the testbenches to build/benches
(section 6), `make verify` and `make tracking` compare the predictions with
the simulated schematic and `make extracted` with the
figures of the last sign-off run (section 7), `make layout` writes build/layout/CELL.tcl and
build/gds/CELL.gds, `make netlists` writes cells/CELL.spice, `make rules`
runs the guard-ring rule check and `make pictures` redraws the PNG files in
doc/ (with the loop and noise runs of launchsize/plots.py). `make
study-nulling` runs the nulling network study (section 11), `make
study-nulling-attempts` the attempts at its tracking form (section 11),
`make study-square-law` the study of the square law (section 12) and
`make study-loop-gain` the loop-gain study (section 13). Every one of
them but the attempts draws a picture and needs matplotlib, from the `doc`
extra of pyproject.toml. `make study-terminal` extracts single fingers
(section 8.4) and draws no picture. CI runs none of them.

## 2. Tools

The project needs these tools on PATH, and the SKY130 kit (sky130A) under
PDK_ROOT (default /opt/pdk):

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows, the lock and the planted faults |
| Magic | drawing the layouts with the kit's device generators |
| KLayout | the pictures of the layouts (`klayout -zz`) |
| ngspice | the gm/ID tables and the direct checks of their look-ups; also used by `signoff` |
| Netgen | used by `signoff` |
| Python 3.11, 3.12 or 3.13 | the package, with the pinned dependencies of pyproject.toml (numpy and scipy for the tables, klayout for the guard-ring rule check) |

`make` installs the Python packages into a virtual environment at .venv,
because the system Python of a Debian machine is externally managed (PEP
668) and refuses `pip install`. The environment is made from `python3.11`
where it is on PATH, and from `python3` otherwise (BASE_PYTHON names
another), and every later step runs `.venv/bin/python`, so nothing has to
be activated. The klayout module of the guard-ring rule check is one of
the pinned packages and is installed there too. On Debian 13, where
`python3` is 3.13, `python3 -m venv` needs the package python3-venv,
which holds ensurepip; .ci/run installs it where python3.11 is missing
and ensurepip cannot be imported.

pyproject.toml allows Python 3.11 to 3.13. The pinned packages, with the
test extra, install from wheels on 3.12 and 3.13, and `make test` was run
on each in a clean clone of commit 40ba2f2, under `env -i` with only PATH,
an empty HOME and PDK_ROOT set, on two cores each while the two runs and a
CI run shared the machine. The runs are listed below, with the time of the
whole `make test` (install, tables, sizing, layouts and pytest) and of
pytest alone.

| Python | BASE_PYTHON | pytest result | Whole run | pytest |
| --- | --- | --- | --- | --- |
| 3.13.5 (Debian) | python3.13 | 593 passed, 1 xfailed | 475 s | 224 s |
| 3.12.1 (pyenv) | pyenv's python3.12 | 593 passed, 1 xfailed | 509 s | 226 s |

On commit 40c282f with the widened pyproject.toml the same two runs gave
548 passed and 4 xfailed each,
and wrote the same sizing record, tables that differ only in the recorded
sweep time, and layouts with the same geometry.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/opamp.toml`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending, which CI prints.

## 3. Square-law procedure

`launchsize squarelaw FILE` runs the sizing procedure of the nulling-resistor
paper (section IV.B, steps 1 to 15, equations 1 to 20) and prints each
figure with its step, equation and unit. The record is written as JSON to
build/squarelaw/NAME.json. A Cc below 0.22 CL, or an input window that
leaves M5 no saturation voltage or M3 no overdrive, is refused. A missed
gain or supply target is printed as MISSED and the record is still written.

FILE is either a table of constants and targets, such as the paper's Table I
in tests/cases/paper_table1.toml, or a design file. For designs/opamp.toml
the targets are taken from signoff/opamp.limits.toml with the margins of
the design file: GBW 5% above the UGF row, gain 1 dB above its row, ID5/Cc
at twice the slew row, and the input window 100 mV each side of the
baseline's own VCM, 0.85 V (`[squarelaw.bias] vcm_v`; the engine chooses
its VCM itself, section 5). The paper's K', VT and lambda are kept, so
this record is the square-law baseline of the gm/ID study and is not the
design.

A table of targets can place the rails on either side of 0 V (vss_v is
required, and designs/opamp.toml is taken at VSS = 0 V). Each voltage is
measured from its rail, so equation 9 reads VDS5(sat) = ICMR(-) - VSS -
VOV1 - VTN and power is (ID5 + ID6)(VDD - VSS), which equals the printed
VDD + |VSS| for VSS at or below 0 V. A VDD at or below VSS, an ICMR(-) below
VSS, an ICMR(+) above VDD or an ICMR(-) not below ICMR(+) is refused.

The printed form of four parts of the procedure does not follow from the
circuit, so the code derives them again and marks each figure it changes.

| Printed | Used | Reason |
| --- | --- | --- |
| equation 8, (W/L)5 = ID5 / K'n VDS5(sat)^2 | 2 ID5 / K'n VDS5(sat)^2 | saturation current is K'/2 (W/L) VOV^2 |
| equation 17, ID10 outside the root | (W/L)8 = Cc/(Cc + CL) sqrt((W/L)10 (W/L)6 ID6 / ID10) | VSG8 = VSG10 with the zero on p2 |
| equation 19, (lambda_n + lambda_p) | (lambda_n + lambda_p)^2 | one factor for each stage |
| a second step 11 for Av and Pdiss | step 16 | steps 12 to 14 are not printed |

The gm6 of step 7 is the greater of 10 gm1 (equation 11) and 2.2 gm1
CL/Cc (section II.B). Both are printed. Note that with Cc of at least
0.22 CL the second can never exceed the first, so a fault in it shows only
in its own figure. The planted fault inverted_load_ratio
(tests/faults/) inverts CL/Cc there and must be caught by
tests/test_squarelaw.py.

The main figures below were printed by `launchsize squarelaw` on the two
input files.

| Figure | Table I (1.8 V) | designs/opamp.toml (1.2 V) |
| --- | --- | --- |
| Cc | 1 pF (0.44 pF minimum) | 2.2 pF |
| ID5 | 30 uA | 44 uA |
| gm1 | 502.7 uS | 290.3 uS |
| 10 gm1, 2.2 gm1 CL/Cc | 5027 uS, 2212 uS | 2903 uS, 580.6 uS |
| (W/L)1,2 / 3,4 / 5 / 6 / 7 | 31.19 / 10.71 / 1.919 / 359.0 / 32.15 | 7.093 / 10.06 / 33.64 / 165.9 / 277.5 |
| ID6 | 502.7 uA | 362.9 uA |
| (W/L)8, Rz | 36.56, 596.8 ohm | 40.64, 657.7 ohm |
| Av | 78.46 dB | 68.43 dB |
| Pdiss, IDD with the bias branches | 0.959 mW, 577.7 uA | 0.488 mW, 426.9 uA (misses 250 uA) |

On Table I the power of equation 20 agrees with the 0.96 mW that the
paper's Table II gives for its Miller design. The paper gives no bias
branch current, so tests/cases/paper_table1.toml takes ID10 = ID1 = 15 uA.

## 4. gm/ID tables

`launchsize tables FILE` sweeps each device of the engine at each corner
with ngspice and writes build/tables/DEVICE_CORNER.npz; `make tables` runs
it for designs/opamp.toml. Each sweep is one ngspice process with one
thread, in its own folder under build/tables/run, and loads the kit's
libs.tech/combined/sky130.lib.spice once at its corner. The sweeps run in
parallel, as many at once as the process may use cores, and a line is
printed as each one ends, with its time.

| Device | Lengths (um) | VGS (V) |
| --- | --- | --- |
| nfet_01v8_lvt, pfet_01v8_lvt | 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4 | 0 to 1.2 |
| nfet_03v3_nvt (candidate nulling device) | 0.5, 0.6, 0.75, 0.9 | -0.4 to 1.2 |

The same command sweeps the poly resistor res_high_po_0p35 of the series
nulling form (launchsize/resistors.py) at 0.5 um and 5 um of drawn length
from -40 C to 125 C, once for each process and R file of the design's
locked corners and crossings, and writes build/tables/res_high_po_0p35.json.
The engine reads a length's resistance from it, linear in length and in
temperature.

The corners are the six of signoff/opamp.limits.toml (tt 27 C, ss 125 C,
ff -40 C, tt -40 C, tt 125 C, ss 27 C), read from that file and never
repeated, and the crossings of designs/opamp.toml (ss -40 C, ff 125 C, and
ff 27 C for the passives against fast silicon): 9 corners and 27 sweeps.
The grid is VGS in 10 mV steps, VDS 0 to 1.2 V in 50 mV steps, VSB 0, 0.2,
0.4, 0.6, 0.8 and 1.0 V, at W = 10 um with nf = 1. VSB goes past the 0.4 V
that the plan asks for so that M13 and the nulling devices, whose sources
sit well above their bodies, stay on the grid. The width lies in the kit's
widest bin (7 um and more), so that per-um figures scale to the wide
fingers of the design. Signs follow the NMOS: a PMOS is stored with VGS,
VDS and VSB as VSG, VSD and VBS.

Stored per um of width (table format 3): ID, gm, gds, gmb, VTH, VDSsat,
the capacitances cgg, cgs, cgd and cdd (intrinsic and overlap parts), the
signed intrinsic transcapacitances cdg, cds, cbg, cbd and cbs, the overlap
capacitances cgso, cgdo and cgbo, the junction capacitances capbd and
capbs, and the triode conductance gtriode, the gds at VDS = 0. The swept
finger has its own drain and source, 0.29 um of diffusion beyond the gate
on each side as the kit's generator draws it (ad = 0.29 W, pd = 2 (W +
0.29)), because the layout draws every finger alone; the junctions of a
design are then its width times the table's figure at each terminal's own
reverse bias. Format 2 swept the finger without diffusion, which left the
junctions out of the loop model.
`Point.capacitances()` assembles the 4 by 4 matrix dQ/dV over drain, gate,
source and body that the loop model of the amplifier stamps. A second, coarser
sweep (VGS in 50 mV steps, VDS 0.2, 0.5, 0.8 and 1.1 V, VSB 0, 0.2, 0.4
and 0.6 V, so that the input pair's source stays on the grid at hot
corners) stores the gate-referred thermal and flicker densities at 100 kHz
and 10 MHz as PSD times W, in V^2 um/Hz, from ngspice's noise analysis
divided by the gain from gate to drain current. The native device's model
gives no noise in deep triode; those points are left out of the look-up
and counted in the table's record.

The file keeps the grid, the kit, the model file's path, a SHA-256 over
the library and every file it includes, and the ngspice version.
`load_table` refuses a table from another kit (`nokit` in the tests), an
unknown or missing device or corner, a garbled file, another grid or
format, a changed model file, missing arrays, noise gaps, and a table whose
ID or gm is not positive where it must be, each with the name of the file.

`Table.lookup(L, gm/ID, VDS, VSB)` returns a `Point` with VGS, ID/W, gm/W,
gds/W, gmb/W, VTH, VDSsat, the capacitances, gm/gds, fT, the four noise
densities (`Point.density(name, W)` gives V/rtHz for a width W) and the
triode conductance at that VGS. Along each grid curve gm/ID is used only
on its falling part, from its peak to strong inversion, and the figures
are interpolated in gm/ID with a monotone cubic (scipy's Pchip) in their
logarithms; the curves that bracket the point in ln L, VSB and VDS are
then weighted linearly. `Table.triode(L, VGS, VSB)` interpolates gtriode on
its own grid. `Table.at_vgs(L, VGS, VDS, VSB)` gives the same figures at a
bias (without noise), interpolated multilinearly in ln L, VSB, VDS and VGS;
below VDS = 50 mV the current follows gtriode from VDS = 0.
`Table.current` gives the current alone, for the bias solvers. A look-up
outside the grid is refused, as is one between
0.5 and 0.75 um on the native device: its model changes bins at 0.6 um,
where VTH jumps by about 90 mV, so no look-up is made across that length.

tests/test_tables_direct.py sets one off-grid point per device and corner
(L, VDS and VSB between grid values, W = 20 um), looks it up and
simulates the device directly at the looked-up VGS. The limits are 2% for
ID and gm, 5 mV for VGS, 3% for cgg (from the gate current at 10 MHz), 5%
for the noise densities, and for the triode conductance 2% against a
+-1 mV drain step and 5% against +-10 mV. The test writes each comparison
to build/tables/direct.txt. In the run of CI on commit b250752 (.ci/run on a
clean clone, two cores, table format 2) the worst errors over the 27 points
were the same as on commit e8f3a12, the first tables:

| Figure | Worst error | Where |
| --- | --- | --- |
| ID, gm | 0.91% | nfet_03v3_nvt, ss -40 C |
| VGS | 2.3 mV | nfet_03v3_nvt, ff -40 C |
| cgg | 0.99% | pfet_01v8_lvt, ff -40 C |
| thermal, flicker at 100 kHz | 0.83%, 0.80% | pfet_01v8_lvt ff 125 C, nfet_03v3_nvt ss -40 C |
| triode, +-1 mV, +-10 mV | 1.81%, 3.71% | pfet_01v8_lvt ff 125 C, ss -40 C |

tests/test_tables.py also holds the ratio of the flicker densities at
100 kHz and 10 MHz of nfet_01v8_lvt at tt to 100^EF, with EF read from the
kit's model file, and the thermal densities at the two frequencies to each
other.

The 27 sweeps took 107.4 s in the CI run on commit 73d305f (two cores),
one sweep 5.2 to 9.0 s (median 6.7 s), against the 240 s that .ci/run
allows the step (129.1 s on commit b250752). The first tables (commit e8f3a12, VSB to 0.8 V and fewer
capacitances) took 99.7 s there. `make tables` on six cores of the
development machine (taskset -c 2-7, commit 73d305f, whose sweeps are
unchanged since) took 37.7 s.

![gm/ID curves at tt](doc/gmid_tt.png)

doc/gmid_tt.png is written by launchsize/curves.py (`make pictures`); it
is not drawn in CI.

## 5. Sizing engine

`launchsize size designs/opamp.toml` (`make size`) sizes the whole
amplifier, M13 included, from the tables. The corners and limits are read
from signoff/opamp.limits.toml, named by `[inputs] limits`; CL, IBIAS, the
VCM at which the steps start, the margins beyond each limit, the corners
where M9 must stay saturated and the crossings are read from
designs/opamp.toml. A design that misses a target is still written, with
every predicted miss printed by name; the exit status is 0 unless
`--strict` is given.

The input common mode is a choice of the engine (architecture section
2.3). Steps 1 to 8 size the amplifier at `[inputs] vcm_v` (0.82 V), which
must lie on the engine's grid of 10 mV. The joint search then runs at that
VCM and once more with VCM among its choices, on the same grid. A VCM that
leaves less than 100 mV below it at a locked corner or crossing is refused
(step 4's window: VCM - VGS1 - VDSsat5, with M1 carrying half the tail
current at its own source voltage and VDS 0.3 V), by step 4 for the start
and by the search for every design it tries. The design's VCM is 0.83 V:
the record (build/design/miller_opamp.json, `vcm_v`), every bench and the
follower runs of doc/crossings take it from there; the design file's
vcm_v is only the start. Section 5 of doc/crossings/engine_design.rst
gives the attempts that chose the start.

The engine (launchsize/sizing.py) takes steps 1 to 8 of architecture
section 3.4, which give the starting point of the joint search below. It
prints them under a heading that says so, a line for each, with its check
at every locked corner:

| Step | Choice | Checked at every locked corner |
| --- | --- | --- |
| 1 | Cc from 0.22 CL and from the gm1 that thermal noise asks for | Cc with the corner's passives |
| 2 | ID5 in units of IBIAS from the slew target at the highest Cc | ID5/Cc |
| 3 | gm1 from the UGF target and each corner's Cc | gm1 wanted |
| 4 | L and W of M1, M2: gm1, noise at 100 kHz with a first guess of the mirror, offset area, window below VCM | gm/ID, noise, window |
| 5 | L and gm/ID of M3, M4: first-stage gain, window above VCM, noise with the mirror term, mirror pole | gain, window, noise |
| 6 | M6 at the current the supply row leaves, balanced with M4 at tt, shortest L for the gain | gm6 over 2.2 gm1 CL/Cc with the pair's gm1 at its bias, DC gain, VSG6 - VDSsat4 at ff, 125 C, 1.14 V |
| 7 | M5, M7, M9, M12 as whole units of the 8/2 mirror device | supply current |
| 8 | M8 and M10 at one L, M10 for the VDS9 margin, M8 and M13 for the loop | Rz gm6, phase margin, VDS9 margin |

Every choice is a whole number of steps on a declared grid (lengths from a
list, widths in fixed steps, fingers whole). After step 8 a coordinate
search over all fourteen choices takes each single step, and its repeats
in the same direction, that raise a score: first the sum of the misses in
units of each target's scale, then the least margin. It ends when a pass
finds no such step, or after 40 passes. A step that moves VSG4 or the
current of M6 moves W6 with it, keeping M6 as far from balance as before.

The nulling network then takes one of three forms (architecture section
2.2).
In the vdd form it is on VDD. In the replica form M15 (gate on X) mirrors
M3 into the diode M14, whose source VR is held at a copy of VA by the
diode M16 (M6 scaled to its current) and the sink M17 (half a mirror
unit), and the gate of M13 is VR + VGS14. A replica whose gate would sit
above VDD, or whose M15 leaves saturation, has no operating point at that
point and is refused there with the reason printed. For each form the
engine searches M8, M13 and, for the replica, M14 and M15 once more, with
gain, UGF and phase margin held at the crossings named in `[nulling]
search_points` as well. In the series form M13 has its gate on VDD and a
res_high_po_0p35 in series, and the engine searches M13, the poly's length
and M8 (trimmed on a 1 um grid) for the least spread of Rz gm6 over every
locked corner and crossing, taking no miss of a target that the vdd form
holds. It then predicts every form at every locked corner and crossing and
keeps the form that `[nulling] form` of the design file names (the series
form, chosen by measurement, doc/nulling_tracking.rst, section 5), or
else the one that holds more points with every target met. Every record
goes to build/design/forms, and build/design/forms.csv gives Rz gm6, the
loop and the verdict of each form at each point.

At each point the engine solves the bias of all thirteen devices from the
tables with the follower holding OUT at VCM (launchsize/amplifier.py), and
the loop gain of the follower from a small-signal nodal model that stamps
each device's conductances and its full capacitance matrix. From these it
predicts gm of every device, DC gain, UGF, GBW, phase margin, input noise
at 100 kHz (pair and mirror, the mirror referred by gm3/gm1), supply
current, slew (the lesser of ID5/Cc and (ID7 - ID5)/(CL + Cc)), offset
sigma from the kit's threshold mismatch, the systematic offset, Rz, Rz gm6,
M13's share of the nulling conductance, VB - VA, the VDS9 margin, the
ID10 error, VSG6 - VDSsat4 and the window each side of VCM. nfet_03v3_nvt
is offered as a nulling device in place of M13 (its overdrive and Rz gm6
are reported); the design does not use it.

The targets at every locked corner are UGF 5% over its limit, gain 61 dB
(also at the crossings of `[search] gain_points`, ff, 125 C, 1.14 V with
low R and C, where the project keeps the gain as a row), phase margin
61 deg (0.5 deg over the row and 0.5 deg for the loop model's error
against the extracted netlist, also at the crossings of `[search]
pm_points`: ff, 125 C with low R and C at 1.14 V and 1.26 V, where the
project keeps the phase margin as a row, and ff, 27 C, 1.26 V with
nominal R and C, doc/post_layout.rst, section 5), noise 22 nV/rtHz, offset sigma
1.7 mV, supply current 250 uA, ID5/Cc twice the slew row and a window of
100 mV each side of VCM; VDS9 at least 50 mV over its saturation voltage
at tt, tt_hot and ss_hot; and VSG6 - VDSsat4 at least 50 mV at ff, 125 C,
1.14 V. The supply row has no margin beyond its limit, so its scale in the
score is 1 uA and no step of the search trades a few uA over it for phase
margin. The fourteen crossings of `[[crossing]]` in designs/opamp.toml
(architecture section 6.5, ss at 27 C and 1.14 V, and ff at 27 C and
1.26 V) are predicted and
their misses printed as crossing misses. The joint search holds none of
them but the gain at `gain_points`, the phase margin at `pm_points` and
the window below VCM; the search of the nulling devices holds the loop
rows at three of them.

In the CI run on commit b7c427a (clean clone, two cores) the joint search
took two passes at VCM 0.82 V and three with VCM among its choices, 387
designs, its points predicted in parallel, and ended at VCM 0.83 V with a
least margin of -1.99 scale units at the locked corners (slew at ss_hot,
16.0 V/us against the target of 20 V/us, twice the slew row), so the
engine prints its own targets as missed where section 5 of
doc/crossings/engine_design.rst lists them. The searches of the two forms
brought the count to 447 designs, and the size step (square law, sizing,
netlist, benches, verify and tracking, sections 6 and 7) took 221 s
against the 240 s that .ci/run allows it. On the design at VCM 0.85 V
(CI run on commit fd48963) the search had ended with every target held
(+0.37) after 631 designs, and the step took 173 s. `launchsize size`
alone took 68 s with `--jobs 2` on two cores of the development machine
for commit b7c427a, against 95 s for commit a0d520b.

The points of one design are predicted in forked worker processes, one
per usable core and no more than there are points (20). The look-up arrays
of the tables are built before the fork, so the workers share them: on
commit 9ce5f84 each worker built its own, about 430 MB, and in the project's
CI run of that commit one `make size` of a planted fault had not finished
after 60 minutes (the signoff faults check builds several faults at once).
That run's build log is not at hand. Here, five sizings of commit 9ce5f84
at once with `--jobs 8` filled the 24 GB of memory, the kernel killed
workers, and two of the five waited for ever on the pool of
multiprocessing, which does not notice a worker that ends. The same five
on commit dfa3cd7 used at most 8.8 GB and wrote the same record as one
run alone. Each worker's own memory fell from 430 MB to 9 MB (`--jobs 6`).
The search now runs in a pool that reports a worker that ends; it then
prints a line and goes on in one process, which predicts the same figures
(tests/test_sizing.py, and a worker killed by hand here).

`make size` writes build/design/miller_opamp.json (sizes, fingers,
currents at tt, the choice and the misses) and build/design/predicted.csv
(one row a locked corner and crossing). After a line for each search pass
and each form, the command reads the record back and prints the written
design: every device with its model, W, L, fingers, W/L and current at
tt, then Cc, the currents, a table of the predicted figures at every point
(locked corners first) and each predicted miss by name. `launchsize
netlist` (`make netlist`) writes build/cells/miller_opamp.spice from the
record through the Jinja2 template launchsize/templates/miller_opamp.spice.j2, with
drain and source areas for every finger and no m= on any instance; `make
cells` copies it to cells/miller_opamp.spice, which is committed and which
CI and the sign-off's [[rebuilt]] entry compare with the rebuilt one.

In the present design (VCM 0.82 V) M1 and M2 are 40/1, M3 and M4 152/2,
M6 432/1.25 at 164 uA, M8 30/0.35, M13 27/0.5 over 0.35 um by 0.55 um of
poly, and Cc 38 x 38 um in two plates (launchsize size on commit
f8f3cf9). doc/post_layout.rst gives its figures after extraction at the
six corners and over the 55 points of doc/crossings. The figures of the
earlier designs on the schematic are kept in doc/crossings
(engine_grid_series.txt for the series form at VCM 0.83 V, and
engine_design.rst, sections 1 to 5, for the vdd form and the attempts on
the fast-hot gain).

tests/test_sizing.py holds each bound just past its limit on both sides
(window 99 and 101 mV, VSG6 - VDSsat4 and the VDS9 margin 49 and 51 mV,
supply 249.9 and 250.1 uA), the worst point picked with unequal values in
both orders, the refusal of a missing or garbled limits file, a limits
file without corners, the kit nokit, a missing margin, missing and garbled
tables, the offset against a hand calculation from the kit constants, and
the noise against a hand calculation with the thermal factor taken from
the tables. tests/test_amplifier.py runs ngspice on the third prototype of
architecture section 2.4 and compares the model's operating point at tt,
its loop figures at tt and tt_cold, and Rz of the M8 and M13 pair at
ss_room against a 1 mV drain step (within 10%). tests/test_sizing.py also
holds the pick between the two forms with unequal counts in both orders,
the refusal of a replica whose gate would sit above VDD, of one whose M15
leaves saturation and of one that leaves M16 no current, and crossings
without tables. Its step 6 case computes gm6 over 2.2 gm1 CL/Cc at tt_hot
by hand from the tables, with the pair's own gm1 at its bias (VGS1 solved
by bisection so that M1 carries half the tail current with its source at
VCM - VGS1 and its drain below the M4 diode), and holds the engine's value
to it within 1%, a comparison that fails under the fault
inverted_load_ratio_engine (Cc/CL in step 6: 2.19 in the engine against
1.42 by hand in the fault's run of the CI runs on commit db3f78b). The
same hand figure is held at every locked corner. Step 6 printed 1.32
(ff_cold) to 1.85 (ss_hot) in those CI runs. With the gm1 that step 3
wants (2 pi UGF Cc) it would be 3.08 to 4.27, because the pair of step 4
gives 1.71 (ss_hot) to 3.13 (ff_cold) times that gm1 at its bias (a
calculation from the tables of a local `make tables` on the tree of
commit d6f0d43). A corner named in the design but missing from the
tables is refused by name before step 1, and by steps 4, 5 and 6 when
each is called alone. tests/test_nulling_forms.py compares Rz gm6 of each
form from the tables with a 1 mV drain step in ngspice at a cold and a
hot point, within 10%. The replica has an
operating point at no hot point, so its hot case asserts the refusal
instead.

tests/test_sizing_run.py runs the size command end to end on a small grid
(tests/cases/small_size.toml, two crossings, narrowed lengths and bounds)
and compares the written record, the search's start and every predicted
figure with tests/cases/small_size.json, which `python -m
tests.test_sizing_run` writes. The run that wrote it evaluated 82 designs
and moved VCM from the file's 0.85 V to 0.84 V, and the whole file took
39 s on two cores of the development machine (taskset -c 2,3, on the tree
of commit b7c427a). It also checks the printed
design against the record, gm, Cc, the VDS9 margin, the window and the nvt
overdrive at tt against hand calculations from the tables, both writers,
and the command without `--jobs`. The same file reads both forms' records
of its run with the netlist writer, and takes one more pass of the step 8
search of M8, M13 and L13 on the run's grid, which must move neither W8
nor W13 by more than one grid step.

tests/test_sizing_checks.py holds the window of step 4 below VCM (at
ss_cold_114, where it is least over the locked corners and crossings,
with VGS1 solved by bisection on the table's current at its own source
voltage) and of step 5 above VCM (at tt_cold) to hand calculations from
the tables within 2 mV, step 1's floor of 0.22 CL (0.44 pF for CL = 2 pF,
also when a loose noise target leaves the floor to set Cc), the width of
M15 one grid step inside and outside the replica bound at two sizes of M3
and M5, the report of a point with both figures and an error, the line of
a miss with and without a figure, a missing table named by steps 4 and 5,
and exit status 2 of `launchsize size` on a design that step 4 refuses
(VCM 0.70 V), with its message naming the window and the point.

tests/test_vcm.py holds the choice of VCM. It finds the least start on the
10 mV grid that step 4 accepts, from the design's own down, and checks
that 10 mV below it is refused with a message that names the window of
100 mV and the point where it is short, while the least is kept with the
window held at every locked corner and crossing. It does the same for the
search with the written design's pair, where the refused design is not
predicted and scores lowest. It holds the window below the chosen VCM at
ss_cold_114 to a hand calculation within 0.5 mV, and to the prediction's
own window from the full operating point within 5 mV. It picks the point
furthest under the window with unequal values in both orders, moves VCM
by 10 mV within its bounds, and refuses a design file without vcm_v or
with one that is garbled, negative, off the grid or out of range, a
garbled or repeated `[search] gain_points`, a square-law section without
its own VCM, and a sizing record or loop bench without a usable VCM
(benches, verify and the pictures); doc/crossings/run.sh must refuse to
run without VCM or with a garbled one.

### 5.1 Wiring of the layout in the loop model

The loop model stamps the extracted wiring of the amplifier's own layout,
read from designs/miller_opamp_wiring.toml (`[inputs] wiring`). That file
is written by `make wiring` (launchsize/wiring.py, `--summary`) from the
flat extraction of `signoff extract` and copied to designs/ by `make
design-wiring`. It holds the capacitance between each two of the loop's
nodes (X, TAIL, VA, VZ, OUT and INN) and from each to AC ground, where
every other net (the supplies, the substrate, INP and the bias nodes)
counts as ground, and the extracted resistance of the drain and source of
one finger of M8 and of M13 and of the poly's two heads, which the model
puts in series with each nulling branch. The junctions come from the
tables (section 4) and Cc is predicted as the equal plates that the layout
draws.

The engine sizes the design with the wiring of an earlier layout, and its
own layout then carries slightly other wiring. A fixed point is not
sought, because the joint search moves between neighbouring designs for
changes of a few fF. `make wiring` instead predicts the written record
again with the summary of its own layout (launchsize/rewire.py) and fails
when a gain moves by more than 0.2 dB, a UGF by more than 2% or a phase
margin by more than 0.5 deg at any point; CI runs it on the layout it
draws. On commit f8f3cf9 the largest moves were 0.37% of UGF at
ss_cold_120 and 0.19 deg at tt_cold. tests/test_rewire.py holds each bound on both sides, the
largest move picked in both orders, missing and garbled inputs, and the
record predicted again with its own summary as a second computation of
predicted.csv.

## 6. Benches

`launchsize benches designs/opamp.toml` (`make benches`) writes one
ngspice deck for each row of the specification into build/benches from the
Jinja2 templates in launchsize/templates/benches, with CL and IBIAS from
the design file and VCM from the sizing record (`--record`, default
build/design/miller_opamp.json), whose VCM each bench's header states. The
committed copies in benches/ are compared with
them by CI and by the sign-off's [[rebuilt]] entry. Each deck holds the
amplifier in the unity follower with CL = 2 pF and 10 uA fed from VDD into
IBIAS, drives INP from an ideal voltage source at VCM (the slew deck steps
it about VCM), and prints its figures as `name = number` in the row's unit.
The loop rows hold for a source of low impedance, and a resistance of
several kilohms in series with INP takes the phase margin below 60 deg at
ff_cold.

| Bench | Method | Figures |
| --- | --- | --- |
| loop | double injection through a probe between OUT and INN, two AC runs, 100 points a decade to 10 GHz | gain_db, ugf_mhz, pm_deg |
| noise | .noise of OUT referred to INP at 100 kHz | vn_100k_nv |
| supply | operating point, the current of the VDD source (IREF included) | idd_ua |
| offset | operating point, OUT - INP; the mismatch seed is signoff's | vos_mv |
| cmrr | follower closed at DC by 1 GH, AC at 1 Hz on INP alone and on INP and INN together | cmrr_db |
| psrr | AC at 1 Hz on VDD, the inverse of OUT over VDD | psrr_db |
| slew | 0.3 V step about VCM, each edge from 10% to 90% | rise_vus, fall_vus, slew_vus (the lesser) |

signoff/opamp.toml lists the benches and the cell miller_opamp, whose
schematic is cells/miller_opamp.spice and whose layout is drawn by
`make layout` (section 8). `signoff run` simulates every bench on the
netlist that it extracts from the layout with R and C, at the six locked
corners. `signoff sim signoff/opamp.toml BENCH --schematic` runs one bench
on the schematic instead. doc/post_layout.rst gives the figures of every
row at every corner on the schematic and on the extracted netlist, from
`signoff run signoff/opamp.toml` and `signoff sim ... --schematic` on
commit f8f3cf9. Every binding row is met after extraction: the UGF is
22.17 MHz at ss_hot the least, the phase margin 63.02 deg at tt_hot the
least, the gain 63.11 dB at tt_hot, the noise 16.19 nV/rtHz at most, the
supply current 241.9 uA at most and the offset sigma 0.92 mV, and the
stretch rows of CMRR, slew and area are met.

The first layout (commit ac25d77, sized without its wiring) had missed the
UGF at ss_hot (19.49 MHz) and the phase margin at ff_cold (59.96 deg), and
of the crossing rows phase_margin_fast_hot (58.0 deg). The closure took
four changes, each with its run in doc/design_review.rst, section 8: the
junctions as drawn and Cc's plates in the loop model, the supply and
output routing of section 8.2, an odd count of contact cuts in every
finger (section 8.4), and the extracted wiring of the layout in the
engine's loop model (section 5.1), after which the engine resized the
amplifier. That design missed the phase margin at ff, 27 C with nominal R
and C, which no row held; the engine's grid of L6 took 1.25 um and its
search holds that point now (doc/post_layout.rst, section 5).

The table below is the schematic at the design's VCM of 0.83 V in the vdd
form, from the CI run on commit b7c427a (clean clone, two cores), before
the series form and the layout.

| Corner | Gain (dB) | UGF (MHz) | PM (deg) | Noise (nV/rtHz) | IDD (uA) | Slew (V/us) | CMRR (dB) | PSRR (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 68.6 | 30.3 | 69.4 | 13.1 | 241 | 14.3 | 73.9 | 70.9 |
| ss_hot | 67.8 | 22.6 | 77.3 | 17.1 | 242 | 11.7 | 72.4 | 69.3 |
| ff_cold | 69.0 | 39.0 | 61.0 | 10.4 | 240 | 16.4 | 74.1 | 72.3 |
| tt_cold | 65.9 | 30.6 | 74.3 | 10.5 | 234 | 14.4 | 84.4 | 64.3 |
| tt_hot | 63.8 | 23.5 | 64.9 | 16.9 | 242 | 13.7 | 73.0 | 64.9 |
| ss_room | 68.2 | 30.7 | 71.8 | 13.2 | 238 | 14.2 | 74.5 | 68.5 |

The offset sigma was 1.19 mV over seeds 1 to 40 at tt. Every binding row
was met on the schematic at every locked corner, with 1.0 deg of phase
margin to spare at ff_cold. The stretch rows cmrr (72.4 to 84.4 dB against
70 dB) and slew_rate (11.7 to 16.4 V/us against 10 V/us) are met; signoff
prints them as notes, and they gate nothing. On the design at VCM 0.85 V
(CI run on commit 7f85eb0) the gain was 61.6 to 67.1 dB, the phase margin
63.3 to 77.5 deg, the slew 14.8 to 21.3 V/us and the CMRR 54.2 to 64.8 dB,
under its stretch row at every corner.

![Loop gain at three corners](doc/loop_bode.png)
![Input noise density](doc/noise_density.png)

doc/loop_bode.png and doc/noise_density.png are drawn by
launchsize/plots.py (`make pictures`), from its own copies of the loop and
noise circuits that write whole curves; each names its run.

tests/test_benches.py checks the benches at tt on the schematic with
second methods. The loop bench's phase margin and UGF are held against a
broken loop (the follower closed at DC through 1 GH, INN driven through
1 F) within 2 deg and 5%. The slew edges are held on a copy of the netlist
with M7 at half its fingers, where the two edges differ: the rising edge
between 0.55 and 1.05 of ID5/Cc, the falling edge between (ID7 - ID5)/CL
(VA free) and ID7/(CL + Cc) (VA held). The noise is held within 10% of a
hand calculation of the pair and the mirror, with the thermal factor and
flicker density of the tables at each device's gm/ID and the gm of the
operating point. Each of these is also shown to refuse a factor of 2 and
a swapped edge. The plan's formula (ID7 - ID5)/(CL + Cc) for the falling
edge fails (10.7 V/us simulated against 3.3 V/us) and stays as a listed
miss (an expected failure that pytest prints); the gate capacitance of M6
keeps VA from settling, so the edge lies between the two limits above.

The planted faults m6_half_width (M6 at half width in the sizing record)
and second_stage_half (M6 at half width, M7 at half its unit fingers) must
fail phase_margin, and
m6_half_width_gain (the same patch as m6_half_width) dc_gain. Their builds
rewrite the record, the schematic and the layout, so the row is simulated
on the extracted netlist. In the CI run on commit b7c427a, on the
schematic, second_stage_half was caught at 53.2 deg, m6_half_width at 55.0
deg and m6_half_width_gain at 58.6 dB, each at tt_hot. With the first
layout, phase_margin failed without a fault (59.96 deg at ff_cold on
commit ac25d77), so no fault could turn it from pass to fail, and
m6_half_width, second_stage_half, inverted_load_ratio_spec and
m8_shorted_phase_margin were put on signoff/pending for that reason.
m6_half_width_gain is caught on the extracted netlist (57.4 dB at tt_hot,
run on commit ac25d77). inverted_load_ratio_spec (Cc/CL in step 6 of the
engine) wrote the same netlist on the schematic as well. The same patch,
planted as inverted_load_ratio_engine, is caught by the unit test of step 6
(section 5).

Since the closure phase_margin passes without a fault. In the sign-off run
on commit f8f3cf9 second_stage_half read 51.39 deg at ff_cold and
m8_shorted_phase_margin 32.95 deg at tt_hot, so both are caught, and
m6_half_width_gain is caught at 58.57 dB at tt_hot. m6_half_width is not:
with M6 at half width the phase margin rises to 64.82 deg at ff_cold the
least (63.02 deg without the fault), because Rz follows 1/gm6, and it is
listed in signoff/pending. inverted_load_ratio_spec writes the same design
and stays listed.

m8_shorted (tests/faults/m8_shorted.patch) joins the drain and source of
one finger of M8 on first metal in the layout writer, so VA and VZ are
shorted and the right-half-plane zero returns. It is planted three times:
m8_shorted_lvs must fail LVS, m8_shorted_phase_margin phase_margin (see
above), and m8_shorted_phase_margin_slow_cold the slow and cold
crossing, which the extracted amplifier meets. On a patched copy of commit
ac25d77 the extracted amplifier reads 32.1 deg (ff_cold) to 40.2 deg at
the six corners and 39.6 to 40.6 deg at the slow and cold crossing
(`signoff sim signoff/opamp.toml loop`).

Three crossings are held as rows of signoff/opamp.toml, each run at a
locked corner with the crossing's temperature and supply:
phase_margin_slow_cold (ss_room at -40 C, 1.14 to 1.26 V),
phase_margin_fast_hot (ff_cold at 125 C, 1.14 and 1.26 V) and
dc_gain_fast_hot (ff_cold at 125 C and 1.14 V). The last was out of reach
in three attempts at VCM 0.85 V and is met since the engine searches VCM
(doc/crossings/engine_design.rst, section 5).

## 7. Predicted against simulated

`launchsize verify designs/opamp.toml` (`make verify`) simulates
cells/miller_opamp.spice in the unity follower at each locked corner and
compares the engine's build/design/predicted.csv with it. The gm of every
device (the conductance for M8 and M13, which sit at VDS = 0), the input
noise at 100 kHz (the noise bench) and the GBW (|T| times 1 MHz, with T
from double injection at 1 MHz) must lie within 0.5 to 2 of the
prediction, Rz gm6 of the M8 and M13 pair within 10%, and the offset sigma
within 25% of its own run of 40 mismatch samples at tt, with the kit's
tt_mm section and seeds 1001 to 1040 (the sign-off's run takes seeds 1
to 40). A figure outside its bound fails the step with the device, figure
and corner named. Every comparison goes to build/design/verified.csv and
the operating points to build/design/operating_points.json.

The figures of the run on commit b7c427a (CI, clean clone) are below, as
the ratio of prediction to simulation over the six locked corners.

| Figure | Least ratio | Greatest ratio |
| --- | --- | --- |
| gm, eleven devices | 0.923 (M9, tt_cold) | 1.007 (M10, tt_hot) |
| conductance of M8 and M13 | 0.932 (M8, ss_room) | 1.027 (M13, ss_hot) |
| noise at 100 kHz | 0.995 (ff_cold) | 1.004 (tt_hot) |
| GBW | 1.058 (ss_room) | 1.098 (tt_hot) |
| Rz gm6 | 0.993 (tt_hot) | 1.011 (ss_room) |
| offset sigma at tt | 0.976 (1.20 mV against 1.23 mV) | |

`make verify` also runs `launchsize verify --squarelaw
build/squarelaw/opamp.json`, which draws the square-law sizing as a
netlist (its W/L ratios at L = 1 um, no M13) and compares its predicted
gm1, gm4, gm6, supply current and GBW with that netlist at the same
corners. Its misses are kept as data for the study of the two methods
(build/design/verified_squarelaw.csv) and never fail the step. In the
same run, at the baseline's own VCM of 0.85 V, its gm predictions lay within 0.97 to 1.51 of simulation, its
GBW missed the 0.5 to 2 band at tt_cold and ss_room (0.34), and its
supply current was 434 to 439 uA against the 250 uA row.

`launchsize tracking designs/opamp.toml` (`make tracking`) checks the
simulated operating points: |VB - VA| at most 50 mV and VDS9 at least
50 mV over its saturation voltage at the corners that designs/opamp.toml
names in [bias] margin9_corners (tt, tt_hot and ss_hot), and Rz gm6
within 10% of the engine's figure at every locked corner. On the engine's
design (CI run on commit b7c427a) the worst items are |VB - VA| of
10.8 mV and a VDS9 margin of 52.8 mV, both at tt, and Rz gm6 of 4.95
against the engine's 5.00 at ss_room. The
planted fault m6_half_width_tracking (the m6_half_width patch) must make
it fail.

`launchsize verify designs/opamp.toml --extracted VALUES_CSV` (`make
extracted`, run by CI after the sign-off) compares the same predictions
with the figures that `signoff run signoff/opamp.toml` measured on the
extracted layout, which it leaves in build/signoff/opamp/spec/values.csv.
Each row of that file is mapped to the engine's figure through the figure
that the limits file or signoff/opamp.toml gives the row (loop.gain_db,
loop.ugf_mhz, loop.pm_deg and noise.vn_100k_nv), and only figures of the
extracted netlist count, so a file written from the schematic is refused.
The gain, UGF, phase margin and input noise at 100 kHz must lie within 0.5
to 2 of the prediction at every locked corner. The gain is compared as a
ratio of V/V, 10^((predicted - measured)/20) with both figures in dB,
because a ratio of dB figures would hide a factor of 2. A crossing row is
compared with the crossing of designs/opamp.toml at the same process,
temperature, supply and R and C (phase_margin_fast_hot at ff_cold, 125 C
and 1.26 V with ff_hot_126_low), and a place that the design does not
predict is printed as not compared. Where the loop bench prints a figure
twice (by meas and by echo, rounded apart), the value further from the
prediction is compared. Every comparison goes to
build/design/extracted.csv. A ratio outside its bounds exits 1 with the
figure and place named, and a missing or garbled values file, a locked
corner without a figure and a missing prediction exit 2.

The ratios below are from `make size` and `signoff run signoff/opamp.toml
--only pex,spec -j 3` on commit e1ade21, read by `make extracted` on
commit 0e3af74, which changes nothing in the design. All 30 comparisons
(six locked corners, and the six crossing points that signoff/opamp.toml
holds as rows) lie within bounds, while the same run misses the UGF row at
ss_hot and the phase margin row at ff_cold (section 6).

| Figure | Points | Least ratio | Greatest ratio |
| --- | --- | --- | --- |
| gain (V/V) | 7 | 1.057 (ff_cold) | 1.102 (tt_hot) |
| UGF | 6 | 1.078 (ss_hot) | 1.148 (tt_cold) |
| phase margin | 11 | 1.062 (ff_cold at 125 C, 1.14 V) | 1.081 (ss_room at -40 C, 1.26 V) |
| noise at 100 kHz | 6 | 0.985 (ff_cold) | 0.996 (tt_hot) |

On the extracted netlist the engine predicts the phase margin 3.7 to
5.7 deg high and the UGF 8 to 15% high. Its GBW read 1.058 to 1.098 of
the schematic in the run on commit b7c427a above.

tests/test_tracking.py sets each limit just past on both sides (|VB - VA|
49 and 51 mV, the VDS9 margin 49 and 51 mV, Rz gm6 at 0.89, 0.91, 1.09
and 1.11 of its target, the ratio gate at 0.49, 0.51, 1.99 and 2.01, the
offset at 0.74, 0.76, 1.24 and 1.26), picks the worst corner with unequal
values in both orders, refuses missing and garbled operating points,
predictions and square-law records, a device missing from the operating
point and a corner missing from the configuration, and holds the gm of
M12 predicted from the tables within 3% of a hand calculation (the slope
of the table's own current at the diode's VGS).

tests/test_verify.py refuses a garbled row of the predictions with its
line in the file (blank lines counted), two rows of one point with both
lines named, a row without a point and a file without rows. It runs the
operating point of cells/miller_opamp.spice at tt in ngspice, the noise
bench at tt, whose figure must equal its own log and lie within 0.5 to 2
of the engine's prediction, and two offset seeds at tt, each held to its
own log, and it refuses a seed or a noise run that prints no figure and a
bench file that cannot be read. It holds every ratio of the square-law
comparison (gm in uS against S, GBW in MHz from gm1/(2 pi Cc)) to a hand
calculation, on set numbers and on its own ngspice run of the square-law
schematic at tt. tests/test_tracking.py also checks the printed report of
tracking line by line, with a holding and a failing item of each figure,
refuses an empty, missing or non-list margin9_corners, and exits 2 on an
item list that lacks a figure.

tests/test_extracted.py reads a copy of the values file of that run
(tests/fixtures/signoff_values.csv, with the cmrr, slew and psrr rows and
most supply rows taken out) and four columns of its predictions
(tests/cases/extracted_predicted.csv). It sets each figure, and one
crossing, at 0.49, 0.51, 1.99 and 2.01 of its prediction, takes the
further of two printed values in both orders, picks the least and
greatest ratio with unequal values in both orders, and holds the gain
ratio at tt (0.489 dB, 1.0579) and a gain of 68 dB against 62 dB (1.9953)
to hand calculations. It refuses a values file that is missing, written
from the schematic or garbled (a value that is not a number, a line
without a row or a corner, a wrong unit or netlist, an unknown row), a
locked corner without one of the four figures, a missing predicted row
and a configuration that does not include the design's limits file.

## 8. Layout

Each cell is written by Python as a Magic Tcl script and run with the kit's
magicrc. Every finger is drawn by the kit's generator with nf = 1, and the
writer places and routes the fingers itself. The MIM units and the series
resistor come from the kit's generators too. The whole amplifier,
miller_opamp, is drawn from the same cells in one script
(launchsize/layout/top.py), so a change of sizing redraws it.

### 8.1 Cells

The cells are listed below.

| Cell | Pattern | Ring | Ports |
| --- | --- | --- | --- |
| input_pair | two rows, ABBA over BAAB, a dummy at each row end, a tap bar between the rows | p-tap on VSS | D1 D2 INN INP TAIL VSS |
| load_mirror | one row, ABBA ABBA, a dummy at each end, an n-tap stripe between the halves, in one n-well | n-tap on VDD | D1 D2 VDD |
| bias_mirror | one row of 8/2 unit fingers, M5 and M7 interleaved about the centre with M12 and M9 beside it, a dummy at each end | p-tap on VSS | IBIAS OUT TAIL VC VSS |
| output_stage | one row, the 21 fingers of M6 with the one finger of M11 at their centroid, a dummy at each end, an n-tap stripe every six columns, in one n-well | n-tap on VDD | OUT VA VB VDD |
| nulling | M10 and M8 each in a row with a dummy at each end and in its own n-well, M13 likewise with the series res_high_po_0p35 beside its fingers, the three groups side by side with VA, VC and VZ on metal 2 trunks below them | n-tap on VB (M10), n-tap on VZ (M8), p-tap on VSS (M13 and the resistor) | VA VB VC VDD VSS VZ |
| miller_cap | Cc as four 20 x 20 um units of cap_mim_m3_1 in one row, bottom plates as one metal 3 sheet, top plates joined on metal 4 | none (no MOS) | VZ OUT |

In input_pair and load_mirror, A is M1 or M3 and B is M2 or M4. Dummies
have gate, source and drain on the ring's net. Sources and drains are
joined on metal 2 buses in the channel beside each row, gates on buses on
the other side, and nets that have buses in more than one channel are
joined by metal 3 columns at both ends. Fingers in the right half are
connected as mirror images of those in the left half, so that each device
has as many fingers with current flowing to the left as to the right. The
n-tap stripes of the load mirror and the output stage keep the middle of
their fingers (32 um and up to 31.5 um wide at the engine's sizes) within
the 15 um that the latch-up rule LU.3 allows between p-diffusion and an
n-tap.

Every device of the bias mirror is a count of one unit finger, so each
mirror ratio is set by counts (M12, M5, M7 and M9 have 1, 6, 16 and 1 units
at the engine's sizes). M11 has the length and orientation of M6 and sits
in its well, so that its VSG follows that of M6. Its finger (31.5 um) is
wider than those of M6 (24 um), and both keep their gate contacts on the
same line.

The wells of M10 and M8 sit on their sources (VB and VZ), so each has its
own ring, and the rings are 3 um apart between centre lines (2.2 um between
the wells). The resistor is drawn by the kit's generator without a ring of
its own. Its lower head joins M13's source bus (VP, inside the cell) and its
upper head goes to the VZ trunk. Metal 3 stubs drop from each group's bus to
the trunks between fingers. In the vdd form (the third prototype) the
resistor is left out and M13's source is on VZ.

The kit's generator draws MIM plates of at most 30 um a side, so Cc is
split into the fewest equal units of exactly its area (W x L of the sizing
record). The top plate is VZ and the bottom plate OUT, as in the amplifier.

The cells were signed off one by one (DRC in Magic and KLayout, LVS
against their netlists in cells/, extraction with R and C) until the whole
amplifier was drawn. Since then they are signed off inside miller_opamp,
which signoff flattens, so every device of every cell is matched against
cells/miller_opamp.spice.

![input_pair](doc/input_pair.png)
![input_pair](doc/input_pair.png)
![load_mirror](doc/load_mirror.png)
![bias_mirror](doc/bias_mirror.png)
![output_stage](doc/output_stage.png)
![nulling](doc/nulling.png)
![miller_cap](doc/miller_cap.png)

### 8.2 Whole amplifier

miller_opamp stands as a column of groups in signal order from the VSS
rail at the bottom to the VDD rail at the top: the input pair with the
load mirror beside it, the bias row, the output stage with the nulling
cell beside it, and Cc. Every group keeps its own ring. The load mirror and
the output stage are flipped about their x axis, so that their drain buses
face the channel of the first stage and M6's gate bus (VA) faces the
channel below it. Between two rows lies a channel of metal 2 tracks, one
for each net that meets there, and the cells reach their tracks by metal 3
stubs that drop from a bus between two fingers, where no via 1 lies. VA
crosses the bias row on one metal 3 riser. VZ rises from its trunk in the
nulling cell on one metal 3 line straight to the top plates of Cc, which
is flipped to bring its VZ bus down. OUT, VDD and VSS join their tracks
on spines of metal 3 at the left side. The ports are labelled on metal 2
in the top cell: VSS on the bottom rail, VDD on the top rail, OUT on its
spine beside the output stage, and INP, INN and IBIAS in the first channel.

VDD, VSS and OUT carry the current of the second stage (164 uA) and are
drawn wide. The VDD bus of the output stage and the VSS bus of the bias row
are the outermost buses of their cells, and each is widened across its
ring into the track beside it, so that it forms a band of metal 2 about
4 um wide along the row that runs on to its spine. OUT leaves the output
stage and the bias row, and VDD the load mirror, by straps of metal 3
0.9 um wide with two cuts of via 2 on the bus, between fingers and at
least 12 um apart. The straps of the output stage end in a metal 3
collector above its VDD band, which joins the OUT spine, and the OUT spine
rises beside Cc and enters its bottom plates on metal 3. The spines of OUT
and VDD are 2.5 um wide and that of VSS 1 um, and the first channel's OUT
and VDD tracks are 2.5 um and 2 um wide. The straps and tracks are placed
by the same rules at any sizing, so a change of finger or unit counts
redraws them.

No signal node may gain capacitance from this metal. A wide track or band
narrows to the bus or track width under the crossing of any other net
(1 um clear of it for a track, 2 um for a band), straps keep 4 um from
other nets' metal 3 and cross no other net's track, and the quiet nets
lie at the bottom of the first channel (X, VA, TAIL, then IBIAS, INN,
INP, OUT, VDD and VSS). The bias row's TAIL stub and the output stage's VA
stub take the places nearest the other stubs of their nets, to keep those
tracks short, and Cc stands 1 um further above the OUT collector than a
channel's row gap, to keep VZ's bus off it.

| Port | Track |
| --- | --- |
| VSS | bottom rail, metal 2, 2 um |
| VDD | top rail, metal 2, 2 um |
| OUT | metal 2 pad under the OUT spine where the output stage's collector joins it; the spine reaches M7 in the first channel and Cc's bottom plates |
| INP, INN | first channel, from the upper gate buses of the input pair |
| IBIAS | first channel, from the bias row |

The layout passes the kit's DRC decks in Magic and KLayout, matches
cells/miller_opamp.spice in LVS with its ports and device sizes (15
devices, the four MIM units merged into Cc), and is extracted with R and C.
Its bounding box is 18178 um2 (`signoff run signoff/opamp.toml` on
commit f8f3cf9), which meets the stretch row of 20000 um2. The first
layout had 18305 um2 (commit ac25d77), and the first resized design, with
M6 576/1.5 and Cc 43 um, 21981 um2 (commit 6d82856). The cells take the
areas below in the run on commit ac25d77, drawn on their own.

| Cell | Area (um2) |
| --- | ---: |
| input_pair | 986.8 |
| load_mirror | 1462.8 |
| bias_mirror | 1412.5 |
| output_stage | 2823.2 |
| nulling | 945.9 |
| miller_cap | 2403.5 |
| total | 10034.7 |

![miller_opamp](doc/miller_opamp.png)

### 8.3 Wiring capacitance and resistance

The engine assumes 20 fF to 40 fF of wiring on VA, VZ and OUT. `make
wiring` extracts the amplifier with `signoff extract` and prints, with
launchsize/wiring.py, each node's extracted capacitance to AC ground (VSS,
VDD and the substrate) and to every other net. CI runs it after the
layout. The figures below are from commit eb37af8, beside those of commit
e1ade21 before the supply and output routing of section 8.2 (the same as
on commit ac25d77).

| Net | To ground (fF) | Total (fF) | To ground, e1ade21 (fF) | Total, e1ade21 (fF) | Assumed (fF) |
| --- | ---: | ---: | ---: | ---: | --- |
| VA | 88.25 | 178.48 | 89.46 | 179.01 | 20 to 40 |
| VZ | 46.13 | 213.35 | 46.59 | 213.59 | 20 to 40 |
| OUT | 226.62 | 440.96 | 187.90 | 402.28 | 20 to 40 |

The wide supply and output metal adds 38.7 fF from OUT to ground, 1.9% of
its 2 pF load, most of it in the OUT spine, the first channel's OUT track,
the collector and the straps over the VDD and VSS bands. TAIL has
17.11 fF to ground and 56.99 fF in total (17.19 fF and 57.63 fF on commit
e1ade21). X has 61.989 fF to ground and 92.373 fF in total (61.984 fF and
92.367 fF), 0.005 fF more, which no change of the routing near X removed.

VA and OUT carry more than twice the assumption. Most of VA's figure lies
inside the cells, as the extraction of each cell on its own shows (table
below, `signoff extract` on a copy of commit 90f8be7 whose configuration
names the cells, read by launchsize/wiring.py). The routing between the
cells adds about 8 fF. OUT has 2 pF of load beside its wiring.

| Cell | Bus on VA | To ground (fF) |
| --- | --- | ---: |
| output_stage | gate bus of M6, 71 um over its n-well | 46.3 |
| load_mirror | drain bus D2 of M4 | 24.1 |
| input_pair | drain buses D2 of M2 | 4.5 |
| nulling | drain buses and trunk of M8 and M13 | 5.1 |
| sum | | 80.0 |

Of the total of VZ, 152.5 fF lies between VZ and OUT: Magic counts metal 4
over metal 3 inside every MIM unit (38 fF each) on top of the MIM device,
so the extracted Cc is 4.7% larger than drawn. The figure follows the
metal 4 that the kit's generator puts over each plate: on a copy of commit
90f8be7 with the generator's contact coverage at 30% (ccov 30 in
launchsize/layout/capacitor.py), `signoff extract` of miller_cap gave
13.6 fF a unit. On that copy the extracted amplifier read 19.75 MHz at
ss_hot and 58.30 deg at ff_cold (`signoff run signoff/opamp.toml --only
drc,lvs,pex,spec`), so less metal 4 gains 1.3% of UGF and loses 1.7 deg of
phase margin, and the design keeps the generator's full coverage. A direct
33 fF lies between VA and OUT. Since the closure these figures go into the
engine's loop model (section 5.1). On the resized amplifier (`make wiring`
on commit f8f3cf9) VA carries 81.17 fF to ground and 165.59 fF in all, VZ
44.12 fF and 191.09 fF, and OUT 196.28 fF and 382.15 fF.

The resistance of VDD, OUT and VSS is read from the same extraction
(`python -m launchsize.wiring FILE --resistance VDD OUT VSS`, which `make
wiring` runs). The fingers of one device form a group (same model, W, L
and nets on their pins). With the port node held at 0 V and 1 A shared
equally among a group's terminals, the reader solves the net's resistor
network and gives the mean voltage of the terminals, in ohm. Magic joins
every terminal to the rest of its net through resistors of its own, about
210 ohm for each finger of M6, M3, M4 and M8 on commit eb37af8 and 13 to
50 ohm for every other finger (section 8.4), which no routing changes. The reader therefore
also gives the figure with every other node of the net joined to the port
(in terminals), and the difference is the routing's share. The table below compares commit
e1ade21 with commit eb37af8 (`make wiring`).

| Port to | Terminals | Before (ohm) | After (ohm) | In terminals, after (ohm) | Routing, before (ohm) | Routing, after (ohm) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| VDD, sources of M6 | 21 | 49.35 | 12.06 | 10.03 | 39.19 | 2.03 |
| VDD, sources of M3 | 4 | 96.02 | 61.60 | 52.78 | 43.39 | 8.82 |
| VDD, sources of M4 | 4 | 96.23 | 61.58 | 52.67 | 43.39 | 8.91 |
| OUT, drains of M6 | 21 | 34.71 | 11.75 | 10.04 | 24.69 | 1.71 |
| OUT, drains of M7 | 16 | 34.65 | 5.99 | 1.27 | 33.40 | 4.72 |
| OUT, bottom plates of Cc | 4 | 8.41 | 1.00 | 0.83 | | |
| VSS, sources of M7 | 16 | 14.06 | 5.85 | 1.23 | 12.65 | 4.62 |
| VSS, sources of M5 | 6 | 16.08 | 7.86 | 3.21 | 12.61 | 4.65 |

The figures of the loop gain on the extracted amplifier follow, from
`signoff sim signoff/opamp.toml loop --corner tt,ss_hot,ff_cold` on both
commits. The last row is the fast and hot point of the crossing rows.

| Corner | Gain before (dB) | Gain after (dB) | UGF before (MHz) | UGF after (MHz) | PM before (deg) | PM after (deg) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | 67.96 | 68.44 | 23.26 | 23.78 | 66.52 | 67.29 |
| ss_hot | 67.13 | 67.64 | 19.49 | 19.96 | 72.87 | 73.30 |
| ff_cold | 68.38 | 68.84 | 28.97 | 29.63 | 59.96 | 60.82 |
| ff_cold, 125 C, 1.26 V | 66.15 | 66.37 | 21.37 | 21.57 | 58.01 | 58.55 |

With every resistor of VDD, OUT and VSS that touches no terminal set to
1 mOhm, the same decks in ngspice on the extraction of commit eb37af8 gave
at most 0.03 MHz and 0.04 deg more, so the routing's resistance no longer
matters. With the terminals' own resistors set to 1 mOhm as well, they
gave 0.5 MHz and 0.5 deg more (20.46 MHz at ss_hot, 61.29 deg at
ff_cold). That part lies in Magic's model of each finger (section 8.4).

`make wiring` also writes build/extracted/wiring.toml, the extracted
capacitance between each two nodes of the engine's loop model (X, TAIL, VA,
VZ, OUT and INN) and from each to ground. The loop model stamps such a file
beside the devices' own capacitances when `[inputs] wiring` of
designs/opamp.toml names one, which it does not yet.
tests/test_wiring_model.py holds the pair sums against a hand sum of
tests/cases/extracted_excerpt.spice and a wiring capacitance across Cc
against the same loop with a larger Cc.

### 8.4 Terminal resistance of the fingers

Every finger is contacted and strapped along its whole width on both
sides, in either polarity. The kit's generator draws a column of licon
cuts (0.17 um at a pitch of 0.34 um) on each diffusion, 0.06 um from the
gate, with local interconnect, mcon and metal 1 over the whole column, and
matched.py adds its metal 1 strip to the bus on top of that. The pfet and
nfet fingers differ only in the kit's sheet and contact resistances (pdiff
197 ohm/sq and 585 ohm a cut, ndiff 120 ohm/sq and 185 ohm a cut, in the
kit's Magic technology file).

Magic's resistance extraction gives each source and drain one node, placed
at the middle of the gate's edge, and all of the finger's current enters
there. It takes the current in the diffusion beside the gate as flowing
across to the contact column when a cut lies within 0.06 um of that node
along the column, and as flowing along the column when none does. The
count of cuts decides which. With an odd count the middle of the edge
faces a cut, every cut of the column is joined to the node, and the
terminal reads 12 to 47 ohm. With an even count it faces the 0.17 um gap
between two cuts, and the current spreads from one point along the column
through its 0.29 um of diffusion: about 200 ohm on pdiff and 90 ohm on
ndiff at any width. In the device the current crosses the 0.06 um along
the whole width, as in the odd case. The even case put about 200 ohm into
each finger of M8, M6, M3 and M4 on commit 57a0af8, which raised Rz by
10% to 15% and cost up to 2.5 deg of phase margin in the sign-off's own
extraction.

The writer therefore draws every finger with an odd count of cuts. Where
the generator's full column would hold an even count, the diffusion
contact coverage (diffcov) is set to shorten the column by one cut, so
that it stays centred and holds one cut at the middle of the gate edge. A
finger loses one cut of dozens (70 to 69 at 24 um). The count is
(W - 0.12 + 0.17) / 0.34 in whole cuts, computed on the layout's grid
(launchsize/layout/matched.py, contact_cuts).

`make study-terminal` (launchsize/studies/terminal.py) draws single
fingers of both polarities with L = 1.5 um by the code of matched.py and
extracts them with `signoff extract`. The table below gives its figures on
commit 57a0af8, before the coverage rule, and on the commit that brought
the rule in: the cuts in one contact column and the parallel of the
resistors at the drain and the source node.

| W (um) | Cuts before | pfet before (ohm) | nfet before (ohm) | Cuts after | pfet after (ohm) | nfet after (ohm) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 6 | 17 | 46.3, 47.3 | 20.9, 21.9 | 17 | 46.3, 47.3 | 20.9, 21.9 |
| 13.5 | 39 | 25.1, 26.0 | 13.8, 14.8 | 39 | 25.1, 26.0 | 13.8, 14.8 |
| 15 | 44 | 194.3, 185.8 | 91.0, 89.5 | 43 | 23.7, 24.6 | 13.5, 14.4 |
| 24 | 70 | 194.3, 194.1 | 90.0, 90.0 | 69 | 19.1, 20.1 | 12.3, 13.3 |
| 24.2 | 71 | 18.8, 19.8 | 12.2, 13.1 | 71 | 18.8, 19.8 | 12.2, 13.1 |
| 26 | 76 | 194.3, 194.3 | 90.1, 90.1 | 75 | 18.6, 19.5 | 12.2, 13.2 |
| 33 | 97 | 17.3, 18.3 | 11.8, 12.8 | 97 | 17.3, 18.3 | 11.8, 12.8 |

`make wiring` prints the least and greatest terminal resistance of each
device group of miller_opamp (`--terminals`), and its summary for the
engine carries the mean drain and source resistance of one finger of M8
and of M13 and of the poly's heads (section 8.3).

## 9. Guard-ring rule

The kit's DRC deck does not ask for guard rings, so rules/guard_ring.py
checks them. Every NMOS must lie inside a closed ring of p-tap tied to VSS,
and every PMOS inside a closed ring of n-tap on the net of its own n-well.
A well net that carries the labels of two ports (the wells of M8 and M10
touching, for example) fails as well. The poly under a resistor's marker
(66/13) is not taken as a wire, so that the series resistor does not join
VP and VZ, and a via 3 on a MIM's top plate (89/44) does not reach the
metal 3 below it, so that Cc does not join VZ and OUT. `make rules` runs
the check on every cell and on miller_opamp. miller_cap holds no MOS and is
not checked on its own.

The planted faults (tests/faults/) that the check must catch are listed below.

| Fault | Patch | Caught as |
| --- | --- | --- |
| guard_ring_removed | the input pair is drawn without its ring | no closed guard ring |
| nulling_ring_removed | M8 is drawn without its ring and the n-well that the ring carries | no closed guard ring (missing) |
| nulling_wells_joined | the groups of the nulling cell are placed 0.6 um apart, so the wells of M10 and M8 overlap | ring and well net joins VB,VZ |

## 10. Review and crossing runs

doc/design_review.rst keeps every finding of the design review with its fix
and the test or run that covers it. doc/crossings holds the second
prototype of the whole amplifier as hand-written SPICE and the follower loop
runs at the crossings, which are run outside CI.
doc/crossings/engine_design.rst gives the runs of the engine's design over
the operating range, the attempts on the fast-hot gain and the analysis of
the replica form.
doc/crossings/extracted_runs.rst gives the same follower runs, Rz gm6 of
study 2 and the probe against the broken loop of study 3 at tt on the
extracted amplifier, with the commands that make them again on a new
extraction (`doc/crossings/run.sh grid` and launchsize/studies/extracted.py).

## 11. Nulling network study

`make study-nulling` (launchsize/studies/nulling.py) draws the nulling
network in five forms on the engine's core: a fixed res_high_po_0p35 of
the vdd form's Rz at tt, M8 alone, M8 with M13 on VDD, M8 with M13 on the
replica, and the series form (M8 with M13 on VDD and a res_high_po_0p35
under it). It runs the follower loop and a 1 mV drain step of the network
at every locked corner and crossing, and sweeps temperature at 1.2 V for
tt, ss and ff. doc/nulling_tracking.rst gives the table and
doc/nulling_tracking.png the sweep, both from the run on commit eb25dad.
There the series form kept at least 62.2 deg with Rz gm6 from 3.96 to 4.89
(spread 1.23), the fixed resistor (1.58 um long) at least 62.2 deg with
3.68 to 5.74 (1.56) and M13 on VDD at least 61.0 deg with 2.55 to 5.34
(2.09), while M8 alone and the replica fell below 60 deg at 12 of the 19
points. `make study-nulling-attempts` (launchsize/studies/nulling_attempts.py)
records the three attempts at the tracking form in section 5 of the
report, and the design takes the series form. Neither is run in CI.

## 12. Square-law study

`make study-square-law` (launchsize/studies/square_law.py), run after
`make size`, sizes three more amplifiers for the same limits and CL 2 pF by
the square-law procedure of section 3: with the paper's K' and with K'
fitted to the kit's tables at L = 1 um and at L = 0.35 um. Each is
netlisted with M13 at the engine's size and run at the six locked corners
beside the engine's design. At each device's simulated bias it predicts
gm, VGS and the saturation voltage of M1, M4 and M6, and the triode
conductance of M8 and M13, by square law and by the tables, and judges the
claim by the rule written in doc/square_law_study.rst before the first run.
In the run on commit 19297e7 the claim was supported at 33 points, all of
them the triode conductance of M8 or M13; no saturated point of the
square law was off by more than a factor of 2, and the fitted K' did no
better than the paper's. Each square-law design missed 5 of the 6 binding
rows, the engine's design none. doc/square_law_study.rst and
doc/square_law_study.png come from that run. The study is not run in CI;
its tests (tests/test_square_law_study.py) are.

## 13. Loop-gain study

`make study-loop-gain` (launchsize/studies/loop_gain.py) reads the phase
margin of the engine's design in its real feedback, with the sign-off's
loop probe, against a broken loop (the amplifier open, held at its bias
by a DC servo of 1 GH and 1 F, nothing of the feedback network on OUT).
It runs the unity follower and a non-inverting gain of 4 with a divider
of four equal res_high_po_0p35 units, at the six locked corners and the
crossings ss_cold_114 and ff_hot_126_low. At tt it adds the open loop
with the divider's loading on both sides and the closed-loop peaking and
overshoot. doc/loop_gain_study.rst and doc/loop_gain_study.png come from
the run on commit d7e10bc, on the design with the series nulling form.
There the broken loop always read more phase margin than the probe, by
1.67 to 2.30 deg in the follower and 2.20 to 3.96 deg in the gain of 4, so
the claim was supported at 3 of the 16 points, all in the gain of 4. The loaded open loop agreed with the probe
within 0.02 deg. The study is not run in CI; its tests
(tests/test_loop_gain_study.py) are.

# launchsize

launchsize sizes two-stage Miller amplifiers with a triode nulling device and
proves the sizing on blocks that are laid out and signed off on SKY130 at a
1.2 V supply. The amplifier is the circuit of "Design and Performance
Evaluation of 2-Stage OPAMP with Nulling Resistor and Miller Capacitance"
(section IV), with the device names kept.

The first laid-out cells are the input pair (M1, M2) and the load mirror
(M3, M4). Their sizes are the second prototype's, entered by hand in
designs/opamp.toml, until the sizing engine writes its own.

## 1. Commands

| Command | What it does |
| --- | --- |
| `make` | installs what is missing, runs the square-law procedure, draws every layout and writes every netlist from source, runs the guard-ring rule check and `signoff run signoff/opamp.toml` |
| `make test` | runs the tests (pytest), after drawing the layouts they read |

`make squarelaw` writes build/squarelaw/opamp.json (section 3), `make
layout` writes build/layout/CELL.tcl and build/gds/CELL.gds, `make
netlists` writes cells/CELL.spice, `make rules` runs the guard-ring rule
check and `make pictures` redraws the PNG files in doc/.

## 2. Tools

The project needs these tools on PATH, and the SKY130 kit (sky130A) under
PDK_ROOT (default /opt/pdk):

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows, the lock and the planted faults |
| Magic | drawing the layouts with the kit's device generators |
| KLayout (and its Python module) | the guard-ring rule check and the pictures |
| Netgen, ngspice | used by `signoff` |
| Python 3.11 | the package, with the pinned dependencies of pyproject.toml |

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
at twice the slew row, and the input window 100 mV each side of VCM. The
paper's K', VT and lambda are kept, so this record is the square-law
baseline of the gm/ID study and is not the design.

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

## 4. Layout

Each cell is written by Python as a Magic Tcl script and run with the kit's
magicrc. Every finger is drawn by the kit's generator with nf = 1, and the
writer places and routes the fingers itself.

| Cell | Pattern | Ring | Ports |
| --- | --- | --- | --- |
| input_pair | two rows, ABBA over BAAB, a dummy at each row end, a tap bar between the rows | p-tap on VSS | D1 D2 INN INP TAIL VSS |
| load_mirror | one row, ABBA ABBA, a dummy at each end, in one n-well | n-tap on VDD | D1 D2 VDD |

A is M1 or M3 and B is M2 or M4. Dummies have gate, source and drain on
the ring's net. Sources and drains are joined on metal 2 buses in the channel
beside each row, gates on buses on the other side, and nets that have buses
in more than one channel are joined by metal 3 columns at both ends. Fingers
in the right half are connected as mirror images of those in the left half,
so that each device has as many fingers with current flowing to the left as
to the right.

![input_pair](doc/input_pair.png)
![load_mirror](doc/load_mirror.png)

## 5. Guard-ring rule

The kit's DRC deck does not ask for guard rings, so rules/guard_ring.py
checks them. Every NMOS must lie inside a closed ring of p-tap tied to VSS,
and every PMOS inside a closed ring of n-tap on the net of its own n-well.
The planted fault guard_ring_removed (tests/faults/) drops the ring of the
input pair and must be caught by it.

## 6. Review and crossing runs

doc/design_review.rst keeps every finding of the design review with its fix
and the test or run that covers it. doc/crossings holds the second
prototype of the whole amplifier as hand-written SPICE and the follower loop
runs at the crossings, which are run outside CI.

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
| `make` | installs what is missing, draws every layout and writes every netlist from source, runs the guard-ring rule check and `signoff run signoff/opamp.toml` |
| `make test` | runs the tests (pytest), after drawing the layouts they read |

`make layout` writes build/layout/CELL.tcl and build/gds/CELL.gds, `make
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

## 3. Layout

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

## 4. Guard-ring rule

The kit's DRC deck does not ask for guard rings, so rules/guard_ring.py
checks them. Every NMOS must lie inside a closed ring of p-tap tied to VSS,
and every PMOS inside a closed ring of n-tap on the net of its own n-well.
The planted fault guard_ring_removed (tests/faults/) drops the ring of the
input pair and must be caught by it.

## 5. Review and crossing runs

doc/design_review.rst keeps every finding of the design review with its fix
and the test or run that covers it. doc/crossings holds the second
prototype of the whole amplifier as hand-written SPICE and the follower loop
runs at the crossings, which are run outside CI.

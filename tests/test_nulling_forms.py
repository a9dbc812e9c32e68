# ----------------------------------------------------------------------
# test_nulling_forms.py    Rz of the nulling forms against ngspice
# ----------------------------------------------------------------------
import itertools
import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from launchsize import amplifier, sizing, tables
from launchsize.design import Device
from launchsize.schematic import junctions
from launchsize.tables import TableError
from test_amplifier import control, header, ngspice, within

ROOT      = Path(__file__).resolve().parent.parent
DESIGN    = ROOT / "designs/opamp.toml"
TABLES    = ROOT / "build/tables"
RECORD    = ROOT / "build/design/miller_opamp.json"
STEP      = 0.001
TOLERANCE = 0.10
PAIR      = ("M8", "M13")

# Points of the vdd form: M13 carries nearly all of Rz cold, M8 hot
VDD_POINTS = {"cold": "ss_cold_114", "hot": "tt_hot"}
# The series form's poly is checked against ngspice in tests/test_verify.py
CASES      = [(form, side) for form in ("vdd", "replica") for side in ("cold", "hot")]

# Scan of the replica on the engine's core, in grid steps
HOT         = 75.0
REPLICA_W14 = (8, 32, 120)
REPLICA_W15 = (3, 10, 20)
REPLICA_W13 = (11, 40, 80)
REFUSED     = r"(the replica would set the gate of M13 at .* above VDD|M15 is out of saturation)"
NO_REPLICA  = (f"no replica sizing of w14 {REPLICA_W14}, w15 {REPLICA_W15}, w13 {REPLICA_W13} "
               "has an operating point at a cold locked corner")


@dataclass
class Case:
    form: str
    point: amplifier.Condition
    sizes: amplifier.Sizes
    prediction: sizing.Prediction

    @property
    def name(self):
        return f"{self.form}_{self.point.name}"


# ----------------------------------------------------------------------
# Engine
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def engine():
    inputs = sizing.load_inputs(DESIGN)
    return sizing.Engine(inputs, sizing.load_corner_tables(TABLES, inputs), log=lambda *_: None)


def chosen():
    if not RECORD.is_file():
        pytest.fail(f"no sizing record {RECORD}; run `make size`")
    return sizing.Choice(**json.loads(RECORD.read_text())["choice"])


def operating_points(engine, sizes, names):
    """Operating point at each named point where the engine has one."""
    found = {}
    for name in names:
        try:
            found[name] = amplifier.operating_point(sizes, engine.tables[name], engine.points[name],
                                                    sizes.vcm, engine.inputs.ibias)
        except amplifier.AmplifierError:
            continue
    return found


def share13(op):
    return op.g13 / (op.g8 + op.g13)


@pytest.fixture(scope="module")
def scanned(engine):
    """Of the scan, the sizing with an operating point at a cold locked
    corner where M13 carries the most of Rz, and its first hot point with an
    operating point (None where the replica is refused at every hot point).
    None where no sizing holds a cold corner."""
    cold = [point.name for point in engine.inputs.corners if point.temp < 0]
    hot = [name for name, point in engine.points.items() if point.temp >= HOT]
    core = chosen()
    best = None
    for w14, w15, w13 in itertools.product(REPLICA_W14, REPLICA_W15, REPLICA_W13):
        try:
            sizes = sizing.sizes_of(core.with_(form="replica", w14=w14, w15=w15, w13=w13))
        except sizing.SizingError:
            continue
        held_cold = operating_points(engine, sizes, cold)
        if not held_cold:
            continue
        held_hot = operating_points(engine, sizes, hot)
        name = max(held_cold, key=lambda name: share13(held_cold[name]))
        rank = (bool(held_hot), share13(held_cold[name]))
        if best is None or rank > best[0]:
            best = (rank, sizes, name, next(iter(held_hot), None))
    return best[1:] if best else None


@pytest.fixture(scope="module")
def replica(scanned):
    assert scanned, NO_REPLICA
    return scanned


def case(engine, form, sizes, name):
    point = engine.points[name]
    prediction = sizing.predict(sizes, engine.tables[name], point, engine.inputs)
    assert not prediction.error, f"{form} form at {name}: {prediction.error}"
    return Case(form, point, sizes, prediction)


@pytest.fixture(scope="module")
def cases(engine, scanned):
    vdd = sizing.sizes_of(chosen().with_(form="vdd"))
    found = {("vdd", side): case(engine, "vdd", vdd, name) for side, name in VDD_POINTS.items()}
    if scanned:
        sizes, cold_name, hot_name = scanned
        found[("replica", "cold")] = case(engine, "replica", sizes, cold_name)
        if hot_name:
            found[("replica", "hot")] = case(engine, "replica", sizes, hot_name)
    return found


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------
def net(name):
    return "0" if name == "VSS" else name.lower()


def instance(name, nets, device):
    fields = junctions(Device(device.name, device.model, device.w, device.l, device.fingers))
    return (f"{name} {' '.join(nets)} {device.model} W={device.w:g} L={device.l:g} "
            f"nf={device.fingers} " + " ".join(f"{key}={value:g}" for key, value in fields.items()))


def pair_deck(item):
    """M8 and M13 on the amplifier's nets at the engine's node voltages,
    each drain on its own source one step above and below VA."""
    op = item.prediction.op
    fixed = sorted({terminal for name in PAIR for terminal in item.sizes.nets(name)[1:]} - {"VSS"})
    lines = [f"* nulling pair, {item.form} form, at {item.point.name}"] + header(item.point)
    lines += [f"v{net(terminal)} {net(terminal)} 0 {op.nodes[terminal]:.9g}" for terminal in fixed]
    for side, sign in (("p", 1), ("n", -1)):
        for name in PAIR:
            drain, *others = item.sizes.nets(name)
            stepped = f"{name.lower()}{side}"
            lines.append(f"v{stepped} {stepped} 0 {op.nodes[drain] + sign * STEP:.9g}")
            lines.append(instance(f"x{stepped}", [stepped] + [net(other) for other in others],
                                  item.sizes[name]))
    return "\n".join(lines + control([])) + "\n"


def conductances(result):
    """Conductance of each device from its two drain steps, S."""
    found = {}
    for name in PAIR:
        # Current into the positive end of each drain source
        below, above = (float(result[f"i(v{name.lower()}{side})"][0].real) for side in "np")
        found[name] = (below - above) / (2 * STEP)
    return found


@pytest.fixture(scope="module")
def simulated(cases, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    def run(item):
        folder = tmp_path_factory.mktemp(item.name)
        return item.name, conductances(ngspice(folder, pair_deck(item)))

    with ThreadPoolExecutor(max_workers=min(len(cases), tables.workers())) as pool:
        return dict(pool.map(run, cases.values()))


# ----------------------------------------------------------------------
# Rz gm6
# ----------------------------------------------------------------------
def compared(item, found):
    op = item.prediction.op
    rz = 1.0 / sum(found.values())
    engine_rz_gm6 = item.prediction.figures["rz_gm6"]
    spice_rz_gm6 = op.devices["M6"].gm * rz
    detail = (f"{item.form} form at {item.point.name}: Rz gm6 {engine_rz_gm6:.4g} against "
              f"{spice_rz_gm6:.4g} (g8 {op.g8 * 1e6:.4g} against {found['M8'] * 1e6:.4g} uS, "
              f"g13 {op.g13 * 1e6:.4g} against {found['M13'] * 1e6:.4g} uS; VA {op.nodes['VA']:.4f}, "
              f"VC {op.nodes['VC']:.4f}, gate of M13 {op.nodes.get('VG13', op.nodes['VDD']):.4f} V)")
    return engine_rz_gm6, spice_rz_gm6, detail


def refused_at_every_hot_point(engine, scanned):
    """The replica has no hot point to compare at: every one is refused."""
    sizes, _, hot_name = scanned
    assert hot_name is None
    for name, point in engine.points.items():
        if point.temp >= HOT:
            with pytest.raises(amplifier.ReplicaError, match=rf"{name}: {REFUSED}"):
                amplifier.operating_point(sizes, engine.tables[name], point, sizes.vcm,
                                          engine.inputs.ibias)


@pytest.mark.parametrize("form,side", CASES)
def test_rz_gm6_of_the_nulling_form_against_a_drain_step(engine, scanned, cases, simulated, form,
                                                         side):
    if form == "replica":
        assert scanned, NO_REPLICA
    if (form, side) == ("replica", "hot") and (form, side) not in cases:
        refused_at_every_hot_point(engine, scanned)
        return
    item = cases[(form, side)]
    found = simulated[item.name]
    engine_rz_gm6, spice_rz_gm6, detail = compared(item, found)
    assert all(value > 0 for value in found.values()), detail
    assert within(engine_rz_gm6, spice_rz_gm6, TOLERANCE), detail


@pytest.mark.parametrize("form,side", [case for case in CASES if case != ("replica", "hot")])
def test_rz_gm6_check_catches_a_factor_of_two(cases, simulated, form, side):
    assert (form, side) in cases, NO_REPLICA
    item = cases[(form, side)]
    engine_rz_gm6, spice_rz_gm6, detail = compared(item, simulated[item.name])

    # gm6 doubled, and the conductance doubled
    for wrong in (2 * engine_rz_gm6, engine_rz_gm6 / 2):
        assert not within(wrong, spice_rz_gm6, TOLERANCE), f"{wrong:.4g} passes; {detail}"


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def test_the_scanned_replica_is_refused_at_tt_hot(engine, replica):
    sizes, _, _ = replica
    with pytest.raises(amplifier.ReplicaError, match=rf"tt_hot: {REFUSED}"):
        amplifier.operating_point(sizes, engine.tables["tt_hot"], engine.points["tt_hot"],
                                  sizes.vcm, engine.inputs.ibias)


def test_a_tables_folder_without_the_files_is_refused(tmp_path):
    inputs = sizing.load_inputs(DESIGN)
    with pytest.raises((sizing.SizingError, TableError),
                       match=r"no table of \S+ at \S+: .* is missing"):
        sizing.load_corner_tables(tmp_path, inputs)


def test_a_tables_folder_short_of_one_file_names_it(tmp_path):
    inputs = sizing.load_inputs(DESIGN)
    missing = "pfet_01v8_lvt_ss_hot.npz"
    for path in TABLES.glob("*.npz"):
        if path.name != missing:
            (tmp_path / path.name).symlink_to(path)
    with pytest.raises((sizing.SizingError, TableError), match=rf"{re.escape(missing)} is missing"):
        sizing.load_corner_tables(tmp_path, inputs)

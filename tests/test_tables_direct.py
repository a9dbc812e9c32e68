# ----------------------------------------------------------------------
# test_tables_direct.py    look-ups against direct ngspice runs
# ----------------------------------------------------------------------
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from launchsize import tables
from launchsize.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
TABLES = ROOT / "build/tables"

# Off-grid points: L between grid lengths, VDS between grid steps, VSB
# between grid values, and a width other than the table's
POINTS = {
    "nfet_01v8_lvt": {"l": 0.55, "gm_id": 12.0, "vds": 0.525, "vsb": 0.1},
    "pfet_01v8_lvt": {"l": 0.55, "gm_id": 12.0, "vds": 0.525, "vsb": 0.1},
    "nfet_03v3_nvt": {"l": 0.7, "gm_id": 10.0, "vds": 0.525, "vsb": 0.1},
}
TRIODE = {
    "nfet_01v8_lvt": {"l": 0.55, "vgs": 0.705, "vsb": 0.3},
    "pfet_01v8_lvt": {"l": 0.55, "vgs": 0.705, "vsb": 0.1},
    "nfet_03v3_nvt": {"l": 0.7, "vgs": 0.305, "vsb": 0.3},
}
WIDTH = 20.0

# Drain steps each side of VDS = 0, and how far the slope between them may
# lie from the conductance at zero. Over +-10 mV the curvature of ID(VDS)
# in weak inversion alone gives 2.5% (sinh(x)/x at x = 10 mV/UT).
STEPS = {"1mv": (0.001, 0.02), "10mv": (0.01, 0.05)}


def corners():
    return tables.table_corners(DESIGN)[1]


def deck(corner, kit, points):
    lines = [f"* direct checks at {corner.name}",
             f".lib \"{tables.library(kit)}\" {corner.process}",
             f".temp {corner.temp:g}"]
    control = ["set filetype=binary"]
    for index, (name, point) in enumerate(points.items()):
        kind = tables.DEVICES[name]
        sign = kind.sign
        model = kind.model
        look = point["look"]
        triode = TRIODE[name]
        lines += [
            f"vg{index} g{index} 0 dc {sign * look.vgs:.6f} ac 1",
            f"vd{index} d{index} 0 {sign * look.vds:g}",
            f"vb{index} b{index} 0 {-sign * look.vsb:g}",
            f"vm{index} d{index} n{index} 0",
            f"x{index} n{index} g{index} 0 b{index} {model} w={WIDTH:g} l={look.l:g} nf=1",
            f"h{index} out{index} 0 vm{index} 1",
            f"vtg{index} tg{index} 0 {sign * triode['vgs']:g}",
            f"vtb{index} tb{index} 0 {-sign * triode['vsb']:g}",
        ]
        for step_name, (step, _) in STEPS.items():
            for side, value in (("p", step), ("n", -step)):
                node = f"t{side}{step_name}{index}"
                lines += [f"v{node} {node} 0 {value:g}",
                          f"x{node} {node} tg{index} 0 tb{index} {model} "
                          f"w={WIDTH:g} l={triode['l']:g} nf=1"]
        low = sign * (look.vgs - 0.1)
        high = sign * (look.vgs + 0.1)
        control += [
            f"save @m.x{index}.m{model}[gm] @m.x{index}.m{model}[id] v(g{index})",
            f"dc vg{index} {low:.6f} {high:.6f} {sign * 0.0005:g}",
            f"write dc{index}.raw",
            "destroy all",
            "delete all",
            f"noise v(out{index}) vg{index} dec 1 1e5 1e7 1",
            "setplot previous",
            f"write noise{index}.raw",
            "destroy all",
        ]
    control += ["op", "write op.raw", "ac dec 1 1e5 1e7", "write ac.raw", "quit"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def simulate(corner, kit, points, folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = (tables.pdk_root() / tables.SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    (folder / "direct.sp").write_text(deck(corner, kit, points))
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, f"ngspice failed, see {folder / 'ngspice.log'}"

    op = read_raw(folder / "op.raw")[0]
    ac = read_raw(folder / "ac.raw")[0]
    figures = {}
    for index, (name, point) in enumerate(points.items()):
        kind = tables.DEVICES[name]
        model = kind.model
        look = point["look"]

        # gm and ID where the simulated gm/ID meets the target
        dc = read_raw(folder / f"dc{index}.raw")[0]
        vgs = kind.sign * dc[f"v(g{index})"].real
        gm = dc[f"@m.x{index}.m{model}[gm]"].real
        current = dc[f"i(@m.x{index}.m{model}[id])"].real
        ratio = gm / current
        order = np.argsort(ratio)
        target = point["gm_id"]
        assert ratio.min() <= target <= ratio.max(), f"{name}: sweep misses gm/ID {target}"
        at_vgs = float(np.interp(target, ratio[order], vgs[order]))
        at_id = float(np.interp(at_vgs, vgs, current))
        at_gm = float(np.interp(at_vgs, vgs, gm))

        # Triode conductance from the drain steps each side of zero
        triode = {}
        for step_name, (step, _) in STEPS.items():
            plus = -op[f"i(vtp{step_name}{index})"].real[0]
            minus = -op[f"i(vtn{step_name}{index})"].real[0]
            triode[step_name] = (plus - minus) / (2 * step)

        # Gate capacitance from the gate current at 10 MHz
        gate = ac[f"i(vg{index})"][2]
        frequency = ac["frequency"].real[2]
        cgg = abs(gate.imag) / (2 * math.pi * frequency)

        # Gate-referred densities at 100 kHz
        noise = read_raw(folder / f"noise{index}.raw")[0]
        device = f"onoise.m.x{index}.m{model}"
        gain = abs(ac[f"i(vm{index})"][0])
        total = noise[device].real[0]
        flicker = noise[f"{device}.1overf"].real[0]
        figures[name] = {
            "vgs": at_vgs, "id": abs(at_id), "gm": at_gm, "triode": triode, "cgg": cgg,
            "thermal": math.sqrt(total**2 - flicker**2) / gain, "flicker": flicker / gain,
        }
    return figures


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    kit, table_corners = tables.table_corners(DESIGN)

    def one(corner):
        points = {}
        for name, point in POINTS.items():
            table = tables.load_table(TABLES, name, corner, kit)
            look = table.lookup(point["l"], point["gm_id"], point["vds"], point["vsb"])
            triode = TRIODE[name]
            points[name] = dict(point, look=look,
                                triode=table.triode(triode["l"], triode["vgs"], triode["vsb"]))
        folder = tmp_path_factory.mktemp(f"direct_{corner.name}")
        return corner.name, points, simulate(corner, kit, points, folder)

    with ThreadPoolExecutor(max_workers=tables.workers()) as pool:
        results = list(pool.map(one, table_corners))
    checks = {name: (points, figures) for name, points, figures in results}
    report(checks, TABLES / "direct.txt")
    return checks


def report(checks, path):
    """Every comparison of this file, table against simulation, one line each."""
    lines = [f"{'corner':8s} {'device':14s} {'figure':10s} {'table':>12s} {'simulated':>12s} {'error':>8s}"]
    for corner, (points, figures) in checks.items():
        for device, point in points.items():
            look = point["look"]
            simulated = figures[device]
            pairs = {
                "vgs": (look.vgs, simulated["vgs"]),
                "id": (look.id * WIDTH, simulated["id"]),
                "gm": (look.gm * WIDTH, simulated["gm"]),
                "cgg": (look.cgg * WIDTH, simulated["cgg"]),
                "thermal": (look.density("thermal_100k", WIDTH), simulated["thermal"]),
                "flicker": (look.density("flicker_100k", WIDTH), simulated["flicker"]),
            }
            for step in STEPS:
                pairs[f"g0 {step}"] = (point["triode"] * WIDTH, simulated["triode"][step])
            for figure, (table, value) in pairs.items():
                # VGS as a difference in mV, the rest as a relative error
                error = (f"{(table - value) * 1e3:+6.2f} mV" if figure == "vgs"
                         else f"{ratio(table, value):+8.2%}")
                lines.append(f"{corner:8s} {device:14s} {figure:10s} {table:12.5g} {value:12.5g} "
                             f"{error:>9s}")
    path.write_text("\n".join(lines) + "\n")


CASES = [(device, corner.name) for corner in corners() for device in POINTS]


def ratio(table, simulated):
    return table / simulated - 1.0


@pytest.mark.parametrize("device,corner", CASES)
def test_gm_and_id_at_an_off_grid_point(direct, device, corner):
    points, figures = direct[corner]
    look = points[device]["look"]
    simulated = figures[device]
    id_error = ratio(look.id * WIDTH, simulated["id"])
    gm_error = ratio(look.gm * WIDTH, simulated["gm"])
    assert abs(id_error) < 0.02, f"ID off by {id_error:+.2%}"
    assert abs(gm_error) < 0.02, f"gm off by {gm_error:+.2%}"
    assert abs(look.vgs - simulated["vgs"]) < 0.005, f"VGS {look.vgs:.4f} against {simulated['vgs']:.4f}"


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("device,corner", CASES)
def test_triode_conductance_against_drain_steps(direct, device, corner, step):
    points, figures = direct[corner]
    error = ratio(points[device]["triode"] * WIDTH, figures[device]["triode"][step])
    tolerance = STEPS[step][1]
    assert abs(error) < tolerance, f"triode conductance off by {error:+.2%} against +-{step}"


@pytest.mark.parametrize("device,corner", CASES)
def test_gate_capacitance_against_an_ac_run(direct, device, corner):
    points, figures = direct[corner]
    error = ratio(points[device]["look"].cgg * WIDTH, figures[device]["cgg"])
    assert abs(error) < 0.03, f"cgg off by {error:+.2%}"


@pytest.mark.parametrize("device,corner", CASES)
def test_noise_against_a_noise_run(direct, device, corner):
    points, figures = direct[corner]
    look = points[device]["look"]
    thermal = ratio(look.density("thermal_100k", WIDTH), figures[device]["thermal"])
    flicker = ratio(look.density("flicker_100k", WIDTH), figures[device]["flicker"])
    assert abs(thermal) < 0.05, f"thermal density off by {thermal:+.2%}"
    assert abs(flicker) < 0.05, f"flicker density off by {flicker:+.2%}"

# ----------------------------------------------------------------------
# plots.py    loop gain and input noise pictures at three corners
# ----------------------------------------------------------------------
import argparse
import datetime
import math
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import simulate
from .benches import double_injection
from .simulate import SimulationError

ROOT     = Path(__file__).resolve().parent.parent
NETLIST  = "cells/miller_opamp.spice"
FOLDER   = "build/plots"
OUT      = "doc"
BODE     = "loop_bode.png"
NOISE    = "noise_density.png"

# Corners of the pictures: name, process, temperature, supply, passives
CORNERS = (
    simulate.condition("tt",      "tt",  27, 1.2, "nom"),
    simulate.condition("ss_hot",  "ss", 125, 1.2, "high"),
    simulate.condition("ff_cold", "ff", -40, 1.2, "low"),
)
COLORS  = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

MARK_HZ  = 1e5
SIZE     = (8.0, 5.0)
DPI      = 100

# Read-out against the deck's own meas, and the phase of T near DC
UGF_TOLERANCE = 0.01
PM_TOLERANCE  = 0.5
DC_PHASE_DEG  = 10.0

# Circuits of benches/loop.sp and benches/noise.sp, with @VCM@ set to the
# loop bench's VCM (the design's, chosen by the engine); the control blocks
# write whole curves with the frequency as first column. The loop deck
# takes its probe lines from the loop bench's template
LOOP_DECK = """\
loop gain of miller_opamp in the unity follower, whole curve
* plots.py    follower loop gain by double injection, T to loop.data

.param vcm   = @VCM@
.param iref  = 10u
.param cload = 2p

VDD    vdd    0      {vdd}
IREF   vdd    ibias  {iref}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp inn out ibias miller_opamp
CL     out    0      {cload}
Vprobe inn    out    DC 0 AC 1
Iprobe 0      out    DC 0 AC 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
""" + double_injection() + """let t_real = real(t)
let t_imag = imag(t)
wrdata loop.data t_real t_imag
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""

NOISE_DECK = """\
input noise of miller_opamp in the unity follower, whole curve
* plots.py    input-referred noise density, spectrum to noise.data

.param vcm   = @VCM@
.param iref  = 10u
.param cload = 2p

VDD    vdd    0      {vdd}
IREF   vdd    ibias  {iref}
VINP   inp    0      DC {vcm} AC 1
XDUT   vdd 0 inp out out ibias miller_opamp
CL     out    0      {cload}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
noise v(out) vinp dec 20 10 100meg
setplot noise1
wrdata noise.data inoise_spectrum
.endc
.end
"""


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------
def read_columns(path, names):
    """Frequency and the named columns of an ngspice wrdata file, as arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"no data file {path}; ngspice wrote no curve") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error
    expected = ["frequency", *names]
    if not lines or lines[0].split() != expected:
        header = lines[0].split() if lines else "nothing"
        raise PlotError(f"{path}: header {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(expected):
            raise PlotError(f"{path} line {number}: {len(words)} columns, expected {len(expected)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise PlotError(f"{path} line {number}: value not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, a curve needs two or more")

    columns = np.array(rows).T
    frequency = columns[0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and rising")
    return frequency, {name: column for name, column in zip(names, columns[1:])}


def read_loop(path):
    frequency, columns = read_columns(path, ("t_real", "t_imag"))
    return frequency, columns["t_real"] + 1j * columns["t_imag"]


def read_noise(path):
    frequency, columns = read_columns(path, ("inoise_spectrum",))
    return frequency, columns["inoise_spectrum"]


# ----------------------------------------------------------------------
# Loop read-out
# ----------------------------------------------------------------------
def phase_deg(t):
    return np.degrees(np.unwrap(np.angle(t)))


def margins(frequency, t):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain T(f)."""
    frequency, t = np.asarray(frequency, float), np.asarray(t, complex)
    gain_db = 20 * np.log10(np.abs(t))
    phase = phase_deg(t)

    # Negative feedback: T is positive and real at low frequency
    if gain_db[0] <= 0 or abs(phase[0]) > DC_PHASE_DEG:
        raise PlotError(f"T at {frequency[0]:g} Hz is {gain_db[0]:.1f} dB at {phase[0]:.1f} deg; "
                        "expected gain above 0 dB near 0 deg (sign of T swapped?)")

    # First fall through 0 dB
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if not falls.size:
        raise PlotError(f"|T| does not fall through 0 dB below {frequency[-1]:g} Hz")
    index = falls[0]
    log_f = np.log10(frequency[index:index + 2])
    step = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_ugf = log_f[0] + step * (log_f[1] - log_f[0])
    phase_ugf = phase[index] + step * (phase[index + 1] - phase[index])

    # A lead at the crossing is a mirrored T, not a margin
    if phase_ugf > 0:
        raise PlotError(f"phase of T is +{phase_ugf:.1f} deg at the unity-gain frequency; "
                        "expected a lag (sign of the phase swapped?)")
    return 10 ** log_ugf, 180 + phase_ugf


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def run(deck, name, netlist, condition, folder):
    """One ngspice run in a fresh folder; the figures and the data file."""
    folder = Path(folder) / condition.name / name
    if folder.exists():
        shutil.rmtree(folder)
    figures = simulate.run_deck(deck, netlist, condition, folder)
    return figures, folder / f"{name}.data"


def bench_vcm(bench=None):
    """The VCM of the committed loop bench, which holds the design's, in V."""
    bench = Path(bench or ROOT / "benches" / "loop.sp")
    try:
        text = bench.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{bench}: cannot read the loop bench: {error}") from error
    match = re.search(r"^\.param vcm\s*=\s*(\S+)\s*$", text, re.M)
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise PlotError(f"{bench}: no .param vcm with a positive voltage")
    return value


def deck(text, vcm):
    return text.replace("@VCM@", f"{vcm:g}")


def run_corner(condition, netlist, folder, vcm):
    """Loop curve, its margins and noise curve of one corner, one ngspice at a time."""
    figures, data = run(deck(LOOP_DECK, vcm), "loop", netlist, condition, folder)
    frequency, t = read_loop(data)
    ugf_hz, pm_deg = margins(frequency, t)

    # Read-out against the deck's meas
    meas_ugf, meas_pm = figures.get("ugf_hz"), figures.get("pm_deg")
    if (meas_ugf is None or meas_pm is None or abs(ugf_hz - meas_ugf) > UGF_TOLERANCE * meas_ugf
            or abs(pm_deg - meas_pm) > PM_TOLERANCE):
        raise PlotError(f"{condition.name}: read-out UGF {ugf_hz:g} Hz, PM {pm_deg:.2f} deg "
                        f"disagrees with ngspice meas {meas_ugf} Hz, {meas_pm} deg in {data.parent}")

    _, data = run(deck(NOISE_DECK, vcm), "noise", netlist, condition, folder)
    noise_frequency, density = read_noise(data)
    return {
        "frequency": frequency, "t": t, "ugf_hz": ugf_hz, "pm_deg": pm_deg,
        "noise_frequency": noise_frequency, "density": density,
    }


def run_corners(netlist, folder, vcm):
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {condition.name: pool.submit(run_corner, condition, netlist, folder, vcm)
                   for condition in CORNERS}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------
def netlist_label(netlist):
    """Netlist path from the repository root, with its last commit when git knows it."""
    netlist = Path(netlist).resolve()
    try:
        label = str(netlist.relative_to(ROOT))
    except ValueError:
        return str(netlist)
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", label], cwd=ROOT,
                                capture_output=True, text=True, timeout=30).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", label], cwd=ROOT,
                                 capture_output=True, timeout=30).returncode != 0
    except (OSError, subprocess.TimeoutExpired):
        return label
    if not commit:
        return f"{label} (not committed)"
    return f"{label} ({commit}{', changed in the work tree' if changed else ''})"


def corner_label(condition):
    return (f"{condition.name} ({condition.process}, {condition.temp:g} C, "
            f"R,C {condition.passives})")


def footnote(figure, provenance):
    figure.text(0.01, 0.012, provenance, fontsize=7, color="0.3", ha="left", va="bottom")


def pyplot():
    """matplotlib only for the drawing (doc extra), on the Agg backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def draw_bode(results, png, provenance):
    plt = pyplot()

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for condition in CORNERS:
        result, color = results[condition.name], COLORS[condition.name]
        frequency, t = result["frequency"], result["t"]
        ugf_hz, pm_deg = result["ugf_hz"], result["pm_deg"]
        label = f"{corner_label(condition)}: UGF {ugf_hz / 1e6:.1f} MHz, PM {pm_deg:.1f} deg"
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(t)), color=color, linewidth=1.2,
                           label=label)
        phase_axis.semilogx(frequency, phase_deg(t), color=color, linewidth=1.2)
        gain_axis.plot(ugf_hz, 0, "o", color=color, markersize=4)
        phase_axis.plot(ugf_hz, pm_deg - 180, "o", color=color, markersize=4)

    gain_axis.axhline(0, color="0.4", linewidth=0.6)
    phase_axis.axhline(-180, color="0.4", linewidth=0.6, linestyle="--")
    gain_axis.set_ylabel("|T| (dB)", fontsize=9)
    phase_axis.set_ylabel("phase of T (deg)", fontsize=9)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=9)
    phase_axis.set_yticks(np.arange(-360, 1, 90))
    phase_axis.set_ylim(-375, 20)
    gain_axis.legend(fontsize=7.5, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.set_xlim(1, 1e10)
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle("Follower loop gain T of miller_opamp, CL = 2 pF, VDD = 1.2 V", fontsize=10)
    footnote(figure, provenance)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=DPI, metadata={"Description": provenance})
    plt.close(figure)


def draw_noise(results, png, provenance):
    plt = pyplot()

    figure, axis = plt.subplots(figsize=SIZE)
    for condition in CORNERS:
        result, color = results[condition.name], COLORS[condition.name]
        frequency, density = result["noise_frequency"], result["density"] * 1e9
        mark = np.interp(np.log10(MARK_HZ), np.log10(frequency), density)
        label = f"{corner_label(condition)}: {mark:.1f} nV/rtHz at {MARK_HZ / 1e3:g} kHz"
        axis.loglog(frequency, density, color=color, linewidth=1.2, label=label)
        axis.plot(MARK_HZ, mark, "o", color=color, markersize=5)

    axis.axvline(MARK_HZ, color="0.4", linewidth=0.6, linestyle="--")
    axis.set_xlim(10, 1e8)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("input-referred noise (nV/rtHz)", fontsize=9)
    axis.legend(fontsize=7.5, loc="upper right")
    axis.grid(True, which="major", linewidth=0.3)
    axis.grid(True, which="minor", linewidth=0.15)
    axis.tick_params(labelsize=8)
    axis.set_title("Input-referred noise density of miller_opamp in the unity follower, "
                   "CL = 2 pF, VDD = 1.2 V", fontsize=10)
    footnote(figure, provenance)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=DPI, metadata={"Description": provenance})
    plt.close(figure)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m launchsize.plots",
                                     description="Bode and noise pictures at tt, ss_hot, ff_cold")
    parser.add_argument("--netlist", default=str(ROOT / NETLIST))
    parser.add_argument("--runs", default=str(ROOT / FOLDER), help="run folders (ngspice)")
    parser.add_argument("--out", default=str(ROOT / OUT), help="folder of the PNG files")
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        sys.exit(f"plots: no netlist {netlist}")
    try:
        results = run_corners(netlist, arguments.runs, bench_vcm())
    except (PlotError, SimulationError) as error:
        sys.exit(f"plots: {error}")

    # Provenance of both pictures
    command = shlex.join([Path(sys.executable).name, "-m", "launchsize.plots", *argv])
    provenance = (f"made by {command}, netlist {netlist_label(netlist)}, "
                  f"run {datetime.date.today().isoformat()}")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    draw_bode(results, out / BODE, provenance)
    draw_noise(results, out / NOISE, provenance)
    for condition in CORNERS:
        result = results[condition.name]
        print(f"{condition.name:8s} UGF {result['ugf_hz'] / 1e6:6.2f} MHz   "
              f"PM {result['pm_deg']:5.1f} deg")
    print(f"wrote {out / BODE} and {out / NOISE}")


if __name__ == "__main__":
    main()

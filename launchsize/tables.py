# ----------------------------------------------------------------------
# tables.py    gm/ID tables swept from the kit by ngspice
# ----------------------------------------------------------------------
import bisect
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .devices import finger_junctions
from .limits import LimitsError, check_kit, named_limits
from .rawfile import RawFileError, read_raw

FORMAT = 3

# Kit libraries, loaded once for each corner
LIBRARIES = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
SPICEINIT = "sky130A/libs.tech/combined/spinit"


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------
# Devices and grid
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class DeviceKind:
    name: str
    polarity: str
    lengths: tuple
    vgs_low: float = 0.0
    jumps: tuple = ()

    @property
    def vgs(self):
        steps = int(round((VGS_HIGH - self.vgs_low) / 0.01))
        return np.round(self.vgs_low + np.arange(steps + 1) * 0.01, 3)

    @property
    def noise_vgs(self):
        steps = int(round((VGS_HIGH - self.vgs_low) / 0.05))
        return np.round(self.vgs_low + np.arange(1, steps + 1) * 0.05, 3)

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1


# The threshold of pfet_01v8_lvt rises by 110 mV from 0.35 um to 0.75 um,
# so the short end of the grid is denser than the rest
LVT_LENGTHS = (0.35, 0.4, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)

# The kit models the native device from 0.5 um to 0.908 um only, in two
# bins whose thresholds differ by 90 mV at 0.6 um, so no look-up spans
# that jump. Its threshold is near zero, so its sweep starts at -0.4 V to
# reach weak inversion.
DEVICES = {
    kind.name: kind for kind in (
        DeviceKind("nfet_01v8_lvt", "n", LVT_LENGTHS),
        DeviceKind("pfet_01v8_lvt", "p", LVT_LENGTHS),
        DeviceKind("nfet_03v3_nvt", "n", (0.5, 0.6, 0.75, 0.9), vgs_low=-0.4, jumps=(0.6,)),
    )
}

# One finger of 10 um lies in the widest bin (7 um and up) of every model.
# It has its own drain and source diffusion as the layout draws every
# finger, so capbd and capbs carry the junctions.
WIDTH = 10.0

VGS_HIGH = 1.2
VDS = np.round(np.arange(25) * 0.05, 3)

# VSB reaches 1.0 V because the source of M13 sits at VA (0.80 V at ff,
# 125 C, 1.14 V in the third prototype)
VSB = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])

NOISE_VDS = np.array([0.2, 0.5, 0.8, 1.1])
NOISE_VSB = np.array([0.0, 0.2, 0.4, 0.6])
FREQUENCIES = (1e5, 1e7)

SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
         "cdg", "cds", "cbg", "cbd", "cbs", "cgso", "cgdo", "cgbo", "capbd", "capbs")

# Transcapacitances as the model gives them (dQX/dVY, signed) and overlap
# and junction capacitances, for the full capacitance matrix of a device
SIGNED = ("cdg", "cds", "cbg", "cbd", "cbs", "cgso", "cgdo", "cgbo", "capbd", "capbs")
STORED = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd") + SIGNED
NOISE = ("thermal_100k", "thermal_10m", "flicker_100k", "flicker_10m")


def grid(kind):
    return {
        "l": np.array(kind.lengths, dtype=float),
        "vgs": kind.vgs, "vds": VDS, "vsb": VSB,
        "noise_vgs": kind.noise_vgs, "noise_vds": NOISE_VDS, "noise_vsb": NOISE_VSB,
        "frequencies": np.array(FREQUENCIES),
        "width": np.array([WIDTH]),
    }


# ----------------------------------------------------------------------
# Corners and kit
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class TableCorner:
    name: str
    process: str
    temp: float


def table_corners(design_path):
    """Locked corners of the limits named by the design, then its crossings."""
    design_path = Path(design_path)
    try:
        design = tomllib.loads(design_path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{design_path}: {error}") from error

    try:
        limits = named_limits(design_path, design)
    except LimitsError as error:
        raise TableError(str(error)) from error

    corners = [TableCorner(name, entry["process"], float(entry["temp"]))
               for name, entry in limits.corners.items()]
    for entry in design.get("tables", {}).get("crossing", []):
        try:
            corners.append(TableCorner(entry["name"], entry["process"], float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{design_path}: crossing {entry!r} is unreadable") from error

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise TableError(f"{design_path}: a corner name is given twice: {names}")
    for corner in corners:
        if not re.fullmatch(r"[a-z]{2}", corner.process):
            raise TableError(f"{design_path}: corner {corner.name} has process {corner.process!r}")
    return limits.kit, corners


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library(kit):
    try:
        check_kit(kit, "tables")
    except LimitsError as error:
        raise TableError(str(error)) from error
    path = pdk_root() / LIBRARIES[kit]
    if not path.is_file():
        raise TableError(f"kit library {path} is missing")
    return path


_checksums = {}


def model_checksum(kit, process):
    """SHA-256 over the library and every file its section for the process includes."""
    key = (kit, process, str(pdk_root()))
    if key in _checksums:
        return _checksums[key]

    path = library(kit)
    text = path.read_text()
    section = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if section is None:
        raise TableError(f"{path} has no section {process}")

    include = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.M | re.I)
    digest = hashlib.sha256(path.read_bytes())
    seen = set()
    queue = [path.parent / match.group(1) for match in include.finditer(section.group(1))]
    while queue:
        name = queue.pop(0).resolve()
        if name in seen:
            continue
        seen.add(name)
        try:
            data = name.read_bytes()
        except OSError as error:
            raise TableError(f"kit file {name}: {error}") from error
        digest.update(name.name.encode())
        digest.update(data)
        queue += [name.parent / match.group(1)
                  for match in include.finditer(data.decode(errors="replace"))]
    _checksums[key] = digest.hexdigest()
    return _checksums[key]


_version = []


def ngspice_version():
    if _version:
        return _version[0]
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice does not run: {error}") from error
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if match is None:
        raise TableError(f"ngspice -v printed no version: {result.stdout!r}")
    _version.append(match.group(1))
    return match.group(1)


# ----------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------
def deck(kind, corner, kit):
    sign = kind.sign
    instance = f"m{kind.model}"
    lines = [
        f"* {kind.name} at {corner.name} ({corner.process}, {corner.temp:g} C), gm/ID sweep",
        f".lib \"{library(kit)}\" {corner.process}",
        f".temp {corner.temp:g}",
        "",
        "vg g 0 dc 0 ac 1",
        "vd d 0 0",
        "vb b 0 0",
    ]
    area, perimeter = finger_junctions(WIDTH)
    for index, length in enumerate(kind.lengths):
        lines += [f"vm{index} d d{index} 0",
                  f"x{index} d{index} g 0 b {kind.model} w={WIDTH:g} l={length:g} nf=1 "
                  f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]

    # Every drain current into one output, so that one noise run serves every length
    count = len(kind.lengths)
    sources = " ".join(f"vm{index}" for index in range(count))
    lines.append(f"h0 out 0 poly({count}) {sources} 0 " + " ".join(["1"] * count))

    saves = ["v(g)", "v(d)", "v(b)"]
    saves += [f"@m.x{index}.{instance}[{name}]" for index in range(count) for name in SAVED]
    vgs = " ".join(f"{sign * value:g}" for value in kind.noise_vgs)
    vds = " ".join(f"{sign * value:g}" for value in NOISE_VDS)
    lines += [
        "",
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "save " + " ".join(saves),
        "foreach vsb " + " ".join(f"{-sign * value:g}" for value in VSB),
        "  alter vb dc = $vsb",
        f"  dc vg {sign * kind.vgs[0]:g} {sign * kind.vgs[-1]:g} {sign * 0.01:g} "
        f"vd 0 {sign * VDS[-1]:g} {sign * 0.05:g}",
        "  write dc.raw",
        "end",
        "destroy all",
        "delete all",
        "foreach vsb " + " ".join(f"{-sign * value:g}" for value in NOISE_VSB),
        "  alter vb dc = $vsb",
        f"  foreach vds {vds}",
        "    alter vd dc = $vds",
        f"    foreach vgs {vgs}",
        "      alter vg dc = $vgs",
        f"      noise v(out) vg dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g} 1",
        "      setplot previous",
        "      write noise.raw",
        f"      ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
        "      write ac.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------
def sweep(kind, corner, kit, out):
    """Run one device at one corner in its own folder and write its table."""
    out = Path(out)
    folder = out / "run" / f"{kind.name}_{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    spiceinit = (pdk_root() / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(kind, corner, kit))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {kind.name} at {corner.name} "
                         f"(exit {result.returncode}), see {folder / 'ngspice.log'}")

    try:
        arrays = _dc_arrays(kind, read_raw(folder / "dc.raw"))
        arrays.update(_noise_arrays(kind, read_raw(folder / "noise.raw"), read_raw(folder / "ac.raw")))
    except RawFileError as error:
        raise TableError(f"{kind.name} at {corner.name}: {error}") from error

    gaps = int(sum(np.isnan(arrays[name]).sum() for name in NOISE))
    meta = {
        "format": FORMAT,
        "kit": kit,
        "device": kind.name,
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "model": str(library(kit)),
        "checksum": model_checksum(kit, corner.process),
        "ngspice": ngspice_version(),
        "noise_gaps": gaps,
        "seconds": round(elapsed, 2),
    }
    path = table_path(out, kind.name, corner.name)
    _write(path, meta, grid(kind), arrays)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return path, elapsed


def _dc_arrays(kind, plots):
    count = len(kind.lengths)
    vgs = kind.vgs
    if len(plots) != len(VSB):
        raise TableError(f"{kind.name}: {len(plots)} DC plots, expected {len(VSB)}")

    shape = (count, len(VSB), len(VDS), len(vgs))
    raw = {name: np.empty(shape) for name in SAVED}
    for index_vsb, plot in enumerate(plots):
        gate = plot["v(g)"].real.reshape(len(VDS), len(vgs))
        drain = plot["v(d)"].real.reshape(len(VDS), len(vgs))
        body = plot["v(b)"].real
        if (not np.allclose(gate, kind.sign * vgs[None, :], atol=1e-9)
                or not np.allclose(drain, kind.sign * VDS[:, None], atol=1e-9)
                or not np.allclose(body, -kind.sign * VSB[index_vsb], atol=1e-9)):
            raise TableError(f"{kind.name}: DC plot {index_vsb} is not on the grid")
        for index in range(count):
            for name in SAVED:
                # ngspice writes currents as i(@m...) and voltages as v(@m...)
                vector = f"@m.x{index}.m{kind.model}[{name}]"
                wrap = {"id": "i", "vth": "v", "vdsat": "v"}.get(name)
                vector = plot[f"{wrap}({vector})" if wrap else vector].real
                raw[name][index, index_vsb] = vector.reshape(len(VDS), len(vgs))

    # Per um of width; gate and drain capacitances with overlaps, all positive
    arrays = {
        "id": raw["id"],
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
    }
    arrays.update({name: raw[name] for name in SIGNED})
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd") + SIGNED:
        arrays[name] = arrays[name] / WIDTH
    arrays["gtriode"] = arrays["gds"][:, :, 0, :].copy()
    return arrays


def _noise_arrays(kind, noise_plots, ac_plots):
    count = len(kind.lengths)
    noise_vgs = kind.noise_vgs
    points = len(NOISE_VSB) * len(NOISE_VDS) * len(noise_vgs)
    if len(noise_plots) != points or len(ac_plots) != points:
        raise TableError(f"{kind.name}: {len(noise_plots)} noise and {len(ac_plots)} AC plots, "
                         f"expected {points} of each")

    shape = (count, len(NOISE_VSB), len(NOISE_VDS), len(noise_vgs))
    arrays = {name: np.empty(shape) for name in NOISE}
    for point, (noise, ac) in enumerate(zip(noise_plots, ac_plots)):
        frequency = noise["frequency"].real
        if len(frequency) != 3 or not np.allclose(frequency[[0, 2]], FREQUENCIES, rtol=1e-6):
            raise TableError(f"{kind.name}: noise plot {point} has frequencies {frequency}")
        index_vsb, rest = divmod(point, len(NOISE_VDS) * len(noise_vgs))
        index_vds, index_vgs = divmod(rest, len(noise_vgs))
        for index in range(count):
            device = f"onoise.m.x{index}.m{kind.model}"
            total = noise[device].real[[0, 2]]
            flicker = noise[f"{device}.1overf"].real[[0, 2]]
            gain = np.abs(ac[f"i(vm{index})"][[0, 2]])

            # Gate-referred power densities times the width (V^2 um / Hz).
            # The native model gives a negative channel noise in deep triode,
            # which ngspice prints as NaN; such points stay NaN and are counted.
            with np.errstate(invalid="ignore"):
                thermal = total**2 - flicker**2
            thermal = np.where(thermal >= 0, thermal, np.nan) / gain**2 * WIDTH
            flicker = flicker**2 / gain**2 * WIDTH
            where = (index, index_vsb, index_vds, index_vgs)
            arrays["thermal_100k"][where], arrays["thermal_10m"][where] = thermal
            arrays["flicker_100k"][where], arrays["flicker_10m"][where] = flicker
    return arrays


# ----------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------
def table_path(out, device, corner):
    return Path(out) / f"{device}_{corner}.npz"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def build(kit, corners, out, devices=None, jobs=None, progress=print):
    """Sweep every device at every corner, at most jobs ngspice runs at once."""
    kinds = [DEVICES[name] for name in (devices or DEVICES)]
    library(kit)
    jobs = jobs or workers()
    work = [(kind, corner) for corner in corners for kind in kinds]

    start = time.monotonic()
    times = []
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, kind, corner, kit, out): (kind, corner)
                   for kind, corner in work}
        for done, future in enumerate(as_completed(futures), 1):
            kind, corner = futures[future]
            try:
                _, elapsed = future.result()
            except TableError as error:
                failures.append(str(error))
                progress(f"tables: [{done:2d}/{len(work)}] {kind.name:14s} {corner.name:8s} FAILED")
                continue
            times.append(elapsed)
            progress(f"tables: [{done:2d}/{len(work)}] {kind.name:14s} {corner.name:8s} {elapsed:6.1f} s")
    total = time.monotonic() - start
    if failures:
        raise TableError("\n".join(failures))
    return total, times


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------
def _write(path, meta, axes, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    content = {f"grid_{name}": value for name, value in axes.items()}
    content.update(arrays)
    content["meta"] = np.array(json.dumps(meta, sort_keys=True))
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, **content)
    partial.replace(path)


def load_table(out, device, corner, kit):
    """Read one table and refuse it unless it is whole and of this grid and kit."""
    try:
        check_kit(kit, "tables")
    except LimitsError as error:
        raise TableError(str(error)) from error
    if device not in DEVICES:
        raise TableError(f"no device named {device!r}, known: {', '.join(DEVICES)}")
    kind = DEVICES[device]

    path = table_path(out, device, corner.name)
    if not path.is_file():
        raise TableError(f"no table of {device} at {corner.name}: {path} is missing "
                         "(run `launchsize tables`)")
    try:
        with np.load(path, allow_pickle=False) as content:
            data = {name: content[name] for name in content.files}
        meta = json.loads(str(data.pop("meta")))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is garbled: {error}") from error

    expected = {"format": FORMAT, "kit": kit, "device": device, "corner": corner.name,
                "process": corner.process, "temp": corner.temp}
    for key, value in expected.items():
        if meta.get(key) != value:
            raise TableError(f"{path} was built for {key} {meta.get(key)!r}, not {value!r}")

    for name, value in grid(kind).items():
        stored = data.get(f"grid_{name}")
        if stored is None or stored.shape != value.shape or not np.allclose(stored, value):
            raise TableError(f"{path} was built on another grid ({name} differs)")

    checksum = model_checksum(kit, corner.process)
    if meta.get("checksum") != checksum:
        raise TableError(f"{path} was built from other kit models "
                         f"(checksum {str(meta.get('checksum'))[:12]}, kit {checksum[:12]})")

    shapes = {name: (len(kind.lengths), len(VSB), len(VDS), len(kind.vgs)) for name in STORED}
    shapes["gtriode"] = (len(kind.lengths), len(VSB), len(kind.vgs))
    shapes.update({name: (len(kind.lengths), len(NOISE_VSB), len(NOISE_VDS), len(kind.noise_vgs))
                   for name in NOISE})
    gaps = 0
    for name, shape in shapes.items():
        value = data.get(name)
        if value is None or value.shape != shape or value.dtype != np.float64:
            raise TableError(f"{path} is garbled: {name} is missing or misshapen")
        if name in NOISE:
            gaps += int(np.isnan(value).sum())
            value = value[~np.isnan(value)]
        if not np.all(np.isfinite(value)):
            raise TableError(f"{path} is garbled: {name} is not finite")
    if gaps != meta.get("noise_gaps"):
        raise TableError(f"{path} is garbled: {gaps} noise points are missing, "
                         f"the sweep left {meta.get('noise_gaps')}")
    if np.any(data["id"][:, :, -1, -1] <= 0) or np.any(data["gm"][:, :, -1, -1] <= 0):
        raise TableError(f"{path} is garbled: no drain current with the device fully on")
    return Table(kind, corner, meta, data)


def load_tables(out, kit, corners, devices=None):
    return {(device, corner.name): load_table(out, device, corner, kit)
            for corner in corners for device in (devices or DEVICES)}


# ----------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    l: float
    gm_id: float
    vds: float
    vsb: float
    vgs: float
    id: float
    gm: float
    gds: float
    gmb: float
    vth: float
    vdsat: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float
    cdg: float
    cds: float
    cbg: float
    cbd: float
    cbs: float
    cgso: float
    cgdo: float
    cgbo: float
    capbd: float
    capbs: float
    gtriode: float
    thermal_100k: float
    thermal_10m: float
    flicker_100k: float
    flicker_10m: float

    @property
    def gm_gds(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * np.pi * self.cgg)

    def capacitances(self):
        """Capacitance matrix per um, dQX/dVY over drain, gate, source and body, overlaps included."""
        cgg = self.cgg - self.cgso - self.cgdo - self.cgbo
        cgd, cgs = -(self.cgd - self.cgdo), -(self.cgs - self.cgso)
        cdd = self.cdd - self.cgdo - self.capbd
        gate = [cgd, cgg, cgs, -(cgg + cgd + cgs)]
        drain = [cdd, self.cdg, self.cds, -(self.cdg + cdd + self.cds)]
        body = [self.cbd, self.cbg, self.cbs, -(self.cbg + self.cbd + self.cbs)]
        source = [-(drain[i] + gate[i] + body[i]) for i in range(4)]
        matrix = np.array([drain, gate, source, body])
        for a, b, value in ((0, 1, self.cgdo), (1, 2, self.cgso), (1, 3, self.cgbo),
                            (0, 3, self.capbd), (2, 3, self.capbs)):
            matrix[a, a] += value
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value
        return matrix

    def density(self, name, width):
        """Gate-referred noise density in V/rtHz of a device of this width in um."""
        return float(np.sqrt(getattr(self, name) / width))


# Quantities interpolated as logarithms, the rest as they are
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
LINEAR = ("vgs", "vth", "vdsat") + SIGNED


class Table:
    """Per-um quantities of one device at one corner, looked up by gm/ID."""

    def __init__(self, kind, corner, meta, data):
        self.kind = kind
        self.corner = corner
        self.meta = meta
        self.data = data
        self.log_l = np.log(np.array(kind.lengths, dtype=float))
        self.vgs = kind.vgs
        self._curves = {}
        self._noise = {}
        self._bias = None
        self._current = None
        self._axes = (list(self.log_l), list(VSB), list(VDS), list(self.vgs))
        self._triode_values = np.log(np.maximum(data["gtriode"], 1e-30))

    def __repr__(self):
        return f"Table({self.kind.name}, {self.corner.name})"

    # Bracketing grid indices and weights of one coordinate
    def _bracket(self, axis, value, what):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{self.kind.name} at {self.corner.name}: {what} = {value:g} "
                             f"is outside the table ({axis[0]:g} to {axis[-1]:g})")
        count = len(axis)
        if count == 1:
            return [(0, 1.0)]
        upper = min(max(bisect.bisect_left(axis, value), 1), count - 1)
        weight = float((value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]))
        return [(upper - 1, 1.0 - weight), (upper, weight)]

    def _lengths(self, l):
        pairs = self._bracket(self._axes[0], math.log(l), "ln L")
        lengths = [self.kind.lengths[index] for index, weight in pairs if weight > 0]
        for jump in self.kind.jumps:
            if min(lengths) < jump - 1e-9 and max(lengths) > jump - 1e-9 and abs(l - jump) > 1e-9:
                raise TableError(f"{self.kind.name}: L = {l:g} um lies beside the jump of the "
                                 f"kit's model at {jump:g} um, where no look-up is made")
        return pairs

    # One grid curve against gm/ID, on its falling part only
    def _curve(self, index_l, index_vsb, index_vds):
        key = (index_l, index_vsb, index_vds)
        if key not in self._curves:
            data = self.data
            current = data["id"][index_l, index_vsb, index_vds]
            gm = data["gm"][index_l, index_vsb, index_vds]
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id = np.where(current > 0, gm / current, np.nan)
            keep = _falling(gm_id)
            values = {"vgs": self.vgs[keep]}
            for name in LOGARITHMIC:
                values[name] = np.log(np.maximum(data[name][index_l, index_vsb, index_vds][keep], 1e-30))
            for name in LINEAR[1:]:
                values[name] = data[name][index_l, index_vsb, index_vds][keep]
            x = gm_id[keep][::-1]
            stacked = np.stack([values[name][::-1] for name in LINEAR + LOGARITHMIC], axis=-1)
            self._curves[key] = (x, PchipInterpolator(x, stacked, extrapolate=False))
        return self._curves[key]

    def _noise_curve(self, index_l, index_vsb, index_vds):
        key = (index_l, index_vsb, index_vds)
        if key not in self._noise:
            dc_vsb = int(np.argmin(np.abs(VSB - NOISE_VSB[index_vsb])))
            dc_vds = int(np.argmin(np.abs(VDS - NOISE_VDS[index_vds])))
            dc_vgs = np.array([int(np.argmin(np.abs(self.vgs - value))) for value in self.kind.noise_vgs])
            current = self.data["id"][index_l, dc_vsb, dc_vds, dc_vgs]
            gm = self.data["gm"][index_l, dc_vsb, dc_vds, dc_vgs]
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id = np.where(current > 0, gm / current, np.nan)
            keep = _falling(gm_id)
            noise = np.stack([self.data[name][index_l, index_vsb, index_vds] for name in NOISE], axis=-1)
            keep = keep[np.all(np.isfinite(noise[keep]), axis=-1)]
            stacked = np.log(np.maximum(noise[keep], 1e-60))[::-1]
            x = gm_id[keep][::-1]
            self._noise[key] = (x, PchipInterpolator(x, stacked, extrapolate=False))
        return self._noise[key]

    def _at_gm_id(self, curve, gm_id, where):
        x, interpolator = curve
        if len(x) < 2 or not x[0] <= gm_id <= x[-1]:
            low, high = (x[0], x[-1]) if len(x) else (np.nan, np.nan)
            raise TableError(f"{self.kind.name} at {self.corner.name}: gm/ID = {gm_id:g} "
                             f"is outside the table at {where} ({low:.3g} to {high:.3g})")
        return interpolator(gm_id)

    def lookup(self, l, gm_id, vds, vsb=0.0, noise=True):
        """Per-um figures of a device of length l (um) at gm/ID (1/V), VDS and VSB (V)."""
        names = LINEAR + LOGARITHMIC
        total = np.zeros(len(names))
        for index_l, weight_l in self._lengths(l):
            for index_vsb, weight_vsb in self._bracket(VSB, vsb, "VSB"):
                for index_vds, weight_vds in self._bracket(VDS[1:], vds, "VDS"):
                    weight = weight_l * weight_vsb * weight_vds
                    if weight == 0:
                        continue
                    where = (f"L {self.kind.lengths[index_l]:g}, VSB {VSB[index_vsb]:g}, "
                             f"VDS {VDS[index_vds + 1]:g}")
                    curve = self._curve(index_l, index_vsb, index_vds + 1)
                    total += weight * self._at_gm_id(curve, gm_id, where)
        figures = dict(zip(names, total))
        for name in LOGARITHMIC:
            figures[name] = float(np.exp(figures[name]))

        figures.update({name: float("nan") for name in NOISE})
        if noise:
            figures.update(self._noise_at(l, gm_id, vds, vsb))
        figures["gtriode"] = self.triode(l, figures["vgs"], vsb)
        return Point(l=l, gm_id=gm_id, vds=vds, vsb=vsb, **{k: float(v) for k, v in figures.items()})

    def _noise_at(self, l, gm_id, vds, vsb):
        total = np.zeros(len(NOISE))
        for index_l, weight_l in self._lengths(l):
            for index_vsb, weight_vsb in self._bracket(NOISE_VSB, vsb, "VSB of the noise grid"):
                for index_vds, weight_vds in self._bracket(NOISE_VDS, vds, "VDS of the noise grid"):
                    weight = weight_l * weight_vsb * weight_vds
                    if weight == 0:
                        continue
                    where = (f"L {self.kind.lengths[index_l]:g}, VSB {NOISE_VSB[index_vsb]:g}, "
                             f"VDS {NOISE_VDS[index_vds]:g} of the noise grid")
                    curve = self._noise_curve(index_l, index_vsb, index_vds)
                    total += weight * self._at_gm_id(curve, gm_id, where)
        return {name: float(np.exp(value)) for name, value in zip(NOISE, total)}

    def at_vgs(self, l, vgs, vds, vsb=0.0):
        """Per-um figures at a bias given by VGS, VDS and VSB (V), without noise."""
        self._lengths(l)
        self._bracket(VSB, vsb, "VSB")
        self._bracket(VDS, vds, "VDS")
        self._bracket(self.vgs, vgs, "VGS")
        gtriode = self.triode(l, vgs, vsb)
        if vds >= VDS[1]:
            figures = self._at_bias(l, vgs, vds, vsb)
        else:
            # Below the first step the current is near linear in VDS: from
            # the triode slope at VDS = 0 and the current at the first step
            lower, upper = self._at_bias(l, vgs, 0.0, vsb), self._at_bias(l, vgs, VDS[1], vsb)
            weight = vds / VDS[1]
            figures = {name: (1 - weight) * lower[name] + weight * upper[name] for name in lower}
            figures["id"] = gtriode * vds + (upper["id"] - gtriode * VDS[1]) * weight**2
        figures.update({name: float("nan") for name in NOISE})
        figures["gtriode"] = gtriode
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = figures["gm"] / figures["id"] if figures["id"] > 0 else float("nan")
        return Point(l=l, gm_id=gm_id, vds=vds, vsb=vsb, vgs=vgs, **figures)

    def warm(self):
        """Build the whole-grid arrays of the look-ups now, so that processes
        forked afterwards share them instead of each building its own copy."""
        self._bias_arrays()
        self._current_array()

    def _current_array(self):
        if self._current is None:
            self._current = np.log(np.maximum(self.data["id"], 1e-30))
        return self._current

    def _bias_arrays(self):
        if self._bias is None:
            names = LINEAR[1:] + LOGARITHMIC
            stacked = np.stack([self.data[name] if name in LINEAR else
                                np.log(np.maximum(self.data[name], 1e-30)) for name in names], axis=-1)
            self._bias = (names, stacked)
        return self._bias

    def current(self, l, vgs, vds, vsb=0.0):
        """Drain current per um alone, as at_vgs gives it."""
        self._current_array()
        self._lengths(l)
        self._bracket(VSB, vsb, "VSB")
        self._bracket(VDS, vds, "VDS")
        self._bracket(self.vgs, vgs, "VGS")
        log_l = math.log(l)
        axes = self._axes
        if vds >= VDS[1]:
            return math.exp(_multilinear(axes, self._current, (log_l, vsb, vds, vgs)))
        gtriode = self.triode(l, vgs, vsb)
        upper = math.exp(_multilinear(axes, self._current, (log_l, vsb, VDS[1], vgs)))
        weight = vds / VDS[1]
        return gtriode * vds + (upper - gtriode * VDS[1]) * weight**2

    def _at_bias(self, l, vgs, vds, vsb):
        names, stacked = self._bias_arrays()
        values = _multilinear(self._axes, stacked, (math.log(l), vsb, vds, vgs))
        return {name: float(value if name in LINEAR else np.exp(value)) for name, value in zip(names, values)}

    def triode(self, l, vgs, vsb=0.0):
        """Channel conductance per um at VDS = 0, in S/um."""
        self._lengths(l)
        self._bracket(VSB, vsb, "VSB")
        self._bracket(self.vgs, vgs, "VGS")
        axes = (self._axes[0], self._axes[1], self._axes[3])
        return math.exp(_multilinear(axes, self._triode_values, (math.log(l), vsb, vgs)))


def _multilinear(axes, values, point):
    """Multilinear interpolation of values (last axes trailing) at one point inside the axes."""
    corner = []
    for axis, value in zip(axes, point):
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        weight = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        corner.append((upper - 1, weight))
    block = values[tuple(slice(index, index + 2) for index, _ in corner)]
    for _, weight in corner:
        block = block[0] * (1 - weight) + block[1] * weight
    return block


def _falling(gm_id):
    """Indices from the peak of gm/ID on, while it keeps falling."""
    finite = np.isfinite(gm_id)
    if not finite.any():
        return np.array([], dtype=int)
    start = int(np.nanargmax(np.where(finite, gm_id, -np.inf)))
    keep = [start]
    for index in range(start + 1, len(gm_id)):
        if not finite[index] or gm_id[index] >= gm_id[keep[-1]]:
            break
        keep.append(index)
    return np.array(keep)

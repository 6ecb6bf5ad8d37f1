"""gm/ID tables"""

import bisect
import fcntl
import hashlib
import json
import math
import os
import sys
import time
import zipfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, spice

TEMPERATURES = (-40, 27, 125)
WIDTH_UM = 5.0
FLICKER_HZ = 1.0
TABLE_VERSION = 2

# Stored quantities and their units; per-width figures are per um of gate width
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gds_id": "1/V",
    "cgg_w": "F/um",
    "cgs_w": "F/um",
    "cgd_w": "F/um",
    "vth": "V",
    "sth_w": "A2/Hz/um",
    "sfl_w": "A2/Hz/um",
}
# Noise densities, which may be nan where the kit's model gives no valid density
NOISE = ("sth_w", "sfl_w")

# Operating point figures read from the DC sweep
OPERATING = ("id", "cgg", "cgs", "cgd", "vth")


class LutError(Exception):
    pass


class StaleTable(LutError):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple  # um
    vgs: tuple  # V, magnitudes from the source
    vds: tuple

    def check(self):
        for name in ("lengths", "vgs", "vds"):
            values = getattr(self, name)
            if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise LutError(f"the grid's {name} must rise and hold at least two values, not {values}")
        for name in ("vgs", "vds"):
            values = getattr(self, name)
            step = values[1] - values[0]
            if any(abs((later - earlier) - step) > 1e-9 for earlier, later in zip(values, values[1:])):
                raise LutError(f"the grid's {name} must be evenly spaced for the DC sweep, not {values}")


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


# Each grid reaches past the highest supply that the limits give its device (1.98 V and 5.0 V)
THIN_GRID = Grid((0.15, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0), steps(0, 2.0, 0.05), steps(0.1, 2.0, 0.1))
THICK_GRID = Grid((0.5, 0.8, 1.0, 2.0, 5.0, 10.0, 20.0), steps(0, 5.2, 0.1), steps(0.25, 5.25, 0.25))
GRIDS = {
    "nfet_01v8": THIN_GRID,
    "pfet_01v8": THIN_GRID,
    "nfet_g5v0d10v5": THICK_GRID,
    "pfet_g5v0d10v5": THICK_GRID,
}


# Supplies that can appear across the terminals of each device
RAILS = {
    "nfet_01v8": ("vdd",),
    "pfet_01v8": ("vdd",),
    "nfet_g5v0d10v5": ("vdd", "vddio"),
    "pfet_g5v0d10v5": ("vdd", "vddio"),
}


def grid_of(device, grids=None):
    grids = grids or GRIDS
    if device not in grids:
        raise LutError(f"no grid for {device}; the grids cover {', '.join(grids)}")
    return grids[device]


def check_devices(devices):
    unknown = [device for device in devices if device not in GRIDS]
    if unknown:
        raise LutError(f"unknown device {', '.join(unknown)}; the tables cover {', '.join(GRIDS)}")
    if not devices:
        raise LutError(f"name at least one device: {', '.join(GRIDS)}")


def check_corners(corners):
    unknown = [corner for corner in corners if corner not in kit.CORNERS]
    if unknown:
        raise LutError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(kit.CORNERS)}")


def cache_folder():
    """${SIKSIZE_CACHE:-${XDG_CACHE_HOME:-$HOME/.cache}/siksize}"""
    if os.environ.get("SIKSIZE_CACHE"):
        return Path(os.environ["SIKSIZE_CACHE"])
    if os.environ.get("XDG_CACHE_HOME"):
        return Path(os.environ["XDG_CACHE_HOME"]) / "siksize"
    if os.environ.get("HOME"):
        return Path(os.environ["HOME"]) / ".cache" / "siksize"
    raise LutError("no cache folder: set SIKSIZE_CACHE, XDG_CACHE_HOME or HOME")


def table_path(device, corner, cache=None, kit_name="sky130"):
    return Path(cache or cache_folder()) / "tables" / kit_name / device / f"{corner}.npz"


# Decks

def probe(device, figure):
    return f"@m.xm1.msky130_fd_pr__{device}[{figure}]"


def deck(device, corner, temp, length, grid, kit_name="sky130"):
    """One transistor at one length, swept over VGS and VDS, with two small-signal noise runs at every point."""
    sign = "-" if device.startswith("pfet") else ""
    inner = f"onoise.m.xm1.m{kit.model_name(device)}"

    def volts(value):
        return f"{-value if sign else value:g}"

    vgs, vds = grid.vgs, grid.vds
    lines = [
        f"lut {device} {corner} {temp} C L={length:g}",
        *kit.model_header(corner, kit=kit_name),
        ".option seed=1",
        f".temp {temp}",
        "VD D 0 0 ac 0",
        "VG G 0 0 ac 1",
        f"XM1 D G 0 0 {kit.model_name(device)} W={WIDTH_UM:g} L={length:g} nf=1",
        "* the drain current as a voltage, for the noise runs",
        "HS OUT 0 VD 1",
        ".control",
        "save all " + " ".join(probe(device, figure) for figure in OPERATING),
        f"dc VG {volts(vgs[0])} {volts(vgs[-1])} {volts(vgs[1] - vgs[0])} VD {volts(vds[0])} {volts(vds[-1])} {volts(vds[1] - vds[0])}",
        "write dc.raw",
        "destroy all",
        f"foreach vd {' '.join(f'{value:g}' for value in vds)}",
        f"  alter vd dc = {sign}$vd",
        f"  foreach vg {' '.join(f'{value:g}' for value in vgs)}",
        f"    alter vg dc = {sign}$vg",
        "    * The gain of a noise run is the terminal transconductance, series resistances included, and",
        "    * the channel's own white and 1/f terms are read apart from the body and terminal resistors.",
        f"    noise v(out) vg lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g} 1",
        "    setplot noise1",
        "    let gm = onoise_spectrum / inoise_spectrum",
        f"    let thermal = {inner}.id",
        f"    let flicker = {inner}.1overf",
        '    echo "gate $vd $vg $&gm $&thermal $&flicker"',
        "    destroy all",
        f"    noise v(out) vd lin 1 {FLICKER_HZ:g} {FLICKER_HZ:g}",
        "    setplot noise1",
        "    let gds = onoise_spectrum / inoise_spectrum",
        '    echo "drain $vd $vg $&gds"',
        "    destroy all",
        "  end",
        "end",
        'echo "lut done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Runs

@dataclass(frozen=True)
class Run:
    device: str
    corner: str
    temp: int
    length: float
    grid: Grid
    folder: Path
    text: str

    @property
    def name(self):
        return f"{self.device} {self.corner} {self.temp} C L={self.length:g} um"

    @property
    def digest(self):
        # Hash the table version with the deck so that a version change reruns every run, not only the assembly
        return hashlib.sha256(f"version {TABLE_VERSION}\n{self.text}".encode()).hexdigest()[:16]

    @property
    def result(self):
        return self.folder / "result.npz"


def plan_runs(devices, corners, cache, grids=None, kit_name="sky130"):
    runs = []
    for device in devices:
        grid = grid_of(device, grids)
        grid.check()
        for corner in corners:
            for temp in TEMPERATURES:
                for length in grid.lengths:
                    folder = Path(cache) / "runs" / kit_name / device / corner / f"t{temp}_l{length:g}"
                    runs.append(Run(device, corner, temp, length, grid, folder, deck(device, corner, temp, length, grid, kit_name)))
    return runs


def finished(run):
    """Whether the run's result is on disk and was made from the same deck."""
    try:
        with np.load(run.result) as stored:
            return str(stored["digest"]) == run.digest
    except (OSError, KeyError, ValueError):
        return False


def parse(run, log_text, raw_path):
    """The run's quantities on its VDS by VGS grid, from the DC sweep's raw file and the noise lines of the log."""
    from spicelib import RawRead

    grid = run.grid
    shape = (len(grid.vds), len(grid.vgs))
    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        found = {}
        for figure in OPERATING:
            # spicelib wraps a current in i() and a voltage in v()
            name = probe(run.device, figure)
            trace = next((names[key] for key in (name, f"i({name})", f"v({name})") if key in names), None)
            if trace is None:
                raise LutError(f"{raw_path} has no trace {name}")
            found[figure] = np.asarray(raw.get_wave(trace), dtype=float)
        swept = {name: np.abs(np.asarray(raw.get_wave(names[name]), dtype=float)) for name in ("v(v-sweep)", "v(d)")}
    except LutError:
        raise
    except Exception as error:
        raise LutError(f"can't read {raw_path}: {spice.one_line(error)}") from None
    for figure, values in found.items():
        if values.size != shape[0] * shape[1]:
            raise LutError(f"the sweep gave {values.size} values of {figure}, not {shape[0] * shape[1]}")
    operating = {figure: values.reshape(shape) for figure, values in found.items()}

    # Check that the sweep ran over the grid, VGS inside VDS
    for name, wanted in (("v(v-sweep)", np.tile(grid.vgs, shape[0])), ("v(d)", np.repeat(grid.vds, shape[1]))):
        if swept[name].size != wanted.size or np.abs(swept[name] - wanted).max() > 1e-6:
            raise LutError(f"the DC sweep's {name} in {raw_path} does not follow the grid")

    # Read the small-signal figures of every point
    names = {"gate": ("gm", "thermal", "flicker"), "drain": ("gds",)}
    small = {name: np.full(shape, np.nan) for fields in names.values() for name in fields}
    seen = {kind: np.zeros(shape, dtype=bool) for kind in names}
    index_vds = {f"{value:g}": index for index, value in enumerate(grid.vds)}
    index_vgs = {f"{value:g}": index for index, value in enumerate(grid.vgs)}
    done = False
    for line in log_text.splitlines():
        words = line.split()
        if words[:2] == ["lut", "done"]:
            done = True
        if not words or words[0] not in names:
            continue
        fields = names[words[0]]
        if len(words) != 3 + len(fields) or words[1] not in index_vds or words[2] not in index_vgs:
            raise LutError(f"can't read the line {line.strip()!r}")
        point = index_vds[words[1]], index_vgs[words[2]]
        try:
            for name, word in zip(fields, words[3:]):
                small[name][point] = float(word)
        except ValueError:
            raise LutError(f"can't read the line {line.strip()!r}") from None
        seen[words[0]][point] = True
    if not done:
        raise LutError("ngspice stopped before the end of the deck")
    for kind, found in seen.items():
        if not found.all():
            raise LutError(f"{int((~found).sum())} grid points have no {kind} line")
    # The kit leaves the thermal noise undefined only in deep triode, so a run with none at all is broken
    for name in ("thermal", "flicker"):
        if np.isnan(small[name]).all():
            raise LutError(f"no grid point has a {name} noise density")
    for name in ("gm", "gds"):
        if not np.isfinite(small[name]).all():
            raise LutError(f"{name} is not finite at {int((~np.isfinite(small[name])).sum())} grid points")

    # Normalise, keeping the magnitudes of a pfet's currents and charges
    current = np.abs(operating["id"])
    if (current <= 0).any() or not np.isfinite(current).all():
        raise LutError("the drain current is zero or not finite at some grid point")
    return {
        "id_w": current / WIDTH_UM,
        "gm_id": np.abs(small["gm"]) / current,
        "gds_id": np.abs(small["gds"]) / current,
        "cgg_w": np.abs(operating["cgg"]) / WIDTH_UM,
        "cgs_w": -operating["cgs"] / WIDTH_UM,
        "cgd_w": -operating["cgd"] / WIDTH_UM,
        "vth": np.abs(operating["vth"]),
        # The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which ngspice prints as nan.
        # Such points stay nan, and the look-up refuses them.
        "sth_w": small["thermal"] ** 2 / WIDTH_UM,
        "sfl_w": small["flicker"] ** 2 / WIDTH_UM,
    }


def execute(run):
    """Run one deck in its own folder; returns (name, None) or (name, message) for a failed run."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    try:
        program = spice.ngspice_program()
        run.folder.mkdir(parents=True, exist_ok=True)
        netlist = run.folder / "run.sp"
        netlist.write_text(run.text)
        (run.folder / ".spiceinit").write_text(spice.SPICEINIT)
        for old in ("dc.raw", "run.log", "result.npz"):
            (run.folder / old).unlink(missing_ok=True)

        # Run through spicelib, in the kit's compatibility mode and on one thread
        simulator = NGspiceSimulator.create_from(program)
        simulator.set_compatibility_mode("hsa")
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            status = simulator.run(netlist, timeout=spice.RUN_TIMEOUT_S, cwd=run.folder, exe_log=True)
        except Exception as error:
            return run.name, f"ngspice did not finish ({spice.one_line(error)}); deck {netlist}, log {run.folder / 'run.log'}"
        log = run.folder / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        problems = [line.strip() for line in text.splitlines() if spice.ERRORS.search(line)]
        if status != 0 or problems or not text:
            detail = " | ".join(problems[:3]) or f"exit status {status}"
            return run.name, f"ngspice failed: {detail}; deck {netlist}, log {log}"

        # Keep the result, written whole or not at all
        values = parse(run, text, run.folder / "dc.raw")
        partial = run.folder / "result.partial.npz"
        np.savez(partial, digest=np.array(run.digest), **values)
        partial.replace(run.result)

        # Drop the bulky outputs, whose figures the result now holds
        (run.folder / "dc.raw").unlink(missing_ok=True)
        log.unlink(missing_ok=True)
        return run.name, None
    except (LutError, kit.KitError, spice.SpiceError, OSError) as error:
        return run.name, f"{error}; deck {run.folder / 'run.sp'}, log {run.folder / 'run.log'}"


def report(line):
    print(line, flush=True)


def run_all(runs, workers, progress=None):
    """Run every unfinished run in a process pool; returns the failures as (name, message)."""
    progress = report if progress is None else progress
    waiting = [run for run in runs if not finished(run)]
    kept = len(runs) - len(waiting)
    progress(f"siksize lut: {len(runs)} runs, {kept} already done, {len(waiting)} to run on {workers} workers")
    failures = []
    every = max(1, len(waiting) // 20)
    count = {"done": 0}

    def finished_one(index, result, error):
        run = waiting[index]
        if error is None:
            name, message = result
        else:
            name, message = run.name, f"{spice.one_line(error)}; deck {run.folder / 'run.sp'}, log {run.folder / 'run.log'}"
        count["done"] += 1
        if message:
            failures.append((name, message))
            progress(f"siksize lut: {name} failed: {message}")
        if count["done"] % every == 0 or count["done"] == len(waiting):
            progress(f"siksize lut: {count['done']} of {len(waiting)} runs done, {len(waiting) - count['done']} left, {len(failures)} failed")

    if waiting:
        spice.pool(execute, waiting, workers, finished_one)
    return failures


# Tables

def assemble(device, corner, runs, cache, kit_name="sky130"):
    """Join the runs of one device and corner into its table."""
    mine = [run for run in runs if run.device == device and run.corner == corner]
    grid = mine[0].grid
    shape = (len(TEMPERATURES), len(grid.lengths), len(grid.vds), len(grid.vgs))
    data = {name: np.empty(shape) for name in QUANTITIES}
    for run in mine:
        with np.load(run.result) as stored:
            for name in QUANTITIES:
                data[name][TEMPERATURES.index(run.temp), grid.lengths.index(run.length)] = stored[name]
    about = {
        "version": TABLE_VERSION, "kit": kit_name, "device": device, "corner": corner, "width_um": WIDTH_UM,
        "units": QUANTITIES, "flicker_hz": FLICKER_HZ,
        "models": str(kit.kit_folder(kit_name) / kit.CONTINUOUS),
        "written_by": "siksize lut",
    }
    path = table_path(device, corner, cache, kit_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, about=np.array(json.dumps(about)), temp=np.array(TEMPERATURES, dtype=float),
             length=np.array(grid.lengths), vds=np.array(grid.vds), vgs=np.array(grid.vgs), **data)
    partial.replace(path)
    return path


def sweep(devices, corners=kit.CORNERS, workers=None, cache=None, grids=None, kit_name="sky130", progress=None):
    """Build the tables of the devices at the corners; returns their paths."""
    devices, corners = list(devices), list(corners)
    check_devices(devices)
    check_corners(corners)
    kit.model_header(corners[0], kit=kit_name)
    spice.ngspice_program()
    cache = Path(cache or cache_folder())
    with locked(cache, report if progress is None else progress):
        return build(devices, corners, workers, cache, grids, kit_name, progress)


@contextmanager
def locked(cache, progress):
    """Hold the cache folder's lock, so that two processes never run the same deck in the same folder."""
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / "lock", "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            progress(f"siksize lut: waiting for another build in {cache}")
            fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def build(devices, corners, workers, cache, grids, kit_name, progress):
    runs = plan_runs(devices, corners, cache, grids, kit_name)
    started = time.monotonic()
    failures = run_all(runs, workers or default_workers(), progress)
    if failures:
        raise LutError(f"{len(failures)} of {len(runs)} runs failed, the first: {failures[0][0]}: {failures[0][1]}")
    paths = [assemble(device, corner, runs, cache, kit_name) for device in devices for corner in corners]
    for path in paths:
        with np.load(path) as stored:
            undefined = {name: int(np.isnan(stored[name]).sum()) for name in NOISE}
            size = stored["sth_w"].size
        if any(undefined.values()):
            (report if progress is None else progress)(
                f"siksize lut: {path.parent.name} {path.stem}: the kit's model gives no thermal noise at "
                f"{undefined['sth_w']} and no flicker noise at {undefined['sfl_w']} of {size} grid points")
    (report if progress is None else progress)(f"siksize lut: {len(paths)} tables from {len(runs)} runs in {time.monotonic() - started:.1f} s")
    return paths


def default_workers():
    """One worker for each core that this process may use. On the 8-core machine where the tables were first built,
    8 workers were fastest, and 12 were no faster."""
    return len(os.sched_getaffinity(0))


# Look-up

class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"no table at {path}; run siksize lut first")
        try:
            with np.load(path) as stored:
                self.about = json.loads(str(stored["about"]))
                self.axes = {name: np.asarray(stored[name], dtype=float) for name in ("temp", "length", "vds", "vgs")}
                self.data = {name: np.asarray(stored[name], dtype=float) for name in QUANTITIES}
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise LutError(f"the table {path} can't be read: {spice.one_line(error)}") from None
        if not isinstance(self.about, dict):
            raise LutError(f"the table {path} has no record of its version and kit")
        shape = tuple(len(self.axes[name]) for name in ("temp", "length", "vds", "vgs"))
        for name, values in self.axes.items():
            if values.ndim != 1 or len(values) < 2 or not np.isfinite(values).all() or (np.diff(values) <= 0).any():
                raise LutError(f"the table {path} has a {name} axis that does not rise")
        for name, values in self.data.items():
            # Noise densities may be nan where the kit's model gives none; every other figure must be finite
            usable = ~np.isinf(values) if name in NOISE else np.isfinite(values)
            if values.shape != shape or not usable.all():
                raise LutError(f"the table {path} has {name} of shape {values.shape} or with values that are not finite")
        self.path = path
        self._interpolators = {}
        self._axis_lists = []

    @classmethod
    def of(cls, device, corner, cache=None, kit_name="sky130", grids=None):
        """The table of a device and corner, refused when it was built with another version or grid."""
        check_devices([device])
        check_corners([corner])
        grid = grid_of(device, grids)
        table = cls(table_path(device, corner, cache, kit_name))
        reason = table.stale(grid)
        if reason:
            raise StaleTable(f"the table {table.path} is stale ({reason}); siksize lut {device} --corner {corner} rebuilds it")
        return table

    def stale(self, grid):
        """Why this table does not match the current version and the grid given, or an empty string."""
        version = self.about.get("version")
        if version != TABLE_VERSION:
            return f"version {version}, not {TABLE_VERSION}"
        wanted = {"temp": TEMPERATURES, "length": grid.lengths, "vds": grid.vds, "vgs": grid.vgs}
        for name, values in wanted.items():
            stored = self.axes[name]
            if len(stored) != len(values) or np.abs(stored - np.asarray(values, dtype=float)).max() > 1e-9:
                return f"its {name} axis runs {stored[0]:g} to {stored[-1]:g} in {len(stored)} points, not {values[0]:g} to {values[-1]:g} in {len(values)}"
        return ""

    def _interpolator(self, name):
        if name not in self._interpolators:
            points = (self.axes["temp"], np.log(self.axes["length"]), self.axes["vds"], self.axes["vgs"])
            self._interpolators[name] = RegularGridInterpolator(points, self.data[name], method="linear", bounds_error=True)
        return self._interpolators[name]

    def linear(self, name, point):
        """Multilinear interpolation at one point (temp, log length, vds, vgs), as RegularGridInterpolator gives it.

        One point at a time through scipy took half a millisecond, which made a latch prediction take seconds.
        """
        if not self._axis_lists:
            self._axis_lists = [self.axes["temp"].tolist(), np.log(self.axes["length"]).tolist(),
                                self.axes["vds"].tolist(), self.axes["vgs"].tolist()]
        block = self.data[name]
        shares = []
        cut = []
        for axis, value in zip(self._axis_lists, point):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            shares.append((value - axis[index]) / (axis[index + 1] - axis[index]))
            cut.append(slice(index, index + 2))
        block = block[tuple(cut)]
        for share in shares:
            block = block[0] * (1 - share) + block[1] * share
        return float(block)

    def _check(self, name, value):
        low, high = self.axes[name][0], self.axes[name][-1]
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or not low - 1e-12 <= value <= high + 1e-12:
            raise LutError(f"{name} = {value} is outside the table {self.path.name} ({low:g} to {high:g}); it does not extrapolate")
        return min(max(value, low), high)

    def at(self, quantity, temp, length, vds, vgs=None, gm_id=None):
        """A stored quantity at one bias, given by VGS or by gm/ID, interpolated and never extrapolated."""
        if quantity not in QUANTITIES:
            raise LutError(f"unknown quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if (vgs is None) == (gm_id is None):
            raise LutError("give exactly one of vgs and gm_id")
        temp, length, vds = self._check("temp", temp), self._check("length", length), self._check("vds", vds)
        if vgs is None:
            vgs = self.vgs_at(temp, length, vds, gm_id)
        vgs = self._check("vgs", vgs)
        value = self.linear(quantity, (temp, math.log(length), vds, vgs))
        if math.isnan(value):
            raise LutError(f"the kit's model gives no valid {quantity} near this point of {self.path.name}")
        return value

    def vgs_at(self, temp, length, vds, gm_id):
        """The highest VGS at which gm/ID still reaches the value given, which is on the strong-inversion side.

        A short pfet's gm/ID has two peaks, so the search runs down from the top of the table.
        """
        points = [(temp, math.log(length), vds, vgs) for vgs in self.axes["vgs"]]
        curve = self._interpolator("gm_id")(points)
        voltages = self.axes["vgs"]
        if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id)) or not curve[-1] <= gm_id <= curve.max():
            raise LutError(f"gm/ID = {gm_id} is outside the table {self.path.name} at this point "
                           f"({curve[-1]:.3g} to {curve.max():.3g} /V); it does not extrapolate")
        # Take the last node that still reaches the value, and interpolate to the one after it
        index = int(np.nonzero(curve >= gm_id)[0][-1])
        if index == len(curve) - 1:
            return float(voltages[-1])
        high, low = curve[index], curve[index + 1]
        share = 0.0 if high == low else (high - gm_id) / (high - low)
        return float(voltages[index] + share * (voltages[index + 1] - voltages[index]))


def ensure(devices, corners=kit.CORNERS, workers=None, cache=None, grids=None, kit_name="sky130", progress=None):
    """The tables of the devices at the corners, keyed by (device, corner); builds those missing or stale first."""
    devices, corners = list(devices), list(corners)
    check_devices(devices)
    check_corners(corners)
    say = report if progress is None else progress
    cache = Path(cache or cache_folder())
    if unusable(devices, corners, cache, grids, kit_name):
        kit.model_header(corners[0], kit=kit_name)
        spice.ngspice_program()
        with locked(cache, say):
            # Look again under the lock, because another process may have built them meanwhile
            wanted = {}
            for device, corner, reason in unusable(devices, corners, cache, grids, kit_name):
                say(f"siksize lut: building {device} at {corner}: {reason}")
                wanted.setdefault(device, []).append(corner)

            # Sweep the devices that lack the same corners together, to keep the pool full
            groups = {}
            for device, missing in wanted.items():
                groups.setdefault(tuple(missing), []).append(device)
            for missing, group in groups.items():
                build(group, list(missing), workers, cache, grids, kit_name, progress)
    return {(device, corner): Table.of(device, corner, cache, kit_name, grids) for device in devices for corner in corners}


def unusable(devices, corners, cache, grids, kit_name):
    """(device, corner, reason) of every table that is missing, unreadable or stale."""
    found = []
    for device in devices:
        for corner in corners:
            try:
                Table.of(device, corner, cache, kit_name, grids)
            except LutError as error:
                found.append((device, corner, str(error)))
    return found


# Coverage

@dataclass(frozen=True)
class Outside:
    device: str
    where: str
    reason: str

    def __str__(self):
        return f"{self.where}: {self.device} {self.reason}"


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LutError(f"{where} is {value!r}, not a number")
    return float(value)


def uncovered(rows, grids=None):
    """Every condition of the rows whose supplies or temperature lie outside a device's grid.

    A supply must lie within the VGS and VDS axes of every device that can see it (RAILS). Samples of one
    condition are reported once.
    """
    rows = list(rows)
    if not rows:
        raise LutError("no rows to hold inside the grids")
    grids = grids or GRIDS
    for device, grid in grids.items():
        grid.check()
        if device not in RAILS:
            raise LutError(f"no supplies are known for {device}; the known devices are {', '.join(RAILS)}")
    coldest, hottest = min(TEMPERATURES), max(TEMPERATURES)
    found, seen = [], set()
    for row in rows:
        for condition in row.conditions:
            nominal = condition.nominal
            if (row.name, nominal) in seen:
                continue
            seen.add((row.name, nominal))
            where = f"{row.name} at {nominal.where}"

            # Check the temperature against the common temperature axis
            temp = finite(condition.temp, f"{where}: temp")
            if not coldest <= temp <= hottest:
                found.append(Outside("every table", where, f"temp = {temp:g} C lies outside {coldest:g} to {hottest:g} C"))

            # Check each supply against the bias axes of the devices that see it
            supplies = {"vdd": finite(condition.vdd, f"{where}: vdd")}
            if condition.vddio is not None:
                supplies["vddio"] = finite(condition.vddio, f"{where}: vddio")
            for device, grid in grids.items():
                for rail in RAILS[device]:
                    if rail not in supplies:
                        continue
                    for axis in ("vgs", "vds"):
                        top = getattr(grid, axis)[-1]
                        if supplies[rail] > top + 1e-9:
                            found.append(Outside(device, where, f"{axis.upper()} axis ends at {top:g} V, below {rail} = {supplies[rail]:g} V"))
    return found


def uncovered_lengths(lengths, grids=None):
    """Every (where, device, length) whose length lies outside the device's length axis."""
    lengths = list(lengths)
    if not lengths:
        raise LutError("no lengths to hold inside the grids")
    found = []
    for where, device, length in lengths:
        grid = grid_of(device, grids)
        length = finite(length, f"{where}: length")
        shortest, longest = grid.lengths[0], grid.lengths[-1]
        if not shortest - 1e-9 <= length <= longest + 1e-9:
            found.append(Outside(device, where, f"L = {length:g} um lies outside the length axis, {shortest:g} to {longest:g} um"))
    return found


def main(devices, corners=None, workers=None):
    try:
        sweep(devices, corners or kit.CORNERS, workers)
    except (LutError, kit.KitError, spice.SpiceError) as error:
        print(f"siksize lut: {error}", file=sys.stderr)
        return 1
    return 0

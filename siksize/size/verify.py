"""Verify: the best candidates drawn and signed off in a scratch copy of the project"""

import json
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners, spice
from . import equations, offset
from .benches import OFFSET_DECK

CHECKS = "drc,lvs,pex,spec"
SIGNOFF_MINUTES = 60


class VerifyError(Exception):
    pass


@dataclass
class Verdict:
    """What one Verify run found: each row's extracted worst value and whether it was met, and the checks."""
    folder: Path
    checks: dict  # check -> status
    figures: dict  # row name -> worst value
    texts: dict  # row name -> signoff's item text
    missed: list = field(default_factory=list)  # binding rows that failed
    failed_checks: list = field(default_factory=list)
    offset: tuple | None = None  # (worst bisected offset in %, condition)
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.missed and not self.failed_checks


def tracked_files(root):
    """The project's files as git lists them, tracked or new, without the ignored ones."""
    try:
        done = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                              capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise VerifyError(f"git can't list the project's files in {root}: {error}") from None
    names = [name for name in done.stdout.decode().split("\0") if name]
    if not names:
        raise VerifyError(f"git lists no files in {root}")
    return names


def scratch_copy(root, folder):
    """A copy of every file that git tracks or would track, so that nothing built or ignored comes along."""
    if folder.exists():
        shutil.rmtree(folder)
    for name in tracked_files(root):
        source = root / name
        if not source.is_file():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return folder


def sizing_text(header, sizings):
    lines = [header, "# Each group gives one unit's width and length in um and the number of units (m) of each device.", ""]
    for cell, groups in sizings.items():
        for group, table in groups.items():
            lines += [f"[{cell}.{group}]", f"w = {float(table['w'])!r}", f"l = {float(table['l'])!r}", f"m = {table['m']}", ""]
    return "\n".join(lines).rstrip() + "\n"


def read_report(path, rows):
    """The verdict of a sign-off run from its report.json; a missing check or row fails."""
    if not path.is_file():
        raise VerifyError(f"signoff wrote no {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise VerifyError(f"{path} can't be read: {error}") from None
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise VerifyError(f"{path} has no checks")
    status = {}
    for name in CHECKS.split(","):
        if name not in checks or "status" not in checks[name]:
            raise VerifyError(f"{path} has no {name} check")
        status[name] = checks[name]["status"]
    items = {item.get("name"): item for item in checks["spec"].get("items", [])}
    figures, texts, missed = {}, {}, []
    for row in rows:
        key = f"spec.{row.name}"
        value = report.get("figures", {}).get(key)
        if not corners._is_number(value):
            raise VerifyError(f"{path} has no figure {key}")
        figures[row.name] = float(value)
        item = items.get(row.name, {})
        texts[row.name] = item.get("text", "")
        if not row.stretch and not row.meets(value):
            missed.append(row.name)
    failed = [name for name, state in status.items() if state != "pass"]
    return status, figures, texts, missed, failed


def run_signoff(project, variant, workers, log):
    command = ["signoff", "run", f"signoff/{variant}.toml", "--only", CHECKS, "-j", str(workers)]
    try:
        done = subprocess.run(command, cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise VerifyError("the signoff command is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise VerifyError(f"signoff took more than {SIGNOFF_MINUTES} minutes in {project}") from None
    log.write_text(done.stdout + done.stderr)
    lines = done.stdout.strip().splitlines()
    if not lines or not lines[-1].startswith("SIGNOFF"):
        raise VerifyError(f"signoff printed no verdict (exit {done.returncode}); see {log}")
    return lines[-1]


def worst_offset(project, variant, rows, sizing, tables, workers, folder):
    """Bisect the offset of every sample on the extracted latch, at the condition with the largest predicted sigma."""
    from ..draw.devices import devices

    extracted = project / "build" / "signoff" / variant / "netlists" / "sense_latch.spice"
    if not extracted.is_file():
        raise VerifyError(f"signoff left no extracted {extracted}")
    row = next(row for row in rows if row.quantity == "correct_8pct")
    found = devices("sense_latch", {"sense_latch": sizing})
    nominal = list(dict.fromkeys(condition.nominal for condition in row.conditions))
    sigmas = {condition: equations.latch(found, condition, tables)["offset_sigma_pct"] for condition in nominal}
    chosen = max(sigmas, key=sigmas.get)
    samples = [condition for condition in row.conditions if condition.nominal == chosen]
    runs = [spice.BenchRun(run.deck, run.netlist, run.folder, run.condition, expect=run.expect, models="signoff")
            for run in offset.offset_runs(extracted, samples, folder, project / OFFSET_DECK)]
    results = spice.run_all(runs, workers, progress=lambda line: None, label="offsets")
    values = offset.offsets(results, samples)
    largest = max(range(len(values)), key=lambda index: abs(values[index]))
    return values[largest], samples[largest]


def verify(root, variant, config, rows, sizings, header, folder, workers, tables, progress=print):
    """Draw the candidates in a scratch copy, sign them off there and read the verdict."""
    from ..draw.layout import draw_layouts
    from ..draw.schematic import draw_schematics

    started = time.monotonic()
    root, folder = Path(root), Path(folder)
    project = scratch_copy(root, folder / "project")
    venv = root / ".venv"
    if venv.exists():
        (project / ".venv").symlink_to(venv)

    # Write and draw the candidates
    config_sizing = project / config["sizing"]
    config_sizing.parent.mkdir(parents=True, exist_ok=True)
    config_sizing.write_text(sizing_text(header, sizings))
    try:
        draw_schematics(variant, project)
        draw_layouts(variant, project)
    except Exception as error:
        raise VerifyError(f"the candidates can't be drawn in {project}: {spice.one_line(error)}") from None

    # Sign them off
    progress(f"siksize size: Verify runs signoff run signoff/{variant}.toml --only {CHECKS} in {project}")
    last = run_signoff(project, variant, workers, folder / "signoff.log")
    status, figures, texts, missed, failed = read_report(project / "build" / "signoff" / variant / "report.json", rows)
    verdict = Verdict(folder, status, figures, texts, missed, failed)
    progress(f"siksize size: Verify: {last}")
    if "sense_latch" in sizings and "lvs" not in failed and "pex" not in failed:
        verdict.offset = worst_offset(project, variant, rows, sizings["sense_latch"], tables, workers,
                                      folder / "offsets")
    verdict.seconds = time.monotonic() - started
    return verdict

"""Time steps and cost of a decision deck in each phase"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from siksize import spice  # noqa: E402

TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(\s.*)$", re.MULTILINE)
CLOCK = re.compile(r"^VCLK\s.*PULSE\(\s*\S+\s+\S+\s+(\S+)", re.MULTILINE)
STATISTICS = {
    "points": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "cpu_s": "Transient analysis time",
}
# The decision phase runs this long from the clock edge, past the slowest resolve time
DECISION_NS = 25.0


class ProfileError(Exception):
    pass


def statistics(log):
    """Each transient's statistics, in the order of the transients, from the output of rusage all."""
    found = {key: [float(value) for value in re.findall(rf"^{label} = (\S+)", log, re.MULTILINE)]
             for key, label in STATISTICS.items()}
    counts = {len(values) for values in found.values()}
    if len(counts) != 1 or not counts.pop():
        raise ProfileError("ngspice printed no transient statistics, or not one of each for every transient")
    return [dict(zip(found, values)) for values in zip(*found.values())]


def stopped_deck(text, stop_s):
    """The deck with every transient stopped at stop_s and its statistics printed after it."""
    if len(TRAN.findall(text)) != 1:
        raise ProfileError("the deck has not exactly one tran line")
    return TRAN.sub(lambda match: f"{match[1]}{stop_s:.6g}{match[3]}\n  rusage all", text)


def per_deck(found, text):
    """The statistics summed over the deck's transients. ngspice counts on from one transient to the next unless a
    reset makes a new circuit, so without a reset the last transient's figures are already the sum."""
    if re.search(r"^\s*reset\s*$", text, re.MULTILINE):
        return {key: sum(item[key] for item in found) for key in STATISTICS}
    return dict(found[-1])


def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.BENCH_SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ProfileError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return statistics(done.stdout)


def profile(deck, netlist, folder, process, temp, vdd, sample):
    """Points, rejected points, iterations and CPU of the precharge, decision and hold phases, summed over
    the deck's transients, from three runs that stop at the end of each phase."""
    text = spice.bench_deck(deck, netlist, process, temp, vdd, sample, models="signoff")
    edge = CLOCK.search(text)
    end = TRAN.search(text)
    if not edge or not end:
        raise ProfileError("the deck has no clock PULSE or no tran line")
    stops = {"precharge": spice.scaled_number(edge[1]), "decision": spice.scaled_number(edge[1]) + DECISION_NS * 1e-9,
             "hold": spice.scaled_number(end[2])}
    totals = {}
    for phase, stop in stops.items():
        found = run(stopped_deck(text, stop), Path(folder) / phase)
        totals[phase] = per_deck(found, text)
    phases, before = {}, dict.fromkeys(STATISTICS, 0.0)
    for phase in stops:
        phases[phase] = {key: totals[phase][key] - before[key] for key in STATISTICS}
        before = totals[phase]
    return stops, phases


def main(argv=None):
    parser = argparse.ArgumentParser(description="Profile a decision deck phase by phase")
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("--at", default="ss,-40,1.62", help="process,temp,vdd")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "decision_profile"))
    arguments = parser.parse_args(argv)
    process, temp, vdd = arguments.at.split(",")
    try:
        stops, phases = profile(arguments.deck, arguments.netlist, Path(arguments.folder), process, float(temp),
                                float(vdd), arguments.sample)
    except (ProfileError, spice.SpiceError, subprocess.TimeoutExpired, ValueError) as error:
        sys.exit(f"decision_profile: {error}")
    print(f"{Path(arguments.deck).name} on {Path(arguments.netlist).name} at {process}, {temp} C, {vdd} V, "
          f"sample {arguments.sample}, four transients summed")
    print("| Phase | Ends at (ns) | Time points | Rejected | Iterations | CPU (s) | CPU per point (ms) |")
    print("|---|---|---|---|---|---|---|")
    for phase, figures in phases.items():
        per_point = 1e3 * figures["cpu_s"] / figures["points"] if figures["points"] else float("nan")
        print(f"| {phase} | {1e9 * stops[phase]:.1f} | {figures['points']:.0f} | {figures['rejected']:.0f} | "
              f"{figures['iterations']:.0f} | {figures['cpu_s']:.3f} | {per_point:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

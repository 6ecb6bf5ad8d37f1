"""siksize command line"""

import argparse
import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

from siksize import __version__

COMMANDS = {
    "lut": "gm/ID tables for devices at every corner",
    "size": "sizes a variant's cells from its configuration",
    "noise": "branch noise include of the decision bench, from .noise on the sensor model",
    "draw": "schematics, netlists and layouts of a variant",
    "signoff": "runs signoff run signoff/NAME.toml",
    "views": "LEF, Verilog and datasheet",
}


def fail(command, message, code=2):
    print(f"siksize {command}: {message}", file=sys.stderr)
    return code


def one_line(error):
    text = " ".join(str(error).split())
    name = type(error).__name__
    return f"{name}: {text}" if text else name


def draw(args):
    from siksize.config import ConfigError, load_variant

    root = Path.cwd()
    try:
        name, _ = load_variant(args.variant, root)
    except ConfigError as error:
        return fail("draw", str(error))

    # Import the writers here so a broken one cannot stop the other commands
    written = []
    for module_name, function_name in (
        ("siksize.draw.schematic", "draw_schematics"),
        ("siksize.draw.layout", "draw_layouts"),
    ):
        try:
            module = importlib.import_module(module_name)
            written += getattr(module, function_name)(args.variant, root, cells=args.cell) or []
        except Exception as error:
            return fail("draw", f"{name}: {function_name} failed: {one_line(error)}", code=1)

    # Report written files
    for path in written:
        path = Path(path)
        if path.is_absolute() and path.is_relative_to(root):
            path = path.relative_to(root)
        print(f"wrote {path}")
    print(f"siksize draw: {len(written)} files for {name}")
    return 0


def lut(args):
    # Import here so a broken table module cannot stop the other commands
    from siksize import lut as tables

    if args.workers is not None and args.workers < 1:
        return fail("lut", f"--workers must be at least 1, not {args.workers}")
    return tables.main(args.device, args.corner, args.workers)


def size(args):
    # Import here so a broken sizing module cannot stop the other commands
    from siksize.size import flow as sizing

    args.argv = [args.config, *(["--check"] if args.check else []),
                 *([f"--workers {args.workers}"] if args.workers is not None else []),
                 *(f"--cell {cell}" for cell in args.cell or []),
                 *([f"--trials {args.trials}"] if args.trials is not None else []),
                 *(["--no-verify"] if args.no_verify else [])]
    return sizing.main(args)


def noise(args):
    if args.workers is not None and args.workers < 1:
        return fail("noise", f"--workers must be at least 1, not {args.workers}")

    # Import here so a broken noise module cannot stop the other commands
    if args.check:
        if args.out is not None:
            return fail("noise", "--out writes the include and the table, which --check does not")
        try:
            from siksize.noise import static
        except ImportError as error:
            return fail("noise", f"the static check can't be loaded: {one_line(error)}", code=1)
        workers = args.workers or len(os.sched_getaffinity(0))
        return static.check(Path.cwd(), args.variant, workers=workers, progress=lambda line: print(line, flush=True))
    from siksize.noise import writer

    return writer.main(args)


def views(args):
    # Import here so a broken view writer cannot stop the other commands
    from siksize.views import write as writers

    return writers.main(args)


def signoff(args):
    program = shutil.which("signoff")
    if program is None:
        return fail("signoff", "the signoff command is not on PATH")

    # Flush first so our output cannot land after the tool's
    sys.stdout.flush()
    sys.stderr.flush()
    status = subprocess.run([program, "run", f"signoff/{args.name}.toml"]).returncode

    # Map a signal death to the shell's 128 + N
    return 128 - status if status < 0 else status


def parser():
    top = argparse.ArgumentParser(
        prog="siksize",
        description="Sizes, draws and signs off sense latches and level shifters on SKY130.",
    )
    top.add_argument("--version", action="version", version=f"siksize {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)

    for name, summary in COMMANDS.items():
        command = commands.add_parser(name, help=summary, description=summary)
        if name == "draw":
            command.add_argument("variant", help="variant name, as in cfg/VARIANT.toml, or the path of its configuration")
            command.add_argument("--cell", action="append", metavar="CELL",
                                 help="draw only this cell of the variant; may be given more than once")
            command.set_defaults(run=draw)
        elif name == "lut":
            command.add_argument("device", nargs="+", help="nfet_01v8, pfet_01v8, nfet_g5v0d10v5 or pfet_g5v0d10v5")
            command.add_argument("--corner", action="append", metavar="CORNER",
                                 help="tt, ss, ff, sf or fs; may be given more than once (default: all five)")
            command.add_argument("--workers", type=int, metavar="N",
                                 help="ngspice runs at once (default: one for each core this process may use)")
            command.set_defaults(run=lut)
        elif name == "size":
            command.add_argument("config", help="the variant's configuration, cfg/VARIANT.toml or a path elsewhere, or the variant's name")
            command.add_argument("--check", action="store_true",
                                 help="predict and simulate every row at the committed sizing, without a search")
            command.add_argument("--workers", type=int, metavar="N",
                                 help="ngspice runs at once (default: the configuration's workers for the search, "
                                      "one for each core for --check)")
            command.add_argument("--cell", action="append", metavar="CELL",
                                 help="search only this cell and keep the others as committed; may be given more than once")
            command.add_argument("--trials", type=int, metavar="N",
                                 help="trials of each cell in the first round (default: the configuration's)")
            command.add_argument("--no-verify", action="store_true",
                                 help="write the best candidate without Verify and without further rounds")
            command.set_defaults(run=size)
        elif name == "noise":
            command.add_argument("variant", help="variant name, as in cfg/VARIANT.toml, or the path of its configuration")
            command.add_argument("--workers", type=int, metavar="N",
                                 help="ngspice runs at once (default: one for each core this process may use)")
            command.add_argument("--out", metavar="FOLDER",
                                 help="write the include and the table into this folder instead of the configured paths")
            command.add_argument("--check", action="store_true",
                                 help="check the realised noise of the written include against .noise instead")
            command.set_defaults(run=noise)
        elif name == "signoff":
            command.add_argument("name", help="configuration name, as in signoff/NAME.toml")
            command.set_defaults(run=signoff)
        elif name == "views":
            command.add_argument("variant", help="variant name, as in cfg/VARIANT.toml, or the path of its configuration")
            command.add_argument("--only", metavar="VIEWS",
                                 help="lef, verilog or datasheet, with commas between them (default: all three; "
                                      "the datasheet needs a sign-off report)")
            command.add_argument("--cell", action="append", metavar="CELL",
                                 help="write the LEF and Verilog of this cell only; may be given more than once")
            command.set_defaults(run=views)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return args.run(args)

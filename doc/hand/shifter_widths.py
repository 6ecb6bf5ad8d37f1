"""Narrow devices of the level shifter against the 5 um tables"""

import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from concurrent.futures import ThreadPoolExecutor
from siksize import lut, spice

NET = ROOT / "designs/encoder-5v/netlists/level_shifter.spice"
BUILD = ROOT / "build" / "shifter_widths"
MODEL = {"n18": "nfet_01v8", "p18": "pfet_01v8", "n5": "nfet_g5v0d10v5", "p5": "pfet_g5v0d10v5"}
# Case, device, W, L, |VGS| and |VDS| as expressions of the supplies
CASES = [("nc", "n18", 0.42, 0.15, "vdd", "0.75*vdd"), ("pc", "p18", 0.84, 0.15, "vdd", "0.75*vdd"),
         ("pcoff", "p18", 0.84, 0.15, "0", "vdd"), ("ncoff", "n18", 0.42, 0.15, "0", "vdd"),
         ("dx", "n5", 2.0, 0.5, "vdd", "0.75*vddio"), ("on", "n5", 1.0, 0.5, "vddio", "0.75*vddio"),
         ("dxoff", "n5", 2.0, 0.5, "0", "vddio"),
         ("lx", "p5", 0.42, 1.0, "vddio", "0.25*vddio"), ("lxm", "p5", 0.42, 1.0, "vddio", "0.75*vddio"),
         ("op", "p5", 2.0, 0.5, "vddio", "0.75*vddio")]
lines = []
for tag, kind, w, l, vgs, vds in CASES:
    for suffix, width in (("n", w), ("w", 5.0)):
        name = f"{tag}{suffix}"
        lines += [f"VG{name} G{name} 0 {{{vgs}}}", f"VD{name} D{name} 0 {{{vds}}}"]
        if kind.startswith("n"):
            lines.append(f"X{name} D{name} G{name} 0 0 sky130_fd_pr__{MODEL[kind]} L={l} W={width} nf=1 m=1")
        else:
            # Hold a pfet source at 0 V with its gate and drain below it
            lines[-2] = f"VG{name} 0 G{name} {{{vgs}}}"
            lines[-1] = f"VD{name} 0 D{name} {{{vds}}}"
            lines.append(f"X{name} D{name} G{name} 0 0 sky130_fd_pr__{MODEL[kind]} L={l} W={width} nf=1 m=1")
control = ["op"]
for tag, *_ in CASES:
    for suffix in "nw":
        control += [f"let {tag}{suffix}_a = abs(i(vd{tag}{suffix}))", f'echo "{tag}{suffix}_a = $&{tag}{suffix}_a"']
BUILD.mkdir(parents=True, exist_ok=True)
deck = BUILD / "width.sp"
deck.write_text("width factor\n" + "\n".join(lines + [".control", *control, ".endc"]) + "\n.end\n")

conditions = list(itertools.product(("tt", "ss", "ff", "sf", "fs"), (-40, 27, 125), ((1.62, 4.0), (1.98, 5.0))))
def one(c):
    p, t, (vdd, vddio) = c
    return spice.run_deck(deck, NET, BUILD / f"{p}_{t}_{vdd}", p, t, vdd, params={"vddio": vddio})
print(f"running {len(conditions)} op runs on 4 workers in {BUILD}")
with ThreadPoolExecutor(4) as pool:
    results = list(pool.map(one, conditions))
tables = lut.ensure(list(MODEL.values()))
def vals(c, r):
    p, t, (vdd, vddio) = c
    env = {"vdd": vdd, "vddio": vddio}
    out = []
    for tag, kind, w, l, vgs, vds in CASES:
        narrow, wide = r[f"{tag}n_a"] / w, r[f"{tag}w_a"] / 5
        table = tables[(MODEL[kind], p)]
        tv = table.at("id_w", t, l, eval(vds, env), vgs=eval(vgs, env))
        out.append((tag, narrow / wide, tv / wide))
    return out
print("condition            " + " ".join(f"{tag:>14s}" for tag, *_ in CASES))
print("each case: current per um at the drawn width over 5 um, then the table over 5 um")
for c, r in zip(conditions, results):
    v = vals(c, r)
    print(f"{c[0]} {c[1]:4d} {c[2][0]:.2f} {c[2][1]:.1f}    " + " ".join(f"{a:6.3f}/{b:6.3f} " for _, a, b in v))

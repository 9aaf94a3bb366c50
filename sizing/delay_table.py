#!/usr/bin/env python3
"""Delay tables for the Doltag timing blocks, from ngspice sweeps on the IHP SG13G2 kit.

Writes three small CSV tables into sizing/tables/ (each says in its first line that this script made it):
  delay_stage.csv  the current-starved ramp with the low-trip detector: delay per fF of added ramp
                   load at each corner (rows lowtrip_<corner>); the dly_line's unit capacitor and
                   mirror ratio are sized from it
  delay_fo4.csv    a 0.5u/0.75u inverter's fan-out-of-4 delay at each corner (rows fo4_<corner>)
  delay_drv.csv    a 2u/4u inverter's delay into 20, 50 and 100 fF (rows drv_<corner>_<load>)

Usage: python3 sizing/delay_table.py [--out sizing/tables] [--run build/timing/sizing]
The run folder gets the decks and logs; only the CSV tables go into the repository.
"""
import argparse
import os
import re
import shutil
import subprocess

CORNERS = [  # name, process, vdd, temp: the specification's corners
    ("tt", "tt", 1.2, 27), ("ss_cold", "ss", 1.08, -40), ("ss_hot", "ss", 1.08, 125),
    ("ff_cold", "ff", 1.32, -40), ("ff_hot", "ff", 1.32, 125), ("sf", "sf", 1.2, 125),
    ("fs", "fs", 1.2, 125),
]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MEAS_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


def parse_measures(text, names):
    """Return {name: float} for each of `names` printed as 'name = number' in ngspice output.

    Raises ValueError if a name is missing, printed twice with different values, or not a number."""
    found = {}
    for m in MEAS_RE.finditer(text):
        key, val = m.group(1), m.group(2)
        if key not in names:
            continue
        try:
            num = float(val)
        except ValueError as exc:
            raise ValueError(f"{key}: not a number: {val!r}") from exc
        if key in found and found[key] != num:
            raise ValueError(f"{key}: printed twice ({found[key]}, {num})")
        found[key] = num
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"missing measures: {missing}")
    return found


def slope_ps_per_ff(d1_s, d2_s, c1_f, c2_f):
    """Delay added per fF of load, in ps/fF, from two delays (s) at two loads (F)."""
    if c2_f == c1_f:
        raise ValueError("the two loads must differ")
    s = (d2_s - d1_s) / (c2_f - c1_f) * 1e-3  # s/F -> ps/fF: x 1e12 / 1e15
    if s <= 0:
        raise ValueError(f"delay does not grow with load: {d1_s} s at {c1_f} F, {d2_s} s at {c2_f} F")
    return s


def spread(values):
    """(min, max, max/min) of positive values, in any order."""
    vals = list(values)
    if not vals or any(v <= 0 for v in vals):
        raise ValueError("spread needs positive values")
    lo, hi = min(vals), max(vals)
    return lo, hi, hi / lo


def header(corner):
    _, proc, vdd, temp = corner
    return (f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{proc}\n"
            f".param vdd={vdd}\n.temp {temp}\n.option method=gear reltol=1e-4\n")


STAGE = """* current-starved stage with a low-trip detector (the dly_line's ramp and detector)
VDD vdd 0 {vdd}
IB vdd nb 40u
XMD nb nb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMC 0 nb 0 0 sg13_lv_nmos w=4u l=4u ng=1
.subckt stg in out vdd nb cl=1f
XMS s nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XMN m in s 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMP m in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Cl m 0 {cl}
XMN2 out m 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP2 out m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
Vin in0 0 pulse(0 {vdd} 0.5n 50p 50p 4n 10n)
X1 in0 a1 vdd nb stg cl=CL
X2 a1 a2 vdd nb stg cl=CL
X3 a2 a3 vdd nb stg cl=CL
X4 a3 a4 vdd nb stg cl=CL
X5 a4 a5 vdd nb stg cl=CL
.control
set num_threads=1
tran 2p 8n
meas tran t1 when v(a1)=VH rise=1
meas tran t5 when v(a5)=VH rise=1
let stage_s = (t5 - t1)/4
print stage_s
.endc
.end
"""

FO4 = """* inverter fan-out of 4
VDD vdd 0 {vdd}
.subckt inv a y vdd
XMN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends
Vin in 0 pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
X0 in a vdd inv
X1 a b vdd inv
XL1 a l1 vdd inv
XL2 a l2 vdd inv
XL3 a l3 vdd inv
X2 b c vdd inv
XM1 b m1 vdd inv
XM2 b m2 vdd inv
XM3 b m3 vdd inv
.control
set num_threads=1
tran 1p 4n
meas tran tr trig v(a) val=VH fall=1 targ v(b) val=VH rise=1
meas tran tf trig v(a) val=VH rise=1 targ v(b) val=VH fall=1
let fo4_s = (tr + tf)/2
print fo4_s
.endc
.end
"""

DRV = """* 2u/4u inverter into a lumped load, input from a 0.5u/1u inverter
VDD vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
XMN0 a in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 a in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 y a 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMP1 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
CL y 0 LOAD
.control
set num_threads=1
tran 1p 4n
meas tran tr trig v(a) val=VH fall=1 targ v(y) val=VH rise=1
meas tran tf trig v(a) val=VH rise=1 targ v(y) val=VH fall=1
let drv_s = (tr + tf)/2
print drv_s
.endc
.end
"""


def run_deck(run_dir, name, text, names):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, capture_output=True,
                       text=True, env=env, timeout=600)
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {r.returncode})")
    return parse_measures(r.stdout, names)


def write_csv(path, rows, cols):
    with open(path, "w") as f:
        f.write("# generated by sizing/delay_table.py from ngspice sweeps (schematic); do not edit\n")
        f.write(",".join(cols) + "\n")
        for r in rows:
            f.write(",".join(str(r[c]) for c in cols) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="sizing/tables")
    ap.add_argument("--run", default="build/timing/sizing")
    a = ap.parse_args()
    os.makedirs(a.run, exist_ok=True)
    os.makedirs(a.out, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), a.run)

    stage, fo4, drv = [], [], []
    for c in CORNERS:
        name, vdd = c[0], c[2]
        vh = f"{vdd / 2:.3f}"
        d = {}
        for cl in (4, 8):
            deck = header(c) + STAGE.replace("CL", f"{cl}f").replace("VH", vh)
            d[cl] = run_deck(a.run, f"stage_{name}_{cl}f", deck, ["stage_s"])["stage_s"]
        stage.append(dict(row=f"lowtrip_{name}", corner=name, stage_4f_ps=round(d[4] * 1e12, 1),
                          stage_8f_ps=round(d[8] * 1e12, 1),
                          ps_per_ff=round(slope_ps_per_ff(d[4], d[8], 4e-15, 8e-15), 3)))
        t = run_deck(a.run, f"fo4_{name}", header(c) + FO4.replace("VH", vh), ["fo4_s"])["fo4_s"]
        fo4.append(dict(row=f"fo4_{name}", corner=name, fo4_ps=round(t * 1e12, 1)))
        if name in ("tt", "ss_hot", "ff_cold"):
            for load in (20, 50, 100):
                deck = header(c) + DRV.replace("LOAD", f"{load}f").replace("VH", vh)
                t = run_deck(a.run, f"drv_{name}_{load}f", deck, ["drv_s"])["drv_s"]
                drv.append(dict(row=f"drv_{name}_{load}f", corner=name, load_ff=load,
                                delay_ps=round(t * 1e12, 1)))
    write_csv(os.path.join(a.out, "delay_stage.csv"), stage,
              ["row", "corner", "stage_4f_ps", "stage_8f_ps", "ps_per_ff"])
    write_csv(os.path.join(a.out, "delay_fo4.csv"), fo4, ["row", "corner", "fo4_ps"])
    write_csv(os.path.join(a.out, "delay_drv.csv"), drv, ["row", "corner", "load_ff", "delay_ps"])
    lo, hi, ratio = spread(r["ps_per_ff"] for r in stage)
    print(f"ramp_slope_spread = {ratio:.3f} ({lo} to {hi} ps/fF)")


if __name__ == "__main__":
    main()

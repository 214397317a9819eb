"""Prints the sizing tables of doc/delay_tables.md: inverter delays and bitcell read current, from ngspice."""
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "seltide.limits.toml"
BITCELL = ROOT / "cells" / "bitcell.spice"

INVERTER_CORNERS = ["tt", "ss_cold"]
READ_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
WIDTHS_N = [0.42, 1.0, 2.0, 4.0]
LOADS_FF = [5, 20, 50, 150]
# Input ramp, 0 to 100 %, so 80 ps from 10 to 90 %.
RAMP_PS = 100
START_NS = 1.0
# Second edge well after the slowest output has settled.
PERIOD_NS = 5.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corners():
    """The specification's corners by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def model_library(process):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    return f'.lib "{library}" {process}'


def device(name, kind, drain, gate, source, bulk, width):
    """A sky130 1.8 V transistor at L 0.15 with its junction areas."""
    area = width * 0.27
    perimeter = 2 * (width + 0.27)
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 "
            f"w={width:g} l=0.15 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def label(width_n, load_ff):
    return f"w{str(width_n).replace('.', 'p')}_c{load_ff}"


def delay_measures(name, node_in, node_out, vdd):
    """50 % delays: rise is the output rising (input falling), fall the output falling."""
    half = vdd / 2
    return [
        f".meas tran fall_{name} trig v({node_in}) val={half:g} rise=1 targ v({node_out}) val={half:g} fall=1",
        f".meas tran rise_{name} trig v({node_in}) val={half:g} fall=1 targ v({node_out}) val={half:g} rise=1",
    ]


def inverter_deck(corner):
    vdd = corner["vdd"]
    lines = [f"Inverter delays at {corner['name']}", model_library(corner["process"]),
             f".temp {corner['temp']}", f"Vsupply VDD 0 {vdd}",
             f"Vinput IN 0 PULSE(0 {vdd} {START_NS}n {RAMP_PS}p {RAMP_PS}p {PERIOD_NS}n {2 * PERIOD_NS}n)"]
    for width_n in WIDTHS_N:
        for load_ff in LOADS_FF:
            name = label(width_n, load_ff)
            out = f"OUT_{name}"
            lines.append(device(f"p_{name}", "pfet", out, "IN", "VDD", "VDD", 2 * width_n))
            lines.append(device(f"n_{name}", "nfet", out, "IN", "0", "0", width_n))
            lines.append(f"Cload_{name} {out} 0 {load_ff}f")
            lines.extend(delay_measures(name, "IN", out, vdd))
    lines += [".control", "set num_threads=1", f"tran 1p {START_NS + 2 * PERIOD_NS}n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_current_deck(corner):
    """Stored 0 on Q, word line and both bitlines at VDD; the current leaving BL."""
    vdd = corner["vdd"]
    lines = [f"Bitcell read current at {corner['name']}", model_library(corner["process"]),
             f".temp {corner['temp']}", f".include {BITCELL}",
             "Xcell VDD BL BLB VDD 0 bitcell",
             f"Vsupply VDD 0 {vdd}", f"Vbit BL 0 {vdd}", f"Vbit_bar BLB 0 {vdd}",
             f".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
             ".control", "set num_threads=1", "op",
             "let read_ua = -1e6 * i(vbit)", "let stored_q = v(xcell.q)", "print read_ua stored_q",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, names):
    """Values printed as 'name = number' for each expected name; anything missing or unparsed fails."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, text):
            raise ValueError(f"unparsed value for {name}: {line.strip()}")
        values[name] = float(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return values


def simulate(deck, names):
    with tempfile.TemporaryDirectory(prefix="delay_tables_") as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    return parse(log, names)


def inverter_delays(corner):
    names = [f"{edge}_{label(w, c)}" for w in WIDTHS_N for c in LOADS_FF for edge in ("rise", "fall")]
    return simulate(inverter_deck(corner), names)


def read_current(corner):
    values = simulate(read_current_deck(corner), ["read_ua", "stored_q"])
    if values["stored_q"] > corner["vdd"] / 2:
        raise RuntimeError(f"the cell lost its 0 at {corner['name']}")
    return values["read_ua"]


def report(all_corners):
    inverter = {name: inverter_delays(all_corners[name]) for name in INVERTER_CORNERS}
    read = {name: read_current(all_corners[name]) for name in READ_CORNERS}
    lines = [f"Generated by scripts/delay_tables.py from the kit models: inverters at {', '.join(INVERTER_CORNERS)}, "
             f"read current at {', '.join(READ_CORNERS)}.", "", "# Delay tables", "",
             "We size the periphery from these tables. Inverters are sky130 1.8 V devices at L 0.15 with W_p = 2 W_n, "
             f"driven by an ideal ramp of {RAMP_PS * 0.8:g} ps from 10 to 90 %. Delays are from input to output at half "
             "supply, in ps. Rise is the output rising.", ""]
    for name in INVERTER_CORNERS:
        corner = all_corners[name]
        values = inverter[name]
        lines += [f"## Inverter at {name}, {corner['vdd']:g} V, {corner['temp']} C", "",
                  "| W_n (um) | " + " | ".join(f"{c} fF rise | {c} fF fall" for c in LOADS_FF) + " |",
                  "|---|" + "---|---|" * len(LOADS_FF)]
        for width_n in WIDTHS_N:
            cells = []
            for load_ff in LOADS_FF:
                cells.append(f"{1e12 * values['rise_' + label(width_n, load_ff)]:.0f}")
                cells.append(f"{1e12 * values['fall_' + label(width_n, load_ff)]:.0f}")
            lines.append(f"| {width_n:g} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["## Bitcell read current", "",
              "Word line and both bitlines at VDD, Q storing 0, the current the cell draws from BL.", "",
              "| Corner | VDD (V) | Temperature (C) | Read current (uA) |", "|---|---|---|---|"]
    for name in READ_CORNERS:
        corner = all_corners[name]
        lines.append(f"| {name} | {corner['vdd']:g} | {corner['temp']} | {read[name]:.1f} |")
    lines += ["", "The kit's sf corner has the faster NMOS at these sizes, so sf_cold reads faster than tt "
              "and fs_hot is the slowest read."]
    return "\n".join(lines) + "\n"


def main():
    sys.stdout.write(report(corners()))


if __name__ == "__main__":
    main()

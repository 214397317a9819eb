"""Runs the shortest benches at the corner crossings through signoff sim and prints a Markdown table."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "benches/crossings.toml"
OUT = "build/crossings"
LOCKED = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CROSSINGS = ["ss_hot", "ff_cold", "sf_hot", "fs_cold", "ff_hot_low"]
SAMPLES = 50
CORES = 2
# The read SNM row is specified at 1.62 V at every corner.
SNM_VDD = 1.62

# RUNS
# Bench, corners, extra arguments, and what is read back: a row's figure or printed figures.
RUNS = [
    ("read_snm", CROSSINGS, ["--samples", str(SAMPLES), "--at", f"vdd={SNM_VDD:g}"], ("row", "read_snm")),
    ("sense_offset", CROSSINGS, ["--samples", str(SAMPLES)], ("row", "sense_offset_sigma")),
    ("thresholds", LOCKED + CROSSINGS, [], ("figures", ["trigger_threshold_v", "done_threshold_v"])),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(rf"^row (\w+), ([^:]+): ({NUMBER}) (\S+) \(([^)]*)\) at (.+)$")


def parse_row(output, row):
    """A row's figure as signoff judged it: value, unit, limit and status."""
    found = []
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match and match.group(1) == row:
            found.append({"value": float(match.group(3)), "unit": match.group(4),
                          "limit": match.group(5), "status": match.group(2)})
        elif line.startswith(f"row {row},"):
            raise ValueError(f"unparsed row line: {line.strip()}")
    if len(found) != 1:
        raise ValueError(f"expected one line for row {row}, found {len(found)}")
    return found[0]


def parse_figures(output, bench, corner, names):
    """Figures printed on the bench's line for one corner, every name present and numeric."""
    prefix = f"{bench} {corner}:"
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"expected one line starting '{prefix}', found {len(lines)}")
    values = {}
    for item in lines[0][len(prefix):].split(","):
        match = re.fullmatch(rf"\s*(\w+)=({NUMBER})\s*", item)
        if not match:
            raise ValueError(f"unparsed figure '{item.strip()}' in: {lines[0]}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} at {corner}: {lines[0]}")
    return {name: values[name] for name in names}


def simulate(bench, corner, extra):
    out = f"{OUT}/{bench}/{corner}"
    command = ["signoff", "sim", CONFIGURATION, bench, "--corner", corner, "-j", str(CORES),
               "--out", out] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed ({result.returncode}):\n{output[-2000:]}")
    return output


def corners():
    """Every corner of the configuration and its included limits, by name."""
    path = ROOT / CONFIGURATION
    table = tomllib.loads(path.read_text())
    included = tomllib.loads((ROOT / table["include"]).read_text())
    return {corner["name"]: corner for corner in included["corner"] + table["corner"]}


def measure():
    results = {}
    for bench, bench_corners, extra, (kind, what) in RUNS:
        for corner in bench_corners:
            output = simulate(bench, corner, extra)
            if kind == "row":
                results[(bench, corner)] = parse_row(output, what)
            else:
                results[(bench, corner)] = parse_figures(output, bench, corner, what)
    return results


def table(results, all_corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Read SNM at 1.62 V, mean less 3 sigma (mV) "
             "| Sense offset sigma (mV) | Read trigger threshold (V) | BLBD drop to the trigger (V) "
             "| Write-done threshold (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in LOCKED + CROSSINGS:
        corner = all_corners[name]
        cells = [name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]
        for bench in ("read_snm", "sense_offset"):
            row = results.get((bench, name))
            cells.append("not run" if row is None else f"{row['value']:.1f} ({row['status']})")
        figures = results[("thresholds", name)]
        drop = corner["vdd"] - figures["trigger_threshold_v"]
        cells += [f"{figures['trigger_threshold_v']:.3f}", f"{drop:.3f}", f"{figures['done_threshold_v']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    print(table(measure(), corners()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs the shortest block benches and the pattern bench at the corner crossings through signoff sim, and prints
Markdown tables."""
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "benches/crossings.toml"
OUT = "build/crossings"
LOCKED = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CROSSINGS = ["ss_hot", "ff_cold", "sf_hot", "fs_cold", "ff_hot_low"]
PATTERN_CROSSINGS = ["ss_hot", "ff_cold", "fs_cold", "ff_hot_low"]
STARTUP_CROSSINGS = PATTERN_CROSSINGS
# Whole-macro figures, each with its column heading and digits.
PATTERN_FIGURES = [
    ("read_ack_ns", "Read REQ to ACK (ns)", 2),
    ("write_ack_ns", "Write REQ to ACK (ns)", 2),
    ("bit_errors", "Bit errors", 0),
    ("bitline_split_mv", "Bitline split at SAE (mV)", 0),
    ("write_flip_margin_ns", "Flip margin (ns)", 2),
    ("read_energy_pj", "Read energy (pJ)", 2),
    ("rdone_overshoot_mv", "RDONE beyond the rails (mV)", 1),
    ("vddp_droop_pct", "Periphery supply droop (%)", 2),
]
SAMPLES = 50
CORES = 2
RUNS_AT_ONCE = 3
# The read SNM row is specified at 1.62 V at every corner.
SNM_VDD = 1.62

# RUNS
# Bench, corners, extra arguments, and what is read back: a row's figure or printed figures.
# The pattern runs are the longest, so they start first.
RUNS = [
    ("pattern", PATTERN_CROSSINGS, [], ("figures", [name for name, _, _ in PATTERN_FIGURES])),
    ("read_snm", CROSSINGS, ["--samples", str(SAMPLES), "--at", f"vdd={SNM_VDD:g}"], ("row", "read_snm")),
    ("sense_offset", CROSSINGS, ["--samples", str(SAMPLES)], ("row", "sense_offset_sigma")),
    ("thresholds", LOCKED + CROSSINGS, [], ("figures", ["trigger_threshold_v", "done_threshold_v"])),
    ("write_trip", LOCKED + CROSSINGS, [], ("figures", ["trip_v"])),
    ("startup", STARTUP_CROSSINGS, [], ("row", "startup")),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A count such as the startup bench's errors has no unit.
ROW_LINE = re.compile(rf"^row (\w+), ([^:]+): ({NUMBER})(?: (\S+))? \(([^)]*)\) at (.+)$")


def parse_row(output, row):
    """A row's figure as signoff judged it: value, unit, limit and status."""
    found = []
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if match and match.group(1) == row:
            found.append({"value": float(match.group(3)), "unit": match.group(4) or "",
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
    # signoff sim exits with 1 when a row is missed, as read_energy is at every corner. Such a run is kept
    # when it ran to its end, and the figures asked for are still parsed from it.
    finished = any(line.startswith("Not a sign-off.") for line in output.splitlines())
    missed = any((match := ROW_LINE.match(line.strip())) and match.group(2).startswith("missed")
                 for line in output.splitlines())
    if result.returncode != 0 and not (result.returncode == 1 and finished and missed):
        raise RuntimeError(f"{' '.join(command)} failed ({result.returncode}):\n{output[-2000:]}")
    return output


def corners():
    """Every corner of the configuration and its included limits, by name."""
    path = ROOT / CONFIGURATION
    table = tomllib.loads(path.read_text())
    included = tomllib.loads((ROOT / table["include"]).read_text())
    return {corner["name"]: corner for corner in included["corner"] + table["corner"]}


def judge(bench, corner, extra, kind, what):
    output = simulate(bench, corner, extra)
    if kind == "row":
        return parse_row(output, what)
    return parse_figures(output, bench, corner, what)


def measure():
    """Every run, RUNS_AT_ONCE at a time. The pattern runs share the five slots of benches/pattern_run.py."""
    jobs = [(bench, corner, extra, kind, what)
            for bench, bench_corners, extra, (kind, what) in RUNS for corner in bench_corners]
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {(job[0], job[1]): pool.submit(judge, *job) for job in jobs}
        return {key: future.result() for key, future in futures.items()}


def corner_cells(name, corner):
    """The first four cells of a table row: the corner's name, process, supply and temperature."""
    return [name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]


def table(results, all_corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Read SNM at 1.62 V, mean less 3 sigma (mV) "
             "| Sense offset sigma (mV) | Read trigger threshold (V) | BLBD drop to the trigger (V) "
             "| Write-done threshold (V) | Write trip point (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name in LOCKED + CROSSINGS:
        corner = all_corners[name]
        cells = corner_cells(name, corner)
        for bench in ("read_snm", "sense_offset"):
            row = results.get((bench, name))
            cells.append("not run" if row is None else f"{row['value']:.1f} ({row['status']})")
        figures = results[("thresholds", name)]
        drop = corner["vdd"] - figures["trigger_threshold_v"]
        cells += [f"{figures['trigger_threshold_v']:.3f}", f"{drop:.3f}", f"{figures['done_threshold_v']:.3f}"]
        trip = results.get(("write_trip", name))
        cells.append("not run" if trip is None else f"{trip['trip_v']:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def pattern_table(results, all_corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | "
             + " | ".join(heading for _, heading, _ in PATTERN_FIGURES) + " |",
             "|---|---|---|---" + "|---" * len(PATTERN_FIGURES) + "|"]
    for name in PATTERN_CROSSINGS:
        figures = results[("pattern", name)]
        cells = corner_cells(name, all_corners[name])
        cells += [f"{figures[figure]:.{digits}f}" for figure, _, digits in PATTERN_FIGURES]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def startup_table(results, all_corners):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Start-up errors |", "|---|---|---|---|---|"]
    for name in STARTUP_CROSSINGS:
        row = results[("startup", name)]
        cells = corner_cells(name, all_corners[name]) + [f"{row['value']:.0f} ({row['status']})"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    results = measure()
    all_corners = corners()
    print(table(results, all_corners))
    print()
    print(pattern_table(results, all_corners))
    print()
    print(startup_table(results, all_corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())

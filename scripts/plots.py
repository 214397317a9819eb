"""Draws the datasheet's plots from a sign-off run: REQ to ACK, read energy by part, split against offset."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "seltide.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
# About 600 by 400 pixels.
SIZE_INCHES = (6, 4)
DPI = 100

# Bars of the timing plot, each a figure at every corner.
TIMING = [
    ("read", "pattern.read_ack_ns", "read, transistors"),
    ("write", "pattern.write_ack_ns", "write, transistors"),
    ("model", "model.read_ack_ns", "read, model"),
    ("chain", "model.chain_read_ack_ns", "read, delay chain"),
]
# The parts of the worst read at tt add up to its total.
ENERGY_CORNER = "tt"
ENERGY_PARTS = ["core", "array", "sense", "io"]
ENERGY_SUPPLIES = {"core": "VDD", "array": "VDDA", "sense": "VDDS", "io": "VDDIO"}
ENERGY_TOTAL = "pattern.read_energy_pj"
ENERGY_TOLERANCE = 0.01
SPLIT = "read_path.split_mv"
SPLIT_CORNERS = ["tt", "ss_cold"]
OFFSET = "sense_offset.offset_mv"
OFFSET_CORNER = "tt"
# One bin width for every histogram, so that the narrow offset and the wide splits compare.
HISTOGRAM_BINS = 150

# signoff reads a figure from each line "name = number" of a run's log, and ignores what follows the number.
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


class PlotError(Exception):
    pass


def number(text, where):
    """A finite number, or an error naming where the text was found."""
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: value is {text}")
    return value


# CONFIGURATION

def rows(configuration=CONFIGURATION):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    path = Path(configuration)
    if not path.is_file():
        raise PlotError(f"{path}: no such configuration")
    table = tomllib.loads(path.read_text())
    found = {}
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found |= rows(ROOT / include)
    for row in table.get("spec", []):
        found[row["name"]] = row
    return found


def judging(all_rows, figure, corner):
    """Rows that judge a figure at a corner as the worst of nominal runs, so that values.csv holds it."""
    return [row for row in all_rows.values()
            if row.get("figure") == figure and not row.get("samples") and not row.get("at")
            and corner in row.get("corners", CORNERS)]


def limit(all_rows, figure):
    """The bar of the first row that judges a figure, and whether it is a max or a min."""
    for row in all_rows.values():
        if row.get("figure") == figure:
            for side in ("max", "min"):
                if side in row:
                    return float(row[side]), side
    raise PlotError(f"no row of the configuration judges {figure}")


# RUN FOLDER

class Run:
    """Figures of one sign-off run folder, such as build/signoff/seltide. Missing figures are collected."""

    def __init__(self, folder, all_rows):
        self.folder = Path(folder)
        self.rows = all_rows
        self.missing = []
        self._values = None
        if not self.folder.is_dir():
            raise PlotError(f"{self.folder}: no such run folder")

    def values(self):
        """{(row, where): [values]} of spec/values.csv, the rows that signoff judged."""
        if self._values is None:
            path = self.folder / "spec" / "values.csv"
            self._values = {}
            if not path.is_file():
                raise PlotError(f"{path}: no such file")
            with open(path, newline="") as stream:
                table = csv.DictReader(stream)
                if not {"row", "where", "value"} <= set(table.fieldnames or []):
                    raise PlotError(f"{path}: no columns row, where and value")
                for line_number, line in enumerate(table, 2):
                    value = number(line["value"] or "", f"{path}:{line_number}")
                    self._values.setdefault((line["row"], line["where"]), []).append(value)
        return self._values

    def figure(self, figure, corner):
        """A figure at a corner: as its row judged it where one does, else as the run printed it. None if missing."""
        rows_here = judging(self.rows, figure, corner)
        for row in rows_here:
            found = self.values().get((row["name"], corner))
            if found:
                # A run that prints a figure twice gives values.csv one line for each, and the row judges the worst.
                return max(found) if "max" in row else min(found)
        if rows_here:
            names = ", ".join(row["name"] for row in rows_here)
            self.missing.append(f"{figure} at {corner}: no line of row {names} in "
                                f"{self.folder / 'spec' / 'values.csv'}")
            return None
        bench, name = figure.split(".")
        values = printed(self.folder / "spec" / bench / corner).get(name.lower(), [])
        if len(values) != 1:
            self.missing.append(f"{figure} at {corner}: {len(values)} lines '{name} = number' in "
                                f"{self.folder / 'spec' / bench / corner}, not one")
            return None
        return number(*values[0])

    def samples(self, figure, corner):
        """A figure of every mismatch sample at a corner, in sample order."""
        bench, name = figure.split(".")
        folder = self.folder / "spec" / bench
        found = {}
        if folder.is_dir():
            for path in folder.iterdir():
                match = SAMPLE.match(path.name)
                if path.is_dir() and match and match.group("corner") == corner:
                    found[int(match.group("number"))] = path
        if len(found) < 2:
            self.missing.append(f"{figure} at {corner}: {len(found)} samples in {folder}, need two or more")
            return []
        numbers = sorted(found)
        if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            raise PlotError(f"{folder}: samples at {corner} are not numbered {numbers[0]} to "
                            f"{numbers[0] + len(numbers) - 1}")
        values = []
        for sample in numbers:
            lines = printed(found[sample]).get(name.lower(), [])
            if len(lines) != 1:
                self.missing.append(f"{figure} at {corner}: {len(lines)} lines '{name} = number' in "
                                    f"{found[sample]}, not one")
                continue
            values.append(number(*lines[0]))
        return values

    def check(self):
        if self.missing:
            raise PlotError("figures that the run lacks:\n  " + "\n  ".join(self.missing))


def printed(folder):
    """{name: [(text, where)]} that signoff reads from one bench run's folder: command.log for a command,
    else run.log with the post script's post.log, whose names take the place of the deck's."""
    folder = Path(folder)
    if (folder / "command.log").is_file():
        return log_values(folder / "command.log")
    found = log_values(folder / "run.log") if (folder / "run.log").is_file() else {}
    if (folder / "post.log").is_file():
        found |= log_values(folder / "post.log")
    return found


def log_values(path):
    found = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append((match.group(2), f"{path}:{line_number}"))
    return found


# FIGURES

def gather(folder, all_rows):
    """Every figure that the plots draw, with their limits. Fails naming each figure that the run lacks."""
    run = Run(folder, all_rows)
    timing = {corner: {key: run.figure(figure, corner) for key, figure, _ in TIMING} for corner in CORNERS}
    parts = {part: run.figure(f"pattern.energy_{part}_pj", ENERGY_CORNER) for part in ENERGY_PARTS}
    total = run.figure(ENERGY_TOTAL, ENERGY_CORNER)
    split = {corner: run.samples(SPLIT, corner) for corner in SPLIT_CORNERS}
    offset = run.samples(OFFSET, OFFSET_CORNER)
    run.check()
    added = sum(parts.values())
    if abs(added - total) > ENERGY_TOLERANCE * abs(total):
        raise PlotError(f"read energy parts at {ENERGY_CORNER} add up to {added:.3f} pJ, not the total "
                        f"{total:.3f} pJ: they come from different runs")
    return {
        "timing": timing,
        "read_limit": limit(all_rows, "pattern.read_ack_ns")[0],
        "write_limit": limit(all_rows, "pattern.write_ack_ns")[0],
        "energy": parts,
        "energy_total": total,
        "energy_limit": limit(all_rows, ENERGY_TOTAL)[0],
        "split": split,
        "split_limit": limit(all_rows, SPLIT)[0],
        "offset": offset,
    }


# PLOTS

def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def draw(figures, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8})
    note = {"Software": "scripts/plots.py", "Description": f"Drawn by scripts/plots.py from the sign-off run {source}"}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / name, dpi=DPI, metadata=note)
        pyplot.close(figure)
        written.append(out / name)

    # TIMING
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    width = 0.8 / len(TIMING)
    for index, (key, _, label) in enumerate(TIMING):
        axes.bar([place + (index - (len(TIMING) - 1) / 2) * width for place in range(len(CORNERS))],
                 [figures["timing"][corner][key] for corner in CORNERS], width, label=label)
    axes.axhline(figures["read_limit"], color="black", linestyle="--", linewidth=0.8, label="read limit")
    axes.axhline(figures["write_limit"], color="grey", linestyle=":", linewidth=0.8, label="write limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("REQ to ACK (ns)")
    axes.set_title("REQ to ACK by corner")
    axes.legend(ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.08), frameon=False)
    save(figure, "timing.png")

    # ENERGY
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    labels = [f"{part}\n{ENERGY_SUPPLIES[part]}" for part in ENERGY_PARTS] + ["total"]
    heights = [figures["energy"][part] for part in ENERGY_PARTS] + [figures["energy_total"]]
    bars = axes.bar(labels, heights, color=["tab:blue"] * len(ENERGY_PARTS) + ["tab:red"])
    axes.bar_label(bars, fmt="%.2f")
    axes.axhline(figures["energy_limit"], color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylabel("energy (pJ)")
    axes.set_title(f"Read energy of the worst read at {ENERGY_CORNER}, by supply")
    axes.legend()
    save(figure, "energy.png")

    # SPLIT AND OFFSET
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    sets = [(f"split at SAE, {corner}", figures["split"][corner]) for corner in SPLIT_CORNERS]
    sets.append((f"sense offset, {OFFSET_CORNER}", figures["offset"]))
    every = [value for _, values in sets for value in values]
    width = max(max(every) - min(every), 1.0) / HISTOGRAM_BINS
    for label, values in sets:
        first = math.floor(min(values) / width)
        edges = [(first + step) * width for step in range(math.floor(max(values) / width) - first + 2)]
        axes.hist(values, bins=edges, alpha=0.7,
                  label=f"{label}, {len(values)} samples, sigma {sigma(values):.1f} mV")
    axes.axvline(figures["split_limit"], color="black", linestyle="--", linewidth=0.8, label="split limit")
    axes.set_xlabel("mV")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_title("Bitline split at SAE against sense amplifier offset, mismatch samples")
    axes.legend()
    save(figure, "split_offset.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/seltide")
    parser.add_argument("out", help="folder for timing.png, energy.png and split_offset.png")
    parser.add_argument("--configuration", default=str(CONFIGURATION), help="configuration of the run's rows")
    arguments = parser.parse_args(argv)
    try:
        figures = gather(arguments.run, rows(arguments.configuration))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in draw(figures, arguments.out, arguments.run):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

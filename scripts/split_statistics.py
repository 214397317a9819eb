"""Mean and sigma of the bitline split over the mismatch samples of one read_path run."""

import argparse
import math
import re
import sys
from pathlib import Path

# The deck prints the figure as ngspice's print does, "split_mv = 1.6589400000e+03".
FIGURE = re.compile(r"^split_mv\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


class StatisticsError(Exception):
    pass


def read_split(log):
    """The one split_mv value printed in a sample's run.log."""
    if not log.is_file():
        raise StatisticsError(f"{log}: no run.log")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise StatisticsError(f"{log}: unreadable split_mv {match.group(1)!r}") from None
            if not math.isfinite(value):
                raise StatisticsError(f"{log}: split_mv is {match.group(1)}")
            values.append(value)
    if len(values) != 1:
        raise StatisticsError(f"{log}: {len(values)} split_mv lines, not one")
    return values[0]


def read_samples(folder, corner):
    """Split of every sample of one corner, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StatisticsError(f"{folder}: no such folder")
    samples = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if path.is_dir() and match and match.group("corner") == corner:
            samples[int(match.group("number"))] = read_split(path / "run.log")
    if len(samples) < 2:
        raise StatisticsError(f"{folder}: {len(samples)} samples at {corner}, need two or more")
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise StatisticsError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    return [samples[number] for number in numbers]


def statistics(values):
    """Mean, sample sigma (n - 1) and mean less three sigma."""
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "mean_less_3sigma": mean - 3 * sigma}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's run folder, such as build/signoff/seltide.sim.read_path/spec/read_path")
    parser.add_argument("corner")
    parser.add_argument("--csv", help="also write sample,split_mv to this file")
    arguments = parser.parse_args(argv)
    try:
        values = read_samples(arguments.folder, arguments.corner)
    except StatisticsError as error:
        print(f"split_statistics: {error}", file=sys.stderr)
        return 1
    result = statistics(values)
    if arguments.csv:
        lines = ["sample,split_mv"] + [f"{number},{value!r}" for number, value in enumerate(values, 1)]
        Path(arguments.csv).write_text("\n".join(lines) + "\n")
    print(f"split_samples = {result['samples']}")
    print(f"split_mean_mv = {result['mean']:.3f}")
    print(f"split_sigma_mv = {result['sigma']:.3f}")
    print(f"split_mean_less_3sigma_mv = {result['mean_less_3sigma']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

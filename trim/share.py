"""SAVIR trimmed outputs over mismatch samples"""

import argparse
import collections
import glob
import os
import re
import sys

OUTPUTS = 6
LIMIT_PCT = 2.0

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ShareError(Exception):
    pass


def read_figures(path):
    """Figures that one run printed, name to list of values, in order."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ShareError(f"cannot read {path}: {error.strerror}") from None
    figures = collections.defaultdict(list)
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ShareError(f"{path}: '{line.strip()}' does not give a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ShareError(f"{path}: '{line.strip()}' is not finite")
        figures[match.group(1)].append(value)
    return figures


def sample_runs(folder, samples):
    """The command log of every sample, checked to be exactly samples 1 to samples."""
    paths = glob.glob(os.path.join(folder, "*_sample_*", "command.log"))
    numbers = {}
    for path in paths:
        match = re.search(r"_sample_(\d+)$", os.path.dirname(path))
        numbers[int(match.group(1))] = path
    expected = set(range(1, samples + 1))
    missing = sorted(expected - set(numbers))
    if missing:
        shown = ", ".join(str(number) for number in missing[:10])
        raise ShareError(f"{folder} lacks {len(missing)} of {samples} samples (first: {shown})")
    extra = sorted(set(numbers) - expected)
    if extra:
        raise ShareError(f"{folder} holds samples beyond {samples} ({extra[0]} and on)")
    return [numbers[number] for number in sorted(expected)]


def share(folder, samples):
    errors, codes, ends = [], collections.Counter(), 0
    for path in sample_runs(folder, samples):
        figures = read_figures(path)
        values = figures.get("error_pct", [])
        if len(values) != OUTPUTS:
            raise ShareError(f"{path} gives {len(values)} error_pct figures, not {OUTPUTS}; the run failed")
        if len(figures.get("code", [])) != 1 or len(figures.get("at_end", [])) != 1:
            raise ShareError(f"{path} does not give one code and one at_end figure")
        errors += values
        codes[int(figures["code"][0])] += 1
        ends += int(figures["at_end"][0])
    return errors, codes, ends


def main():
    parser = argparse.ArgumentParser(description="share of trimmed outputs within 2% of 1.00 uA")
    parser.add_argument("folder", help="the bench's run folder, holding one folder per sample")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()
    try:
        errors, codes, ends = share(arguments.folder, arguments.samples)
    except ShareError as error:
        print(f"share.py: {error}", file=sys.stderr)
        return 1

    # report the share and the spread
    within = sum(1 for error in errors if abs(error) <= LIMIT_PCT)
    print(f"share.py: {arguments.samples} samples, {len(errors)} outputs")
    print(f"share.py: {within} of {len(errors)} outputs within {LIMIT_PCT:g}% of 1.00 uA "
          f"({100 * within / len(errors):.2f}%)")
    print(f"share.py: trimmed error {min(errors):+.3f} to {max(errors):+.3f}%")
    print(f"share.py: {ends} samples at an end code")
    print("share.py: codes chosen: " + ", ".join(f"c = {code:+d} {count}x" for code, count in sorted(codes.items())))
    print(f"within_pct = {100 * within / len(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

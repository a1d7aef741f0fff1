import argparse
import csv
import math
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

# "tt vdd=1.08 sample 3", as signoff writes a mismatch run's place in spec/values.csv
WHERE = re.compile(r"(?P<corner>\S+)(?P<conditions>(?: \S+=\S+)*) sample (?P<number>\d+)")
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.MULTILINE)
SEED_FILES = ("header.spice", "run.sp")  # command benches, deck benches
COLUMNS = ("row", "where", "value")


class McFullError(RuntimeError):
    pass


# LIMITS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float | None
    most: float | None
    unit: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance inside the nearer limit, negative when the value misses."""
        sides = []
        if self.least is not None:
            sides.append(value - self.least)
        if self.most is not None:
            sides.append(self.most - value)
        return min(sides)

    def passes(self, value):
        return self.margin(value) >= 0


def limit_rows(path):
    """The rows of a limits file that carry mismatch samples, in the file's order."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise McFullError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise McFullError(f"{path} is not TOML: {error}") from None

    rows = []
    for spec in limits.get("spec", []):
        if "samples" not in spec:
            continue
        if "min" not in spec and "max" not in spec:
            raise McFullError(f"row {spec.get('name')} of {path} has neither min nor max")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    if not rows:
        raise McFullError(f"{path} has no row with samples")
    return rows


# VALUES
@dataclass(frozen=True)
class Sample:
    row: str
    bench: str
    where: str
    corner: str
    conditions: str
    number: int
    value: float
    results: Path  # the --out folder of its signoff sim run

    @property
    def folder(self):
        return self.results / "spec" / self.bench / re.sub(r"[ =]", "_", self.where)


def read_samples(results, rows, count):
    """Every sample of each row in one signoff sim folder, checked for exactly count samples."""
    path = Path(results) / "spec" / "values.csv"
    if not path.is_file():
        raise McFullError(f"{path} is missing")
    benches = {row.name: row.bench for row in rows}
    found = {row.name: [] for row in rows}

    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise McFullError(f"{path} has no column {', '.join(missing)}")
        for line, record in enumerate(reader, start=2):
            name = record["row"]
            if name not in found:
                continue
            match = WHERE.fullmatch(record["where"] or "")
            if not match:
                raise McFullError(f"{path} line {line}: {name} at {record['where']!r} is not a mismatch sample")
            value = number(record["value"], f"{path} line {line}: {name} at {record['where']}")
            found[name].append(Sample(name, benches[name], record["where"], match["corner"],
                                      match["conditions"].strip(), int(match["number"]), value, Path(results)))

    # signoff leaves a row out of values.csv altogether when any of its samples gave no value
    for name, samples in found.items():
        if not samples:
            raise McFullError(f"{path} has no value of {name}; a sample that failed or printed no figure "
                              f"drops the whole row (the output of signoff sim names the run)")
        if len(samples) != count:
            raise McFullError(f"{path} has {len(samples)} samples of {name}, not {count}")
    return found


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise McFullError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise McFullError(f"{what} reads {text!r}, not a finite number")
    return value


def gather(folders, rows, count):
    """Samples of every row over all folders, each corner and sample number once."""
    merged = {row.name: [] for row in rows}
    for results in folders:
        for name, samples in read_samples(results, rows, count).items():
            merged[name].extend(samples)

    for name, samples in merged.items():
        repeated = [key for key, seen in Counter((s.corner, s.number) for s in samples).items() if seen > 1]
        if repeated:
            corner, sample = repeated[0]
            raise McFullError(f"{name} holds sample {sample} at {corner} more than once")
    return merged


def seed_of(sample):
    """The seed written into the sample's own run folder."""
    for name in SEED_FILES:
        path = sample.folder / name
        if path.is_file():
            match = SEED.search(path.read_text(errors="replace"))
            if match:
                return int(match[1])
    raise McFullError(f"{sample.folder} holds no .option seed= in {' or '.join(SEED_FILES)}")


# JUDGEMENT
@dataclass(frozen=True)
class Verdict:
    row: Row
    passed: int
    total: int
    by_corner: dict  # corner: (passed, total)
    worst: Sample

    @property
    def margin(self):
        return self.row.margin(self.worst.value)


def judge(row, samples):
    if not samples:
        raise McFullError(f"{row.name} has no samples")
    by_corner = {}
    for sample in samples:
        passed, total = by_corner.get(sample.corner, (0, 0))
        by_corner[sample.corner] = (passed + row.passes(sample.value), total + 1)
    worst = min(samples, key=lambda sample: (row.margin(sample.value), sample.corner, sample.number))
    passed = sum(row.passes(sample.value) for sample in samples)
    return Verdict(row, passed, len(samples), by_corner, worst)


# REPORTS
def quantity(value, unit, fancy=False):
    text = f"{value:.4g}"
    if fancy:
        text = text.replace("-", "\u2212")
        if unit == "deg":
            return f"{text}\u00b0"
    return f"{text} {unit}".rstrip()


def limit_text(row, fancy=False):
    if row.least is not None and row.most is not None:
        if row.least == -row.most:
            return ("\u00b1" if fancy else "+/-") + quantity(row.most, row.unit, fancy)
        return f"{quantity(row.least, '', fancy)} to {quantity(row.most, row.unit, fancy)}"
    if row.least is not None:
        return f"at least {quantity(row.least, row.unit, fancy)}"
    return f"at most {quantity(row.most, row.unit, fancy)}"


def yield_text(verdict):
    corners = ", ".join(f"{corner} {passed}/{total}" for corner, (passed, total) in verdict.by_corner.items())
    return f"{verdict.passed}/{verdict.total} ({corners})"


def text_report(verdicts, seeds, commit, folders):
    lines = [f"mc-full at {commit or 'an unnamed commit'}, samples from {', '.join(str(f) for f in folders)}", ""]
    header = ("row", "limit", "yield", "worst", "margin", "corner", "sample", "seed")
    table = [header]
    for verdict in verdicts:
        worst = verdict.worst
        table.append((verdict.row.name, limit_text(verdict.row), yield_text(verdict),
                      quantity(worst.value, verdict.row.unit), quantity(verdict.margin, verdict.row.unit),
                      f"{worst.corner} {worst.conditions}".strip(), str(worst.number),
                      str(seeds[verdict.row.name])))
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    for line in table:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    return "\n".join(lines) + "\n"


def supply_text(conditions):
    """'vdd=1.08' as '1.08 V', other conditions as signoff writes them."""
    words = [f"{word[4:]} V" if word.startswith("vdd=") else f"``{word}``" for word in conditions.split()]
    return " and ".join(words)


def rst_report(verdicts, seeds, commit, command, count):
    corners = list(dict.fromkeys(corner for verdict in verdicts for corner in verdict.by_corner))
    benches = list(dict.fromkeys(verdict.row.bench for verdict in verdicts))
    conditions = supply_text(verdicts[0].worst.conditions)
    title = f"Low-voltage yield over {count} samples"
    lines = [
        title,
        "~" * len(title),
        "",
        f"``make mc-full`` at commit {commit} ran {count} mismatch samples of the benches "
        f"{' and '.join(f'``{bench}``' for bench in benches)} on the extracted block"
        f"{' at ' + conditions if conditions else ''} at {' and at '.join(corners)}, one ngspice run a sample "
        f"(``{command}`` for each corner). The yield counts the samples that meet the row's limit, out of all "
        f"{verdicts[0].total}. The worst sample is the one with the least margin to its limit, and its seed is the "
        f"one in the deck of its own run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
        "     - yield",
        "     - worst sample",
    ]
    for verdict in verdicts:
        worst = verdict.worst
        per_corner = ", ".join(f"{passed} at {corner}" for corner, (passed, _) in verdict.by_corner.items())
        lines += [
            f"   * - ``{verdict.row.name}``",
            f"     - {limit_text(verdict.row, fancy=True)}",
            f"     - {verdict.passed} of {verdict.total} ({per_corner})",
            f"     - {quantity(worst.value, verdict.row.unit, fancy=True)} ({worst.corner}, "
            f"sample {worst.number}, seed {seeds[verdict.row.name]})",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m wheelwright_cells.design.mc_full",
        description="yield and worst sample of every mismatch row over the folders of signoff sim runs",
    )
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim, one per corner")
    parser.add_argument("--limits", required=True, type=Path, help="limits file, such as "
                        "signoff/csa-sg13g2.limits.toml")
    parser.add_argument("--samples", required=True, type=int, help="samples asked of each folder")
    parser.add_argument("--commit", default="", help="commit the runs were made at")
    parser.add_argument("--command", default="signoff sim", help="command line of one corner, for the report")
    parser.add_argument("--rst", type=Path, help="reStructuredText fragment of the results")
    args = parser.parse_args(argv)

    try:
        if args.samples < 1:
            raise McFullError(f"--samples must be at least 1, not {args.samples}")
        rows = limit_rows(args.limits)
        samples = gather(args.folders, rows, args.samples)
        verdicts = [judge(row, samples[row.name]) for row in rows]
        seeds = {verdict.row.name: seed_of(verdict.worst) for verdict in verdicts}
    except McFullError as error:
        print(f"FAIL  {error}")
        return 1

    print(text_report(verdicts, seeds, args.commit, args.folders), end="")
    if args.rst:
        args.rst.parent.mkdir(parents=True, exist_ok=True)
        args.rst.write_text(rst_report(verdicts, seeds, args.commit, args.command, args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())

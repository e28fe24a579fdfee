#!/usr/bin/env python3
"""Write the README's crossings table from the signoff sim logs of make crossings."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parents[1]

LIMITS = [root / "signoff" / "fumelo.limits.toml", root / "signoff" / "fumelo.toml"]
CONFIG = root / "signoff" / "crossings" / "crossings.toml"
BEGIN = "<!-- crossings table: written by make crossings -->"
END = "<!-- end of crossings table -->"

# figures with no row of their own, printed beside the rows
PRINTED = {
    "vco": ["kvco_max_mhz_v", "fold_min_v", "amplitude_min_v", "amplitude_max_v"],
    "cp": ["ib_cp_ua", "ib_vco_ua", "ib_div_ua", "ib_buf_ua", "vclamp_v"],
    "model": ["lock_band", "lock_code", "lock_v", "icp_ua", "charge_gain"],
    "pfdcp": ["kvco_mhz_v", "code"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Row:
    def __init__(self, name, bench, figure, low=None, high=None, unit=""):
        self.name = name
        self.bench = bench
        self.figure = figure
        self.low = low
        self.high = high
        self.unit = unit

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return ""

    def judge(self, least, greatest):
        if self.low is None and self.high is None:
            return ""
        if self.low is not None and least < self.low:
            return "missed"
        if self.high is not None and greatest > self.high:
            return "missed"
        return "met"


def held_at_extremes(spec):
    """A row with its own corner list counts only where it is held beyond the typical corner."""
    corners = spec.get("corners")
    return corners is None or any(name != "tt" for name in corners)


def held_at_the_corner(spec):
    """A row whose `at` sets its own temperature, supply, coil or reference rate is judged there and
    not at a crossing; the lock points of `vlock` are the bench's own and keep the row."""
    return set(spec.get("at", {})) <= {"vlock"}


def specification_rows(benches, files=LIMITS):
    rows = []
    for path in files:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
        for spec in specs:
            bench, _, figure = spec.get("figure", "").partition(".")
            if (bench not in benches or spec.get("stretch") or not held_at_extremes(spec)
                    or not held_at_the_corner(spec)):
                continue
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def table_rows(benches, files=LIMITS):
    """Rows in bench order: the specification's rows, the printed figures, then the CPU."""
    found = specification_rows(benches, files)
    rows = []
    for bench in benches:
        rows += [row for row in found if row.bench == bench]
        rows += [Row("", bench, figure) for figure in PRINTED.get(bench, [])]
        rows.append(Row("", bench, "cpu_s", unit="s"))
    return rows


def run_ended(path, bench, crossing):
    """Whether signoff's log of the run holds the bench's figures rather than an error."""
    path = Path(path)
    if not path.is_file():
        return False
    prefix = f"{bench} {crossing}: "
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.startswith(prefix)]
    return len(lines) == 1 and re.match(r"\w+=", lines[0][len(prefix):]) is not None


def bench_log(folder, bench, crossing):
    """The bench's own printout, a deck's run.log or a command's command.log."""
    run = Path(folder) / crossing / bench / "spec" / bench / crossing
    found = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
    return found[0] if len(found) == 1 else None


def read_figures(folder, bench, crossing):
    """{name: [text, ...]} of every "name = value" line that the bench printed, in order, or None
    when the run failed or left no printout. signoff's own summary line lists only the first
    figures, so the printout is read."""
    if not run_ended(Path(folder) / crossing / f"{bench}.log", bench, crossing):
        return None
    log = bench_log(folder, bench, crossing)
    if log is None:
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def parse_values(texts):
    """The printed values as floats, or None if any is not a number."""
    if not texts:
        return None
    if not all(re.fullmatch(NUMBER, text) for text in texts):
        return None
    return [float(text) for text in texts]


def cell(row, figures):
    """Table cell of one row at one crossing, and its status. A figure printed more than once (once
    for each lock point) shows every value in order and is judged on all of them."""
    if figures is None:
        return "failed", "failed"
    values = parse_values(figures.get(row.figure))
    if values is None:
        return "failed", "failed"
    text = " / ".join(f"{value:.4g}" for value in values)
    status = row.judge(min(values), max(values))
    return (f"{text} {status}" if status else text), status


def crossing_corners(path=CONFIG):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}


def corner_text(corner):
    return (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {corner['res']}, "
            f"coil Q {corner['params']['coil_q']:g}")


def table(folder, crossings, benches, commit, files=LIMITS, config=CONFIG):
    """The generated block and a count of failed and missed cells."""
    folder = Path(folder)
    corners = crossing_corners(config)
    unknown = [name for name in crossings if name not in corners]
    if unknown:
        raise ValueError(f"{config.name} defines no corner {', '.join(unknown)}")
    figures = {(bench, crossing): read_figures(folder, bench, crossing) for bench in benches for crossing in crossings}

    lines = [
        BEGIN,
        "",
        f"The table was written by `make crossings` from the runs of commit {commit}. Every figure comes "
        "from `signoff sim` on the schematic, except that the phase detector and pump are the drawn and "
        "extracted pfdcp in benches cp_offset, model and pfdcp, and the oscillator core is the drawn and "
        "extracted vco_core in benches vco and model. The configuration of the crossings puts a "
        "1 TOhm shunt on every node, which the cold crossings need. Bench pfdcp runs without mismatch, so its "
        "spur and static phase error are the nominal figures of rows that are otherwise held over ten "
        "samples. A run that ended without its figures shows as failed.",
        "",
        "| Crossing | Corner |",
        "|---|---|",
    ]
    lines += [f"| {name} | {corner_text(corners[name])} |" for name in crossings]
    lines += [
        "",
        "| Bench | Figure | Row | Limit | " + " | ".join(crossings) + " |",
        "|---|---|---|---|" + "---|" * len(crossings),
    ]
    counts = {"failed": 0, "missed": 0}
    for row in table_rows(benches, files):
        cells = []
        for crossing in crossings:
            text, status = cell(row, figures[(row.bench, crossing)])
            counts[status] = counts.get(status, 0) + 1
            cells.append(text)
        lines.append(f"| {row.bench} | {row.figure} | {row.name} | {row.limit()} | " + " | ".join(cells) + " |")
    lines += ["", END]
    return "\n".join(lines), counts


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the README needs exactly one pair of crossings table markers")
    return text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/crossings, with CROSSING/BENCH.log and commit")
    parser.add_argument("--crossings", required=True, help="crossing names, with spaces between them")
    parser.add_argument("--benches", required=True, help="bench names, with spaces between them")
    parser.add_argument("--readme", help="file whose marked block is replaced; else the block is printed")
    args = parser.parse_args(argv)

    try:
        commit_file = Path(args.folder) / "commit"
        if not commit_file.is_file():
            raise ValueError(f"{commit_file}: not found")
        commit = commit_file.read_text().strip()
        block, counts = table(args.folder, args.crossings.split(), args.benches.split(), commit)
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(readme.read_text(), block))
        else:
            print(block)
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"crossings: {error}")
    print(f"crossings: {counts['missed']} cells missed, {counts['failed']} failed")
    if counts["failed"]:
        sys.exit(1)


if __name__ == "__main__":
    main()

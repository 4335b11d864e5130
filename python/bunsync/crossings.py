"""Collects the crossing runs of `make crossings` into one results table."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(?P<name>[A-Za-z_][\w.]*)=(?P<value>{NUMBER}(?:\.\.{NUMBER})?)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed|not measured)\b(?P<text>.*)$")
CPU = re.compile(rf"^cpu_s ({NUMBER}) ({NUMBER})$")
EXIT = re.compile(r"^\d+$")
MORE = re.compile(r"^(?P<last>.*) and (?P<count>\d+) more$")


class RunError(Exception):
    pass


@dataclass
class Run:
    corner: str
    bench: str
    folder: Path
    status: int
    cpu_s: float
    figures: dict = field(default_factory=dict)
    more: int = 0
    rows: list = field(default_factory=list)
    failure: str = ""

    @property
    def result(self):
        if self.failure or any(verdict == "not measured" for _, verdict, _ in self.rows):
            return "failed"
        if any(verdict == "missed" for _, verdict, _ in self.rows):
            return "missed"
        if self.rows:
            return "met"
        return "ran"


def figure_line(bench, corner, line):
    """The figures of one 'BENCH CORNER: a=1, b=2..3' line and how many signoff left off, or None
    when the line says that the bench failed."""
    body = line[len(f"{bench} {corner}: "):]
    pieces = [piece.strip() for piece in body.split(",")]

    # signoff shortens a long line to its first figures and 'and N more'
    more = 0
    match = MORE.match(pieces[-1])
    if match:
        pieces[-1], more = match["last"], int(match["count"])

    pairs = [PAIR.match(piece) for piece in pieces]
    if body and all(pairs):
        return {match["name"]: match["value"] for match in pairs}, more
    return None


def read_run(folder, corner, bench):
    folder = Path(folder)
    for name in ("status", "cpu", "sim.log"):
        if not (folder / name).is_file():
            raise RunError(f"{folder}: {name} missing")

    status_text = (folder / "status").read_text().strip()
    if not EXIT.match(status_text):
        raise RunError(f"{folder}: exit status {status_text!r} unreadable")
    status = int(status_text)

    # GNU time puts a line about a non-zero exit ahead of its format
    cpu = [CPU.match(line.strip()) for line in (folder / "cpu").read_text().splitlines()]
    cpu = [match for match in cpu if match]
    if len(cpu) != 1:
        raise RunError(f"{folder}: CPU time unreadable")
    cpu_s = float(cpu[0][1]) + float(cpu[0][2])

    run = Run(corner, bench, folder, status, cpu_s)
    prefix = f"{bench} {corner}: "
    lines = [line for line in (folder / "sim.log").read_text(errors="replace").splitlines()
             if line.startswith(prefix)]
    if len(lines) != 1:
        raise RunError(f"{folder}: {len(lines)} lines of figures for {bench} at {corner}, expected one")
    figures = figure_line(bench, corner, lines[0])
    if figures is None:
        run.failure = lines[0][len(prefix):].strip() or "empty line of figures"
    else:
        run.figures, run.more = figures

    for line in (folder / "sim.log").read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match:
            run.rows.append((match["name"], match["verdict"], match["text"].lstrip(": ").strip()))

    # signoff sim exits 0 only when every row it judged was met and the bench ran
    if status == 0 and run.result not in ("met", "ran"):
        raise RunError(f"{folder}: exit 0 but the run {run.result}")
    if status == 1 and run.result in ("met", "ran"):
        raise RunError(f"{folder}: exit 1 with no failure or missed row in the log")
    if status not in (0, 1):
        run.failure = run.failure or f"signoff sim exited {status}"
    return run


def row_text(run):
    return "; ".join(f"{name} {verdict}" for name, verdict, _ in run.rows) or "none"


def figures_text(run):
    if run.failure:
        return run.failure.replace("|", "/")
    text = ", ".join(f"{name} = {value}" for name, value in run.figures.items())
    if run.more:
        text += f" and {run.more} more in the run's log"
    return text


def relative(text, out):
    """Text with the run folder's own path taken out, so that the table names runs by their place in it."""
    for prefix in {str(Path(out).resolve()), str(out)}:
        text = text.replace(prefix + "/", "").replace(prefix, ".")
    return text


def table(runs, errors, corners, benches, out):
    lines = []
    for corner in corners:
        lines += [f"## {corner}", "",
                  "| Bench | Figures | Rows | Result | Run | CPU s |",
                  "|---|---|---|---|---|---|"]
        for bench in benches:
            run = runs.get((corner, bench))
            if run is None:
                lines.append(f"| {bench} | {relative(errors[(corner, bench)], out)} | | unreadable | {corner}/{bench} | |")
                continue
            folder = run.folder.relative_to(out) if run.folder.is_relative_to(out) else run.folder
            lines.append(f"| {bench} | {relative(figures_text(run), out)} | {row_text(run)} | {run.result} | {folder} | "
                         f"{run.cpu_s:.0f} |")
        lines.append("")
    return "\n".join(lines)


def collect(out, corners, benches):
    out = Path(out)
    runs, errors = {}, {}
    for corner in corners:
        for bench in benches:
            try:
                runs[(corner, bench)] = read_run(out / corner / bench, corner, bench)
            except RunError as error:
                errors[(corner, bench)] = str(error)
    return runs, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder holding CORNER/BENCH run folders")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--table", type=Path, required=True, help="markdown file to write")
    parser.add_argument("--command", default="make crossings", help="command named in the table's first line")
    args = parser.parse_args(argv)

    runs, errors = collect(args.out, args.corners, args.benches)
    text = (f"Generated by `{args.command}` (python/bunsync/crossings.py) from the runs in its run folder "
            f"(CROSSINGS_OUT), which the Run column names relative to.\n\n")
    text += table(runs, errors, args.corners, args.benches, args.out)
    args.table.write_text(text)

    counts = {}
    for run in runs.values():
        counts[run.result] = counts.get(run.result, 0) + 1
    if errors:
        counts["unreadable"] = len(errors)
    print(f"{args.table}: " + ", ".join(f"{count} {result}" for result, count in sorted(counts.items())))
    for error in errors.values():
        print(f"unreadable: {error}")

    # a failed, missed or unreadable run is never a pass
    return 1 if set(counts) - {"met", "ran"} else 0


if __name__ == "__main__":
    sys.exit(main())

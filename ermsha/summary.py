# ============================================================================
# ermsha/summary.py  rows met and missed in a signoff sim log
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STATUSES = ("met", "missed", "measured", "not measured")


class SummaryError(ValueError):
    """A log, table or pending list that cannot be read."""


@dataclass
class Row:
    name: str
    status: str
    detail: str
    stretch: bool = False


@dataclass
class Run:
    exit_status: int
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    benches: list = field(default_factory=list)
    spec: Path | None = None


# ----------------------------------------------------------------------------
# signoff sim log
# ----------------------------------------------------------------------------

def _bench_fault(tail):
    """The fault in a bench's line, or None when it lists figures."""
    figures = re.sub(r" and \d+ more$", "", tail)
    parts = figures.split(", ")
    if not all(re.fullmatch(r"\w+=\S.*", part) for part in parts):
        return tail
    missing = [part.partition("=")[0] for part in parts if part.endswith("=none")]
    if missing:
        return "no number for " + ", ".join(missing)
    return None


def parse_log(text):
    """Rows, failed runs and exit status from what signoff sim printed.

    The recipe appends the line "exit N" with signoff's status, so a log
    without it comes from a run that did not finish.
    """
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not (match := re.fullmatch(r"exit (-?\d+)", lines[-1])):
        raise SummaryError("the log does not end with signoff's exit status")
    run = Run(int(match.group(1)))

    for line in lines[:-1]:
        if match := re.match(r"^SIGNOFF ERROR: (.*)$", line):
            run.faults.append(("signoff", match.group(1)))
        elif match := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            status = match.group(2).removesuffix(" on the schematic")
            if status not in STATUSES:
                raise SummaryError(f"row {match.group(1)} has the status '{match.group(2)}'")
            run.rows.append(Row(match.group(1), status, match.group(3)))
        elif match := re.match(r"^Not a sign-off\. .*; runs in (\S+)$", line):
            run.spec = Path(match.group(1))
        elif match := re.match(r"^(\w[\w.+-]* \S[^:]*): (.*)$", line):
            run.benches.append(match.group(1))
            if fault := _bench_fault(match.group(2)):
                run.faults.append((match.group(1), fault))
    return run


# ----------------------------------------------------------------------------
# Row table and pending list
# ----------------------------------------------------------------------------

def read_table(path):
    """Status column of the spec/table.md that signoff sim wrote."""
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    statuses = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SummaryError(f"{path} has a row of {len(cells)} columns: {line}")
        statuses.append(cells[7])
    return statuses


def mark_stretch(rows, statuses, path):
    """Join the table to the printed rows, which signoff writes in one order."""
    if len(statuses) != len(rows):
        raise SummaryError(f"{path} holds {len(statuses)} rows, the log {len(rows)}")
    for row, status in zip(rows, statuses):
        base = status.removesuffix(" (stretch)")
        if base.removesuffix(" on the schematic") != row.status:
            raise SummaryError(f"{path} gives {row.name} as '{status}', the log as '{row.status}'")
        row.stretch = base != status


def read_pending(path):
    """(name, check, item, reason) of each line, as signoff reads the list."""
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        entries.append((name, check, item or "*", reason.strip(" \t|#")))
    return entries


def _matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(entries, config, row):
    found = [(item, reason) for name, check, item, reason in entries
             if check == "spec" and _matches(name, config) and _matches(item, row)]
    found.sort(key=lambda pair: "*" in pair[0])
    return found[0][1] if found else None


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summarize(run, entries, config, pending_name="signoff/pending"):
    """Lines to print, and whether every simulation ran."""
    problems = [f"{label}: {fault}" for label, fault in run.faults]
    problems += [f"row {row.name} was not measured" for row in run.rows if row.status == "not measured"]
    if run.spec is None and not run.faults:
        problems.append("signoff did not report its rows")
    if run.exit_status not in (0, 1):
        problems.append(f"signoff exited with {run.exit_status}")

    binding = [row for row in run.rows if row.status == "missed" and not row.stretch]
    if run.exit_status == 1 and not binding and not problems:
        problems.append("signoff exited with 1, but no row is missed and no run failed")
    if run.exit_status == 0 and binding:
        problems.append("signoff exited with 0 while a row is missed")

    words = [row.status + " (stretch)" * row.stretch for row in run.rows]
    first = max(map(len, words), default=0)
    second = max([len(row.name) for row in run.rows], default=0)
    lines = ["", "Rows of this run"]
    for row, word in zip(run.rows, words):
        lines.append(f"  {word:<{first}}  {row.name:<{second}}  {row.detail}")
        if row.status == "missed" and not row.stretch:
            reason = pending_reason(entries, config, row.name)
            lines.append(" " * (first + second + 6) + (f"pending: {reason}" if reason else f"not in {pending_name}"))
    if not run.rows:
        lines.append("  no row was judged")

    met = sum(row.status == "met" and not row.stretch for row in run.rows)
    lines += ["", f"{met} met and {len(binding)} missed, stretch rows aside."]
    if problems:
        lines.append("A simulation failed:")
        lines += [f"  {problem}" for problem in problems]
    else:
        lines.append(f"Every simulation ran ({', '.join(run.benches)}), so a missed row is an open item and not a failure.")
    return lines, not problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.summary",
                                     description="Rows met and missed in a signoff sim log")
    parser.add_argument("log", type=Path, help="what signoff sim printed, ending in 'exit N'")
    parser.add_argument("pending", type=Path, help="the list of open items, signoff/pending")
    parser.add_argument("--name", default="ermsha", help="the configuration's name in the pending keys")
    args = parser.parse_args(argv)

    try:
        if not args.log.is_file():
            raise SummaryError(f"{args.log} is missing")
        run = parse_log(args.log.read_text())
        if run.spec is not None:
            table = run.spec / "table.md"
            mark_stretch(run.rows, read_table(table), table)
        entries = read_pending(args.pending)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1

    lines, ran = summarize(run, entries, args.name, str(args.pending))
    print("\n".join(lines))
    return 0 if ran else 1


if __name__ == "__main__":
    sys.exit(main())

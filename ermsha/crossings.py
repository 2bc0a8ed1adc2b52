# ============================================================================
# ermsha/crossings.py  benches at the crossings of the specification's ranges
# ============================================================================

import argparse
import hashlib
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/ermsha.toml")
OUT = Path("build/crossings")
WORK = Path("build/work")
BLOCKS = Path("benches/blocks")

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The slow and cold crossing is the locked ss_cold corner under a name of its
# own, so that every crossing appears in one table.
CROSSINGS = [
    # name             process  vdd   temp  passives
    ("slow_cold",      "ss",    1.08, -20,  "wcs"),
    ("ff_hot_low",     "ff",    1.08,  85,  "bcs"),
    ("ss_bcs",         "ss",    1.08,  85,  "bcs"),
    ("ff_wcs",         "ff",    1.32, -20,  "wcs"),
    ("ff_cold_vx_low", "ff",    1.08, -20,  "bcs"),
]

SHORT_BENCHES = ["function", "settle", "pm", "noise", "power", "startup", "seq"]
BLOCK_DECKS = ["bias", "opamp_ol", "opamp_cl", "phases", "switches"]

# Whole-circuit benches per crossing, the rail scan alone at ff_cold_vx_low
CIRCUIT_BENCHES = {name: SHORT_BENCHES for name, *_ in CROSSINGS[:-1]}
CIRCUIT_BENCHES["ff_cold_vx_low"] = ["sfdr"]

# Longest first, so that the sfdr run never ends the queue on its own
RUN_ORDER = ["sfdr", "startup", "function", "settle", "power", "bias", "opamp_cl",
             "seq", "phases", "opamp_ol", "pm", "noise", "switches"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner(name):
    for entry in CROSSINGS:
        if entry[0] == name:
            return entry
    raise KeyError(name)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def corner_entries():
    blocks = []
    for name, process, vdd, temp, passives in CROSSINGS:
        blocks.append("\n".join([
            "[[corner]]",
            f'name    = "{name}"',
            f'process = "{process}"',
            f"vdd     = {vdd:.2f}",
            f"temp    = {temp}",
            f'res     = "{passives}"',
            f'cap     = "{passives}"',
            f'hbt     = "{passives}"',
        ]))
    return "\n\n".join(blocks)


def write_config(root, target):
    """Copy the project's configuration and add the crossings as corners.

    Every path in the configuration is read from the project's root, where
    signoff runs, so the copy keeps them as they are.
    """
    text = (root / CONFIG).read_text().rstrip("\n")
    rule = "# " + "-" * 76
    text += f"\n\n{rule}\n# Crossings of the specification's ranges\n{rule}\n\n{corner_entries()}\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def rewrite_corner(deck, name):
    """Set a block deck's corner lines to a crossing.

    The vdd, temperature and MOS lines must each be present exactly once. The
    resistor and capacitor sections are set where the deck loads them.
    """
    _, process, vdd, temp, passives = corner(name)
    rules = [
        (r"^\.param vdd=\S+$", f".param vdd={vdd:.2f}", True),
        (r"^\.temp \S+$", f".temp {temp}", True),
        (r"^(\.lib \S+/cornerMOSlv\.lib) mos_\w+$", rf"\1 mos_{process}", True),
        (r"^(\.lib \S+/cornerRES\.lib) res_\w+$", rf"\1 res_{passives}", False),
        (r"^(\.lib \S+/cornerCAP\.lib) cap_\w+$", rf"\1 cap_{passives}", False),
    ]
    for pattern, replacement, required in rules:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count > 1 or (required and count == 0):
            raise ValueError(f"corner line /{pattern}/ found {count} times")

    # The gate netlist's wire loads are cparasitic instances, which only the
    # capacitor library defines, so a deck without it gets the crossing's own.
    if "cornerCAP.lib" not in deck:
        deck = re.sub(r"^(\.lib (\S+/)cornerMOSlv\.lib mos_\w+)$", rf"\1\n.lib \2cornerCAP.lib cap_{passives}",
                      deck, flags=re.M)
    return deck


def echo_patterns(deck):
    """Regular expressions for the deck's echo lines, with the names they print.

    A line whose template says error or failed is the deck's own flag.
    """
    patterns = []
    for template in re.findall(r'^\s*echo\s+"?([^"\n]*?)"?\s*$', deck, flags=re.M):
        pieces = re.split(r"(\$&?\w+)", template)
        names = [piece.lstrip("$&") for piece in pieces[1::2]]
        flag = "error" in template or "failed" in template
        if not names and not flag:
            continue
        expression = ""
        for index, piece in enumerate(pieces):
            if index % 2:
                expression += rf"({NUMBER})" if piece.startswith("$&") else r"(\S+)"
            else:
                expression += "".join(r"\s*" if chunk.isspace() else re.escape(chunk)
                                      for chunk in re.split(r"(\s+)", piece) if chunk)
        patterns.append((re.compile(rf"^\s*{expression}\s*$"), names, flag))
    return patterns


def printed_names(deck):
    names = []
    for line in re.findall(r"^\s*print\s+(.+)$", deck, flags=re.M):
        names += line.split()
    return names


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    figures: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    flags: list = field(default_factory=list)
    fault: str = ""
    netlists: str = "unknown"
    decks: str = "unknown"
    started: str = ""
    views: str = ""


def _number(name, text):
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"figure {name} reads '{text}', not a number")
    return float(text)


def parse_signoff(text, bench):
    """Figures and rows from what signoff sim printed for one bench."""
    outcome = Outcome()
    seen = False
    for line in text.splitlines():
        if match := re.match(rf"^{re.escape(bench)} (\S+)(?: [^:]*)?: (.*)$", line):
            seen = True
            tail = match.group(2)
            if not re.match(r"^\w+=", tail):
                outcome.fault = tail
                continue
            for part in tail.split(", "):
                name, equals, value = part.partition("=")
                if not equals or not re.fullmatch(r"\w+", name):
                    raise ValueError(f"garbled figure '{part}' in: {line}")
                if value == "none":
                    outcome.flags.append(f"{name} printed no number")
                    continue
                outcome.figures.append((name, _number(name, value)))
        elif match := re.match(r"^Not a sign-off\. (.*); runs in ", line):
            outcome.views = match.group(1)
        elif match := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            status = match.group(2).replace(" on the schematic", "")
            if status not in ("met", "missed", "measured", "not measured"):
                raise ValueError(f"row {match.group(1)} has status '{status}'")
            outcome.rows.append((match.group(1), status, match.group(3)))
    if not seen and not outcome.fault:
        outcome.fault = "signoff printed no line for the bench"
    outcome.flags += [f"row {name} not measured" for name, status, _ in outcome.rows if status == "not measured"]
    return outcome


def parse_block(text, deck, returncode=0):
    """Figures that a block deck prints, and its own error lines."""
    outcome = Outcome()
    patterns = echo_patterns(deck)
    printed = printed_names(deck)
    counts = {}
    found = []
    for line in text.splitlines():
        if match := re.match(rf"^(\w+) = ({NUMBER})$", line.strip()):
            if match.group(1) in printed:
                found.append((match.group(1), float(match.group(2))))
            continue
        for pattern, names, flag in patterns:
            if match := pattern.match(line):
                if flag:
                    outcome.flags.append(line.strip())
                else:
                    for name, value in zip(names, match.groups()):
                        found.append((name, _number(name, value)))
                break
        else:
            # A measure that finds no crossing is reported as an error, and the
            # decks preset and check every such measure themselves.
            if re.match(r"\s*error: measure", line, flags=re.I):
                continue
            if re.search(r"timestep too small|simulation\(s\) aborted|^\s*error", line, flags=re.I):
                outcome.fault = outcome.fault or line.strip()
    for name, _ in found:
        counts[name] = counts.get(name, 0) + 1
    index = {}
    for name, value in found:
        if counts[name] > 1:
            index[name] = index.get(name, 0) + 1
            name = f"{name}.{index[name]}"
        outcome.figures.append((name, value))
    values = dict(outcome.figures)
    if values.get("failed", 0) != 0 or values.get("pass", 1) == 0:
        outcome.flags.append(f"failed = {values.get('failed', 0):g}, pass = {values.get('pass', 1):g}")
    missing = [name for name in printed if not any(found_name == name for found_name, _ in found)]
    if returncode:
        outcome.fault = outcome.fault or f"ngspice exited with {returncode}"
    elif missing and not outcome.fault:
        outcome.fault = "no value printed for " + ", ".join(missing)
    return outcome


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Job:
    corner: str
    bench: str
    block: bool

    @property
    def log(self):
        if self.block:
            return WORK / self.corner / f"{self.bench}.log"
        return OUT / self.corner / f"{self.bench}.log"


def all_jobs():
    jobs = []
    for name, *_ in CROSSINGS:
        jobs += [Job(name, bench, False) for bench in CIRCUIT_BENCHES[name]]
        jobs += [Job(name, deck, True) for deck in BLOCK_DECKS]
    return jobs


def fingerprint(root, patterns):
    """Short digest of the files that match the patterns."""
    paths = [path for pattern in patterns for path in root.glob(pattern)]
    digest = hashlib.sha1()
    for path in sorted(paths):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:10]


def run_job(job, config, schematic=False):
    netlists = fingerprint(ROOT, ["spice/*.sp", "build/seq/ermsha_seq.sp"])
    decks = fingerprint(ROOT, ["benches/*.sp", "benches/*.inc", "benches/blocks/*.sp"])
    stamp = f"# netlists {netlists}, decks {decks}, started {time.strftime('%H:%M:%S UTC', time.gmtime())}\n"
    if job.block:
        folder = ROOT / WORK / job.corner
        folder.mkdir(parents=True, exist_ok=True)
        # Hand runs get num_threads=1 as signoff's runs do, or each ngspice takes two cores
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        deck = rewrite_corner((ROOT / BLOCKS / f"{job.bench}.sp").read_text(), job.corner)
        (folder / f"{job.bench}.sp").write_text(deck)
        command = ["ngspice", "-b", f"{job.bench}.sp"]
        environment = dict(os.environ, PDK="ihp-sg13g2")
        cwd = folder
    else:
        out = OUT / job.corner / job.bench
        command = ["signoff", "sim", str(config), job.bench, "--corner", job.corner,
                   "--out", str(out), "-j", "1"] + ["--schematic"] * schematic
        environment, cwd = None, ROOT
    done = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)
    (ROOT / job.log).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / job.log).write_text(stamp + done.stdout + done.stderr + f"\nexit {done.returncode}\n")
    return done.returncode


def outcome_of(job):
    path = ROOT / job.log
    if not path.exists():
        return None
    text = path.read_text()
    if job.block:
        returncode = int(re.search(r"\nexit (-?\d+)\n$", text).group(1))
        outcome = parse_block(text, (ROOT / WORK / job.corner / f"{job.bench}.sp").read_text(), returncode)
    else:
        outcome = parse_signoff(text, job.bench)
    if stamp := re.match(r"# netlists (\w+),(?: decks (\w+),)? started (.+)\n", text):
        outcome.netlists, outcome.decks, outcome.started = stamp.groups(default="unknown")
    return outcome


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def format_value(value):
    if value == 0 or 1e-3 <= abs(value) < 1e6:
        return f"{value:.6g}"
    return f"{value:.4e}"


def summary_lines(jobs, cpu_seconds=None, started=None):
    lines = ["# crossing        bench      figure                        value"]
    problems = []
    versions = {"netlists": {}, "decks": {}}
    for job in jobs:
        outcome = outcome_of(job)
        head = f"{job.corner:<17} {job.bench:<10}"
        if outcome is None:
            lines.append(f"{head} {'status':<29} not run")
            continue
        for name, value in outcome.figures:
            lines.append(f"{head} {name:<29} {format_value(value)}")
        for name, status, text in outcome.rows:
            lines.append(f"{head} {'row ' + name:<29} {status}: {text}")
        for flag in outcome.flags:
            lines.append(f"{head} {'flag':<29} {flag}")
            problems.append(f"{job.corner} {job.bench}: {flag}")
        versions["netlists"].setdefault(outcome.netlists, []).append(f"{job.corner} {job.bench}")
        versions["decks"].setdefault(outcome.decks, []).append(f"{job.corner} {job.bench}")
        where = f"on netlists {outcome.netlists}, decks {outcome.decks}, started {outcome.started or 'unknown'}"
        if outcome.views:
            lines.append(f"{head} {'views':<29} {outcome.views}")
        if outcome.fault:
            lines.append(f"{head} {'status':<29} failed {where}: {outcome.fault}")
            problems.append(f"{job.corner} {job.bench}: failed: {outcome.fault}")
        else:
            lines.append(f"{head} {'status':<29} ran {where}")
    # A netlist or deck edited during a run leaves its jobs on different versions
    for kind, seen in versions.items():
        if len(seen) > 1:
            lines += [f"# {kind} {version}: {', '.join(names)}" for version, names in seen.items()]
            problems.append(f"the jobs ran on {len(seen)} versions of the {kind}")
    if started is not None:
        lines.append(f"# started {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(started))}")
    if cpu_seconds is not None:
        lines.append(f"# cpu {cpu_seconds:.0f} s over the jobs of this invocation")
    return lines, problems


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermsha.crossings")
    parser.add_argument("--corner", help="only these crossings, with commas between them")
    parser.add_argument("--bench", help="only these benches or block decks, with commas between them")
    parser.add_argument("-j", type=int, default=1, help="runs at once")
    parser.add_argument("--schematic", action="store_true", help="schematics even where the configuration names a layout")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    config = write_config(ROOT, OUT / "ermsha.toml")
    if not (ROOT / "build/seq/ermsha_seq.sp").exists():
        sys.exit("build/seq/ermsha_seq.sp is missing; run make seq first")

    jobs = all_jobs()
    chosen = [job for job in jobs
              if (not args.corner or job.corner in args.corner.split(","))
              and (not args.bench or job.bench in args.bench.split(","))]
    chosen.sort(key=lambda job: RUN_ORDER.index(job.bench))
    if not chosen:
        sys.exit("no crossing and bench match the filters")

    started = time.time()
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        list(pool.map(lambda job: run_job(job, config, args.schematic), chosen))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    lines, problems = summary_lines(jobs, cpu_seconds, started)
    (ROOT / OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if problems:
        print("\nflagged or failed:\n  " + "\n  ".join(problems), file=sys.stderr)
    failed = []
    for job in chosen:
        outcome = outcome_of(job)
        if outcome is None or outcome.fault:
            failed.append(f"{job.corner} {job.bench}: {outcome.fault if outcome else 'no log'} (see {job.log})")
    if failed:
        print("\nfailed simulations:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

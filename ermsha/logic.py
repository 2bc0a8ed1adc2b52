# ============================================================================
# ermsha/logic.py  sequencer testbench and reset test in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ermsha_seq.sv", ROOT / "model" / "ermsha_model.sv"]
BENCHES = ROOT / "benches" / "logic"
PARAMS = ROOT / "model" / "nominal.params"
TIMEOUT = 600

# Testbench and the figure that it prints
RUNS = [("ermsha_logic_tb", "failures"), ("ermsha_reset_tb", "unknown_outputs")]


class LogicError(RuntimeError):
    """A testbench that does not compile, run to its end or print its figure."""


def figure(log: str, name: str) -> int:
    """The count printed as "name = N", which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise LogicError(f"the log holds {len(found)} lines '{name} = N' instead of one")
    return int(found[0])


def run_bench(top: str, folder: Path) -> str:
    binary = folder / f"{top}.vvp"
    sources = [str(path) for path in SOURCES + [BENCHES / f"{top}.sv"]]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog {top}: " + " ".join(result.stderr.split())[:400])

    try:
        result = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"vvp {top} ran over {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp {top} exited with {result.returncode} (see {top}.log)")
    return log


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(PARAMS, folder / "model.params")
        for top, name in RUNS:
            print(f"{name} = {figure(run_bench(top, folder), name)}", flush=True)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

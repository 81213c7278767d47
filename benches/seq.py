#!/usr/bin/env python3
# ------------------------------------------------------------------
# seq.py: Icarus run of the sequencer's self-checking bench
# ------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "reset_unknowns", "checks")
END = "end of ook_seq_tb"


class BenchError(Exception):
    pass


def parse(log):
    if END not in log:
        raise BenchError(f"the bench did not finish (no '{END}')")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S*)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} is not a count: {found[0]!r}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError("the bench compared nothing (checks = 0)")
    return figures


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ook_seq_tb.vvp"
    image.unlink(missing_ok=True)

    build = subprocess.run(["make", "-s", "--no-print-directory", "seq-image", f"SEQ_IMAGE={image}"],
                           cwd=ROOT, capture_output=True, text=True)
    (folder / "seq_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"Icarus could not build the bench; see {folder / 'seq_build.log'}")

    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / "seq.log").write_text(log)
    if sim.returncode != 0:
        raise BenchError(f"vvp exit code {sim.returncode}; see {folder / 'seq.log'}")
    return parse(log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.folder:
        sys.exit("seq.py: no run folder (give one, or run through signoff)")
    try:
        figures = run(Path(args.folder).resolve())
    except BenchError as err:
        sys.exit(f"seq.py: {err}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()

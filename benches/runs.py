# ----------------------------------------------------------------------------------------------
# runs.py: deck assembly and ngspice runs of command benches
# ----------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
# Hold numpy's and scipy's libraries to one thread, because the corners' benches share the cores.
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import pa_measure  # noqa: E402

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open", re.M)
CODES = range(16)


class RunError(Exception):
    """A simulation or a measurement that failed: the bench must exit non-zero."""


def committed_code():
    """The trim code of benches/trim_code.spice."""
    text = (BENCHES / "trim_code.spice").read_text()
    m = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.M)
    if not m or int(m.group(1)) not in CODES:
        raise RunError("no '.param trim_code = N' with N in 0..15 in benches/trim_code.spice")
    return int(m.group(1))


def signoff_env():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; an error outside signoff."""
    try:
        return tuple(os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RunError(f"{missing} is not set; run through signoff") from None


def corner_value(name):
    """A corner's number from signoff's environment: SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VDDG, ..."""
    key = "SIGNOFF_" + name.upper()
    try:
        return float(os.environ[key])
    except KeyError:
        raise RunError(f"{key} is not set; run through signoff") from None
    except ValueError:
        raise RunError(f"{key} is not a number: {os.environ[key]!r}") from None


def deck_text(deck, header=None, netlist=None, after=None):
    """benches/DECK with absolute includes, header and cells after the title, after[name] lines added."""
    after = after or {}
    lines = []
    for line in (BENCHES / deck).read_text().splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            lines.append(f".include {(BENCHES / m.group(1)).resolve()}")
            lines += after.get(m.group(1), [])
        else:
            lines.append(line)
    first = [f".include {p}" for p in (header, netlist) if p]
    return "\n".join([lines[0]] + first + lines[1:]) + "\n"


def ngspice(folder, name, text):
    """Run folder/name.sp there, log in folder/name.log; RunError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    sim = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if sim.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {sim.returncode}"
        raise RunError(f"ngspice failed in {folder / name}.sp ({why}); see {name}.log")
    return log


def pa_figures(folder):
    """The pa post script's figures of the run in folder (pa_wave.txt, pa_scalars.txt)."""
    try:
        return pa_measure.measure(pa_measure.read_wave(os.path.join(folder, "pa_wave.txt")),
                                  pa_measure.read_scalars(os.path.join(folder, "pa_scalars.txt")))
    except pa_measure.MeasureError as err:
        raise RunError(f"{folder}: {err}") from None

#!/usr/bin/env python3
# ------------------------------------------------------------------
# seq_power.py: the sequencer's supply power by state
# ------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runs  # noqa: E402
from runs import RunError  # noqa: E402

NETLIST = "../build/netlist/ook_seq.spice"
POWERS = ("p_on_mw", "p_ramp_mw", "p_pd_mw")

# outputs at mid-clock in each state, and whether high
STATES = (
    ("pd_pdg_v", True), ("pd_seg0_v", False), ("hold_bleed_v", True),
    ("key_pdg_v", False), ("key_bleed_v", False), ("key_seg0_v", False),
    ("ramp_seg0_v", True), ("ramp_seg1_v", False), ("ramp_seg15_v", False),
    ("on_seg15_v", True), ("on_end_seg15_v", True), ("on_pdg_v", False),
)


def measures(log):
    # Keep the first value of each name. ngspice prints the measures again after the control block,
    # the parameter ones then as "failed".
    values = {}
    for name, text in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", log, re.M):
        name = name.lower()
        if name in values:
            continue
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
    return values


def figures(log, vddl):
    values = measures(log)
    wanted = POWERS + tuple(name for name, _ in STATES)
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RunError(f"no value for {', '.join(missing)}")
    wrong = [name for name, high in STATES if (values[name] > 0.9 * vddl) != high
             or (values[name] < 0.1 * vddl) == high]
    if wrong:
        raise RunError("the sequencer did not pass through its states: "
                       + ", ".join(f"{name} = {values[name]:.3f} V" for name in wrong))
    for name in POWERS:
        if values[name] <= 0:
            raise RunError(f"{name} = {values[name]} is no power drawn")
    return {name: values[name] for name in POWERS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", help="another gate netlist of ook_seq, such as the routed one")
    args = parser.parse_args()
    try:
        header, _, folder = runs.signoff_env()
        vddl = runs.corner_value("vddl")
        cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        text = runs.deck_text("seq_power.spice", header, None, after={NETLIST: [f".include {cells}"]})
        if args.netlist:
            built = str((runs.BENCHES / NETLIST).resolve())
            text = text.replace(f".include {built}\n", f".include {Path(args.netlist).resolve()}\n")
        log = runs.ngspice(folder, "seq_power", text)
        values = figures(log, vddl)
    except (RunError, KeyError) as err:
        sys.exit(f"seq_power: {err}")
    for name in POWERS:
        print(f"{name} = {values[name]:.5f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------
# wake_long.py: the wake through the first key-on, at tt
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

# The run goes on through the hold-off, the key and the first ramp steps. The sign-off leaves these to
# the seq bench, because 240 ns of transistors takes long.
CONTROL = """.control
set num_threads=1
save v(vdds) v(vddl) v(pd_int) v(resetb_max) v(segg_max) v(xpa.g) v(vmod) v(pdg) v(bleed) v(seg0) v(seg1) v(xseq.xcells.reset_n)
tran 10p 240n 0 20p

* the supply's rise, as in the wake bench
let vdds_share = v(vdds)/v(vddl)
meas tran t_vdds_low_s when v(vdds)=0.3 rise=1
meas tran t_vdds_up_s when vdds_share=0.9 rise=1
let resetb_share = v(resetb_max)/v(vdds)
meas tran resetb_share_max max resetb_share from=$&t_vdds_low_s to=$&t_vdds_up_s

* release, hold-off, key and the first steps
meas tran t_pd_int_fall_s when v(pd_int)=0.5*v(vddl) fall=1
meas tran t_reset_release_s when v(xseq.xcells.reset_n)=0.5*v(vdds) rise=1 from=$&t_vdds_up_s
meas tran t_bleed_on_s when v(bleed)=0.5*v(vdds) rise=1
meas tran t_key_s when v(pdg)=0.5*v(vdds) fall=1 from=$&t_reset_release_s
meas tran t_bleed_off_s when v(bleed)=0.5*v(vdds) fall=1 from=$&t_bleed_on_s
meas tran t_seg0_s when v(seg0)=0.5*v(vdds) rise=1 from=$&t_key_s
meas tran t_seg1_s when v(seg1)=0.5*v(vdds) rise=1 from=$&t_key_s
meas tran g_before_key_max_v max v(xpa.g) from=8n to=$&t_key_s
meas tran seg_before_key_max_v max v(segg_max) from=8n to=$&t_key_s
meas tran vmod_key_v find v(vmod) at=$&t_key_s
meas tran g_after_key_max_v max v(xpa.g) from=$&t_key_s to=240n
meas tran vmod_end_v find v(vmod) at=240n
let holdoff_clocks = (t_key_s - t_reset_release_s)/15.625n
let key_to_seg0_clocks = (t_seg0_s - t_key_s)/15.625n
let vmod_key_mv = vmod_key_v*1e3
print holdoff_clocks key_to_seg0_clocks vmod_key_mv
.endc
"""


EXPECTED = re.findall(r"^meas tran (\w+)", CONTROL, re.M) + ["holdoff_clocks", "key_to_seg0_clocks", "vmod_key_mv"]


class DeckError(Exception):
    pass


# the wake run's deck with its control block replaced
def long_deck(text):
    start = text.find(".control")
    end = text.find(".endc", start)
    if start < 0 or end < 0:
        raise DeckError("the wake run's deck has no control block")
    if "xseq" not in text.lower() or not re.search(r"^Bresetb ", text, re.M):
        raise DeckError("the wake run's deck has no sequencer or no reset-pin probe")
    return text[:start] + CONTROL + text[end + len(".endc"):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the wake through the first key-on, from a wake run's deck")
    parser.add_argument("run", type=Path, help="the wake bench's run folder at tt (holds run.sp)")
    args = parser.parse_args(argv)
    try:
        deck = long_deck((args.run / "run.sp").read_text())
    except (OSError, DeckError) as error:
        print(f"wake_long: {error}", file=sys.stderr)
        return 1
    (args.run / "wake_long.sp").write_text(deck)
    (args.run / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    with open(args.run / "wake_long.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "wake_long.sp"], cwd=args.run, stdout=log, stderr=subprocess.STDOUT)
    text = (args.run / "wake_long.log").read_text()
    figures = re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)
    failed = re.search(r"^\s*Error", text, re.M)
    for name, value in figures:
        print(f"{name} = {value}")
    missing = sorted(set(EXPECTED) - {name for name, _ in figures})
    if missing:
        print(f"wake_long: no value for {', '.join(missing)}", file=sys.stderr)
    if done.returncode or failed or missing:
        print(f"wake_long: the run failed, see {args.run / 'wake_long.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

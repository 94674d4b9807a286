#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# sim_time.py: frames and T_f of each whole-macro run of a signoff run
# ------------------------------------------------------------------------------------------
"""Print, for each whole-macro bench and corner that a `signoff run` simulated, the simulated
time in frames (1 us each), the run's wall time and T_f (wall minutes per simulated frame).

Reads OUT/spec/BENCH/CORNER/{run.sp,run.log,run.log.cmd} under signoff's output folder
(default build/signoff/aub_predictive_sar). The simulated time is the deck's sim_us measure
(its .tran stop time; a run that stopped early has none); the wall time is ngspice's 'Total
elapsed time', or else from run.log.cmd (written when the run starts) to the last write of
run.log. Exits non-zero when no whole-macro run is found.
Usage: python3 tools/sim_time.py [OUT]
"""
import re
import sys
from pathlib import Path

MACRO = ["sine", "dc_levels", "ripple", "ripple_mismatch", "startup", "reset_midframe", "transition", "power"]


def simulated_us(log):
    """The deck's stop time in us (its sim_us measure), and whether the run reached its end."""
    m = re.search(r"^\s*sim_us\s*=\s*([0-9.eE+-]+)", log, re.M)
    done = re.search(r"^\s*bench_done\s*=\s*1", log, re.M) is not None
    return (float(m.group(1)) if m else None), done


def wall_minutes(log, log_path, cmd_path):
    """ngspice's own 'Total elapsed time', else the files' times (run.log.cmd is written first)."""
    m = re.findall(r"Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)", log)
    if m:
        return float(m[-1]) / 60
    return (log_path.stat().st_mtime - cmd_path.stat().st_mtime) / 60


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/signoff/aub_predictive_sar")
    rows = []
    for bench in MACRO:
        for folder in sorted((out / "spec" / bench).glob("*")):
            log, cmd = folder / "run.log", folder / "run.log.cmd"
            if not (log.is_file() and cmd.is_file()):
                continue
            text = log.read_text(errors="replace")
            wall_min = wall_minutes(text, log, cmd)
            us, done = simulated_us(text)
            rows.append((bench, folder.name, us, done, wall_min))
    if not rows:
        print(f"sim_time: no whole-macro run under {out}", file=sys.stderr)
        return 1
    print(f"{'bench':16} {'corner':10} {'frames':>7} {'wall min':>9} {'T_f min/frame':>14}")
    total_frames = 0.0
    for bench, corner, us, done, wall in rows:
        if us:
            total_frames += us
        frames = f"{us:7.2f}" if us else "      ?"
        tf = f"{wall / us:14.2f}" if us else "             ?"
        note = "" if done else "  (did not reach its end)"
        print(f"{bench:16} {corner:10} {frames} {wall:9.1f} {tf}{note}")
    print(f"frames simulated in all: {total_frames:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

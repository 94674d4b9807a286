# ----------------------------------------------------------------------------
# benchkit.py: what the command benches (benches/offset.py, benches/stability.py) share
# ----------------------------------------------------------------------------
"""Failing loudly, reading signoff's environment, and the ideal phases with their complements."""
import os
import sys

# the complement of each ideal phase: NAMEb = vdd - NAME
COMPLEMENTS = "\n".join(f"b{n}b {n}b 0 v = {{vdd}}-v({n})"
                        for n in ("phi1e", "phi1d", "phi1", "phise", "phis", "phi2", "init", "c1", "c2"))

# the track-and-hold's ideal phases of benches/th_tran.sp: a reset frame, then frames of period F
# (parameters T, F and tr of the deck), with their complements
TH_PHASES = """\
vphi1e phi1e 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-1.6n} {F})
vphi1d phi1d 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-0.9n} {F})
vphi1  phi1  0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {10*T-0.6n} {F})
vphise phise 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {11*T-1.6n} {F})
vphis  phis  0 pulse(0 {vdd} {F+10*T+2.5n} {tr} {tr} {T-1.6n} {F})
vphi2  phi2  0 pulse({vdd} 0 {F} {tr} {tr} {11*T+2.4n} {F})
vinit  init  0 pwl(0 {vdd} {F} {vdd} {F+tr} 0)
vc1r c1r 0 pulse(0 {vdd} {F+1.5n} {tr} {tr} {T/2-2.1n} {T})
vc2r c2r 0 pulse(0 {vdd} {F+T/2+0.5n} {tr} {tr} {T/2-1.1n} {T})
vtrk trk 0 pulse(0 1 {F} {tr} {tr} {10*T-0.2n} {F})
bc1 c1 0 v = v(c1r)*v(trk)
bc2 c2 0 v = v(c2r)*v(trk)
""" + COMPLEMENTS


class Bench:
    """A command bench's name, for its failure messages."""

    def __init__(self, name):
        self.name = name

    def fail(self, msg):
        print(f"{self.name}: FAIL: {msg}", file=sys.stderr)
        sys.exit(1)

    def env(self, name):
        v = os.environ.get(name)
        if not v:
            self.fail(f"{name} is not set (run through signoff)")
        return v

    def ngspice(self, workdir, name, text, timeout):
        """Write the deck NAME.sp in workdir, run ngspice on it and keep its log as NAME.log.
        A time-out or a non-zero exit fails the bench; the log is returned for its own checks."""
        import subprocess
        path = os.path.join(workdir, name + ".sp")
        with open(path, "w") as f:
            f.write(text)
        try:
            p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                               text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            self.fail(f"{name}: ngspice timed out")
        log = p.stdout + p.stderr
        with open(os.path.join(workdir, name + ".log"), "w") as f:
            f.write(log)
        if p.returncode != 0:
            self.fail(f"{name}: ngspice exited with {p.returncode}; see {name}.log")
        return log

# ----------------------------------------------------------------------------
# benchkit.py: what the command benches (benches/offset.py, benches/stability.py) share
# ----------------------------------------------------------------------------
"""Failing loudly, reading signoff's environment, and the ideal phases' complements."""
import os
import sys

# the complement of each ideal phase: NAMEb = vdd - NAME
COMPLEMENTS = "\n".join(f"b{n}b {n}b 0 v = {{vdd}}-v({n})"
                        for n in ("phi1e", "phi1d", "phi1", "phise", "phis", "phi2", "init", "c1", "c2"))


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

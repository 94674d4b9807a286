"""The datasheet's plots (doc/*.png), each naming the run it was drawn from.

  model_spectrum.png   output spectrum of the real-number model: FFT of the 4096 codes of
                       `make model`'s -1 dBFS sine at bin 1843 (build/model/sine.codes)
  model_inl_dnl.png    code-density INL and DNL of the model's ramp (build/model/ramp.codes)
  loop_hold.png        track-and-hold loop gain and phase in the hold configuration, differential
                       and common mode, at typ: the stability bench's loop_hold.txt in the signoff
                       run folder (extracted th_core, bias block from its schematic)

The layout picture doc/th_core_layout.png is drawn by layout/th_core.py; it is checked here, not
redrawn. matplotlib is required: a missing package fails this script, no plot is skipped.

  python3 tools/plots.py --signoff-build build/signoff --model-build build/model \
      [--run "CI run of ..."] [--model-run "make model of ..."] --out doc
"""

import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aub_sar import model  # noqa: E402
from aub_sar.sndr import sndr_db  # noqa: E402

SAMPLES = 4096
BIN = 1843
RAMP_SAMPLES = 16384
FS_HZ = 1e6          # 1 MS/s
FULL_SCALE_CODES = 512.0  # a full-scale sine's amplitude in codes (10 bits, differential)


class PlotError(Exception):
    pass


def need_matplotlib():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this Python: "
                        f"{sys.executable} -m pip install matplotlib")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


# ---------------------------------------------------------------------------- readers
def read_loop(path):
    """The stability bench's loop_<cfg>.txt (ngspice wrdata of tdb tph cdb cph): eight columns,
    each vector after its frequency. Returns f, differential dB and deg, common-mode dB and deg."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 8:
            raise PlotError(f"{path}:{number}: {len(words)} columns, 8 expected (f tdb f tph f cdb f cph)")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not (values[0] == values[2] == values[4] == values[6]):
            raise PlotError(f"{path}:{number}: the four frequency columns differ")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")
    a = np.array(rows)
    return a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def read_printed(path, names):
    """Figures `name = value` printed by a bench (its command.log or post.log); each of `names`
    must be there, once."""
    path = Path(path)
    found = {}
    for line in path.read_text().splitlines():
        m = _FIG.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise PlotError(f"{path}: {m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(f"{path}: not printed: {', '.join(missing)}")
    return found


def spectrum_dbfs(codes):
    """One-sided amplitude spectrum in dB relative to a full-scale sine (512 codes peak)."""
    x = np.asarray(codes, float)
    x = x - x.mean()
    amp = np.abs(np.fft.rfft(x)) * 2 / len(x)
    amp[0] = amp[0] / 2
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(np.maximum(amp, 1e-12) / FULL_SCALE_CODES)
    return np.arange(len(db)) * FS_HZ / len(x), db


def file_date(path):
    """A file's modification time in UTC, as the datasheet names a run by default."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    t = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M UTC")


# ---------------------------------------------------------------------------- plots
def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def plot_spectrum(plt, sine, out, run):
    codes = model.read_codes(sine, SAMPLES)
    f, db = spectrum_dbfs(codes)
    sndr = sndr_db(codes - np.mean(codes), BIN)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
    ax.plot(f / 1e6, db, lw=0.6, color="C0")
    ax.set_xlim(0, FS_HZ / 2e6)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency (MHz), fs = 1 MS/s")
    ax.set_ylabel("dBFS")
    ax.set_title(f"Real-number model: -1 dBFS sine, bin {BIN} of {SAMPLES} samples (no window)\n"
                 f"SNDR {sndr:.1f} dB")
    footer(fig, f"model: {run}")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)
    return sndr


def plot_inl_dnl(plt, ramp, out, run):
    codes = model.read_codes(ramp, RAMP_SAMPLES)
    inl, dnl = model.inl_dnl(codes)
    k = np.arange(1, len(dnl) + 1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=90, sharex=True)
    a1.plot(k, inl, lw=0.6, color="C0")
    a1.set_ylabel("INL (LSB)")
    a1.set_title(f"Real-number model: code-density INL and DNL of a ramp, {RAMP_SAMPLES} samples\n"
                 f"max |INL| {np.max(np.abs(inl)):.2f} LSB, max |DNL| {np.max(np.abs(dnl)):.2f} LSB")
    a2.plot(k, dnl, lw=0.6, color="C1")
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code")
    a2.set_xlim(0, 1023)
    footer(fig, f"model: {run}")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def plot_loop_hold(plt, folder, out, run):
    folder = Path(folder)
    f, tdb, tph, cdb, cph = read_loop(folder / "loop_hold.txt")
    printed = read_printed(folder / "command.log",
                           ["pm_hold_deg", "ugf_hold_mhz", "cm_pm_hold_deg", "ugf_cm_hold_mhz"])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.0), dpi=90, sharex=True)
    a1.semilogx(f, tdb, lw=0.9, label="differential")
    a1.semilogx(f, cdb, lw=0.9, label="common mode")
    a1.axhline(0, color="0.5", lw=0.5)
    a1.set_ylabel("loop gain (dB)")
    a1.legend(loc="lower left", fontsize=7)
    a1.set_title("Track-and-hold loops in hold at typ: phase margin, differential "
                 f"{printed['pm_hold_deg']:.1f} deg\nat {printed['ugf_hold_mhz']:.1f} MHz, "
                 f"common mode {printed['cm_pm_hold_deg']:.1f} deg at "
                 f"{printed['ugf_cm_hold_mhz']:.1f} MHz")
    a2.semilogx(f, tph, lw=0.9)
    a2.semilogx(f, cph, lw=0.9)
    a2.axhline(-180, color="0.5", lw=0.5)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    for x in (printed["ugf_hold_mhz"] * 1e6, printed["ugf_cm_hold_mhz"] * 1e6):
        for a in (a1, a2):
            a.axvline(x, color="0.6", lw=0.5, ls=":")
    footer(fig, f"extracted th_core, bias from its schematic; stability bench, {run}")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)
    return printed


def main(argv=None):
    p = argparse.ArgumentParser(prog="plots.py", description=__doc__.splitlines()[0])
    p.add_argument("--signoff-build", required=True, help="signoff's build folder (build/signoff)")
    p.add_argument("--model-build", required=True, help="make model's folder (build/model)")
    p.add_argument("--run", default="", help="the signoff run's name, printed on its plots "
                   "(default: the folder and its report's date)")
    p.add_argument("--model-run", default="", help="the model run's name, printed on its plots "
                   "(default: the folder and its codes' date)")
    p.add_argument("--out", default="doc")
    args = p.parse_args(argv)
    out = Path(args.out)
    try:
        plt = need_matplotlib()
        layout = out / "th_core_layout.png"
        if not layout.is_file():
            raise PlotError(f"{layout} is missing (layout/th_core.py draws it: make layout_gds)")
        mb = Path(args.model_build)
        report = Path(args.signoff_build) / "aub_predictive_sar" / "report.json"
        run = args.run or f"signoff run in {args.signoff_build} (report of {file_date(report)})"
        model_run = args.model_run or (f"make model with model/typ.params in {args.model_build} "
                                       f"(codes of {file_date(mb / 'sine.codes')})")
        sndr = plot_spectrum(plt, mb / "sine.codes", out / "model_spectrum.png", model_run)
        inl, dnl = plot_inl_dnl(plt, mb / "ramp.codes", out / "model_inl_dnl.png", model_run)
        stab = Path(args.signoff_build) / "aub_predictive_sar" / "spec" / "stability" / "typ"
        printed = plot_loop_hold(plt, stab, out / "loop_hold.png", run)
    except (OSError, ValueError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {out}/model_spectrum.png (SNDR {sndr:.2f} dB), {out}/model_inl_dnl.png "
          f"(INL {inl:.3f}, DNL {dnl:.3f} LSB), {out}/loop_hold.png "
          f"(pm_hold {printed['pm_hold_deg']} deg)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

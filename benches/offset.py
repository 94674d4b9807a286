#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py: input-referred offset of the comparator path, one mismatch sample per call
# ----------------------------------------------------------------------------
"""offset: input-referred offset of the comparator path, one mismatch sample per call.

A command bench: comparator (bisection on preamp and latch), DAC residual at code 512, and the
track-and-hold + DAC frame at zero input, summed and referred to the input.
Usage: python3 benches/offset.py [--without-th] (the DAC deck's residual in place of the T/H's).
"""
import os
import re
import sys

LSB = 1.0 / 1024
T = 71.43e-9
TH_FRAMES = 1  # frames after the reset frame (2 gave a 6 uV change at typ)
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from aub_sar.benchkit import TH_PHASES, Bench  # noqa: E402

_bench = Bench("offset")
fail = _bench.fail
env = _bench.env


def run_deck(workdir, name, text):
    """Write and run one ngspice deck; return its stdout. Any error fails the bench."""
    log = _bench.ngspice(workdir, name, text, 1800)
    # A failed DC operating point is accepted only when ngspice's transient operating point
    # then succeeds (the DAC's bottom plates and bootstrap nodes float at DC until the
    # sampling phase defines them); any other failure, error or step trouble fails the bench.
    tran_op_ok = "transient op finished successfully" in log.lower()
    for line in log.splitlines():
        l = line.lower()
        stepping = "stepping failed" in l
        if stepping and tran_op_ok:
            continue
        if "error" in l or "timestep too small" in l or "failed" in l or "abort" in l:
            fail(f"{name}: ngspice reported '{line.strip()}'; see {name}.log")
    return log


def figure(log, name, deck):
    """The last 'name = number' line; a missing one fails the bench."""
    vals = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*" + NUM + r"\s*$", log, re.M)
    if not vals:
        fail(f"{deck}: measure {name} missing")
    return float(vals[-1])


def comparator_deck(header, netlist):
    # Bisection over +-20 mV, 14 steps -> 2.4 uV resolution. Each step: operating point at the
    # trial input with the strobe low (precharge), strobe rises at 10 ns, q read at 25 ns.
    return f"""* offset: preamp + latch transition search (bisection, one mismatch sample)
.include {header}
.include {netlist}
.param vos = 0
vdp  vdda 0 {{vdd}}
ib   ib 0 dc 10u
vid  vid 0 dc {{vos}}
ein  inp 0 vol = '0.30 + 0.5*v(vid)'
ein2 inn 0 vol = '0.30 - 0.5*v(vid)'
vst  strobe 0 pulse(0 {{vdd}} 10n 0.2n 0.2n 30n 100n)
xpre inp inn op on ib vdda 0 preamp
xlat op on strobe q qb rdy vdda 0 latch
.option method=gear reltol=1e-4
.save v(q) v(rdy) v(vdda)
.control
* shell variables ($lo, $hi, ...) are global; each tran makes a new current plot
set lo = -0.02
set hi = 0.02
set bad = 0
alterparam vos = -20m
reset
tran 0.1n 25n
meas tran qlo find v(q) at=25n
meas tran rlo find v(rdy) at=25n
meas tran vs find v(vdda) at=25n
let hv = vs / 2
set h = "$&hv"
if qlo gt $h
  set bad = 1
end
if rlo lt $h
  set bad = 1
end
alterparam vos = 20m
reset
tran 0.1n 25n
meas tran qhi find v(q) at=25n
meas tran rhi find v(rdy) at=25n
if qhi lt $h
  set bad = 1
end
if rhi lt $h
  set bad = 1
end
repeat 14
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vos = $mid
  reset
  tran 0.1n 25n
  meas tran qm find v(q) at=25n
  meas tran rm find v(rdy) at=25n
  if rm lt $h
    set bad = 1
  end
  if qm gt $h
    set hi = $mid
  else
    set lo = $mid
  end
end
let vos_comp = ($lo + $hi) / 2
echo "bracket_or_unresolved = $bad"
echo "vos_comp = $&vos_comp"
.endc
.end
"""


def dac_deck(header, netlist, vdd):
    # Phases: samp and sampt from 1 ns; sampt falls at 2.5 T (a falling clock edge), samp at
    # 3 T, sampb rises at 3 T + 1 ns. Codes: 512 in cycle 3, 0 in cycle 4, 1023 in cycle 5.
    t3, t4, t5, t6 = 3 * T, 4 * T, 5 * T, 6 * T
    lines = []
    for side, name in (("p", "code_p"), ("n", "code_n")):
        for i in range(9, -1, -1):
            levels = []
            for d in (512, 0, 1023):
                b = (d >> i) & 1
                if side == "n":
                    b = 1 - b
                levels.append(vdd * b)
            pts = [(0, levels[0]), (t4, levels[0]), (t4 + 0.1e-9, levels[1]),
                   (t5, levels[1]), (t5 + 0.1e-9, levels[2])]
            pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)
            lines.append(f"v{name}{i} {name}{i} 0 pwl({pwl})")
    codes = "\n".join(lines)
    cp = " ".join(f"code_p{i}" for i in range(9, -1, -1))
    cn = " ".join(f"code_n{i}" for i in range(9, -1, -1))
    return f"""* offset: DAC residual at zero input (one mismatch sample)
.include {header}
.include {netlist}
vdd   vdda 0 {{vdd}}
vrp   vrp0 0 0.80
rrp   vrp0 vrefp 5
vrn   vrn0 0 0.30
rrn   vrn0 vrefn 5
vct   vcmt 0 0.30
vcm   vcm 0 0.55
vth   th0 0 0.55
rthp  th0 thp 100
rthn  th0 thn 100
vsamp  samp  0 pwl(0 0 1n 0 1.1n {{vdd}} {t3:.5e} {{vdd}} {t3 + 0.1e-9:.5e} 0)
vsampt sampt 0 pwl(0 0 1n 0 1.1n {{vdd}} {2.5 * T:.5e} {{vdd}} {2.5 * T + 0.1e-9:.5e} 0)
vsampb sampb 0 pwl(0 0 {t3 + 1e-9:.5e} 0 {t3 + 1.1e-9:.5e} {{vdd}})
vsamptb samptb 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 {2.5 * T:.5e} 0 {2.5 * T + 0.1e-9:.5e} {{vdd}})
{codes}
xdac thp thn dacp dacn vrefp vrefn vcm vcmt {cp}
+ {cn} samp sampb sampt samptb vdda 0 cdac
vdp  vdda_p 0 {{vdd}}
ib   ib 0 dc 10u
xpre dacn dacp pop pon ib vdda_p 0 preamp
.option method=gear reltol=1e-4
.save v(dacp) v(dacn)
.tran 1n {t6:.5e}
.control
run
meas tran ptop find v(dacp) at={t3 - 1e-9:.5e}
meas tran ntop find v(dacn) at={t3 - 1e-9:.5e}
meas tran p512 find v(dacp) at={t4 - 1e-9:.5e}
meas tran n512 find v(dacn) at={t4 - 1e-9:.5e}
meas tran p0 find v(dacp) at={t5 - 1e-9:.5e}
meas tran n0 find v(dacn) at={t5 - 1e-9:.5e}
meas tran p1023 find v(dacp) at={t6 - 1e-9:.5e}
meas tran n1023 find v(dacn) at={t6 - 1e-9:.5e}
let res_open = ptop - ntop
let res_512 = p512 - n512
let atten = ((p1023 - n1023) - (p0 - n0)) / (1023 / 1024)
echo "res_open = $&res_open"
echo "res_512 = $&res_512"
echo "atten = $&atten"
.endc
.end
"""


def th_frame_deck(header, netlist, th_spice, vdd, nframes):
    # one reset frame, then nframes frames at zero input; phases as in benches/th_tran.sp; code 512
    # throughout, so in cycle 0 of the next frame the top plates show the residual; preamp as load
    cp = " ".join(f"code_p{i}" for i in range(9, -1, -1))
    cn = " ".join(f"code_n{i}" for i in range(9, -1, -1))
    codes = []
    for i in range(9, -1, -1):
        b = (512 >> i) & 1
        codes.append(f"vcode_p{i} code_p{i} 0 {vdd * b:.4f}")
        codes.append(f"vcode_n{i} code_n{i} 0 {vdd * (1 - b):.4f}")
    codes = "\n".join(codes)
    meas = []
    for k in range(1, nframes + 1):
        th_at = k * 1e-6 + 13.5 * T - 1e-9
        r_at = (k + 1) * 1e-6 + T - 1e-9
        meas.append(f"meas tran hp{k} find v(thp) at={th_at:.5e}")
        meas.append(f"meas tran hn{k} find v(thn) at={th_at:.5e}")
        meas.append(f"meas tran dp{k} find v(dacp) at={r_at:.5e}")
        meas.append(f"meas tran dn{k} find v(dacn) at={r_at:.5e}")
        meas.append(f"let th_held_{k} = hp{k} - hn{k}")
        meas.append(f"let th_dac_res_{k} = dp{k} - dn{k}")
        meas.append(f'echo "th_held_{k} = $&th_held_{k}"')
        meas.append(f'echo "th_dac_res_{k} = $&th_dac_res_{k}"')
    meas = "\n".join(meas)
    tstop = (nframes + 1) * 1e-6 + T
    return f"""* offset: track-and-hold + DAC frame at zero input (one mismatch sample)
.include {header}
.include {netlist}
.include {th_spice}
.param T=71.4286n F=1u tr=0.1n
vdd vdda 0 {{vdd}}
iin 0 ibias 10u
vcm vcm 0 0.55
xb ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda 0 bias
rsp vcm vinp 50
rsn vcm vinn 50
vrp vrp0 0 0.80
rrp vrp0 vrefp 5
vrn vrn0 0 0.30
rrn vrn0 vrefn 5
{TH_PHASES}
vsampt sampt 0 pulse(0 {{vdd}} {{F+10.5*T}} {{tr}} {{tr}} {{3*T-tr}} {{F}})
vsamp  samp  0 pulse(0 {{vdd}} {{F+11*T+1n}} {{tr}} {{tr}} {{3*T-1n-tr}} {{F}})
vsampb sampb 0 pulse({{vdd}} 0 {{F+11*T}} {{tr}} {{tr}} {{3*T+1n-tr}} {{F}})
vsamptb samptb 0 pulse({{vdd}} 0 {{F+10.5*T}} {{tr}} {{tr}} {{3*T-tr}} {{F}})
{codes}
xth vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda 0 th
xdac thp thn dacp dacn vrefp vrefn vcm vcmt {cp}
+ {cn} samp sampb sampt samptb vdda 0 cdac
xpre dacn dacp pop pon ib_pre vdda 0 preamp
.option method=gear reltol=1e-4
.save v(thp) v(thn) v(dacp) v(dacn)
.tran 0.5n {tstop:.5e}
.control
run
{meas}
.endc
.end
"""


def th_residual_v(without_th, workdir, header, netlist, vdd):
    """Residual v(dacp) - v(dacn) at code 512 after a T/H + DAC frame at zero input (volts).

    One reset frame and TH_FRAMES frames of th (ideal phases) driving cdac, with the preamp as
    the DAC's load; the residual of the last frame is returned (it holds the DAC's own residual
    too, so main() uses it in place of the DAC deck's res_512). Also returns the held
    v(thp) - v(thn) of the last frame and the change of the residual from the previous frame
    (the settling of the frame-to-frame state; None with one frame, TH_FRAMES = 2 prints it).
    """
    if without_th:
        return None
    th_spice = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "th.spice")
    th_spice = os.path.normpath(th_spice)
    if not os.path.isfile(th_spice):
        fail(f"{th_spice} is missing")
    log = run_deck(workdir, "th_frame", th_frame_deck(header, netlist, th_spice, vdd, TH_FRAMES))
    k = TH_FRAMES
    res = figure(log, f"th_dac_res_{k}", "th_frame")
    held = figure(log, f"th_held_{k}", "th_frame")
    step = None
    if k > 1:
        step = res - figure(log, f"th_dac_res_{k - 1}", "th_frame")
    return res, held, step


def main():
    without_th = "--without-th" in sys.argv[1:]
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    env("SIGNOFF_SEED")

    log = run_deck(workdir, "comparator", comparator_deck(header, netlist))
    if figure(log, "bracket_or_unresolved", "comparator") != 0:
        fail("comparator: the +-20 mV bracket does not hold or a decision was unresolved")
    vos_comp = figure(log, "vos_comp", "comparator")

    log = run_deck(workdir, "dac", dac_deck(header, netlist, vdd))
    res_512 = figure(log, "res_512", "dac")
    res_open = figure(log, "res_open", "dac")
    a = figure(log, "atten", "dac")
    if not 0.5 < a < 1.0:
        fail(f"dac: attenuation {a} out of range")

    th = th_residual_v(without_th, workdir, header, netlist, vdd)
    if th is not None:
        res_th, held, step = th
        offset_v = (vos_comp + res_th) / a
        print(f"th_dac_res_mv = {res_th * 1e3:.4f}")
        print(f"th_held_mv = {held * 1e3:.4f}")
        print(f"th_res_in_mv = {(res_th - res_512) / a * 1e3:.4f}")
        if step is not None:
            print(f"th_frame_step_mv = {step * 1e3:.4f}")
    else:
        offset_v = (vos_comp + res_512) / a
        print("note: track-and-hold residual not included (--without-th)")
    print(f"vos_comp_mv = {vos_comp * 1e3:.4f}")
    print(f"dac_res_mv = {res_512 * 1e3:.4f}")
    print(f"dac_res_open_mv = {res_open * 1e3:.4f}")
    print(f"dac_atten = {a:.5f}")
    print(f"offset_lsb = {offset_v / LSB:.4f}")


if __name__ == "__main__":
    main()

"""Latch and buffer study runs: every sizing at every corner, measured by gilvar.measure."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilvar import measure  # noqa: E402

HERE = ROOT / "benches" / "studies" / "latch"
SIGNS = "++--+-+++---+--++-+-"
PERIOD = 2e-9
CLOCK_RISE = 1e-9
DIFFERENCE = 0.028
COMMON_DROP = 0.17

CORNERS = {
    "ss_hot": ("mos_ss", 1.08, 80),
    "ss_cold": ("mos_ss", 1.08, -20),
    "typical": ("mos_tt", 1.2, 27),
    "ff_cold": ("mos_ff", 1.32, -20),
}

# FIRST BUFFER, AND THE ONE WITH A NARROWER NMOS PAIR, A WIDER PMOS TAIL AND A NARROWER RESET PAIR
BUFFER_A = dict(w_bn="1u", ng_bn=1, w_bp="2u", ng_bp=1, w_bnt="2u", ng_bnt=1, w_bpt="4u", ng_bpt=2, w_hold="0.5u",
                w_i1n="0.5u", w_i1p="1u", w_i2n="1u", w_i2p="2u")
BUFFER_B = BUFFER_A | dict(w_bn="0.5u", w_bpt="8u", ng_bpt=4, w_hold="0.3u")

# Buffer C skews both inverters towards the decision's edge: the first pulls down hard, the second pulls up hard.
BUFFER_C = BUFFER_B | dict(w_bn="0.3u", w_bnt="1u", w_i1n="1u", w_i1p="0.3u", w_i2n="0.3u", w_i2p="2u")
BUFFER_LOW = dict(w_bn="2u", ng_bn=1, w_bp="1u", ng_bp=1, w_bnt="4u", ng_bnt=2, w_bpt="2u", ng_bpt=1, w_hold="0.5u",
                  w_i2n="1u", w_i2p="2u")

SIZINGS = {
    "t1": ("thesis", dict(w_in="2u", l_in="0.13u", ng_in=2, w_x="1u", l_x="0.13u", ng_x=1, w_tail="4u", ng_tail=2,
                          w_rst="0.5u", w_eq="0.5u", w_rst_p="0.3u") | BUFFER_A),
    "t2": ("thesis", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_tail="8u", ng_tail=4,
                          w_rst="0.5u", w_eq="0.5u", w_rst_p="0.15u") | BUFFER_B),
    "t3": ("thesis", dict(w_in="6u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="16u", ng_tail=8,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_B),
    "t4": ("thesis", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="8u", ng_tail=4,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_B | dict(w_bpt="4u", ng_bpt=2)),
    "t5": ("thesis", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="8u", ng_tail=4,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_C),
    "t6": ("thesis", dict(w_in="6u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="16u", ng_tail=8,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_C | dict(w_bnt="2u")),
    "s1": ("strongarm", dict(w_in="2u", l_in="0.13u", ng_in=2, w_x="1u", l_x="0.13u", ng_x=1, w_xp="1u", ng_xp=1,
                             w_tail="4u", ng_tail=2, w_rst="0.5u", w_rst_p="0.3u") | BUFFER_A),
    "s2": ("strongarm", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_xp="0.5u", ng_xp=1,
                             w_tail="8u", ng_tail=4, w_rst="0.5u", w_rst_p="0.3u") | BUFFER_B),
    "s3": ("strongarm", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_xp="0.3u", ng_xp=1,
                             w_tail="16u", ng_tail=8, w_rst="2u", w_rst_p="0.3u") | BUFFER_B),
    "d1": ("doubletail", dict(w_ckn="1u", w_ckp="2u", w_in="4u", l_in="0.13u", ng_in=4, w_tail="8u", ng_tail=4,
                              w_rst="1u", w_tail2="4u", ng_tail2=2, w_xp="1u", ng_xp=1, w_x="1u", ng_x=1, w_sw="1u")
           | BUFFER_LOW),
    "s4": ("strongarm", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_xp="0.5u", ng_xp=1,
                             w_tail="8u", ng_tail=4, w_rst="0.5u", w_rst_p="0.3u") | BUFFER_C),
    "s5": ("strongarm", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_xp="0.3u", ng_xp=1,
                             w_tail="14u", ng_tail=7, w_rst="2u", w_rst_p="0.3u") | BUFFER_C),
    # Candidate 5e: s5's latch without the PA and PB reset, each amplifier driving its output, on the
    # compact layout's wiring model (4 fF on SA and SB, 2 fF on every other node)
    "s5e": ("strongarm5e", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_xp="0.3u", ng_xp=1,
                                w_tail="14u", ng_tail=7, w_rst="2u", cw="2f")
            | dict(w_bn="0.3u", ng_bn=1, w_bp="2u", ng_bp=1, w_bnt="0.6u", ng_bnt=1, w_bpt="12u", ng_bpt=6,
                   w_hold="0.3u")),
    "s5w": ("strongarm5w", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_xp="0.3u", ng_xp=1,
                                w_tail="14u", ng_tail=7, w_rst="2u", w_rst_p="0.3u", cw="2f") | BUFFER_C),
    "d2": ("doubletail", dict(w_ckn="1u", w_ckp="2u", w_in="4u", l_in="0.13u", ng_in=4, w_tail="16u", ng_tail=8,
                              w_rst="0.3u", w_tail2="8u", ng_tail2=4, w_xp="1u", ng_xp=1, w_x="1u", ng_x=1, w_sw="0.6u")
           | BUFFER_LOW),
    "d3": ("doubletail", dict(w_ckn="1u", w_ckp="2u", w_in="8u", l_in="0.13u", ng_in=4, w_tail="16u", ng_tail=8,
                              w_rst="1u", w_tail2="8u", ng_tail2=4, w_xp="1u", ng_xp=1, w_x="1u", ng_x=1, w_sw="0.3u")
           | BUFFER_LOW),
}

CANDIDATES = {
    "thesis": dict(buffer="buffer", inner=("pa", "pb"),
                   buffers=("xbufp vdd 0 sb sa sa sb outp buffer", "xbufn vdd 0 sa sb sb sa outn buffer")),
    "strongarm": dict(buffer="buffer", inner=("pa", "pb"),
                      buffers=("xbufp vdd 0 sb sa sa sb outp buffer", "xbufn vdd 0 sa sb sb sa outn buffer")),
    "strongarm5e": dict(buffer="buffer_5e", inner=("pa", "pb"), nodes=("bias", "tn"),
                        buffers=("xbufp vdd 0 sb sa sa sb outp buffer_5e", "xbufn vdd 0 sa sb sb sa outn buffer_5e")),
    "strongarm5w": dict(buffer="buffer_w", inner=("pa", "pb"),
                        buffers=("xbufp vdd 0 sb sa sa sb outp buffer_w", "xbufn vdd 0 sa sb sb sa outn buffer_w")),
    "doubletail": dict(buffer="buffer_low", inner=("da", "db"),
                       buffers=("xbufp vdd 0 sa sb sa sb outp buffer_low", "xbufn vdd 0 sb sa sb sa outn buffer_low")),
}


def sampled(candidate):
    """Nodes that load the latch, read before each CLK rise."""
    nodes = ["v(sa)", "v(sb)"] + [f"v(xlatch.{node})" for node in CANDIDATES[candidate]["inner"]]
    nodes += [f"v(xbuf{side}.{node})" for side in "pn" for node in CANDIDATES[candidate].get("nodes", ("bias", "amp"))]
    if CANDIDATES[candidate]["buffer"] in ("buffer", "buffer_w"):
        nodes += ["v(xbufp.mid)", "v(xbufn.mid)"]
    return nodes + ["v(outp)", "v(outn)"]


def pwl(vdd, side, inputs, drop):
    """One input's source: VDD - drop, plus or minus half of each cycle's difference, switched at each CLK fall."""
    common = vdd - drop
    points = [(0.0, common + side * inputs[0] / 2)]
    for index in range(1, len(inputs)):
        switch = CLOCK_RISE + (index - 1) * PERIOD + PERIOD / 2
        points += [(switch, common + side * inputs[index - 1] / 2), (switch + 30e-12, common + side * inputs[index] / 2)]
    return " ".join(f"{time:.4g} {value:.7f}" for time, value in points)


CHECKS = """let gap = abs(v(sa) - v(sb))
let clock_out = (-i(vclk) + abs(i(vclk))) / 2
meas tran clock_rise when v(clk) = {half} rise = 1
meas tran outp_rise when v(outp) = {half} rise = 1
meas tran gap_low when gap = {low} rise = 1
meas tran gap_high when gap = {high} rise = 1
meas tran supply_mean avg i(vdd) from = clock_rise to = {end}
meas tran clock_charge integ clock_out from = clock_rise to = {end}
let check_delay_ps = (outp_rise - clock_rise) * 1e12
let check_tau_ps = (gap_high - gap_low) / ln(8) * 1e12
let check_power_uw = (-supply_mean * {vdd} + {vdd} * clock_charge / {cycles} * 500e6) * 1e6
print check_delay_ps check_tau_ps check_power_uw"""


def deck(sizing, corner, inputs, drop=COMMON_DROP, step="5p", checks=False, seed=None):
    """The bench filled in; inputs holds each cycle's difference at the latch input, V."""
    candidate, parameters = SIZINGS[sizing]
    section, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = CLOCK_RISE + 15e-12 + len(inputs) * PERIOD
    # The deck's own readings time the first decision, so they are made only where that decision is +
    reading = CHECKS.format(half=f"{vdd / 2:g}", low=f"{0.025 * vdd:g}", high=f"{0.2 * vdd:g}", end=f"{end:g}",
                            vdd=f"{vdd:g}", cycles=len(inputs)) if checks and inputs[0] > 0 else ""
    saved = ["v(clk)", "v(lip)", "v(lin)"] + sampled(candidate) + ["i(vdd)", "i(vclk)"]
    settings = {"CANDIDATE": candidate, "BUFFER": CANDIDATES[candidate]["buffer"],
                "BUFFERS": "\n".join(CANDIDATES[candidate]["buffers"]), "MODELS": str(models),
                "CORNER": section + ("_mismatch" if seed is not None else ""),
                # ngspice draws the kit's agauss parameters from this seed; set rndseed in .spiceinit is not used
                "SEED": f".option seed={seed}" if seed is not None else "", "TEMP": str(temp), "VDD": f"{vdd:g}",
                "HERE": str(HERE), "PWL_P": pwl(vdd, 1, inputs, drop), "PWL_N": pwl(vdd, -1, inputs, drop),
                "STEP": step, "STOP": f"{end + PERIOD / 2:g}", "CHECKS": reading,
                "PARAMS": ".param " + " ".join(f"{key}={value}" for key, value in parameters.items())}
    text = (HERE / "bench.sp").read_text().replace("wrdata waves.txt v(clk) v(outp) v(outn) v(sa) v(sb) v(lip) v(lin) "
                                                   "v(xlatch.pa) v(xlatch.pb) v(xbufp.bias) v(xbufp.amp) v(xbufn.bias) "
                                                   "v(xbufn.amp) v(xbufp.mid) v(xbufn.mid) i(vdd) i(vclk)",
                                                   "wrdata waves.txt @SAVED@")
    settings["SAVED"] = " ".join(saved)
    for key, value in settings.items():
        text = text.replace(f"@{key}@", value)
    unset = re.search(r"@[A-Z_]+@", text)
    if unset:
        raise RuntimeError(f"{sizing} {corner}: placeholder {unset[0]} is unset")
    return text


def simulate(folder, text):
    """ngspice on one deck in its own folder, one thread; returns (data, stdout) or raises MeasureError."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2", "TMPDIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} in {folder}")
    return measure.read_wrdata(folder / "waves.txt"), result.stdout


def signs_of(inputs):
    return "".join("+" if value > 0 else "-" for value in inputs)


def delay_run(out, sizing, corner, inputs, drop=COMMON_DROP, step="5p", tag=""):
    """Delay, latch, buffer, tau, levels and power of every decision; (report, readings) or the problem."""
    folder = out / f"{sizing}_{corner}{tag}"
    candidate = SIZINGS[sizing][0]
    try:
        data, log = simulate(folder, deck(sizing, corner, inputs, drop, step, checks=True))
        report = measure.measure(data, vdd=CORNERS[corner][1], period=PERIOD, signs=signs_of(inputs), clock="v(clk)",
                                 outputs=("v(outp)", "v(outn)"), latch=("v(sa)", "v(sb)"), sample=sampled(candidate),
                                 supply="i(vdd)", clock_source="i(vclk)")
    except measure.MeasureError as problem:
        return None, str(problem)
    return (report, dict(re.findall(r"^(check_\w+)\s*=\s*(\S+)", log, re.M))), None


def decision_run(out, sizing, corner, inputs, drop=COMMON_DROP, tag="", seed=None):
    """The decision of every cycle ('+', '-' or None), or the problem."""
    folder = out / f"{sizing}_{corner}{tag}"
    try:
        data, _ = simulate(folder, deck(sizing, corner, inputs, drop, seed=seed))
        return measure.decisions(data, vdd=CORNERS[corner][1], count=len(inputs), clock="v(clk)",
                                 outputs=("v(outp)", "v(outn)")), None
    except measure.MeasureError as problem:
        return None, str(problem)


def parallel(jobs, count):
    with ThreadPoolExecutor(count) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def standard(difference=DIFFERENCE):
    return [difference if sign == "+" else -difference for sign in SIGNS]


def corners_study(args, out):
    """Part one: every sizing at every corner, with 28 mV unless another difference is given."""
    jobs = [(delay_run, out, sizing, corner, standard(args.difference / 1000), args.drops[0], args.max_step,
             "" if args.max_step == "5p" else f"_{args.max_step}") for sizing in args.sizings for corner in args.corners]
    failed = 0
    print("| Sizing | Corner | Delay | Delay, decisions 2 to 20 | Latch | Buffer | Tau | Power |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for (_, _, sizing, corner, *_), (result, problem) in zip(jobs, parallel(jobs, args.jobs)):
        if problem:
            print(f"| {sizing} | {corner} | FAIL {problem} |")
            failed += 1
            continue
        report, checks = result
        later = max(cycle.delay for cycle in report.cycles[1:])
        print(f"| {sizing} | {corner} | {report.delay * 1e12:.0f} | {later * 1e12:.0f} | {report.latch * 1e12:.0f} | "
              f"{report.buffer * 1e12:.0f} | {report.tau * 1e12:.1f} | {report.power_uw:.1f} |")
        if args.verbose:
            first = report.cycles[0]
            print("\n".join(measure.format_report(report)))
            print(f"first_delay_ps = {first.delay * 1e12:.6g}\nfirst_tau_ps = {first.tau * 1e12:.6g}")
            print("\n".join(f"{name} = {value}" for name, value in checks.items()))
    return failed


def signal_study(args, out):
    """Delay at both slow corners against the latch input's difference and common mode."""
    differences = [value / 1000 for value in args.signals]
    jobs = [(delay_run, out, sizing, corner, standard(difference), drop, "5p", f"_{difference * 1000:g}mv_{drop * 1000:g}")
            for sizing in args.sizings for drop in args.drops for difference in differences for corner in args.corners]
    failed = 0
    print("| Sizing | Difference | Common mode | " + " | ".join(args.corners) + " |")
    print("| --- | --- | --- | " + " | ".join("---" for _ in args.corners) + " |")
    results = parallel(jobs, args.jobs)
    for position in range(0, len(jobs), len(args.corners)):
        _, _, sizing, _, inputs, drop, *_ = jobs[position]
        cells = []
        for result, problem in results[position:position + len(args.corners)]:
            failed += bool(problem)
            cells.append(f"FAIL {problem}" if problem else f"{result[0].delay * 1e12:.0f}")
        print(f"| {sizing} | {inputs[0] * 1000:g} mV | VDD - {drop:g} V | " + " | ".join(cells) + " |")
    return failed


def ramp(start, end, steps):
    return [start + (end - start) * step / (steps - 1) for step in range(steps)]


def robust_study(args, out):
    """Alternating signs, slow ramps both ways and a long run of one sign, at each corner."""
    cases = {
        "alternating": [0.011 if index % 2 == 0 else -0.011 for index in range(32)],
        "ramp_up": ramp(-0.030, 0.030, 61),
        "ramp_down": ramp(0.030, -0.030, 61),
        "eight_plus": [0.011] * 8 + [-0.011],
        "eight_minus": [-0.011] * 8 + [0.011],
    }
    jobs = [(decision_run, out, sizing, corner, inputs, args.drops[0], f"_{name}")
            for sizing in args.sizings for corner in args.corners for name, inputs in cases.items()]
    failed = 0
    print("| Sizing | Corner | Case | Result |")
    print("| --- | --- | --- | --- |")
    results = parallel(jobs, args.jobs)
    points = {}
    for (_, _, sizing, corner, inputs, _, tag), (found, problem) in zip(jobs, results):
        name = tag[1:]
        if problem:
            text = f"FAIL {problem}"
            failed += 1
        elif name.startswith("ramp"):
            try:
                point = measure.switching_point(inputs, found)
                points[sizing, corner, name] = point
                text = f"switches at {point * 1000:+.2f} mV"
            except measure.MeasureError as error:
                text = f"MISS {error}"
                failed += 1
        else:
            wrong = measure.wrong_cycles(inputs, found)
            text = f"all {len(inputs)} right" if not wrong else f"MISS, wrong or undecided in cycles {wrong}"
            failed += bool(wrong)
        print(f"| {sizing} | {corner} | {name} | {text} |")
    for sizing in args.sizings:
        for corner in args.corners:
            if (sizing, corner, "ramp_up") in points and (sizing, corner, "ramp_down") in points:
                gap = points[sizing, corner, "ramp_up"] - points[sizing, corner, "ramp_down"]
                print(f"| {sizing} | {corner} | ramp hysteresis | {gap * 1000:+.2f} mV |")
    return failed


def offset_study(args, out):
    """The latch's own offset over fixed seeds at typical: the midpoint of a rising and a falling ramp at its input."""
    ramps = {"up": ramp(-0.030, 0.030, 61), "down": ramp(0.030, -0.030, 61)}
    seeds = list(range(1, args.samples + 1))
    jobs = [(decision_run, out, sizing, "typical", inputs, args.drops[0], f"_seed{seed}_{name}", seed)
            for sizing in args.sizings for seed in seeds for name, inputs in ramps.items()]
    failed = 0
    points = {}
    for (_, _, sizing, _, inputs, _, tag, seed), (found, problem) in zip(jobs, parallel(jobs, args.jobs)):
        try:
            if problem:
                raise measure.MeasureError(problem)
            points[sizing, seed, tag.rsplit("_", 1)[1]] = measure.switching_point(inputs, found)
        except measure.MeasureError as error:
            print(f"{sizing} seed {seed} {tag}: FAIL {error}")
            failed += 1
    for sizing in args.sizings:
        pairs = [(points[sizing, seed, "up"], points[sizing, seed, "down"]) for seed in seeds
                 if (sizing, seed, "up") in points and (sizing, seed, "down") in points]
        if len(pairs) < 2:
            continue
        offsets = [(up + down) / 2 for up, down in pairs]
        mean = sum(offsets) / len(offsets)
        sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
        widest = max(up - down for up, down in pairs)
        print(f"{sizing}: {len(offsets)} samples, offset mean {mean * 1000:+.3f} mV, sigma {sigma * 1000:.3f} mV, "
              f"from {min(offsets) * 1000:+.2f} to {max(offsets) * 1000:+.2f} mV; widest gap between the ramps' "
              f"switching points {widest * 1000:.1f} mV")
    return failed


STUDIES = {"corners": corners_study, "signal": signal_study, "robust": robust_study, "offset": offset_study}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", nargs="?", default="corners", choices=list(STUDIES))
    parser.add_argument("--out", default=str(ROOT / "build" / "latch_study"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sizings", nargs="*", default=list(SIZINGS))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--signals", nargs="*", type=float, default=[28, 42, 56], help="mV at the latch input")
    parser.add_argument("--drops", nargs="*", type=float, default=[COMMON_DROP], help="VDD minus the common mode, V")
    parser.add_argument("--difference", type=float, default=DIFFERENCE * 1000, help="mV at the latch input, corners")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--max-step", default="5p", help="the transient's maximum step, 5p in every recorded run")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args(argv)
    out = Path(args.out) / args.study
    print(datetime.now(timezone.utc).strftime("run %Y-%m-%d %H:%M UTC"), args.study, f"max step {args.max_step}")
    return 1 if STUDIES[args.study](args, out) else 0


if __name__ == "__main__":
    sys.exit(main())

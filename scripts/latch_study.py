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

SIZINGS = {
    "t1": ("thesis", dict(w_in="2u", l_in="0.13u", ng_in=2, w_x="1u", l_x="0.13u", ng_x=1, w_tail="4u", ng_tail=2,
                          w_rst="0.5u", w_eq="0.5u", w_rst_p="0.3u") | BUFFER_A),
    "t2": ("thesis", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_tail="8u", ng_tail=4,
                          w_rst="0.5u", w_eq="0.5u", w_rst_p="0.15u") | BUFFER_B),
    "t3": ("thesis", dict(w_in="6u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="16u", ng_tail=8,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_B),
    "t4": ("thesis", dict(w_in="4u", l_in="0.13u", ng_in=4, w_x="3u", l_x="0.13u", ng_x=2, w_tail="8u", ng_tail=4,
                          w_rst="2u", w_eq="2u", w_rst_p="0.15u") | BUFFER_B | dict(w_bpt="4u", ng_bpt=2)),
    "s1": ("strongarm", dict(w_in="2u", l_in="0.13u", ng_in=2, w_x="1u", l_x="0.13u", ng_x=1, w_xp="1u", ng_xp=1,
                             w_tail="4u", ng_tail=2, w_rst="0.5u", w_rst_p="0.3u") | BUFFER_A),
    "s2": ("strongarm", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_xp="0.5u", ng_xp=1,
                             w_tail="8u", ng_tail=4, w_rst="0.5u", w_rst_p="0.3u") | BUFFER_B),
    "s3": ("strongarm", dict(w_in="8u", l_in="0.13u", ng_in=4, w_x="2u", l_x="0.13u", ng_x=1, w_xp="0.3u", ng_xp=1,
                             w_tail="16u", ng_tail=8, w_rst="2u", w_rst_p="0.3u") | BUFFER_B),
}

SAMPLED = ["v(sa)", "v(sb)", "v(xlatch.pa)", "v(xlatch.pb)", "v(xbufp.bias)", "v(xbufp.amp)", "v(xbufn.bias)",
           "v(xbufn.amp)", "v(xbufp.mid)", "v(xbufn.mid)", "v(outp)", "v(outn)"]


def pwl(vdd, side):
    """Input source of one side: VDD - 0.17 V +- 14 mV, switched at each CLK fall to the next cycle's sign."""
    common = vdd - COMMON_DROP
    def level(sign):
        return common + side * (DIFFERENCE / 2 if sign == "+" else -DIFFERENCE / 2)
    points = [(0.0, level(SIGNS[0]))]
    for index in range(1, len(SIGNS)):
        switch = CLOCK_RISE + (index - 1) * PERIOD + PERIOD / 2
        points += [(switch, level(SIGNS[index - 1])), (switch + 30e-12, level(SIGNS[index]))]
    return " ".join(f"{time:.4g} {value:.6f}" for time, value in points)


def deck(sizing, corner, step="5p"):
    candidate, parameters = SIZINGS[sizing]
    section, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (HERE / "bench.sp").read_text()
    settings = {"CANDIDATE": candidate, "MODELS": str(models), "CORNER": section, "TEMP": str(temp), "VDD": f"{vdd:g}",
                "HERE": str(HERE), "PWL_P": pwl(vdd, 1), "PWL_N": pwl(vdd, -1),
                "HALF": f"{vdd / 2:g}", "GAP_LOW": f"{0.025 * vdd:g}", "GAP_HIGH": f"{0.2 * vdd:g}",
                "STEP": step, "END": f"{CLOCK_RISE + 15e-12 + len(SIGNS) * PERIOD:g}",
                "PARAMS": ".param " + " ".join(f"{key}={value}" for key, value in parameters.items())}
    for key, value in settings.items():
        text = text.replace(f"@{key}@", value)
    unset = re.search(r"@[A-Z_]+@", text)
    if unset:
        raise RuntimeError(f"{sizing} {corner}: placeholder {unset[0]} is unset")
    return text


def run(out, sizing, corner, step="5p"):
    folder = out / f"{sizing}_{corner}" if step == "5p" else out / f"{sizing}_{corner}_{step}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck(sizing, corner, step))
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2", "TMPDIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        return sizing, corner, None, f"ngspice exited with {result.returncode}"
    vdd = CORNERS[corner][1]
    try:
        data = measure.read_wrdata(folder / "waves.txt")
        report = measure.measure(data, vdd=vdd, period=PERIOD, signs=SIGNS, clock="v(clk)",
                                 outputs=("v(outp)", "v(outn)"), latch=("v(sa)", "v(sb)"), sample=SAMPLED,
                                 supply="i(vdd)", clock_source="i(vclk)")
    except measure.MeasureError as problem:
        return sizing, corner, None, str(problem)
    checks = dict(re.findall(r"^(check_\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return sizing, corner, (report, checks), None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "latch_study"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sizings", nargs="*", default=list(SIZINGS))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--max-step", default="5p", help="the transient's maximum step, 5p in every recorded run")
    args = parser.parse_args(argv)
    out = Path(args.out)
    jobs = [(sizing, corner) for sizing in args.sizings for corner in args.corners]
    print(datetime.now(timezone.utc).strftime("run %Y-%m-%d %H:%M UTC"), f"max step {args.max_step}")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(out, *job, args.max_step), jobs))
    failed = 0
    rows = []
    for sizing, corner, report, problem in results:
        print(f"== {sizing} {corner}")
        if problem:
            print(f"FAIL {problem}")
            failed += 1
            continue
        report, checks = report
        for line in measure.format_report(report):
            print(line)
        first = report.cycles[0]
        later = max(cycle.delay for cycle in report.cycles[1:])
        rows.append(f"| {sizing} | {corner} | {report.delay * 1e12:.0f} | {later * 1e12:.0f} | {report.latch * 1e12:.0f} | "
                    f"{report.buffer * 1e12:.0f} | {report.tau * 1e12:.1f} | {report.power_uw:.1f} |")
        print(f"first_delay_ps = {first.delay * 1e12:.6g}")
        print(f"first_tau_ps = {first.tau * 1e12:.6g}")
        for name, value in checks.items():
            print(f"{name} = {value}")
    print("| Sizing | Corner | Delay | Delay, decisions 2 to 20 | Latch | Buffer | Tau | Power |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    print("\n".join(rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

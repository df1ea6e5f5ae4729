"""Feed study of the preamplifier in schematic: gain, settling, output level, feed headroom and power of
benches/studies/preamp/feed.sp at the gain row's corners, a slow cold one, and both ends of the input range."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilvar.sizing import Corner, read_corners  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OUT = ROOT / "build" / "studies" / "preamp_feed"
FIGURES = ("tail_ua", "level_v", "feed_vsd_v", "feed_vdss_v", "feed_ua", "power_uw", "gain_db", "settle_mv")
# the tail's unit and the feeds' fingers, where a sizing does not set them
DEFAULTS = dict(tw="10u", tl="2u", fng=1)

# tail 5 uA a unit, each feed wfeed / wfref times the replica's; cw the outputs' wiring
SIZINGS = {
    "f1": dict(units=4, lseg="8.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="1u", cw="8f"),
    "f2": dict(units=4, lseg="8.6u", tail_units=12, replica_units=1, wfref="8u", wfeed="16u", lfeed="1u", cw="8f"),
    "f3": dict(units=4, lseg="7.6u", tail_units=12, replica_units=1, wfref="8u", wfeed="16u", lfeed="1u", cw="8f"),
    "f4": dict(units=4, lseg="6.6u", tail_units=16, replica_units=1, wfref="2u", wfeed="6u", lfeed="0.5u", cw="8f"),
    "f5": dict(units=4, lseg="8.6u", tail_units=12, replica_units=1, wfref="2u", wfeed="4u", lfeed="0.5u", cw="4f"),
    "f6": dict(units=4, lseg="11.6u", tail_units=8, replica_units=1, wfref="2u", wfeed="2u", lfeed="0.5u", cw="8f"),
    "f7": dict(units=4, lseg="10.1u", tail_units=10, replica_units=1, wfref="2u", wfeed="3u", lfeed="0.5u", cw="8f"),
    "f8": dict(units=2, lseg="10.1u", tail_units=10, replica_units=1, wfref="2u", wfeed="3u", lfeed="0.5u", cw="8f"),
    "f9": dict(units=2, lseg="9.1u", tail_units=12, replica_units=1, wfref="2u", wfeed="3u", lfeed="0.5u", cw="8f"),
    "f10": dict(units=2, lseg="10.1u", tail_units=10, replica_units=1, wfref="2u", wfeed="3u", lfeed="0.5u", cw="4f"),
    "f11": dict(units=2, lseg="8.1u", tail_units=12, replica_units=1, wfref="2u", wfeed="4u", lfeed="0.5u", cw="5f"),
    "f12": dict(units=2, lseg="8.1u", tail_units=12, replica_units=1, wfref="2u", wfeed="4u", lfeed="0.5u", cw="5f",
                tw="5u", tl="1u", fng=2),
    "f13": dict(units=2, lseg="8.1u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="1u", cw="5f",
                tw="5u", tl="1u", fng=2),
    "f14": dict(units=2, lseg="7.6u", tail_units=12, replica_units=1, wfref="2u", wfeed="5u", lfeed="0.5u", cw="5f",
                tw="5u", tl="1u", fng=2),
    "f15": dict(units=2, lseg="7.8u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="0.5u", cw="5f",
                fng=2),
    "f16": dict(units=2, lseg="7.8u", tail_units=12, replica_units=1, wfref="6u", wfeed="12u", lfeed="0.5u", cw="5f",
                fng=4),
    "f17": dict(units=2, lseg="7.8u", tail_units=12, replica_units=1, wfref="2u", wfeed="4u", lfeed="0.5u", cw="5f"),
    "f19": dict(units=2, lseg="7.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="0.5u", cw="5f",
                tw="5u", tl="1u", fng=2),
    "f20": dict(units=2, lseg="7.6u", tail_units=13, replica_units=1, wfref="4u", wfeed="8u", lfeed="0.5u", cw="5f",
                tw="5u", tl="1u", fng=2),
    "f19w": dict(units=2, lseg="7.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="0.5u", cw="10f",
                 tw="5u", tl="1u", fng=2),
    "f21": dict(units=2, lseg="6.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="4u", lfeed="0.5u", cw="10f",
                tw="5u", tl="1u", fng=2),
    "f22": dict(units=2, lseg="6.1u", tail_units=12, replica_units=1, wfref="4u", wfeed="4u", lfeed="0.5u", cw="10f",
                tw="5u", tl="1u", fng=2),
    "f23": dict(units=2, lseg="6.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="6u", lfeed="0.5u", cw="10f",
                tw="5u", tl="1u", fng=2),
    "f24": dict(units=2, lseg="6.3u", tail_units=12, replica_units=1, wfref="4u", wfeed="4u", lfeed="0.5u", cw="10f",
                tw="5u", tl="1u", fng=2),
    "f25": dict(units=2, lseg="6.1u", tail_units=12, replica_units=1, wfref="4u", wfeed="4u", lfeed="0.5u", cw="10f",
                tw="5u", tl="1u", fng=2),
    "f25n": dict(units=2, lseg="6.1u", tail_units=12, replica_units=1, wfref="4u", wfeed="4u", lfeed="0.5u", cw="6f",
                 tw="5u", tl="1u", fng=2),
    "f26": dict(units=2, lseg="7.6u", tail_units=12, replica_units=1, wfref="4u", wfeed="9u", lfeed="0.5u", cw="6f",
                tw="5u", tl="1u", fng=2),
    "f27": dict(units=2, lseg="7.1u", tail_units=12, replica_units=1, wfref="4u", wfeed="7u", lfeed="0.5u", cw="6f",
                tw="5u", tl="1u", fng=2),
    "f18": dict(units=2, lseg="7.8u", tail_units=12, replica_units=1, wfref="4u", wfeed="8u", lfeed="0.3u", cw="5f",
                fng=2),
}


def corners():
    found = read_corners()
    found["ss_cold"] = Corner("ss_cold", "ss", "wcs", "wcs", 1.08, -20)
    return found


def deck(corner, vcm, parameters):
    lines = [f"preamplifier feed study at {corner.name}, vcm {vcm:g} V", *corner.models(KIT), ".option seed=1",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} vcm={vcm:g}",
             ".param " + " ".join(f"{key}={value}" for key, value in (DEFAULTS | parameters).items()),
             f".include {ROOT / 'benches' / 'studies' / 'preamp' / 'feed.sp'}",
             f".include {ROOT / 'cells' / 'latch_buffer.spice'}",
             "xdut inp inn outp outn ibias vddp 0 preamp_feed",
             "xload outp outn clk latp latn vddl 0 latch_buffer",
             "vddp vddp 0 {vdd}", "vddl vddl 0 {vdd}", "vbias vbias 0 {vdd}", "ibias vbias ibias 10u", "vclk clk 0 0",
             "clatp latp 0 5f", "clatn latn 0 5f",
             "vinp inp 0 DC {vcm} AC 0.5 PWL(0 {vcm - 0.012} 2n {vcm - 0.012} 2.01n {vcm + 0.0025})",
             "vinn inn 0 DC {vcm} AC -0.5 PWL(0 {vcm + 0.012} 2n {vcm + 0.012} 2.01n {vcm - 0.0025})",
             ".control", "op",
             "let tail_ua = -(i(vddp) + i(vinp) + i(vinn)) * 1e6",
             "let power_uw = -(i(vddp) + i(vbias)) * v(vddp) * 1e6",
             "let level_v = (v(outp) + v(outn)) / 2",
             "let feed_vsd_v = v(vddp) - level_v",
             "let feed_ua = i(v.xdut.vfa) * 1e6",
             "let feed_vdss_v = abs(@n.xdut.xfa.nsg13_lv_pmos[vdss])",
             "print tail_ua power_uw level_v feed_vsd_v feed_vdss_v feed_ua",
             "ac dec 20 1e6 1e7", "let gain = db(v(outp) - v(outn))", "meas ac gain_db find gain at=1e6",
             "print gain_db",
             "tran 1p 10n 0 5p", "let out = v(outp) - v(outn)", "meas tran before find out at=1.99n",
             "meas tran after find out at=3.01n", "meas tran final find out at=10n",
             "let step_gain = (final - before) / 0.029", "let settle_mv = abs(after - final) / step_gain * 1000",
             "print settle_mv", ".endc", ".end", ""]
    return "\n".join(lines)


def run(sizing, corner, vcm):
    folder = OUT / f"{sizing}_{corner.name}_{vcm:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(corner, vcm, SIZINGS[sizing]))
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "TMPDIR": str(folder)})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(rf"^({'|'.join(FIGURES)})\s*=\s*(\S+)", result.stdout, re.M))
    missing = [name for name in FIGURES if name not in figures]
    if result.returncode or missing:
        return None, f"ngspice exited with {result.returncode}, missing {', '.join(missing)} in {folder}"
    return {name: float(value) for name, value in figures.items()}, None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizings", nargs="*", default=list(SIZINGS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    known = corners()
    cases = [(sizing, known[name], vcm) for sizing in args.sizings
             for name in ("typical", "slow_hot", "fast_cold", "res_low_hot", "ss_cold") for vcm in (0.95, 1.10)]
    print(datetime.now(timezone.utc).strftime("run %Y-%m-%d %H:%M UTC"), "feed study, schematic")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))
    print("| Sizing | Corner | VCM | Tail | Feed | Output level | Feed Vsd | Feed Vdsat | Gain | Settle | Power |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    failed = 0
    for (sizing, corner, vcm), (figures, problem) in zip(cases, results):
        if problem:
            print(f"| {sizing} | {corner.name} | {vcm:g} V | FAIL {problem} |")
            failed += 1
            continue
        print(f"| {sizing} | {corner.name} | {vcm:g} V | {figures['tail_ua']:.1f} uA | {figures['feed_ua']:.1f} uA | "
              f"{figures['level_v']:.3f} V | {figures['feed_vsd_v']:.3f} V | {figures['feed_vdss_v']:.3f} V | "
              f"{figures['gain_db']:.2f} dB | "
              f"{figures['settle_mv']:.3f} mV | {figures['power_uw']:.1f} uW |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

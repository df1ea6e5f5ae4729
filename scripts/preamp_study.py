"""Preamplifier study runs on the extracted cells: the offset staircase timed, the gain at the corner crossings,
the feed sources' headroom and the wiring resistors on the npn13G2 nets; and the base-collector forward bias of
one npn13G2 unit."""
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilvar import measure  # noqa: E402
from gilvar.blocks.preamp import PAIR  # noqa: E402
from gilvar.sizing import Corner, operating_point, read_corners  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLISTS = ROOT / "build" / "signoff" / "preamp" / "netlists"
OUT = ROOT / "build" / "studies" / "preamp"
TIMEOUT = 3600

COARSE = [round(-0.024 + 0.004 * step, 4) for step in range(13)]
FINE_STEPS = 9
FINE_STEP = 0.0005
BISECTIONS = 3              # 4 mV to 0.5 mV
LIMIT_CORE_SECONDS = 12

# Crossings that the specification's ranges allow and the locked corners do not run
CROSSINGS = [
    Corner("ss_cold", "ss", "wcs", "wcs", 1.08, -20),
    Corner("ff_hot", "ff", "bcs", "bcs", 1.08, 80),
    Corner("sf_hot", "sf", "typ", "typ", 1.08, 80),
    Corner("fs_hot", "fs", "typ", "typ", 1.08, 80),
    Corner("ff_res_high", "ff", "wcs", "bcs", 1.32, -20),
    Corner("ss_res_low_cold", "ss", "bcs", "wcs", 1.08, -20),
    # where the tail runs furthest over its ratio and the loads are high (design review C5-4)
    Corner("ff_res_high_hot", "ff", "wcs", "bcs", 1.08, 80),
]
NPN_NETS = ("e", "outp", "outn")
CORNER_FILE = ROOT / "signoff" / "corners.toml"


# DECKS

def header(corner):
    return [*corner.models(KIT), ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


SCHEMATIC = False


def netlists():
    folder = ROOT / "cells" if SCHEMATIC else NETLISTS
    found = [folder / "preamp.spice", folder / "latch_buffer.spice"]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise SystemExit(f"no extracted netlist {', '.join(missing)}: run signoff run signoff/preamp.toml first")
    return [f".include {path}" for path in found]


def steps(values, sign, switch):
    """PWL points of a staircase, one value a cycle, each changed at a CLK fall."""
    points = []
    for index, value in enumerate(values):
        level = f"{{{sign}0.5 * {switch} * ({value})}}"
        if index:
            points += [f"{2 * index}n {previous}", f"{2 * index}.03n {level}"]
        else:
            points.append(f"0 {level}")
        previous = level
    return f"PWL({' '.join(points)})"


def staircase_deck(corner, vcm, bisect=False):
    """The coarse ramp, then the fine ramp across the bracket it found, in one ngspice run (alterparam). With
    bisect, the fine pass halves the bracket three times instead, one cycle from the operating point a probe."""
    fine = [f"fine_start + {FINE_STEP * step:.4f}" for step in range(FINE_STEPS)]
    coarse = [f"{value:+.4f}" for value in COARSE]
    lines = [f"offset staircase at {corner.name}, vcm {vcm:g} V", *header(corner), *netlists(),
             f".param vcm={vcm:g} on_coarse=1 on_fine=0 fine_start=0",
             "xpre inp inn latp latn ibias vdd 0 preamp",
             "xlatch latp latn clk outp outn vdd 0 latch_buffer",
             "vdd vdd 0 {vdd}",
             "ibias vdd ibias 10u",
             "vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)",
             "cloadp outp 0 5f",
             "cloadn outn 0 5f",
             "vcm cm 0 {vcm}",
             f"vcoarsep midp cm {steps(coarse, '+', 'on_coarse')}",
             f"vfinep inp midp {steps(fine, '+', 'on_fine')}",
             f"vcoarsen midn cm {steps(coarse, '-', 'on_coarse')}",
             f"vfinen inn midn {steps(fine, '-', 'on_fine')}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran 1p {2 * len(COARSE) + 1}n 0 5p",
             "wrdata coarse.txt v(clk) v(outp) v(outn)",
             "let difference = v(outp) - v(outn)",
             "let minus = 0"]
    for step in range(len(COARSE)):
        lines += [f"meas tran decision{step} find difference at={1.95 + 2 * step:.2f}n",
                  f"if decision{step} < 0", "  let minus = minus + 1", "end"]
    # The bracket runs from the last step decided minus to the next one.
    lines += [f"let start = {COARSE[0]} + {COARSE[1] - COARSE[0]:.4f} * (minus - 1)",
              "print minus start",
              "alterparam on_coarse = 0", "alterparam on_fine = 1"]
    if not bisect:
        lines += ["alterparam fine_start = $&start", "reset", f"tran 1p {2 * FINE_STEPS + 1}n 0 5p",
                  "wrdata fine.txt v(clk) v(outp) v(outn)", ".endc", ".end", ""]
        return "\n".join(lines)
    # BISECTION
    # Shell variables, because a vector of one plot is gone once the next analysis starts
    lines += ["set low = \"$&start\"", f"let top = start + {COARSE[1] - COARSE[0]:.4f}", "set high = \"$&top\"",
              f"repeat {BISECTIONS}",
              "  let middle = ($low + $high) / 2",
              "  set probe = \"$&middle\"",
              "  alterparam fine_start = $probe",
              "  reset",
              "  tran 1p 2.1n 0 5p",
              "  let difference = v(outp) - v(outn)",
              "  meas tran decision find difference at=1.95n",
              "  if decision > 0",
              "    set high = \"$probe\"",
              "  else",
              "    set low = \"$probe\"",
              "  end",
              "end",
              "let offset_mv = ($low + $high) / 2 * 1000",
              "print offset_mv", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(corner, vcm):
    bench = (ROOT / "benches" / "preamp_ac.sp").read_text().splitlines()
    return "\n".join([bench[0], *header(corner), *netlists(), *bench[1:]]).replace(".param vcm=0.95", f".param vcm={vcm:g}")


# RUNS

def run(deck, folder):
    """ngspice on deck in folder; (its output, the core-seconds it took). A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    # The run's own rusage from wait4, so that runs side by side do not count each other's time
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "TMPDIR": str(folder)})
        timer = threading.Timer(TIMEOUT, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    output = (folder / "run.log").read_text()
    core = usage.ru_utime + usage.ru_stime
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^Error", output, re.M):
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output, core


def offset(corner, vcm, bisect=False):
    """Offset and core-seconds of one staircase run."""
    folder = OUT / f"offset_{corner.name}_{vcm:g}{'_bisect' if bisect else ''}"
    output, core = run(staircase_deck(corner, vcm, bisect), folder)
    start = float(re.search(r"^start\s*=\s*(\S+)", output, re.M).group(1))
    if bisect:
        coarse = measure.decisions(measure.read_wrdata(folder / "coarse.txt"), vdd=corner.vdd, count=len(COARSE),
                                   clock="v(clk)", outputs=("v(outp)", "v(outn)"))
        found = re.search(r"^offset_mv\s*=\s*(\S+)", output, re.M)
        if not found:
            raise RuntimeError(f"no offset_mv from the bisection in {folder}")
        return {"corner": corner.name, "vcm": vcm, "coarse": "".join(decision or "?" for decision in coarse),
                "bracket_mv": start * 1e3, "fine": f"{BISECTIONS} halvings", "offset_mv": f"{float(found.group(1)):.2f}",
                "core_s": core}
    coarse = measure.decisions(measure.read_wrdata(folder / "coarse.txt"), vdd=corner.vdd, count=len(COARSE),
                               clock="v(clk)", outputs=("v(outp)", "v(outn)"))
    fine_inputs = [start + FINE_STEP * step for step in range(FINE_STEPS)]
    fine = measure.decisions(measure.read_wrdata(folder / "fine.txt"), vdd=corner.vdd, count=FINE_STEPS,
                             clock="v(clk)", outputs=("v(outp)", "v(outn)"))
    try:
        point = f"{measure.switching_point(fine_inputs, fine) * 1e3:.2f}"
    except measure.MeasureError as error:
        point = f"none ({error})"
    return {"corner": corner.name, "vcm": vcm, "coarse": "".join(found or "?" for found in coarse),
            "bracket_mv": start * 1e3, "fine": "".join(found or "?" for found in fine), "offset_mv": point,
            "core_s": core}


def crossing(corner, vcm):
    output, _ = run(ac_deck(corner, vcm), OUT / f"ac_{corner.name}_{vcm:g}")
    figures = dict(re.findall(r"^(gain_db|f3db_mhz|tail_ua|power_uw|headroom_mv)\s*=\s*(\S+)", output, re.M))
    missing = [name for name in ("gain_db", "f3db_mhz", "tail_ua", "headroom_mv") if name not in figures]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} at {corner.name}, {vcm:g} V")
    return {"corner": corner.name, "vcm": vcm} | {name: float(value) for name, value in figures.items()}


def forward(corner, vcm):
    """Collector current of one pair unit at the preamplifier's operating point against the same unit with its
    collector at the base (no forward bias), at the same emitter current."""
    point = operating_point(corner.name, vcm, corners=CORNER_FILE) if corner.name in read_corners() else None
    if point is None:
        raise RuntimeError(f"{corner.name} is not a corner of signoff/corners.toml")
    emitter = point.tail_current / (2 * PAIR.units)     # both sides' units share the tail
    lines = ["npn13G2 unit: collector current with the base-collector junction forward and at zero bias",
             *header(corner), f"vb b 0 {vcm:g}", f"vc c 0 {point.output_level:.6g}", f"ie e 0 {emitter:.6g}",
             "xq c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u", ".control", "op", "print i(vc)",
             f"alter vc dc = {vcm:g}", "op", "print i(vc)", ".endc", ".end", ""]
    output, _ = run("\n".join(lines), OUT / f"forward_{corner.name}_{vcm:g}")
    found = [-float(value) for value in re.findall(r"^i\(vc\)\s*=\s*(\S+)", output, re.M)]
    if len(found) != 2 or not found[1]:
        raise RuntimeError(f"no collector currents at {corner.name}, {vcm:g} V")
    return {"corner": corner.name, "vcm": vcm, "vbc": vcm - point.output_level, "emitter_ua": emitter * 1e6,
            "forward": found[0], "zero": found[1], "change_pct": (found[0] / found[1] - 1) * 100}


def feed_fingers(path):
    """[(instance, output)] of every PMOS finger of an extracted preamplifier with a terminal on OUTP or OUTN:
    the feed sources. A netlist without them raises."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() != "sg13_lv_pmos":
            continue
        outputs = {re.split(r"__", node)[0].upper() for node in (fields[1], fields[3])} & {"OUTP", "OUTN"}
        if len(outputs) == 1:
            found.append((fields[0].lower(), outputs.pop()))
    sides = {output for _, output in found}
    if sides != {"OUTP", "OUTN"}:
        raise RuntimeError(f"{path}: feed fingers on {', '.join(sorted(sides)) or 'neither output'}, needs both")
    return found


def feeds(corner, vcm):
    """Each feed finger's source-drain voltage against its saturation voltage (PSP's vdss), and its output
    conductance, at the operating point of the preamp_ac bench."""
    fingers = feed_fingers(NETLISTS / "preamp.spice")
    bench = (ROOT / "benches" / "preamp_ac.sp").read_text().splitlines()
    body = [line for line in bench[1:bench.index(".control")]]
    lines = [bench[0], *header(corner), *netlists(), *body, ".control", "op"]
    for instance, output in fingers:
        lines += [f"let vsd_{instance} = v(vddp) - v({output.lower()})",
                  f"let vdss_{instance} = abs(@n.xdut.{instance}.nsg13_lv_pmos[vdss])",
                  f"let gds_{instance} = @n.xdut.{instance}.nsg13_lv_pmos[gds]",
                  f"print vsd_{instance} vdss_{instance} gds_{instance}"]
    lines += [".endc", ".end", ""]
    deck = "\n".join(lines).replace(".param vcm=0.95", f".param vcm={vcm:g}")
    output, _ = run(deck, OUT / f"feeds_{corner.name}_{vcm:g}")
    results = []
    for instance, name in fingers:
        values = [re.search(rf"^{kind}_{instance}\s*=\s*(\S+)", output, re.M) for kind in ("vsd", "vdss", "gds")]
        if not all(values):
            raise RuntimeError(f"no vsd, vdss or gds of {instance} at {corner.name}, {vcm:g} V")
        vsd, vdss, gds = (float(value.group(1)) for value in values)
        if gds <= 0:
            raise RuntimeError(f"gds of {instance} at {corner.name}, {vcm:g} V is {gds:g} S")
        results.append({"corner": corner.name, "vcm": vcm, "finger": instance, "output": name, "vsd": vsd,
                        "vdss": vdss, "margin": vsd - vdss, "gds": gds})
    return results


def least_margin(results):
    """The feed finger with the least saturation margin; no results raises."""
    if not results:
        raise RuntimeError("no feed fingers measured")
    return min(results, key=lambda result: result["margin"])


def resistors(path):
    """{net: wiring resistors on it} of an extracted netlist, a net's pieces counted under its name."""
    counts = {net: 0 for net in NPN_NETS}
    touching = {net: set() for net in NPN_NETS}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("R") or len(fields) < 4:
            continue
        nets = {re.split(r"__", node.lower())[0] for node in fields[1:3]}
        for net in nets & set(NPN_NETS):
            counts[net] += 1
            touching[net].update(fields[1:3])
    devices = [line.split() for line in Path(path).read_text().splitlines() if "npn13g2" in line.lower()]
    terminals = {net: {fields[index] for fields in devices for index in (1, 3) if fields[index].lower().startswith(net)}
                 for net in NPN_NETS}
    return {net: (counts[net], sorted(terminals[net]), len(touching[net] & terminals[net])) for net in NPN_NETS}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["offset", "crossings", "resistors", "forward", "feeds"])
    parser.add_argument("--jobs", type=int, default=1, help="runs at once; core-seconds are timed per run either way")
    parser.add_argument("--schematic", action="store_true", help="the committed netlists, not the extracted ones")
    arguments = parser.parse_args(argv)
    global SCHEMATIC, OUT
    SCHEMATIC = arguments.schematic
    if SCHEMATIC:
        OUT = OUT / "schematic"
    kind = "the operating point of cells/preamp.spice" if arguments.study == "forward" else \
        "schematic" if SCHEMATIC else "extracted"
    print(f"run {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, {arguments.study}, {kind}")

    if arguments.study == "offset":
        corners = read_corners()
        cases = [(corners[name], 0.95, bisect) for bisect in (False, True) for name in ("typical", "slow_hot")]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda case: offset(*case), cases))
        print("corner      vcm V  coarse         bracket mV  fine       offset mV  core-s")
        for result in results:
            print(f"{result['corner']:<10}  {result['vcm']:5.2f}  {result['coarse']:<13}  {result['bracket_mv']:10.1f}  "
                  f"{result['fine']:<9}  {result['offset_mv']:>9}  {result['core_s']:6.1f}")
        for name, chosen in (("ramp", results[:2]), ("bisection", results[2:])):
            worst = max(result["core_s"] for result in chosen)
            print(f"fine pass by {name}: slowest run {worst:.1f} core-s against {LIMIT_CORE_SECONDS}, "
                  f"{'within' if worst <= LIMIT_CORE_SECONDS else 'over'}")
    elif arguments.study == "crossings":
        cases = [(corner, vcm) for corner in CROSSINGS for vcm in (0.95, 1.10)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda case: crossing(*case), cases))
        print("corner            process res hbt  vdd V  temp C  vcm V  gain dB  f3db MHz  tail uA  headroom mV")
        for corner, result in zip((case[0] for case in cases), results):
            print(f"{corner.name:<16}  {corner.process:<7} {corner.res:<3} {corner.hbt:<3}  {corner.vdd:5.2f}  {corner.temp:6g}  "
                  f"{result['vcm']:5.2f}  {result['gain_db']:7.2f}  {result['f3db_mhz']:8.0f}  {result['tail_ua']:7.1f}  "
                  f"{result['headroom_mv']:11.1f}")
        low = min(result["gain_db"] for result in results)
        print(f"lowest gain {low:.2f} dB against 12 dB: {'met' if low >= 12 else 'missed'}")
    elif arguments.study == "forward":
        corners = read_corners()
        results = [forward(corners[name], 1.10) for name in ("slow_hot", "typical", "fast_cold", "res_low_hot")]
        print("corner       vcm V  Vbc V  IE uA   Ic forward uA  Ic at Vbc = 0 uA  change %")
        for result in results:
            print(f"{result['corner']:<11}  {result['vcm']:5.2f}  {result['vbc']:5.3f}  {result['emitter_ua']:5.2f}  "
                  f"{result['forward'] * 1e6:13.4f}  {result['zero'] * 1e6:16.4f}  {result['change_pct']:8.4f}")
        worst = max(abs(result["change_pct"]) for result in results)
        print(f"largest change {worst:.4f} % against 1 %: {'met' if worst <= 1 else 'missed'}")
    elif arguments.study == "feeds":
        corners = read_corners()
        cold = CROSSINGS[0]
        cases = [(corners[name], vcm) for name in corners for vcm in (0.95, 1.10)] + [(cold, 0.95), (cold, 1.10)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = [item for found in pool.map(lambda case: feeds(*case), cases) for item in found]
        print("corner       vcm V  finger  output  Vsd V  Vdsat V  margin mV  rds kohm")
        for result in results:
            print(f"{result['corner']:<11}  {result['vcm']:5.2f}  {result['finger']:<6}  {result['output']:<6}  "
                  f"{result['vsd']:5.3f}  {result['vdss']:7.3f}  {result['margin'] * 1e3:9.1f}  {1e-3 / result['gds']:8.1f}")
        sides = {}
        for result in results:
            key = (result["corner"], result["vcm"], result["output"])
            sides[key] = sides.get(key, 0) + result["gds"]
        for (corner, vcm, output), gds in sides.items():
            print(f"feed output resistance {corner} {vcm:g} V {output}: {1e-3 / gds:.1f} kohm")
        worst = least_margin(results)
        print(f"least margin {worst['margin'] * 1e3:.1f} mV at {worst['corner']}, {worst['vcm']:g} V: "
              f"{'in saturation' if worst['margin'] >= 0 else 'out of saturation'}")
    else:
        for name in ("preamp.spice",):
            print(f"{NETLISTS / name}")
            for net, (count, terminals, at_device) in resistors(NETLISTS / name).items():
                print(f"  {net}: {count} wiring resistors, {len(terminals)} npn13G2 terminal nodes "
                      f"({', '.join(terminals[:3])}{' ...' if len(terminals) > 3 else ''}), {at_device} resistor ends on them")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The delay and step benches, as signoff/comparator.toml runs them, on a stand-in comparator whose threshold is
set by hand: the inputs that each deck applies, and the decisions that each post counts as wrong."""
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gilvar import measure

ROOT = Path(__file__).parent.parent
VDD = 1.2
# INP - INN of each cycle in mV, as each deck's INPUTS comment states it
SEQUENCES = {
    "delay": [5] * 5 + [-5] * 5 + [5] * 5 + [-5] * 5 + [100, -5, -100, 5],
    "step": [100, -5, 50, -5, 20, -5, 5, -5, -100, 5, -50, 5, -20, 5, -5, 5],
}


def benches():
    with open(ROOT / "signoff" / "comparator.toml", "rb") as stream:
        return {bench["name"]: bench for bench in tomllib.load(stream)["bench"]}


def run(tmp_path, name, vth):
    """(INP - INN in mV at each CLK rise, the post's exit code, its output) for the stand-in at threshold vth (V)."""
    bench = benches()[name]
    lines = (ROOT / bench["deck"]).read_text().splitlines()
    stand_in = (ROOT / "tests" / "cases" / "standin_comparator.sp").read_text()
    deck = "\n".join([lines[0], f".param vdd={VDD} vth={vth}", stand_in, *lines[1:]]) + "\n"
    # The extracted block's inner nets are flat, as the delay bench's post reads them
    deck = deck.replace("v(xdut.xlatch.sa) v(xdut.xlatch.sb)", "v(xdut.xlatch_sa) v(xdut.xlatch_sb)")
    deck = re.sub(r"^wrdata waves.txt", "wrdata inputs.txt v(clk) v(inp) v(inn)\nwrdata waves.txt", deck, flags=re.M)
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={"PATH": os.environ["PATH"], "OMP_NUM_THREADS": "1", "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:]

    data = measure.read_wrdata(tmp_path / "inputs.txt")
    times = data["time"]
    rises = [time for time, direction in measure.crossings(times, data["v(clk)"], VDD / 2) if direction > 0]
    inputs = [round(1000 * (measure.level_at(times, data["v(inp)"], rise, "inp")
                            - measure.level_at(times, data["v(inn)"], rise, "inn")), 6) for rise in rises]

    post = bench["post"].replace("$SIGNOFF_DIR", str(tmp_path)).replace("$SIGNOFF_VDD", str(VDD))
    words = shlex.split(post)
    assert words[0] == "build/venv/bin/python"
    posted = subprocess.run([sys.executable, *words[1:]], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return inputs, posted.returncode, posted.stdout


def signs(bench):
    return re.search(r"--signs=(\S+)", benches()[bench]["post"]).group(1)


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_each_deck_applies_its_stated_inputs_and_its_post_reads_their_signs(tmp_path, name):
    inputs, code, printed = run(tmp_path, name, 0.0)
    sequence = SEQUENCES[name]
    assert inputs[:len(sequence)] == pytest.approx(sequence, abs=1e-6)
    assert signs(name) == "".join("+" if value > 0 else "-" for value in sequence)
    assert code == 0, printed


def test_delay_bench_leaves_its_100_mv_cycles_untimed():
    untimed = [int(word) for word in re.search(r"--untimed((?: \d+)+)", benches()["delay"]["post"]).group(1).split()]
    assert [SEQUENCES["delay"][cycle - 1] for cycle in untimed] == [100, -100]


@pytest.mark.parametrize("vth_mv, wrong", [(0.0, 0), (-4.0, 0), (-6.0, 5), (4.0, 0), (6.0, 5)])
def test_step_bench_counts_the_5_mv_decisions_past_the_threshold(tmp_path, vth_mv, wrong):
    # -5 mV falls in cycles 2, 4, 6, 8 and 15, +5 mV in 7, 10, 12, 14 and 16
    _, code, printed = run(tmp_path, "step", vth_mv / 1000)
    assert code == 0, printed
    assert f"wrong_decisions = {wrong}" in printed.splitlines()


@pytest.mark.parametrize("vth_mv, cycles", [(-6.0, [6, 7, 8, 9, 10, 16, 17, 18, 19, 20, 22]),
                                            (6.0, [1, 2, 3, 4, 5, 11, 12, 13, 14, 15, 24])])
def test_delay_bench_fails_and_names_every_wrong_5_mv_decision(tmp_path, vth_mv, cycles):
    _, code, printed = run(tmp_path, "delay", vth_mv / 1000)
    assert code == 1
    assert re.findall(r"cycle (\d+) sign", printed) == [str(cycle) for cycle in cycles]


def test_delay_bench_times_the_step_cycles_against_a_hand_calculation(tmp_path):
    _, code, printed = run(tmp_path, "delay", 0.0)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}
    # SB falls as e^(-t / 200 ps) and OUTP follows VDD - SB through 25 ps: OUTP passes VDD / 2 where
    # (200 e^(-t / 200) - 25 e^(-t / 25)) / 175 = 1/2, at t = 165.26 ps, and SB at 200 ps ln 2 = 138.63 ps
    assert figures["step_delay_ps"] == pytest.approx(165.26, abs=1.0)
    assert figures["delay_ps"] == pytest.approx(165.26, abs=1.0)
    assert figures["latch_ps"] == pytest.approx(138.63, abs=1.0)
    # 10 uA from 1.2 V into the stand-in's bias resistor
    assert figures["power_uw"] == pytest.approx(12.0, rel=0.01)

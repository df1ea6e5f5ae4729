import csv
import json
import os
import subprocess
from pathlib import Path

import pytest

from gilvar import sizing

ROOT = Path(__file__).parent.parent

# LISTED MISSES
TARGET_MISS = ("preamp gives 14.0 dB to 17.2 dB after extraction against the latch study's 22.9 dB; feeding the "
               "pair from current sources would break the comparator's power row (Preamplifier note, section Gain target)")
SETTLE_MISS = ("preamp settles to 1.95 mV and 2.00 mV at slow_hot against 0.25 mV, because extraction halves its "
               "bandwidth (Preamplifier note, section Settling)")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("preamp")
    subprocess.run(["signoff", "run", "signoff/preamp.toml", "--out", str(out)], cwd=ROOT, capture_output=True,
                   text=True, timeout=1800, env=os.environ | {"TMPDIR": str(out)})
    path = out / "report.json"
    assert path.exists(), f"signoff wrote no report in {out}"
    with open(out / "spec" / "values.csv") as table:
        values = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(table)}
    return json.loads(path.read_text()), values


def items(report):
    return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}


def test_block_is_clean_in_drc_lvs_and_pex(run):
    report, _ = run
    for check in ("lock", "rebuilt", "drc", "lvs", "pex"):
        assert report["checks"][check]["status"] == "pass", (check, report["checks"][check])


def test_gain_holds_12_db_at_every_corner_and_both_ends(run):
    report, values = run
    assert items(report)["preamp_gain"] == "pass"
    assert len([key for key in values if key[0] == "preamp_gain"]) == 8


@pytest.mark.parametrize("vcm", [0.95, 1.10])
def test_typical_gain_is_the_sizing_modules_prediction_within_1_db(run, vcm):
    _, values = run
    measured = values["preamp_gain", f"typical vcm={vcm:g}"]
    assert measured == pytest.approx(sizing.predict("typical", vcm), abs=1.0)


@pytest.mark.xfail(reason=TARGET_MISS, strict=True)
def test_gain_reaches_the_latch_studys_target(run):
    report, _ = run
    assert items(report)["preamp_gain_target"] == "pass"


@pytest.mark.xfail(reason=SETTLE_MISS, strict=True)
def test_outputs_settle_within_a_reset_phase(run):
    report, _ = run
    assert items(report)["preamp_settle"] == "pass"

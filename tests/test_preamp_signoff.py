import pytest

from gilvar import sizing
from signoff_runs import items, signoff_run

# LISTED MISSES
TARGET_MISS = ("preamp gives 14.0 dB to 17.2 dB after extraction against the latch study's 22.9 dB; feeding the "
               "pair from current sources would break the comparator's power row (Preamplifier note, section Gain target)")
SETTLE_MISS = ("preamp settles to 1.95 mV and 2.00 mV at slow_hot against 0.25 mV, because extraction halves its "
               "bandwidth (Preamplifier note, section Settling)")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return signoff_run("signoff/preamp.toml", tmp_path_factory.mktemp("preamp"))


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

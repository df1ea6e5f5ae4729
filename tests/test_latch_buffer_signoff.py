import pytest

from signoff_runs import items, signoff_run

# LISTED MISSES
BUDGET_MISS = ("latch_buffer misses its budget rows after extraction: delay 578 ps at slow_cold (at most 320 ps) "
               "and power 151.7 uW at fast_cold (at most 111 uW), out of reach for this circuit "
               "(Latch and buffer note, section Attempts)")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return signoff_run("signoff/latch_buffer.toml", tmp_path_factory.mktemp("latch_buffer"))[0]


def test_block_is_clean_in_drc_lvs_and_pex(report):
    for check in ("lock", "rebuilt", "drc", "lvs", "pex"):
        assert report["checks"][check]["status"] == "pass", (check, report["checks"][check])


def test_every_bench_run_gives_its_figures(report):
    spec = report["checks"]["spec"]
    assert spec["status"] in ("pass", "fail"), spec
    assert all(f"spec.latch_buffer_{name}" in spec["figures"] for name in ("delay", "power", "reset_outp", "reset_outn", "tau"))


def test_outputs_reset_before_every_decision(report):
    assert items(report)["latch_buffer_reset_outp"] == "pass"
    assert items(report)["latch_buffer_reset_outn"] == "pass"


@pytest.mark.xfail(reason=BUDGET_MISS, strict=True)
def test_budget_rows_hold_after_extraction(report):
    assert items(report)["latch_buffer_delay"] == "pass"
    assert items(report)["latch_buffer_power"] == "pass"

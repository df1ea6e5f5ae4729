import json
import shutil
from pathlib import Path

import pytest

from gilvar import prediction
from gilvar.prediction import ReportError, compare, measured

RUN = Path(__file__).parent / "fixtures" / "preamp_run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "preamp"
    shutil.copytree(RUN, folder)
    return folder


def edit_values(folder, old, new):
    table = folder / "spec" / "values.csv"
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new))


def test_typical_gains_are_read_from_the_run(run):
    assert measured(run) == {0.95: 16.26761, 1.10: 17.34825}


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(ReportError, match="no report"):
        measured(run)


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(ReportError, match="not a report"):
        measured(run)


def test_report_without_its_spec_section_fails(run):
    report = json.loads((run / "report.json").read_text())
    del report["checks"]["spec"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReportError, match="no spec section"):
        measured(run)


def test_missing_table_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ReportError, match="not read"):
        measured(run)


def test_missing_figure_fails(run):
    edit_values(run, "preamp_gain,typical vcm=1.1,17.34825,dB,layout\n", "")
    with pytest.raises(ReportError, match="0 figures of preamp_gain at typical vcm=1.1"):
        measured(run)


@pytest.mark.parametrize("value, unit", [("n/a", "dB"), ("nan", "dB"), ("", "dB"), ("16.26761", "mV")])
def test_garbled_figure_fails(run, value, unit):
    edit_values(run, "preamp_gain,typical vcm=0.95,16.26761,dB,", f"preamp_gain,typical vcm=0.95,{value},{unit},")
    with pytest.raises(ReportError, match="not a number of dB"):
        measured(run)


@pytest.mark.parametrize("difference, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_difference_just_past_the_tolerance_fails(difference, ok):
    assert compare({0.95: 16.0 + difference}, {0.95: 16.0})[0] == ok


@pytest.mark.parametrize("order", [(0.95, 1.10), (1.10, 0.95)])
def test_one_end_outside_fails_in_either_order(order):
    figures = {vcm: {0.95: 16.0, 1.10: 18.5}[vcm] for vcm in order}
    ok, lines = compare(figures, {0.95: 16.2, 1.10: 16.9})
    assert not ok
    assert sum("outside" in line for line in lines) == 1


def test_command_line_fails_without_a_report(tmp_path, capsys):
    assert prediction.main([str(tmp_path)]) == 1
    assert "prediction: FAIL" in capsys.readouterr().out


def test_command_line_passes_on_a_run_of_the_built_preamplifier(capsys):
    assert prediction.main([str(RUN)]) == 0
    assert capsys.readouterr().out.count("within 1 dB") == 2

import pytest

from gilvar import ripple
from gilvar.measure import MeasureError, read_wrdata
from test_measure import EDGE, FIRST_RISE, PERIOD, VDD, comparator, write_wrdata

NAMES = {"clock": "v(clk)", "outputs": ("v(outp)", "v(outn)")}


def levels(pairs):
    """A comparator whose outputs stand at the given (OUTP, OUTN) levels through each high phase."""
    columns = comparator("+" * len(pairs))
    outp, outn = [(0, 0)], [(0, 0)]
    for index, (high_p, high_n) in enumerate(pairs):
        rise = FIRST_RISE + index * PERIOD
        fall = rise + PERIOD / 2
        for corners, level in ((outp, high_p), (outn, high_n)):
            corners += [(rise + 50e-12, 0), (rise + 50e-12 + EDGE, level), (fall + 50e-12, level), (fall + 70e-12, 0)]
    columns["v(outp)"], columns["v(outn)"] = outp, outn
    return columns


def test_right_decisions_give_no_wrong_one_and_the_full_swing(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-+-")))
    assert ripple.report(data, vdd=VDD, signs="+-+-", **NAMES) == (0, pytest.approx(VDD))


def test_a_wrong_decision_is_counted_and_its_margin_is_negative(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+--")))
    wrong, margin = ripple.report(data, vdd=VDD, signs="++-", **NAMES)
    assert wrong == 1 and margin == pytest.approx(-VDD)


@pytest.mark.parametrize("pairs", [[(1.0, 0.1), (1.2, 0.0)], [(1.2, 0.0), (1.0, 0.1)]])
def test_the_least_margin_is_found_in_either_order(tmp_path, pairs):
    # a hand calculation: 1.0 V - 0.1 V = 0.9 V against 1.2 V - 0 V
    data = read_wrdata(write_wrdata(tmp_path, levels(pairs)))
    assert ripple.report(data, vdd=VDD, signs="++", **NAMES) == (0, pytest.approx(0.9))


def test_an_undecided_cycle_is_wrong(tmp_path):
    # both outputs above VDD / 2: no decision, and the margin of OUTP - OUTN is 0.1 V
    data = read_wrdata(write_wrdata(tmp_path, levels([(1.2, 0.0), (1.1, 1.0)])))
    wrong, margin = ripple.report(data, vdd=VDD, signs="++", **NAMES)
    assert wrong == 1 and margin == pytest.approx(0.1)


def test_a_missing_column_or_garbled_signs_fail(tmp_path, capsys):
    path = write_wrdata(tmp_path, comparator("+-"))
    assert ripple.main([str(path), "--vdd", "1.2", "--signs", "+-", "--clock", "v(clk)",
                        "--outputs", "v(outp)", "v(nothing)"]) == 1
    assert "ripple: FAIL" in capsys.readouterr().out
    with pytest.raises(MeasureError, match="only '\\+' and '-'"):
        ripple.report(read_wrdata(path), vdd=VDD, signs="+x", **NAMES)
    with pytest.raises(MeasureError, match="clock windows"):
        ripple.report(read_wrdata(path), vdd=VDD, signs="+-+-+", **NAMES)


def test_command_line_prints_both_figures(tmp_path, capsys):
    path = write_wrdata(tmp_path, comparator("-+"))
    assert ripple.main([str(path), "--vdd", "1.2", "--signs", "-+", "--clock", "v(clk)",
                        "--outputs", "v(outp)", "v(outn)"]) == 0
    out = capsys.readouterr().out
    assert "wrong_decisions = 0" in out and "margin_v = 1.2" in out

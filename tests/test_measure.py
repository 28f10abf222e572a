import pytest

from lonmdac.measure import MeasureError, conversion_error, conversions, decision_code, report_conv, worst

VDD = 1.2


def record(period, vin, vref, residue, ones, output=None, difference=None):
    levels = " ".join("1.2" if bit < ones else "0.0" for bit in range(6))
    output = residue if output is None else output
    difference = residue - output if difference is None else difference
    return "sample %d %g %g %.9g %.9g %.9g %s" % (period, vin, vref, residue, output, difference, levels)


def test_code_counts_thermometer_ones():
    assert decision_code([1.2, 1.2, 1.2, 1.2, 0, 0], VDD) == 1
    assert decision_code([0.0] * 6, VDD) == -3
    assert decision_code([1.19] * 6, VDD) == 3


def test_exact_conversion_has_no_error():
    vref = 0.4959
    vin = 0.1
    residue = 4 * vin - 1 * vref
    assert conversion_error(vin, 1, residue, vref) == pytest.approx(0, abs=1e-12)


def test_error_is_input_referred():
    # a 2 mV residue error is 0.5 mV at the input; a factor of 2 either way fails
    vref = 0.5
    assert conversion_error(0.1, 1, 4 * 0.1 - vref + 0.002, vref) == pytest.approx(0.0005, rel=1e-9)


def test_residue_clips_to_back_end_range():
    # wrong code by one: residue beyond vref is clipped and the error shows
    vref = 0.5
    vin = 0.1285
    residue = 4 * vin - 0 * vref
    assert conversion_error(vin, 0, residue, vref) == pytest.approx(vin - vref / 4, rel=1e-9)


def test_code_sign_matters():
    vref = 0.5
    vin = -0.1
    assert conversion_error(vin, -1, 4 * vin + vref, vref) == pytest.approx(0, abs=1e-12)
    assert conversion_error(vin, 1, 4 * vin + vref, vref) > 0.1


def test_worst_picks_largest_in_either_order():
    values = [dict(error=0.1), dict(error=0.3)]
    assert worst(values, key=lambda v: v["error"])["error"] == 0.3
    assert worst(values[::-1], key=lambda v: v["error"])["error"] == 0.3


def test_report_prints_worst_error_in_mv():
    vref = 0.5
    text = "\n".join([record(2, 0.1, vref, 4 * 0.1 - vref + 0.001, 4),
                      record(3, -0.1, vref, 4 * -0.1 + vref - 0.003, 2)])
    lines = report_conv(text, VDD)
    assert "error_mv = 0.75000" in lines
    assert "vref_mv = 500.0000" in lines


def test_reading_is_worst_distance_from_the_output_in_either_order():
    # 8 uV and 3 uV apart, of both signs; a factor of 2 or a swapped pick fails
    vref = 0.5
    first = record(2, 0.1, vref, 0.1, 4, output=0.100008)
    second = record(3, -0.1, vref, -0.1, 2, output=-0.099997)
    for text in (first + "\n" + second, second + "\n" + first):
        assert "reading_uv = 8.000" in report_conv(text, VDD)


def test_reading_takes_the_printed_difference_not_the_rounded_values():
    # six-digit residue and output 1 uV apart, whose full-precision difference is 1.7 uV
    vref = 0.5
    text = record(2, 0.1, vref, 0.456001, 4, output=0.456000, difference=-1.7e-6)
    assert "reading_uv = 1.700" in report_conv(text, VDD)


def test_missing_records_fail():
    with pytest.raises(MeasureError):
        conversions("nothing here\n", VDD)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        conversions("sample 2 0.1 0.5 abc 0.1 0 1.2 1.2 1.2 1.2 0 0\n", VDD)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        conversions("sample 2 0.1 0.5 0.1 0.1 1.2 1.2\n", VDD)


def test_non_finite_record_fails():
    with pytest.raises(MeasureError):
        conversions("sample 2 0.1 nan 0.1 0.1 0 1.2 1.2 1.2 1.2 0 0\n", VDD)


def settle_text(nominal, settled):
    lines = []
    for amplify, values in (("9.5e-08", nominal), ("1e-06", settled)):
        for conversion, value in enumerate(values, 1):
            lines.append("residue %s %d %g" % (amplify, conversion, value))
    return "\n".join(lines)


def test_settle_error_is_worst_quarter_difference_in_either_order():
    from lonmdac.measure import report_settle
    text = settle_text([0.46, -0.46], [0.4616, -0.4604])
    assert report_settle(text, VDD)[-1] == "error_mv = 0.40000"
    text = settle_text([-0.46, 0.46], [-0.4604, 0.4616])
    assert report_settle(text, VDD)[-1] == "error_mv = 0.40000"


def test_settle_needs_both_runs():
    from lonmdac.measure import report_settle
    with pytest.raises(MeasureError):
        report_settle("residue 9.5e-08 1 0.46\n", VDD)


def wake_text(residues):
    lines = ["release 1 1.2985e-06"]
    for index, value in enumerate(residues):
        lines.append("residue 1 %g %g 0.6" % (1.796e-06 + index * 200e-9, value))
    return "\n".join(lines)


def test_wake_time_counts_from_release_to_first_valid_residue():
    from lonmdac.measure import report_wake
    lines = report_wake(wake_text([0.3001, 0.3, 0.3]), VDD)
    assert lines[-1] == "time_ns = 494.00"
    assert lines[-2] == "error_mv = 0.02500"


def test_wake_bad_first_residues_move_the_time_and_show():
    from lonmdac.measure import report_wake
    lines = report_wake(wake_text([0.32, 0.31, 0.3, 0.3]), VDD)
    assert lines[-1] == "time_ns = 894.00"
    assert lines[-2] == "error_mv = 5.00000"


def test_wake_late_excursion_restarts_the_count():
    from lonmdac.measure import report_wake
    lines = report_wake(wake_text([0.3, 0.31, 0.3, 0.3]), VDD)
    assert lines[-1] == "time_ns = 894.00"
    assert lines[-2] == "error_mv = 2.50000"


def test_wake_without_release_fails():
    from lonmdac.measure import report_wake
    with pytest.raises(MeasureError):
        report_wake("residue 1 1.8e-06 0.3 0.6\n", VDD)


FRACTIONS = [-0.625, -0.375, -0.125, 0.125, 0.375, 0.625]


def threshold_text(shifts, vref=0.496, tests=(0.0, 0.016, -0.016, 0.008, -0.008, 0.004, -0.004, 0.012, -0.012)):
    """Records of a comparator set whose thresholds sit at c Vref + shift, each tested at every offset."""
    lines = []
    period = 1
    for offset in tests:
        for comparator, fraction in enumerate(FRACTIONS, 1):
            vin = fraction * vref + offset
            levels = " ".join("1.2" if vin > c * vref + s else "0" for c, s in zip(FRACTIONS, shifts))
            lines.append("bisection %d %d %.6f %.6f %s" % (period, comparator, vin, vref, levels))
            period += 1
    return "\n".join(lines)


def test_threshold_shift_reads_the_worst_bracket_end_in_mv():
    from lonmdac.measure import report_thresholds
    # comparator 6 sits 10 mV high; its bracket is 8 to 12 mV, so the shift is at most 12 mV
    lines = report_thresholds(threshold_text([0.001, 0.001, 0.001, 0.001, 0.001, 0.010]), VDD)
    assert lines[-1] == "threshold_shift_mv = 12.000"
    assert "threshold6_mv = 320.000" in lines
    assert "threshold1_mv = -308.000" in lines


def test_threshold_shift_sign_is_kept_per_comparator():
    from lonmdac.measure import threshold_brackets
    brackets = threshold_brackets(threshold_text([-0.010, 0, 0, 0, 0, 0.006]), VDD)
    assert brackets[0]["low"] == pytest.approx(-0.012, abs=1e-9)
    assert brackets[0]["high"] == pytest.approx(-0.008, abs=1e-9)
    assert brackets[5]["low"] == pytest.approx(0.004, abs=1e-9)
    assert brackets[5]["high"] == pytest.approx(0.008, abs=1e-9)


def test_threshold_outside_the_tests_fails():
    from lonmdac.measure import threshold_brackets
    with pytest.raises(MeasureError):
        threshold_brackets(threshold_text([-0.2, 0, 0, 0, 0, 0]), VDD)


def test_threshold_needs_every_comparator_tested():
    from lonmdac.measure import threshold_brackets
    text = "\n".join(line for line in threshold_text([0] * 6).splitlines() if line.split()[2] != "3")
    with pytest.raises(MeasureError):
        threshold_brackets(text, VDD)


def test_threshold_garbled_or_missing_records_fail():
    from lonmdac.measure import threshold_brackets
    with pytest.raises(MeasureError):
        threshold_brackets("nothing\n", VDD)
    with pytest.raises(MeasureError):
        threshold_brackets("bisection 1 1 -0.31 0.496 1.2 1.2 x 0 0 0\n", VDD)
    with pytest.raises(MeasureError):
        threshold_brackets("bisection 1 1 -0.31 0.496 1.2 1.2\n", VDD)


def test_threshold_overlapping_decisions_keep_the_far_end():
    from lonmdac.measure import report_thresholds
    # comparator 6 high at +6 mV but low at +8 mV: its shift is only known to lie near 6 to 8 mV
    lines = threshold_text([0.001] * 5 + [0.007], tests=(0.0, 0.004, 0.006, 0.012)).splitlines()
    lines.append("bisection 25 6 %.6f 0.496 1.2 1.2 1.2 1.2 1.2 0" % (0.625 * 0.496 + 0.008))
    lines.append("bisection 26 6 %.6f 0.496 1.2 1.2 1.2 1.2 1.2 1.2" % (0.625 * 0.496 + 0.006))
    report = report_thresholds("\n".join(lines), VDD)
    assert report[-1] == "threshold_shift_mv = 8.000"
    assert "decisions overlap" in report[-3]




def hold_text(asleep=((0.001, -0.002),), released=((0.004, 0.003), (-0.001, -0.005)),
              window=1, release=2.965e-07, init=6.0012e-07):
    """A window's release, init and samples (common against vcm, differential), asleep and after the release."""
    lines = ["release %d %g" % (window, release), "init %d %g" % (window, init)]
    for index, (common, differential) in enumerate(asleep):
        lines.append("hold %d %g %g %g" % (window, release - 104e-9 - index * 200e-9, common, differential))
    for index, (common, differential) in enumerate(released):
        lines.append("hold %d %g %g %g" % (window, release + 96e-9 + index * 200e-9, common, differential))
    return "\n".join(lines)


def test_hold_reads_the_largest_sample_in_mv():
    from lonmdac.measure import report_hold
    lines = report_hold(hold_text(), VDD)
    assert lines[-2] == "hold_common_mv = 4.000000"
    assert lines[-1] == "hold_differential_mv = 5.000000"
    assert lines[0] == "window 1 asleep, 1 samples: common +1.000 mV differential -2.000 mV"
    assert lines[1] == "window 1 released, 2 samples: common +4.000 mV differential -5.000 mV"


def test_hold_counts_either_sign():
    from lonmdac.measure import report_hold
    lines = report_hold(hold_text(asleep=((-0.012, 0.001),), released=((0.003, -0.0155),)), VDD)
    assert lines[-2] == "hold_common_mv = 12.000000"
    assert lines[-1] == "hold_differential_mv = 15.500000"
    lines = report_hold(hold_text(asleep=((0.012, -0.001),), released=((-0.003, 0.0155),)), VDD)
    assert lines[-2] == "hold_common_mv = 12.000000"
    assert lines[-1] == "hold_differential_mv = 15.500000"


def test_hold_worst_sample_in_either_order():
    from lonmdac.measure import report_hold
    small = (0.001, -0.002)
    large = (-0.009, 0.007)
    for released in ((small, large), (large, small)):
        lines = report_hold(hold_text(released=released), VDD)
        assert lines[-2] == "hold_common_mv = 9.000000"
        assert lines[-1] == "hold_differential_mv = 7.000000"


def test_hold_worst_part_and_window_in_either_order():
    from lonmdac.measure import report_hold
    first = hold_text(asleep=((0.0, 0.018),), released=((0.001, 0.0),))
    second = hold_text(window=2, release=2.892e-06, init=3.0005e-06,
                       asleep=((0.0, 0.0),), released=((-0.006, 0.0),))
    for text in (first + "\n" + second, second + "\n" + first):
        lines = report_hold(text, VDD)
        assert lines[-2] == "hold_common_mv = 6.000000"
        assert lines[-1] == "hold_differential_mv = 18.000000"


def test_wake_hold_reports_residues_and_hold():
    from lonmdac.measure import report_wake_hold
    text = wake_text([0.3001, 0.3, 0.3]).replace("release 1 1.2985e-06", hold_text(release=1.2985e-06, init=1.6e-06))
    lines = report_wake_hold(text, VDD)
    assert "error_mv = 0.02500" in lines
    assert "time_ns = 494.00" in lines
    assert lines[-2:] == ["hold_common_mv = 4.000000", "hold_differential_mv = 5.000000"]


def test_hold_missing_records_fail():
    from lonmdac.measure import report_hold
    text = hold_text()
    for tag in ("release", "init", "hold"):
        with pytest.raises(MeasureError):
            report_hold("\n".join(line for line in text.splitlines() if line.split()[0] != tag), VDD)
    # no sample asleep, or none between the release and init
    for text in (hold_text(asleep=()), hold_text(released=())):
        with pytest.raises(MeasureError):
            report_hold(text, VDD)


def test_hold_garbled_records_fail():
    from lonmdac.measure import report_hold
    good = hold_text()
    cases = [good.replace("hold 1 3.925e-07 0.004", "hold 1 3.925e-07 x"),
             good.replace("hold 1 3.925e-07 0.004", "hold 1 3.925e-07 nan"),
             good.replace("hold 1 3.925e-07 0.004 0.003", "hold 1 3.925e-07 0.004"),
             # init before the release, a sample after init, init twice
             hold_text(init=2.9e-07, released=()),
             hold_text(init=5e-07),
             good + "\ninit 1 6.1e-07",
             # samples or an init of a window without a release
             good + "\nhold 2 1.9925e-06 0 0",
             good + "\ninit 2 3.0005e-06"]
    for text in cases:
        with pytest.raises(MeasureError):
            report_hold(text, VDD)

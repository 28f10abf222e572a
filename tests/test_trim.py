import pytest

from lonmdac.trim import CENTRE, IDEAL_GAIN, STEPS, WARM_PERIODS, TrimError, choose_code, gain_from_records, stimulus

STEP = 0.0005


def plant(error, reversed_bits=False):
    """Gain against code of a binary trim with a known untrimmed error."""
    def gain(code):
        if reversed_bits:
            code = int("{:05b}".format(code)[::-1], 2)
        return IDEAL_GAIN * (1 + error - STEP * (code - CENTRE))
    return lambda codes: {code: gain(code) for code in codes}


@pytest.mark.parametrize("error", [0.0042, -0.0061, 0.0, 0.0003])
def test_recovers_known_error_within_one_step(error):
    found = choose_code(plant(error))
    assert abs(found["gain"] / IDEAL_GAIN - 1) <= STEP
    assert found["code"] == CENTRE + round(error / STEP)


def test_step_and_span_are_reported():
    found = choose_code(plant(0.001))
    assert found["step_pct"] == pytest.approx(-STEP * 100)
    assert found["span_pct"] == pytest.approx(-STEP * 31 * 100)


def test_code_off_its_prediction_is_walked_to_the_best():
    # a mismatched 4-unit holds codes 20 to 23 back by 1.2 steps; the line predicts code 20
    line = plant(0.0021)
    def measure(codes):
        return {code: gain + (IDEAL_GAIN * STEP * 1.2 if code & 4 and code >= 20 else 0)
                for code, gain in line(codes).items()}
    found = choose_code(measure)
    gains = measure(range(32))
    assert found["code"] == min(gains, key=lambda code: abs(gains[code] - IDEAL_GAIN))
    assert found["code"] != 20


def recorded(line):
    """A measure that keeps the codes of each call."""
    calls = []
    def measure(codes):
        calls.append(list(codes))
        return line(codes)
    return measure, calls


def test_codes_either_side_of_the_line_share_one_run():
    # an error of 4.3 steps crosses the ideal gain between codes 20 and 21, so the second run holds
    # both and no third is needed
    measure, calls = recorded(plant(4.3 * STEP))
    found = choose_code(measure)
    assert calls == [[0, CENTRE, 31], [20, 21]]
    assert found["code"] == 20


def test_code_of_the_first_run_is_not_measured_again():
    # an error of 0.4 steps crosses the ideal gain between codes 16 and 17; code 16 is already known
    measure, calls = recorded(plant(0.4 * STEP))
    found = choose_code(measure)
    assert calls == [[0, CENTRE, 31], [17]]
    assert found["code"] == CENTRE


def test_trim_that_never_reaches_the_ideal_gain_stops():
    # codes 18 to 26 stick at the gain of code 17: no code within the walk brackets the ideal gain
    line = plant(0.0031)
    def measure(codes):
        return {code: line([17])[17] if 18 <= code <= 26 else gain for code, gain in line(codes).items()}
    with pytest.raises(TrimError):
        choose_code(measure)


def test_reversed_bit_order_is_caught():
    with pytest.raises(TrimError):
        choose_code(plant(0.002, reversed_bits=True))


def test_dead_trim_is_caught():
    with pytest.raises(TrimError):
        choose_code(lambda codes: {code: IDEAL_GAIN for code in codes})


def records(gain):
    rows = []
    for ones, low, high in STEPS:
        for side, vin in ((0, low * 0.5), (1, high * 0.5)):
            rows.append(dict(decision=ones, side=side, vin=vin, residue=gain * vin - (ones - 3) * 0.5))
    return rows


def test_gain_from_residue_steps():
    assert gain_from_records(records(3.99)) == pytest.approx(3.99)


def test_missing_residue_record_fails():
    rows = records(4.0)[:-1]
    with pytest.raises(TrimError):
        gain_from_records(rows)


def test_garbled_residue_record_fails():
    from lonmdac.measure import MeasureError, parse_records
    with pytest.raises(MeasureError):
        parse_records("step 3 0 0.01 x\n", "step", ["decision", "side", "vin", "residue"])


def test_stimulus_forces_each_decision_at_each_code():
    lines, points, periods = stimulus([0, 16], STEPS, 1.2)
    assert periods == WARM_PERIODS + len(points) == WARM_PERIODS + 2 * 2 * len(STEPS)
    assert {(code, ones) for code, ones, _, _ in points} == {(c, o) for c in (0, 16) for o, _, _ in STEPS}
    trim4 = next(line for line in lines if line.startswith("vtrim4"))
    assert trim4.startswith("vtrim4 trim4 0 pwl(0 0 ") and trim4.endswith(" 1.2)")


def test_stimulus_changes_are_steps_not_ramps():
    # a level may only move within a 2 ns edge, never across a conversion
    lines, _, _ = stimulus([0, 16, 31], STEPS, 1.2)
    for line in lines:
        if "pwl(" not in line:
            continue
        words = line[line.index("pwl(") + 4:-1].split()
        points = [(float(t.rstrip("n")) if t != "0" else 0.0, float(v)) for t, v in zip(words[::2], words[1::2])]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            assert t1 > t0
            if v1 != v0:
                assert t1 - t0 <= 2.0, line



COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 1.09723e-09\n"


def test_time_step_collapse_is_run_again_with_another_step(tmp_path, monkeypatch, fake_run):
    from lonmdac import trim
    fake = fake_run([(1, COLLAPSE), (0, "step 16 3 0 -0.05 -0.2 -0.2\n")])
    monkeypatch.setattr(trim.subprocess, "run", fake)
    log = trim.simulate(str(tmp_path), "gain", "title\n" + trim.OPTIONS + "\ntran 2n 600n\n.end\n")
    assert log.startswith("step")
    assert trim.OPTIONS + " reltol=1e-4\n" in fake.decks[1] and "reltol" not in fake.decks[0]
    assert (tmp_path / "gain_retry.log").exists()


def test_retry_adds_reltol_to_the_trim_deck_options_line(tmp_path, monkeypatch, fake_run):
    from lonmdac import trim
    fake = fake_run([(1, COLLAPSE), (0, "step 16 3 0 -0.05 -0.2 -0.2\n")])
    monkeypatch.setattr(trim.subprocess, "run", fake)
    trim.simulate(str(tmp_path), "gain", "title\n" + trim.TRIM_OPTIONS + "\ntran 5n 600n\n.end\n")
    assert trim.TRIM_OPTIONS + " reltol=1e-4\n" in fake.decks[1]


def test_no_retry_without_one_options_line_or_with_reltol_set():
    from lonmdac import trim
    assert trim.tighter_reltol("title\ntran 5n 600n\n.end\n") is None
    assert trim.tighter_reltol("title\n" + trim.OPTIONS + "\n" + trim.OPTIONS + "\n.end\n") is None
    assert trim.tighter_reltol("title\n" + trim.OPTIONS + " reltol=1e-3\n.end\n") is None


def test_a_second_collapse_fails(tmp_path, monkeypatch, fake_run):
    from lonmdac import trim
    monkeypatch.setattr(trim.subprocess, "run", fake_run([(1, COLLAPSE), (1, COLLAPSE)]))
    with pytest.raises(TrimError):
        trim.simulate(str(tmp_path), "gain", "title\n" + trim.OPTIONS + "\ntran 2n 600n\n.end\n")


def test_other_ngspice_failures_are_not_run_again(tmp_path, monkeypatch, fake_run):
    from lonmdac import trim
    fake = fake_run([(1, "Error: no such model\n")])
    monkeypatch.setattr(trim.subprocess, "run", fake)
    with pytest.raises(TrimError):
        trim.simulate(str(tmp_path), "gain", "title\n" + trim.OPTIONS + "\ntran 2n 600n\n.end\n")
    assert len(fake.decks) == 1

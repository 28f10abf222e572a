import os

import pytest

import math

from lonmdac.blocks import (BlockError, amplifier_results, capacitors, capacitors_from_text, comparator_results,
                            deck_text, device_lines, noise_totals, step_response, summing_devices, unit_names)

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORE = os.path.join(CASES, "blocks_core.spice")
AMPLIFIER = os.path.join(CASES, "blocks_amplifier.log")
RESPONSE = os.path.join(CASES, "blocks_response.data")
COMPARATORS = os.path.join(CASES, "blocks_comparators.log")
FEMTO = 1e-15


def read(path):
    with open(path) as handle:
        return handle.read()


def without(text, *starts):
    return "\n".join(line for line in text.splitlines() if not line.startswith(starts))


# capacitors of the made-up core: 1.5 fF/um2 plus 40 aF/um of perimeter, plus the wiring between
# the unit's own two nets

def test_feedback_and_dac_units_of_each_side():
    found = capacitors(CORE)
    assert found["cf_p_f"] == pytest.approx(305.2 * FEMTO, rel=1e-6)
    assert found["cf_n_f"] == pytest.approx(303.2 * FEMTO, rel=1e-6)
    assert found["dac_p_f"] == pytest.approx([x * FEMTO for x in [124.44, 97.28, 74.62, 54.96, 38.3, 24.64]],
                                             rel=1e-6)
    assert found["dac_n_f"] == pytest.approx([x * FEMTO for x in [122.94, 97.28, 74.62, 54.96, 38.3, 24.64]],
                                             rel=1e-6)


def test_averages_sampling_and_summing_node():
    found = capacitors(CORE)
    assert found["cf_f"] == pytest.approx(304.2 * FEMTO, rel=1e-6)
    assert found["dac_f"][0] == pytest.approx(123.69 * FEMTO, rel=1e-6)
    assert found["sampling_p_f"] == pytest.approx(719.44 * FEMTO, rel=1e-6)
    assert found["sampling_n_f"] == pytest.approx(716.64 * FEMTO, rel=1e-6)
    assert found["sum_parasitic_p_f"] == pytest.approx(108.25 * FEMTO, rel=1e-6)
    assert found["sum_parasitic_n_f"] == pytest.approx(98.0 * FEMTO, rel=1e-6)
    assert found["trim_p_f"] == pytest.approx(18.96 * FEMTO, rel=1e-6)


def test_drawn_values_replace_the_nominal_units():
    text = read(CORE)
    names = unit_names(text)
    assert names[:3] == ["x1", "x2", "x3"] and names[8:10] == ["x9", "x10"] and len(names) == 16
    drawn = {name: 100 * FEMTO for name in names}
    drawn["x4"] = 90 * FEMTO
    found = capacitors_from_text(text, drawn)
    assert found["cf_p_f"] == pytest.approx(202 * FEMTO, rel=1e-6)
    assert found["dac_p_f"][:3] == pytest.approx([101.5 * FEMTO, 90 * FEMTO, 100 * FEMTO], rel=1e-6)
    del drawn["x12"]
    with pytest.raises(BlockError, match="x12"):
        capacitors_from_text(text, drawn)


@pytest.mark.parametrize("line", ["X5 ", "X2 ", "X16 "])
def test_missing_unit_fails(line):
    with pytest.raises(BlockError, match="cap_cmim units"):
        capacitors_from_text(without(read(CORE), line))


def test_unit_on_the_wrong_side_fails():
    with pytest.raises(BlockError, match="sump and bp2"):
        capacitors_from_text(read(CORE).replace("X4 sump bp2", "X4 sumn bp2"))


def test_schematic_netlist_fails():
    with pytest.raises(BlockError, match="not the one extracted"):
        capacitors_from_text(without(read(CORE), "Cw"))


def test_missing_core_fails():
    with pytest.raises(BlockError, match="no core"):
        capacitors_from_text(read(CORE).replace(".subckt core", ".subckt other"))


def test_devices_on_the_summing_nodes():
    devices = summing_devices(read(CORE))
    assert devices == [("x20", "sg13_lv_pmos", 1, "sump"), ("x21", "sg13_lv_pmos", 1, "sumn"),
                       ("x22", "sg13_lv_nmos", 0, "sump")]
    assert device_lines(devices)[::2] == ["let capacitance = @n.xdv.xcore.x20.nsg13_lv_pmos[cgg]",
                                          "let capacitance = @n.xdv.xcore.x21.nsg13_lv_pmos[cgg]",
                                          "let capacitance = @n.xdv.xcore.x22.nsg13_lv_nmos[cdd]"]


def test_summing_node_without_amplifier_input_fails():
    with pytest.raises(BlockError, match="sumn"):
        summing_devices(without(read(CORE), "X21 "))


# amplifier log

def test_amplifier_figures():
    result, lines = amplifier_results(read(AMPLIFIER), read(RESPONSE))
    assert result["vref_v"] == pytest.approx(0.495838)
    assert result["loop_gain"] == pytest.approx(249.035)
    assert result["crossover_hz"] == pytest.approx(2.3689e7)
    assert result["phase_margin_deg"] == pytest.approx(71.5808)
    assert result["slew_v_per_s"] == pytest.approx(4.13671e7)
    assert result["start_delay_s"] == pytest.approx(1.166e-9)
    assert result["output_noise_v2"] == pytest.approx(1e-6)
    assert [line.split()[2] for line in lines if line.startswith("noise contributor")] == [
        "n.xdv.xm1.nsg13_lv_pmos", "n.xdv.xr1.nr1", "r.xdv.rbig"]


def test_step_response_of_the_case():
    # the case holds a second-order step of 30 MHz and damping 0.7 on the dac unit and a 5 ns pole on
    # the load, every 1 ns
    result = step_response(read(AMPLIFIER), read(RESPONSE))
    natural = 2 * math.pi * 30e6
    assert result["step_interval_s"] == pytest.approx(1e-9)
    assert [result["step_%s_v" % path] for path in ("dac", "load")] == pytest.approx([-0.05, -0.1])
    assert result["step_error_load"][7] == pytest.approx(math.exp(-7 / 5), abs=2e-5)
    damping = 0.7
    ringing = natural * math.sqrt(1 - damping ** 2)
    for index in (0, 5, 13, 40):
        time = index * 1e-9
        expected = math.exp(-damping * natural * time) * (
            math.cos(ringing * time) + damping * natural / ringing * math.sin(ringing * time))
        assert result["step_error_dac"][index] == pytest.approx(expected, abs=2e-5)


def table_rows(table):
    return table.splitlines()[1:]


def replace_row(table, index, row):
    lines = table.splitlines()
    lines[index + 1] = row
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble", [
    lambda log, table: (log, table.splitlines()[0] + "\n"),
    lambda log, table: (log, ""),
    lambda log, table: (log, "\n".join(table_rows(table))),
    lambda log, table: (log, table.replace("moment", "time")),
    lambda log, table: (without(log, "response_final"), table),
    lambda log, table: (log, replace_row(table, 30, " 3e-08 nan -0.1")),
    lambda log, table: (log, replace_row(table, 30, " 3e-08 -0.05")),
    lambda log, table: (log, replace_row(table, 30, " 3e-08 -0.0x5 -0.1")),
    lambda log, table: (log, replace_row(table, 30, " 3.5e-08 -0.05 -0.1")),
    lambda log, table: (log, "\n".join(table.splitlines()[:1] + table_rows(table)[1:])),
    lambda log, table: (log, "\n".join(table.splitlines()[:41])),
    lambda log, table: (log.replace("response_final -0.05 -0.1", "response_final -0.0001 -0.1"), table),
    lambda log, table: (log.replace("response_final -0.05 -0.1", "response_final -0.05"), table),
    lambda log, table: (log.replace("response_final -0.05 -0.1", "response_final -0.05 -0.1\nresponse_final -0.05 -0.1"),
                        table),
    lambda log, table: (log, replace_row(table, 0, " 0 0.01 0")),
    lambda log, table: (log, replace_row(table, len(table_rows(table)) - 1, " 1.2e-07 -0.045 -0.1")),
    lambda log, table: (log, replace_row(table, len(table_rows(table)) - 1, " 1.2e-07 -0.05 -0.08")),
])
def test_missing_or_garbled_step_response_fails(garble):
    log, table = garble(read(AMPLIFIER), read(RESPONSE))
    with pytest.raises(BlockError):
        step_response(log, table)
    with pytest.raises(BlockError):
        amplifier_results(log, table)


def test_noise_shares_come_from_the_generators():
    total, devices = noise_totals(read(AMPLIFIER))
    assert total == pytest.approx(1e-6)
    assert devices["n.xdv.xm1.nsg13_lv_pmos"] == pytest.approx(8.5e-7)
    assert devices["n.xdv.xr1.nr1"] == pytest.approx(0.9e-7)
    assert sum(devices.values()) == pytest.approx(total)


@pytest.mark.parametrize("tag", ["slew ", "reference ", "frozen ", "loop ", "onoise_total ="])
def test_missing_amplifier_value_fails(tag):
    with pytest.raises(BlockError):
        amplifier_results(without(read(AMPLIFIER), tag), read(RESPONSE))


@pytest.mark.parametrize("old, new", [
    ("loop 249.035 2.3689E+07 71.5808", "loop 249.035 nan 71.5808"),
    ("loop 249.035 2.3689E+07 71.5808", "loop 249.035 71.5808"),
    ("reference 0.495838 0.1983", "reference 0.49583.8 0.1983"),
    ("onoise_total = 1.0000000000e-03", "onoise_total = 1.0e-03x"),
    ("onoise_total = 1.0000000000e-03", "onoise_total = 0.0"),
    ("5.5000000000e-03", "inf"),
])
def test_garbled_amplifier_value_fails(old, new):
    text = read(AMPLIFIER)
    assert old in text
    with pytest.raises(BlockError):
        amplifier_results(text.replace(old, new), read(RESPONSE))


def test_settling_alone_needs_no_noise():
    text = without(read(AMPLIFIER), "onoise", "inoise")
    result, lines = amplifier_results(text, read(RESPONSE), noise=False)
    assert "output_noise_v2" not in result
    assert result["loop_gain"] == pytest.approx(249.035)
    with pytest.raises(BlockError):
        amplifier_results(text, read(RESPONSE))


def test_silent_poly_resistor_fails():
    text = read(AMPLIFIER).replace("nr1_body thermal noise = 3.0000000000e-04", "nr1_body thermal noise = 0.0")
    with pytest.raises(BlockError, match="poly resistor"):
        amplifier_results(text, read(RESPONSE))


def test_frozen_state_off_the_transient_fails():
    with pytest.raises(BlockError, match="frozen state"):
        amplifier_results(read(AMPLIFIER).replace("frozen 0.198271", "frozen 0.203"), read(RESPONSE))


def test_step_out_of_order_fails():
    text = read(AMPLIFIER).replace("3.02926E-07 3.05172E-07", "3.05172E-07 3.02926E-07")
    with pytest.raises(BlockError, match="out of order"):
        amplifier_results(text, read(RESPONSE))


# comparator decisions

VDD = 1.2
VREF = 0.496
EIGHTHS = [-5, -3, -1, 1, 3, 5]


def decisions(offsets, vdd=VDD, invert=(), undecided=(), unresolved=(5, 6, 7), clocks=9):
    """Each comparator's bisection from its ideal threshold at nominal vref, 32 mV first and halving; an
    unresolved decision moves the input by as little as the deck's held decision does."""
    lines = []
    for index, (eighths, offset) in enumerate(zip(EIGHTHS, offsets), 1):
        threshold = eighths / 8 * VREF + offset
        vin = eighths / 16
        for clock in range(clocks):
            high = (vin > threshold) != (index in invert)
            level = vdd if high else -vdd
            if index in undecided and clock in unresolved:
                level = 0.002 if high else -0.002
            lines.append("decision %d %d %.6f %.6f %.5f" % (index, clock, vin, VREF, level))
            vin -= 0.032 * 0.5 ** clock * math.tanh(level / 0.05)
    return "\n".join(lines) + "\n"


def test_offsets_of_each_comparator():
    offsets = [-0.0123, 0.0041, 0.0, 0.0007, -0.0052, 0.0201]
    found = comparator_results(decisions(offsets), VDD)
    assert found["comparator_offsets_v"] == pytest.approx(offsets, abs=0.00013)
    assert found["thresholds_v"][5] == pytest.approx(5 / 8 * VREF + 0.0201, abs=0.00013)


def test_bracket_of_a_known_bisection():
    # comparator 1 with its threshold at -0.2942 V: low at -0.3125, high at -0.2805, low at -0.2965, high at
    # -0.2885 and -0.2925, low at -0.2945, high at -0.2935 and -0.294, low at -0.29425
    found = comparator_results(decisions([0.0158, 0, 0, 0, 0, 0]), VDD)
    assert found["thresholds_v"][0] == pytest.approx(-0.294125, abs=1e-9)
    assert found["comparator_offsets_v"][0] == pytest.approx(0.015875, abs=1e-9)


def test_highest_low_and_lowest_high_wherever_they_fall():
    # comparator 1, in mV from -0.3125 V: low at 5 (the highest low, first), high at 9, low at 2, high at 7,
    # 6.5 and 5.8 (the lowest high, in the middle), low at 3, 4 and 4.5
    steps = [(5, -1), (9, 1), (2, -1), (7, 1), (6.5, 1), (5.8, 1), (3, -1), (4, -1), (4.5, -1)]
    rows = ["decision 1 %d %.6f %.6f %.5f" % (clock, -0.3125 + millivolts * 1e-3, VREF, sign * VDD)
            for clock, (millivolts, sign) in enumerate(steps)]
    text = "\n".join(rows + [line for line in decisions([0] * 6).splitlines() if not line.startswith("decision 1 ")])
    found = comparator_results(text, VDD)
    assert found["thresholds_v"][0] == pytest.approx(-0.3071, abs=1e-9)
    assert found["comparator_offsets_v"][0] == pytest.approx(0.0029, abs=1e-9)
    found = comparator_results("\n".join(reversed(text.splitlines())), VDD)
    assert found["thresholds_v"][0] == pytest.approx(-0.3071, abs=1e-9)


def test_bisection_of_the_deck_at_tt():
    # comparator 1 ends between a low decision at -0.309294 V and a high one at -0.309044 V, comparator 6
    # is its mirror image
    found = comparator_results(read(COMPARATORS), VDD)
    assert found["thresholds_v"][0] == pytest.approx(-0.309169, abs=1e-9)
    assert found["thresholds_v"][5] == pytest.approx(0.309169, abs=1e-9)
    assert found["comparator_offsets_v"][0] == pytest.approx(-0.309169 + 5 / 8 * 0.495838, abs=1e-9)
    assert found["comparator_offsets_v"][5] == pytest.approx(0.309169 - 5 / 8 * 0.495838, abs=1e-9)
    assert all(abs(offset) < 1e-3 for offset in found["comparator_offsets_v"])


def test_deck_log_cut_short_fails():
    text = read(COMPARATORS)
    with pytest.raises(BlockError, match="comparator 1 has decisions at clocks"):
        comparator_results(text[:text.index("decision 1 7 ")], VDD)


def test_deck_log_with_a_lost_level_fails():
    text = read(COMPARATORS)
    assert "decision 3 4 -0.0585441 0.495838 1.19999\n" in text
    text = text.replace("decision 3 4 -0.0585441 0.495838 1.19999\n", "decision 3 4 -0.0585441 0.495838\n")
    with pytest.raises(BlockError, match="4 values for decision, expected 5"):
        comparator_results(text, VDD)


def test_records_in_any_order():
    offsets = [0.002, -0.003, 0.004, -0.005, 0.006, -0.007]
    text = decisions(offsets)
    found = comparator_results("\n".join(reversed(text.splitlines())), VDD)
    assert found["comparator_offsets_v"] == pytest.approx(offsets, abs=0.00013)


def test_threshold_beyond_reach_fails():
    with pytest.raises(BlockError, match="comparator 2 decided low throughout"):
        comparator_results(decisions([0, 0.07, 0, 0, 0, 0]), VDD)
    with pytest.raises(BlockError, match="comparator 5 decided high throughout"):
        comparator_results(decisions([0, 0, 0, 0, -0.07, 0]), VDD)


def test_inverted_comparator_fails():
    with pytest.raises(BlockError, match="comparator 4 decided low throughout"):
        comparator_results(decisions([0] * 6, invert=(4,)), VDD)


def flipped(text, comparator, clock, vin=None):
    """The decision of one comparator at one clock turned over, optionally at another input."""
    row = next(line for line in text.splitlines() if line.startswith("decision %d %d " % (comparator, clock)))
    words = row.split()
    if vin is not None:
        words[3] = "%.6f" % vin
    words[5] = "%.5f" % -float(words[5])
    return text.replace(row, " ".join(words))


def test_input_moving_with_the_decision_fails():
    with pytest.raises(BlockError, match="comparator 3 does not move against its decision at clock 1"):
        comparator_results(flipped(decisions([0.003] * 6), 3, 1), VDD)


def test_decisions_that_cross_fail():
    # the lowest high decision of comparator 2 is at -0.1825 V; its last decision is made low at -0.181 V
    with pytest.raises(BlockError, match="comparator 2 decided low at -181.000 mV and high at -182.500 mV"):
        comparator_results(flipped(decisions([0.003] * 6), 2, 8, vin=-0.181), VDD)


def test_wide_bracket_fails():
    # comparator 5 high at 0.1875 V only, unresolved twice from 0.1855 V, so the steps are spent and it ends
    # low at 0.18581 V
    with pytest.raises(BlockError, match="comparator 5 ends with a bracket of 1.690 mV"):
        comparator_results(decisions([0.0005] * 6, undecided=(5,), unresolved=(5, 6)), VDD)


def test_unresolved_decisions_within_the_limit():
    found = comparator_results(decisions([0.0005] * 6, undecided=(5,), unresolved=(8, 9), clocks=10), VDD)
    assert found["comparator_offsets_v"][4] == pytest.approx(0.0005, abs=0.00025)


def test_short_bisection_fails():
    with pytest.raises(BlockError, match="comparator 1 has decisions at clocks"):
        comparator_results(decisions([0] * 6, clocks=6), VDD)
    text = "\n".join(line for line in decisions([0] * 6).splitlines() if not line.startswith("decision 4 3 "))
    with pytest.raises(BlockError, match="comparator 4 has decisions at clocks"):
        comparator_results(text, VDD)


def test_unresolved_decisions_fail():
    with pytest.raises(BlockError, match="comparator 3 left 3"):
        comparator_results(decisions([0] * 6, undecided=(3,)), VDD)


def test_missing_comparator_fails():
    text = "\n".join(line for line in decisions([0] * 6).splitlines() if not line.startswith("decision 6 "))
    with pytest.raises(BlockError, match="no decisions of comparator 6"):
        comparator_results(text, VDD)


def test_garbled_decision_fails():
    text = decisions([0] * 6).replace("decision 1 7 ", "decision 1 7 x", 1)
    with pytest.raises(BlockError, match="unreadable decision"):
        comparator_results(text, VDD)


def test_no_decisions_fail():
    with pytest.raises(BlockError, match="no decision records"):
        comparator_results("comparators: nothing printed\n", VDD)


# decks

def test_deck_gets_models_on_top_and_absolute_includes(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.include stage/lonmdac.spice\n* marker\n.end\n")
    text = deck_text(str(template), "/runs/header.spice", "/runs/cells.spice", "/project", 1.14, 125,
                     {"* marker": ["echo added"]})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/cells.spice"]
    assert ".include /project/stage/lonmdac.spice" in lines and ".temp 125" in lines and ".param vdd=1.14" in lines
    assert lines[lines.index("* marker") + 1] == "echo added"
    with pytest.raises(BlockError, match="no line"):
        deck_text(str(template), "h", "n", "/project", inserts={"* other": ["echo"]})



COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 4.05421e-10\n"


def deck_with_options():
    from lonmdac.trim import OPTIONS
    return "title\n" + OPTIONS + "\ntran 0.25n 140n\n.end\n"


def test_block_deck_that_collapses_runs_again_with_tighter_reltol(tmp_path, monkeypatch, fake_run):
    from lonmdac import blocks
    fake = fake_run([(1, COLLAPSE), (0, "unit 0 1.25e-13\n")])
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    assert blocks.simulate(str(tmp_path), "amplifier", deck_with_options()).startswith("unit")
    assert "reltol=1e-4" in fake.decks[1] and "reltol" not in fake.decks[0]
    assert (tmp_path / "amplifier_retry.log").exists()


def test_block_deck_that_collapses_twice_fails(tmp_path, monkeypatch, fake_run):
    from lonmdac import blocks
    monkeypatch.setattr(blocks.subprocess, "run", fake_run([(1, COLLAPSE), (1, COLLAPSE)]))
    with pytest.raises(blocks.BlockError):
        blocks.simulate(str(tmp_path), "amplifier", deck_with_options())


def test_block_deck_with_another_error_is_not_run_again(tmp_path, monkeypatch, fake_run):
    from lonmdac import blocks
    fake = fake_run([(0, "Error: measure  dac_final  find(AT) : out of interval\n")])
    monkeypatch.setattr(blocks.subprocess, "run", fake)
    with pytest.raises(blocks.BlockError):
        blocks.simulate(str(tmp_path), "amplifier", deck_with_options())
    assert len(fake.decks) == 1

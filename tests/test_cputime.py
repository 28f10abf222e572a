import pytest

from lonmdac.cputime import CpuError, owner, parse_stat, read_samples, sample, totals


def stat_line(name, utime, stime, start):
    # pid (comm) state, then fields 4 to 22 of proc(5): utime is 14, stime 15, starttime 22
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(utime), str(stime),
              "0", "0", "20", "0", "1", "0", str(start), "0"]
    return "123 (%s) %s\n" % (name, " ".join(fields))


def test_stat_gives_start_and_user_plus_system_ticks():
    assert parse_stat(stat_line("ngspice", 700, 30, 9000)) == ("ngspice", 9000, 730)


def test_stat_with_spaces_and_brackets_in_the_name():
    assert parse_stat(stat_line("a (b) c", 5, 2, 11)) == ("a (b) c", 11, 7)


def test_garbled_stat_fails():
    with pytest.raises(CpuError):
        parse_stat("123 ngspice S 1 1")
    with pytest.raises(CpuError):
        parse_stat("123 (ngspice) S 1 1 1")


def test_owner_of_deck_and_command_bench_runs():
    assert owner("ngspice -b /w/build/signoff/lonmdac/spec/conv/ss_cold/run.sp") == ("conv", "ss_cold")
    assert owner("ngspice -b /w/build/signoff/lonmdac/spec/trim/tt_sample_2/gain_15_1.2V_27C.sp") == (
        "trim", "tt_sample_2")
    assert owner("ngspice -b /w/build/signoff/lonmdac/faults/dac_unit_size/build/signoff/x/spec/model/tt/amplifier.sp")[0] \
        == "fault dac_unit_size: model"
    assert owner("/usr/bin/magic -dnull core.tcl") == ("magic", "")
    assert owner("[kworker/u32:4-writeback]") == ("[kworker/u32:4-writeback]", "")


def test_totals_sum_each_bench_and_count_its_runs_in_either_order():
    rows = [(100.0, "ngspice -b /b/spec/conv/tt/run.sp"), (40.0, "ngspice -b /b/spec/conv/ss_hot/run.sp"),
            (7.5, "ngspice -b /b/spec/trim/tt/gain_00.sp"), (2.5, "ngspice -b /b/spec/trim/tt/gain_15.sp")]
    for order in (rows, rows[::-1]):
        summed = totals(order)
        assert summed["conv"] == (140.0, 2)
        assert summed["trim"] == (10.0, 1)


def test_samples_garbled_or_empty_fail():
    with pytest.raises(CpuError):
        read_samples("abc\tngspice\n")
    with pytest.raises(CpuError):
        read_samples("12.5\t\n")
    with pytest.raises(CpuError):
        read_samples("")


def fake_process(root, pid, command, name, utime, stime, start):
    """A /proc entry under root with the given command line and stat figures."""
    process = root / str(pid)
    process.mkdir(exist_ok=True)
    (process / "cmdline").write_bytes(command)
    (process / "stat").write_text(stat_line(name, utime, stime, start))


def sampled(root, since=0):
    processes = {}
    sample(processes, str(root), since)
    return processes


def test_sample_keeps_the_largest_reading_of_each_process(tmp_path):
    fake_process(tmp_path, 321, b"ngspice\0-b\0/b/spec/wake/tt/run.sp\0", "ngspice", 300, 10, 55)
    (tmp_path / "self").mkdir()
    processes = sampled(tmp_path)
    fake_process(tmp_path, 321, b"ngspice\0-b\0/b/spec/wake/tt/run.sp\0", "ngspice", 500, 20, 55)
    sample(processes, str(tmp_path))
    assert processes == {(321, 55): ("ngspice -b /b/spec/wake/tt/run.sp", 520)}


def test_process_without_command_line_is_named_by_its_stat_name(tmp_path):
    fake_process(tmp_path, 44, b"", "kworker/0:1", 7, 0, 3)
    assert sampled(tmp_path) == {(44, 3): ("[kworker/0:1]", 7)}


def test_exiting_process_keeps_its_command_line_and_adds_its_last_ticks(tmp_path):
    fake_process(tmp_path, 322, b"ngspice\0-b\0/b/spec/conv/tt/run.sp\0", "ngspice", 300, 10, 56)
    processes = sampled(tmp_path)
    fake_process(tmp_path, 322, b"", "ngspice", 400, 10, 56)
    sample(processes, str(tmp_path))
    assert processes == {(322, 56): ("ngspice -b /b/spec/conv/tt/run.sp", 410)}


def test_command_line_with_newlines_and_tabs_stays_on_one_line(tmp_path):
    fake_process(tmp_path, 45, b"python3\0-c\0import os\n\tos.getpid()\0", "python3", 9, 1, 4)
    assert sampled(tmp_path) == {(45, 4): ("python3 -c import os os.getpid()", 10)}


def test_processes_older_than_the_watcher_are_left_out(tmp_path):
    fake_process(tmp_path, 46, b"ngspice\0", "ngspice", 5, 0, 100)
    fake_process(tmp_path, 47, b"ngspice\0", "ngspice", 5, 0, 300)
    assert list(sampled(tmp_path, since=200)) == [(47, 300)]

import pytest

from lonmdac import logic, vectors
from lonmdac.logic import DONT_CARE, LogicError, parse_results, parse_vectors, read_vectors

SHORT = "tests/cases/logic_short.txt"


def test_short_vectors_parse():
    latency, rows = read_vectors(SHORT)
    assert latency == 4
    assert len(rows) == 13
    assert rows[2] == [5, 1, 0b110100, 20, 0, 0, 3, DONT_CARE, 0, 0]
    assert rows[7] == [10, 1, 0b000011, 70, 1, 7, 2, 838, 1, 0b111111]


def test_missing_vector_file_fails():
    with pytest.raises(LogicError, match="cannot read"):
        read_vectors("tests/cases/logic_absent.txt")


def test_garbled_line_fails():
    with pytest.raises(LogicError, match="line 5: d must be 6 binary digits"):
        read_vectors("tests/cases/logic_garbled.txt")


def test_no_vectors_fails():
    with pytest.raises(LogicError, match="no vectors"):
        read_vectors("tests/cases/logic_no_vectors.txt")


@pytest.mark.parametrize("line, message", [
    ("1 000111 256 0 0 | 3 - 0 000000", "back_end must be 0 to 255"),
    ("1 000111 10 0 8 | 3 - 0 000000", "force_code must be 0 to 7"),
    ("1 000111 10 0 0 | 3 1024 0 000000", "dout must be 0 to 1023"),
    ("1 000111 10 0 0 3 - 0 000000", "expected 5 inputs"),
    ("1 000111 10 0 0 | 3 - 0 000000 1", "expected 5 inputs"),
    ("1 000111 10 - 0 | 3 - 0 000000", "test_mode must be"),
    ("1 000111 10 0 0 | 3 -5 0 000000", "dout must be"),
])
def test_bad_field_fails(line, message):
    with pytest.raises(LogicError, match=message):
        parse_vectors("latency 4\n" + line + "\n")


def test_latency_line_is_required_once():
    with pytest.raises(LogicError, match="no latency"):
        parse_vectors("1 000111 10 0 0 | 3 - 0 000000\n")
    with pytest.raises(LogicError, match="second latency"):
        parse_vectors("latency 4\nlatency 4\n1 000111 10 0 0 | 3 - 0 000000\n")
    with pytest.raises(LogicError, match="unreadable latency"):
        parse_vectors("latency four\n1 000111 10 0 0 | 3 - 0 000000\n")


def test_results_need_every_vector_and_each_figure_once():
    good = "checked 13 vectors\nfailures = 2\nunknown_outputs = 0\n"
    assert parse_results(good, 13) == {"failures": 2, "unknown_outputs": 0}
    with pytest.raises(LogicError, match="checking 14 vectors"):
        parse_results(good, 14)
    with pytest.raises(LogicError, match="unknown_outputs 0 times"):
        parse_results("checked 13 vectors\nfailures = 0\n", 13)
    with pytest.raises(LogicError, match="failures 2 times"):
        parse_results(good + "failures = 0\n", 13)


def test_missing_vector_file_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic", "tests/cases/logic_absent.txt"]) != 0
    assert "failures" not in capsys.readouterr().out


def test_bench_counts_a_wrong_expectation(tmp_path):
    text = open(SHORT).read().replace("| 0 768 0 000000", "| 0 769 0 000000")
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    output, figures = logic.simulate(".", str(folder), str(wrong))
    assert figures == {"failures": 1, "unknown_outputs": 0}
    assert "line 15: dout is 768, expected 769" in output


def test_committed_vectors_match_their_generator():
    path = "tests/cases/logic_vectors.txt"
    assert open(path).read() == vectors.render(path)

# ==============================================================================
# test_startup.py  front-end start-up comparison
# ==============================================================================

import pytest

from rufrx import startup


def table(path, names, rows):
    text = " ".join(["time"] + names) + "\n"
    for row in rows:
        text += " ".join(str(value) for value in row) + "\n"
    path.write_text(text)
    return path


def test_settled_nodes_pass_and_a_stuck_one_fails(tmp_path, capsys):
    operating = table(tmp_path / "op.txt", ["a", "b"], [[0, 0.400, 0.900]])
    transient = table(tmp_path / "tran.txt", ["a", "b"],
                      [[0, 0, 0], [1e-6, 0.2, 0.1], [2e-4, 0.405, 0.0]])
    assert startup.main([str(operating), str(transient)]) == 0
    out = capsys.readouterr().out
    assert "startup_failures = 1" in out
    assert "startup_worst_node = b" in out
    assert "startup_worst_mv = 900.000" in out


def test_the_last_sample_is_judged_in_either_column_order(tmp_path):
    failures, worst, worst_mv = startup.compare({"a": 0.4, "b": 0.9}, {"b": 0.9, "a": 0.38}, 10)
    assert (failures, worst) == (1, "a")
    assert worst_mv == pytest.approx(20.0)
    failures, worst, worst_mv = startup.compare({"b": 0.9, "a": 0.4}, {"a": 0.4, "b": 0.88}, 10)
    assert (failures, worst) == (1, "b")
    assert worst_mv == pytest.approx(20.0)


def test_a_deviation_inside_the_limit_passes():
    assert startup.compare({"a": 0.4}, {"a": 0.409}, 10)[0] == 0
    assert startup.compare({"a": 0.4}, {"a": 0.389}, 10)[0] == 1


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    operating = table(tmp_path / "op.txt", ["a"], [[0, 0.4]])
    assert startup.main([str(operating), str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time a\n0 0.4 0.5\n")
    assert startup.main([str(operating), str(garbled)]) == 1
    other = table(tmp_path / "other.txt", ["c"], [[0, 0.4]])
    assert startup.main([str(operating), str(other)]) == 1
    assert "different nodes" in capsys.readouterr().err

import pytest

from dowsa import spice, state


def test_read_table_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform"):
        spice.read_table(tmp_path / "absent.txt", 2)


def test_read_table_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.read_table(path, 2)


def test_read_table_wrong_column_count(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.2 1e-9 0.3\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(path, 3)


def test_read_table_known_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.4 1e-9 0.8\n")
    time, first, second = spice.read_table(path, 2)
    assert list(time) == [0, 1e-9] and list(first) == [0.1, 0.4] and list(second) == [0.2, 0.8]


def test_values_last_of_each_name():
    text = "gain = 1.5\nphase = -3e-1 at=2\ngain = 2.5\nnote: nothing\n"
    assert spice.values(text) == {"gain": 2.5, "phase": -0.3}


RAW = """Title: * test
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(m.x1.msky130_fd_pr__nfet_01v8#body)\tvoltage
Values:
 0\t0.000000e+00
\t1.0
\t0.5
 1\t1.000000e-09
\t1.2
\t0.6
"""


def test_state_takes_last_point_and_skips_device_nodes(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert state.read_state(path) == {"a": 1.2}
    assert state.ic_lines({"a": 1.2, "b": 0.0}, skip=("b",)) == [".ic v(a)=1.2"]


def test_state_cut_short_or_missing(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW[:RAW.rindex("\t1.2")])
    with pytest.raises(ValueError):
        state.read_state(path)
    with pytest.raises(FileNotFoundError):
        state.read_state(tmp_path / "absent.raw")

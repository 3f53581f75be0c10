# plot_burst.py

from harness import fails, write_table


def test_missing_table_fails_cleanly(tmp_path):
    fails("plot_burst.py", tmp_path / "burst.txt", tmp_path / "burst.png", message="plot_burst: cannot read")
    assert not (tmp_path / "burst.png").exists()


def test_missing_column_fails_cleanly(tmp_path):
    path = write_table(tmp_path / "burst.txt", {"time": [0, 1e-9], "vs": [0, 1], "outd": [0, 1]})
    fails("plot_burst.py", path, tmp_path / "burst.png", message="plot_burst: column pol missing")
    assert not (tmp_path / "burst.png").exists()

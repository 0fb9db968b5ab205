"""Histogram of the offset samples"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import offset_plot  # noqa: E402


def test_plot_needs_sample_logs(tmp_path, capsys):
    print("offset_plot test: no sample logs")
    assert offset_plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plot.png")]) == 2
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("vos_mv = 1.0\n")
    print("offset_plot test: a sample log without cm_shift_mv")
    assert offset_plot.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plot.png")]) == 2
    assert not (tmp_path / "plot.png").exists()
    assert "tt_sample_1" in capsys.readouterr().err

"""Trip-point spread over the dynamic-offset levels"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import level_spread  # noqa: E402


def write_sample(folder, number, trips_mv, shift=None, extra=""):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir(parents=True)
    lines = [f"dynoffset: level {index + 1} (fraction 0.5), trip point {trip * 1e-3:g} V" for index, trip in enumerate(trips_mv)]
    if shift is None:
        shift = max(trips_mv) - min(trips_mv)
    lines.append(f"shift_mv = {shift:.6e}")
    (sample / "run.log").write_text("\n".join(lines) + "\n" + extra)


@pytest.mark.parametrize("trips, whole, ends", [
    ([1.0, 1.2, 1.5], 0.5, 0.5),
    ([1.5, 1.2, 1.0], 0.5, 0.5),
    ([1.0, 1.9, 1.5], 0.9, 0.5),
    ([1.5, 0.6, 1.0], 0.9, 0.5),
], ids=["rising", "falling", "interior highest", "interior lowest"])
def test_spread_of_one_sample(tmp_path, trips, whole, ends):
    write_sample(tmp_path, 1, trips)

    found = level_spread.spread(level_spread.read_sample(tmp_path / "tt_sample_1" / "run.log")[0])
    print(f"level_spread test: {trips} mV gives {found}")

    assert found == pytest.approx((whole, ends))


def test_interior_widening_is_named(tmp_path, capsys):
    write_sample(tmp_path, 1, [1.0, 1.2, 1.5])
    write_sample(tmp_path, 2, [0.0, 0.9, 0.2])

    assert level_spread.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "largest spread 0.9000 mV (tt_sample_2)" in out
    assert "widens the spread in 1 of them: tt_sample_2" in out


@pytest.mark.parametrize("fault", ["no logs", "shift differs", "garbled trip", "level missing", "no shift"])
def test_bad_logs_fail(tmp_path, capsys, fault):
    if fault == "shift differs":
        write_sample(tmp_path, 1, [1.0, 1.5], shift=0.2)
    elif fault == "garbled trip":
        write_sample(tmp_path, 1, [1.0], extra="dynoffset: level 2 (fraction 0.5), trip point 1.2x V\n")
    elif fault == "level missing":
        write_sample(tmp_path, 1, [1.0, 1.5], extra="dynoffset: level 4 (fraction 0.5), trip point 0.001 V\n")
    elif fault == "no shift":
        sample = tmp_path / "tt_sample_1"
        sample.mkdir()
        (sample / "run.log").write_text("dynoffset: level 1 (fraction 0.5), trip point 0.001 V\n")

    assert level_spread.main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    print(f"level_spread test: {fault}: {error.strip()}")
    assert str(tmp_path) in error

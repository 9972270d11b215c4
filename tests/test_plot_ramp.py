import numpy as np
import pytest

from scripts.plot_ramp import KINDS, traces


def trace(rows=3):
    cycles = np.arange(rows) * 50.0
    return np.column_stack([cycles, -40 + cycles, 1e-12 * cycles, np.full(rows, 64), np.full(rows, 256),
                            np.ones(rows)])


def test_traces_read_every_kind(tmp_path):
    np.savez_compressed(tmp_path / "ramp_n20.npz", **{kind: trace() for kind in KINDS})
    found = traces(tmp_path, 20)
    assert list(found) == list(KINDS)
    assert found["turning"][2, 2] == pytest.approx(100e-12)


@pytest.mark.parametrize("garble", ["missing", "no_turning", "short", "columns"])
def test_missing_or_garbled_traces_fail(tmp_path, garble):
    arrays = {kind: trace() for kind in KINDS}
    if garble == "no_turning":
        del arrays["turning"]
    elif garble == "short":
        arrays["turning"] = trace(1)
    elif garble == "columns":
        arrays["cooling"] = trace()[:, :5]
    if garble != "missing":
        np.savez_compressed(tmp_path / "ramp_n16.npz", **arrays)
    with pytest.raises(SystemExit):
        traces(tmp_path, 16)

import pytest

from scripts.plot_results import LogError, band_edges, settling

OSC = """corner tt
coarse  vc_V  f_fine0_GHz  f_fine511_GHz  vt_fine0_V  vt_fine511_V  power_fine0_mW (measured)
     0  0.75  0.50  0.48  0.47  0.56  0.7
   127  0.10  2.00  1.90  0.47  0.56  4.4
code  f_fine0_GHz
"""

SETTLE = """preset
cycle  fref (ns)  error (ps)  model (ps)  count  fine  lock  state  vt (V)
    0     31.887     -150.2      -150.2     29   269     0      0  0.59331
    1     51.887      -20.5       -18.0     31   253     1      7  0.59337
total CPU 1 s
"""


def test_band_edges_read_fine_ends_in_order(tmp_path):
    log = tmp_path / "osc.log"
    log.write_text(OSC)
    assert band_edges(log) == [(0, 0.50, 0.48), (127, 2.00, 1.90)]


def test_settling_reads_error_and_fine(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text(SETTLE)
    assert settling(log) == [(0, -150.2, 269, 0, -150.2), (1, -20.5, 253, 1, -18.0)]


def test_settling_needs_its_log(tmp_path):
    with pytest.raises(LogError):
        settling(tmp_path / "settle.log")


@pytest.mark.parametrize("text", ["", "coarse  vc_V\n  x y z\n", SETTLE])
def test_missing_or_garbled_table_fails(tmp_path, text):
    log = tmp_path / "osc.log"
    log.write_text(text)
    with pytest.raises(LogError):
        band_edges(log)

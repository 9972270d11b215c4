import pytest

from scripts.plot_power import PowerError, block_power

OUTPUT = """count_error = 0
power_mw = 4.0
start_error_ps = 30.2
power_blocks_mw = 4.0
power_bias_mw = 0.1
power_coarse_mw = 0.6
power_dco_mw = 1.5
power_divider_mw = 0.3
power_tdc_mw = 1.1
power_out_mw = 0.4
"""


def written(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_block_power_reads_each_block_and_the_total(tmp_path):
    blocks, total = block_power(written(tmp_path, OUTPUT))
    assert total == 4.0
    assert blocks["dco"] == 1.5 and blocks["tdc"] == 1.1 and blocks["bias"] == 0.1
    assert sum(blocks.values()) == pytest.approx(total)


def test_block_power_rejects_blocks_that_miss_the_total(tmp_path):
    with pytest.raises(PowerError):
        block_power(written(tmp_path, OUTPUT.replace("power_dco_mw = 1.5", "power_dco_mw = 3.0")))


@pytest.mark.parametrize("change", [("power_tdc_mw = 1.1\n", ""), ("power_out_mw = 0.4", "power_out_mw = nan mW"),
                                    ("power_out_mw = 0.4", "power_out_mw = nan"),
                                    ("power_bias_mw = 0.1", "power_bias_mw = -0.1")])
def test_block_power_rejects_a_missing_or_garbled_figure(tmp_path, change):
    with pytest.raises(PowerError):
        block_power(written(tmp_path, OUTPUT.replace(*change)))


def test_block_power_needs_the_file(tmp_path):
    with pytest.raises(PowerError):
        block_power(tmp_path / "missing.log")

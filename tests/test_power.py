# ============================================================================
# test_power.py  Supply split of the top wiring
# ============================================================================

import pytest

from artoq import loopbench, power

WIRING = """* top
.subckt pll ref out vdd vss
xbias     en ibias vdd vss bias
xcoil     tank vss coil
xdriver   tank out ibias
+         vdd vss driver
.ends pll
"""


def test_each_block_gets_its_own_source():
    text, blocks = power.split_supplies(WIRING)
    assert blocks == ["bias", "driver"]
    assert "xbias en ibias vdd_bias vss bias" in text
    assert "xdriver tank out ibias vdd_driver vss driver" in text
    assert "xcoil     tank vss coil" in text
    assert "vsupply_bias vdd vdd_bias 0" in text
    assert text.index("vsupply_driver vdd vdd_driver 0") < text.index(".ends pll")


def test_block_placed_twice_fails():
    with pytest.raises(power.PowerError):
        power.split_supplies(WIRING.replace("xcoil     tank vss coil", "xbias2 en ibias vdd vss bias"))


def test_wiring_without_top_fails():
    with pytest.raises(power.PowerError):
        power.split_supplies("xbias en ibias vdd vss bias\n")


def test_project_wiring_splits_every_supplied_block():
    _, blocks = power.split_supplies(loopbench.WIRING.read_text())
    assert set(blocks) == {"bias", "vco", "driver", "phases", "divide2", "divide16", "pfd",
                           "chargepump", "loopfilter", "peakdetector"}

import math
import subprocess
from pathlib import Path

import pytest

from ngspice_run import read_figures

ROOT = Path(__file__).parents[2]

# A feedback network of known transfer admittance around an ideal inverting amplifier: C_F and R_F from IN
# to OUT, and a bridge from OUT through a node with a resistor to ground back to IN.
NETWORK = """* two-port C_F measurement on a known network
Cf in out {cf}
Rf in out 30meg
Cdet in 0 5p
Eamp x 0 in 0 -1000
Ro x out 10k
Cl out 0 1p
Cbridge_out out mid 20f
Cbridge_in mid in 3f
Rmid mid 0 1meg
Ileak 0 in dc 0 ac 0
Iout 0 out dc 0 ac 0
.control
op
{measurement}
print cf_ff
.endc
.end
"""


def measurement(deck):
    """The charge deck's own C_F lines, from the first AC current into IN to the figure."""
    text = (ROOT / "benches/sg13g2" / deck).read_text()
    start = text.index("alter @ileak[acmag] = 1")
    end = text.index("\n", text.index("let cf_ff"))
    return text[start:end].replace("cf_ff_leak", "cf_ff")


def hand_cf(cf):
    omega = 2 * math.pi * 1e6
    direct = 1j * omega * cf + 1 / 30e6
    bridge_out, bridge_in, ground = 1j * omega * 20e-15, 1j * omega * 3e-15, 1 / 1e6
    y12 = -direct - bridge_out * bridge_in / (bridge_out + bridge_in + ground)
    return -y12.imag / omega


def run(tmp_path, ngspice, cf, deck):
    (tmp_path / "run.sp").write_text(NETWORK.format(cf=cf, measurement=measurement(deck)))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return read_figures(result.stdout + result.stderr, ["cf_ff"])["cf_ff"]


@pytest.mark.parametrize("deck", ["charge.sp", "charge_leak.sp"])
@pytest.mark.parametrize("cf", [250e-15, 500e-15])
def test_transfer_admittance_against_the_hand_value(tmp_path, ngspice, cf, deck):
    # A factor of 2 in C_F or a lost sign shows as far more than 0.01 %.
    assert run(tmp_path, ngspice, cf, deck) == pytest.approx(hand_cf(cf) * 1e15, rel=1e-4)


def test_missing_figure_fails(tmp_path, ngspice):
    (tmp_path / "run.sp").write_text(NETWORK.format(cf=500e-15, measurement="").replace("print cf_ff", ""))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    with pytest.raises(ValueError, match="missing"):
        read_figures(result.stdout + result.stderr, ["cf_ff"])

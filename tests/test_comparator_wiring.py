import os
import subprocess
import sys
from pathlib import Path

import pytest

from yanlay import netcaps

ROOT = Path(__file__).resolve().parent.parent
# the layout's target for each critical net, in fF of extracted wiring
BOUND = 3
NETS = ("DIP", "DIN", "LP", "LN", "TAIL")
# nets over the bound, each with its row in signoff/pending
MISSES = {net: f"yanlay:miss:comparator_wiring_{net.lower()}" for net in NETS}


@pytest.fixture(scope="module")
def caps():
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "yanlay.build", "comparator", "build/comparator"], cwd=ROOT, env=env,
                   check=True, capture_output=True, timeout=600)
    subprocess.run(["signoff", "extract", "signoff/ldo.toml", "comparator"], cwd=ROOT, check=True,
                   capture_output=True, timeout=600)
    path = ROOT / "build/extracted/comparator.spice"
    return netcaps.net_caps(path.read_text(), str(path))


def listed(net):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {MISSES[net]}")] if net in MISSES else []
    return pytest.param(net, marks=marks)


@pytest.mark.parametrize("net", [listed(net) for net in NETS])
def test_critical_net_wiring_within_bound(caps, net):
    assert caps[net.lower()] <= BOUND, f"{net} carries {caps[net.lower()]:.2f} fF"


@pytest.mark.parametrize("pair", [("DIP", "DIN"), ("LP", "LN")])
def test_both_sides_of_the_comparator_carry_the_same_wiring(caps, pair):
    # a 0.1 fF difference on about 20 fF at DIP and DIN is near 0.2 mV of offset in weak inversion
    left, right = (caps[net.lower()] for net in pair)
    assert abs(left - right) <= 0.1, f"{pair[0]} {left:.2f} fF, {pair[1]} {right:.2f} fF"

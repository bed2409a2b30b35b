import math
import re
import subprocess

import pytest

from conftest import ROOT

DECK = (ROOT / "bench" / "bank.sp").read_text()

# A stand-in bank with a known admittance: 10 kohm and 100 fF across the tank, 20 fF from each end to
# vss, and 45 fF behind 100 ohm more across the tank while band0 is high.
STAND_IN = """
.subckt vco_bank tankp tankn band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10
+ band11 band12 band13 band14 vdd vss
rloss tankp tankn 10k
cacross tankp tankn 100f
cp tankp vss 20f
cn tankn vss 20f
bunit tankp unit i = v(tankp, unit) * (v(band0, vss) > 0.6 ? 1e-2 : 1e-12)
cunit unit tankn 45f
.ends vco_bank
"""


def run(deck, tmp_path):
    # plain resistors stand in for the kit's rppd feeds, which the probes keep out of the reading anyway
    deck = re.sub(r"^x(\w+) (\w+) (\w+) 0 rppd .*$", r"r\1 \2 \3 10k", deck, flags=re.M)
    title, rest = deck.split("\n", 1)
    path = tmp_path / "bank.sp"
    path.write_text(f"{title}\n.param vdd=1.2\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_the_stand_in_reads_back(tmp_path):
    figures = run(DECK + STAND_IN, tmp_path)
    unit = 1 / (100 + 1 / (2j * math.pi * 6.4e9 * 45e-15))
    unit_ff = unit.imag / (2 * math.pi * 6.4e9) * 1e15
    assert figures["loss_off_ms"] == pytest.approx(0.1, rel=1e-3)
    assert figures["loss_ms"] == pytest.approx(0.1 + unit.real * 1e3, rel=1e-3)
    assert figures["c_off_ff"] == pytest.approx(110, rel=1e-3)
    assert figures["c_on_ff"] == pytest.approx(110 + unit_ff, rel=1e-3)
    assert figures["band_step_ff"] == pytest.approx(unit_ff / 15, rel=1e-3)


def test_a_deck_without_the_bank_prints_no_figure(tmp_path):
    assert "loss_ms" not in run(DECK, tmp_path)

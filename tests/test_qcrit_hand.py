"""The 6T's critical charge from the study's search against a hand estimate from its node
capacitance and restoring current."""

import math
import os
import subprocess
from pathlib import Path

import pytest

from virsel import ngspice, strike
from virsel import strike6t, study

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "signoff" / "sram6t.spice"
TAU_FALL = 200e-12
VDD = 1.2

# d storing 1 at DC: its capacitance from an AC current at 0.5 to 2 GHz, Im(Y) / omega, and the
# pull-up M3's current into d held at VDD/2 with db low, the level at which the db inverter trips
PARTS = """\
6T node capacitance and restoring current
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 27
Vdd vdd 0 1.2
Vbl bl 0 1.2
Vblb blb 0 1.2
X1 bl blb 0 vdd 0 sram6t
Iac 0 x1.d dc 0 ac 1
.nodeset v(x1.d)=1.2 v(x1.db)=0
X2 bl blb 0 vdd 0 sram6t
Vd x2.d 0 0.6
Vdb x2.db 0 0
.control
set num_threads=1
op
let restore = i(vd)
echo "restore_a = $&restore"
ac lin 3 0.5e9 2e9
let y = 1/v(x1.d)
let c = imag(y)/(2*pi*frequency)
let c_mean = mean(c)
echo "c_f = $&c_mean"
.endc
.end
"""


def excess(charge, current, tau):
    """Charge a decaying strike puts on the node beyond what a constant restoring current takes off
    while the strike is the larger (C), for charge > current * tau."""
    return charge - current * tau * (1 + math.log(charge / (current * tau)))


def hand_qcrit(capacitance, current, swing, tau=TAU_FALL):
    """The charge whose excess moves the node by swing: Q - I tau (1 + ln(Q / I tau)) = C swing,
    solved by bisection above I tau, where the excess is zero and rising."""
    low, high = current * tau, current * tau * 100
    if excess(high, current, tau) < capacitance * swing:
        raise ValueError("no charge up to 100 I tau moves the node that far")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle, current, tau) < capacitance * swing:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_hand_formula_against_numbers_worked_by_hand():
    # I tau = 7.26 fC and C swing = 1.75 fC give x - 1 - ln x = 0.241, x = 1.865, Q = 13.5 fC
    assert hand_qcrit(2.92e-15, 36.3e-6, 0.6) == pytest.approx(13.54e-15, rel=0.01)
    # with no capacitance the strike must only outlast the restoring current
    assert hand_qcrit(0.0, 36.3e-6, 0.6) == pytest.approx(7.26e-15, rel=1e-6)


def test_hand_formula_refuses_an_unreachable_swing():
    with pytest.raises(ValueError):
        hand_qcrit(1e-9, 36.3e-6, 0.6)


def test_search_against_hand_estimate(tmp_path):
    deck = tmp_path / "parts" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text(PARTS.format(netlist=NETLIST))
    init = ngspice.kit_root() / "libs.tech/ngspice/.spiceinit"
    (deck.parent / ".spiceinit").write_text(init.read_text())
    environment = dict(os.environ, PDK_ROOT=str(ngspice.kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=deck.parent, env=environment, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    ngspice.check_log(log, deck.parent)
    parts = ngspice.parse_figures(log, ["restore_a", "c_f"])
    capacitance, current = parts["c_f"], parts["restore_a"]
    # a few fF and a few tens of uA, or the deck measured something else
    assert 1e-15 < capacitance < 10e-15 and 10e-6 < current < 100e-6, parts
    estimate = hand_qcrit(capacitance, current, VDD / 2)

    case = strike6t.Case("d", -1, 1, strike.HOLD)
    flips = study.hold_probe_6t(case, "tt", NETLIST, tmp_path / "search")
    search = study.critical_charge(flips, low=2.0, high=40.0, resolution=0.5, share=0.04)
    assert search.outcome == "found", search.describe()
    found = search.charge * 1e-15
    # close enough to catch a factor of 2 either way, or a strike on the wrong node or sign
    assert 0.75 < found / estimate < 1.33, (found, estimate)

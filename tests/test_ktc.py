"""model.ktc: kT/C noise at V1 against integrators with known answers."""

import json
import os
import subprocess

import numpy as np
import pytest

from model import charge, hz, ktc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CS_FF, CF_FF = 1000.0, 2000.0


def rows_of(highs):
    """A 32-slot table from {bit: slots high (0-31)}."""
    return [{bit: int(s in slots) for bit, slots in highs.items()} for s in range(32)]


def every_period(*ranges):
    return {s + p for p in (0, 16) for a, b in ranges for s in range(a, b)}


def integrator(period_bits=None, top_ff=None):
    """A TSI of CS_FF into an integrator of CF_FF (D, vg1 to v1), OTA2 idle
    behind a plain capacitor. The TSI tracks vin in E and delivers in O, as
    X1 does; period_bits replaces its switches' slots."""
    caps = {"s": ("s_t", "s_b", CS_FF), "d": ("vg1", "v1", CF_FF), "b": ("vg2", "v2", 1000.0)}
    switches = [("te", "s_t", "agnd"), ("tl", "s_b", "vin"), ("d", "s_b", "agnd"), ("d", "s_t", "vg1")]
    bits = period_bits or {"te": every_period((9, 16)), "tl": every_period((9, 16), (0, 1)),
                           "d": every_period((1, 8))}
    parasitic = {"s_t": top_ff} if top_ff else None
    return ktc.NoiseNetwork(caps, switches, parasitic), rows_of(bits)


def accumulator_uvrms(temp_c, events_per_period=2.0, band=ktc.BAND_HZ):
    """y[n] = y[n-1] + w[n], var w = (events a period) kT Cs / Cf^2: in-band
    power var(w) / (2 pi) (cot(pi f1 / fs) - cot(pi f2 / fs))."""
    kt = ktc.K_BOLTZMANN * (temp_c + ktc.ZERO_C)
    var = events_per_period * kt * CS_FF * 1e-15 / (CF_FF * 1e-15) ** 2
    x1, x2 = (np.pi * f / hz.FS_OUT for f in band)
    return np.sqrt(var / (2 * np.pi) * (1 / np.tan(x1) - 1 / np.tan(x2))) * 1e6


@pytest.fixture(scope="module")
def bagdec():
    subprocess.run(["make", "-s", "phases"], cwd=ROOT, check=True)
    with open(os.path.join(ROOT, "model", "counts.json")) as fh:
        counts = json.load(fh)["counts"]
    return counts, charge.read_table()[0]["normal"]


def test_integrator_two_ktc():
    net, rows = integrator()
    assert [(c, s) for c, s, _ in net.events(rows)] == [("s", 0), ("s", 8), ("s", 16), ("s", 24)]
    total, shares = ktc.inband_noise(net, rows, temp_c=27.0)
    assert total == pytest.approx(accumulator_uvrms(27.0), rel=1e-3)
    # one kT/C a switched capacitor would read sqrt(2) low
    assert total > 1.3 * accumulator_uvrms(27.0, events_per_period=1.0)
    assert shares == {"s": pytest.approx(total)}


def test_integrator_every_other_period_halves_the_power():
    # as X2a: tracks and delivers once a cycle of two periods
    net, rows = integrator({"te": set(range(1, 8)), "tl": set(range(1, 9)), "d": set(range(17, 24))})
    total, _ = ktc.inband_noise(net, rows, temp_c=27.0)
    assert total == pytest.approx(accumulator_uvrms(27.0, events_per_period=1.0), rel=1e-3)


def test_top_plate_parasitic():
    # the noise charge on the top plate reaches vg1 whole, its parasitic's
    # part too; counted, it adds kT Cp
    net, rows = integrator(top_ff=300.0)
    bare, _ = ktc.inband_noise(net, rows, temp_c=27.0)
    assert bare == pytest.approx(accumulator_uvrms(27.0), rel=1e-3)
    full, _ = ktc.inband_noise(net, rows, temp_c=27.0, plates=True)
    assert full == pytest.approx(bare * np.sqrt((CS_FF + 300.0) / CS_FF), rel=1e-6)


def test_virtual_ground_noise_sampled_at_the_end_of_delivery():
    # the TSI leaves vg1 at the end of O only; a huge E figure must not count
    net, rows = integrator()
    sigma_v = 50e-6
    var = {("vg1", "O"): sigma_v ** 2, ("vg1", "E"): 1.0, ("vg2", "O"): 1.0, ("vg2", "E"): 1.0}
    total, _ = ktc.sampled_noise(net, rows, var)
    w = (CS_FF * sigma_v) ** 2 / CF_FF ** 2            # one delivery a period, V^2
    x1, x2 = (np.pi * f / hz.FS_OUT for f in ktc.BAND_HZ)
    assert total == pytest.approx(np.sqrt(w / (2 * np.pi) * (1 / np.tan(x1) - 1 / np.tan(x2))) * 1e6, rel=1e-3)
    assert [ktc.phase_ended(s) for s in (0, 1, 8, 9, 16, 24)] == ["E", "O", "O", "E", "E", "O"]
    del var[("vg2", "E")]
    with pytest.raises(ValueError):
        ktc.sampled_noise(net, rows, var)


def test_virtual_ground_noise_adds_coherently():
    # two halves of one TSI leaving vg1 together take one sample of its
    # noise and act as the whole; independent samples would give half the power
    caps = {"s": ("s_t", "s_b", CS_FF / 2), "r": ("r_t", "r_b", CS_FF / 2),
            "d": ("vg1", "v1", CF_FF), "b": ("vg2", "v2", 1000.0)}
    switches = [(bit, f"{k}_{p}", net) for k in "sr" for bit, p, net in
                (("te", "t", "agnd"), ("tl", "b", "vin"), ("d", "b", "agnd"), ("d", "t", "vg1"))]
    one, rows = integrator()
    two = ktc.NoiseNetwork(caps, switches)
    var = {(n, p): (50e-6) ** 2 for n in ("vg1", "vg2") for p in "OE"}
    a, _ = ktc.sampled_noise(one, rows, var)
    b, _ = ktc.sampled_noise(two, rows, var)
    assert b == pytest.approx(a, rel=1e-9)


def test_temperature_and_capacitance_scaling():
    net, rows = integrator()
    cold, _ = ktc.inband_noise(net, rows, temp_c=-40.0)
    hot, _ = ktc.inband_noise(net, rows, temp_c=125.0)
    assert hot / cold == pytest.approx(np.sqrt(398.15 / 233.15), rel=1e-9)
    assert hot == pytest.approx(accumulator_uvrms(125.0), rel=1e-3)


def test_closed_form_matches_a_stepped_impulse(bagdec):
    counts, rows = bagdec
    net = ktc.NoiseNetwork.from_counts(counts)
    f = 209e3
    gains = ktc.event_gains(net, rows, [f])
    maps = net.slot_maps(rows)
    n = len(net.state)
    iv1 = net.state.index("v1")
    for cap, s, inject in net.events(rows):
        if cap not in ("c", "x0", "a") or s not in (0, 8):
            continue
        x = net.step(rows[s - 1], rows[s], np.zeros(n), inject)
        reads = []
        for k in range(s + 1, s + 1 + 32 * 150):
            if k % 16 == 0:
                reads.append(x[iv1])       # read before boundary k switches
            x = maps[k % 32] @ x
        lag = 1 if s <= 15 else 2            # index of the first read after the event
        y = np.zeros(lag + len(reads))
        y[lag:] = reads
        g = np.sum(y * np.exp(-2j * np.pi * f / hz.FS_OUT * np.arange(len(y))))
        assert gains[(cap, s)][0] == pytest.approx(g, rel=1e-6, abs=1e-12)


def test_bagdec_shares(bagdec):
    counts, rows = bagdec
    total, shares = ktc.inband_noise(ktc.NoiseNetwork.from_counts(counts), rows, 27.0)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in shares.values())))
    assert shares["dm"] < 1e-6 * total          # the dummy only loads vin
    assert shares["x2a"] == pytest.approx(shares["x2b"], rel=1e-6)
    for k in ("d", "e", "b"):
        assert k not in shares                   # unswitched
    assert 150 < total < 400


def test_netlist_capacitances(bagdec):
    counts, rows = bagdec
    caps, _ = charge.circuit(counts)
    scaled = {k: 2 * n * 61.6 for k, (_, _, n) in caps.items()}
    a, _ = ktc.inband_noise(ktc.NoiseNetwork.from_counts(counts, unit_ff=61.6), rows, 27.0)
    b, _ = ktc.inband_noise(ktc.NoiseNetwork.from_netlist(counts, scaled), rows, 27.0)
    assert b == pytest.approx(a / np.sqrt(2), rel=1e-6)
    del scaled["c"]
    with pytest.raises(ValueError):
        ktc.NoiseNetwork.from_netlist(counts, scaled)


def test_bad_inputs(bagdec):
    counts, rows = bagdec
    net = ktc.NoiseNetwork.from_counts(counts)
    for band in ((0.0, 400e3), (400e3, 100e3), (100e3, 500e3)):
        with pytest.raises(ValueError):
            ktc.inband_noise(net, rows, band=band)
    with pytest.raises(ValueError):
        ktc.inband_noise(net, rows[:16])
    with pytest.raises(ValueError):
        ktc.inband_noise(net, rows, temp_c=-300.0)
    idle, _ = integrator({"te": set(), "tl": set(), "d": set()})
    with pytest.raises(ValueError):
        ktc.inband_noise(idle, rows_of({"te": set(), "tl": set(), "d": set()}))

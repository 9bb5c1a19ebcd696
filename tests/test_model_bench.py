# Model bench arithmetic
import math

import pytest

from oratank import model_bench
from oratank.model_bench import BenchError, ModelBench, coil_values, steady_state, tanh_fundamental

COIL = {"l_coil": 1.3e-9, "r_coil": 2.0, "c_winding": 20e-15}


def test_coil_values_read_the_lumped_coil(tmp_path):
    path = tmp_path / "coil.lib"
    path.write_text(".subckt coil a b vss\n.param inductance=1.5n quality=8 fq=2e9\nL1 a mid {inductance}\n"
                    "R1 mid b {2*3.14159265*fq*inductance/quality}\nC1 a vss 30f\nC2 b vss 30f\n.ends coil\n")
    values = coil_values(path)
    assert values["l_coil"] == pytest.approx(1.5e-9)
    assert values["r_coil"] == pytest.approx(2 * math.pi * 2e9 * 1.5e-9 / 8)
    assert values["c_winding"] == pytest.approx(30e-15)


def test_coil_values_refuse_a_coil_without_winding_capacitance(tmp_path):
    path = tmp_path / "coil.lib"
    path.write_text(".subckt coil a b vss\n.param inductance=1.5n quality=8 fq=2e9\nL1 a b {inductance}\n.ends\n")
    with pytest.raises(BenchError, match="winding"):
        coil_values(path)


def test_tanh_fundamental_is_linear_when_small_and_a_square_wave_when_large():
    assert tanh_fundamental(1e-4, 0.03, 3.6e-3) == pytest.approx(0.03 * 1e-4, rel=1e-4)
    assert tanh_fundamental(50.0, 0.03, 3.6e-3) == pytest.approx(4 / math.pi * 3.6e-3, rel=1e-3)


def test_steady_state_balances_the_tank():
    capacitance, g_loss, tail, gm = 2.5e-12, 1.5e-3, 3.6e-3, 0.03
    frequency, amplitude = steady_state(capacitance, g_loss, tail, gm, COIL)
    total = capacitance + COIL["c_winding"] / 2
    omega = 2 * math.pi * frequency
    inductive = 1 / complex(COIL["r_coil"], omega * COIL["l_coil"])
    assert omega * total + inductive.imag == pytest.approx(0, abs=1e-9)
    assert tanh_fundamental(amplitude, gm, tail) == pytest.approx((g_loss + inductive.real) * amplitude, rel=1e-3)


def test_steady_state_refuses_a_pair_too_weak_to_start():
    with pytest.raises(BenchError, match="does not exceed"):
        steady_state(2.5e-12, 5e-3, 3.6e-3, 4e-3, COIL)


def test_bits_follow_the_band_pins():
    assert [model_bench.bits(code) for code in (0, 1, 6, 7)] == [(0, 0, 0), (1, 0, 0), (0, 1, 1), (1, 1, 1)]


class FakeBench(ModelBench):
    """Driven runs from a made-up core whose loss and capacitance rise with amplitude."""

    def __init__(self):
        self.coil = COIL
        self.calls = []

    def driven(self, code, tune, amplitude, frequency, bias, third=0j):
        self.calls.append(amplitude)
        pair = tanh_fundamental(amplitude, 0.03, 3.6e-3) / amplitude
        return {"c": 2.5e-12 + 0.1e-12 * amplitude, "g": 1e-3 + 2e-3 * amplitude - pair, "amplitude": amplitude,
                "i_tail": 3.6e-3, "top": 0.85, "common": 0.43, "shift": 0.1, "frequency": frequency,
                "third_current": 1e-3 + 0j, "third": third}


def test_balance_finds_where_the_core_cancels_the_coil_loss():
    bench = FakeBench()
    point = bench.balance(4, 0.55, 0.9, 2.5e9, 1e-3, 0.03)
    assert len(bench.calls) == 3
    capacitance = point["c"] + COIL["c_winding"] / 2
    coil_loss = COIL["r_coil"] * capacitance / COIL["l_coil"]
    core = 1e-3 + 2e-3 * point["amplitude"] - tanh_fundamental(point["amplitude"], 0.03, 3.6e-3) / point["amplitude"]
    # the made-up core is not linear in amplitude, so the two-run interpolation is close, not exact
    assert core + coil_loss == pytest.approx(0, abs=2e-4)
    assert point["c"] == pytest.approx(2.5e-12 + 0.1e-12 * point["amplitude"], rel=1e-3)


def test_tank_third_puts_the_harmonic_current_into_the_tank():
    bench = FakeBench()
    run = {"frequency": 2.5e9, "c": 2.5e-12, "third_current": 1e-3 + 0j, "third": 0j}
    third = bench.tank_third(run)
    omega = 2 * math.pi * 7.5e9
    tank = 1j * omega * 2.5e-12 + 1 / complex(COIL["r_coil"], omega * COIL["l_coil"]) + 1j * omega * 10e-15
    # the tank's current balances the core's, and the same answer follows from a run that already held it
    assert tank * third == pytest.approx(-1e-3, rel=1e-9)
    again = bench.tank_third(run | {"third": third, "third_current": 1e-3 + 1j * omega * 2.5e-12 * third})
    assert again == pytest.approx(third, rel=1e-9)

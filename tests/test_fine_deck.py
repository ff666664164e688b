import pytest

from zirc import fit, measure, wires

# per um, one Foster pair with its corner at 9.9 GHz
NETWORK = {"resistance": 0.05, "inductance": 0.5e-12, "branches": [(0.1, 1.6e-12)]}
C_PER_UM = 1e-20
FREQUENCY = 10e9


class Written(Exception):
    pass


def stop_after_writing(*arguments):
    raise Written


@pytest.mark.parametrize("length", [100.0, 1000.0])
def test_fine_deck_series_impedance_scales_with_length(tmp_path, monkeypatch, length):
    monkeypatch.setattr(wires, "conductor_network", lambda found, r_per_um: NETWORK)
    monkeypatch.setattr(measure, "resistance", stop_after_writing)
    job = dict(kind="fine", kit="sky130A", corner="tt", layer="met5", width=1.6, length=length, set="unseen")
    inputs = {"extract": {"r_ohm": NETWORK["resistance"] * length, "c_farad": C_PER_UM * length},
              "field": {"l_per_um": NETWORK["inductance"]}, "reference": (NETWORK["resistance"], C_PER_UM)}
    with pytest.raises(Written):
        wires.fine_job(job, inputs, tmp_path)

    # pi_ladder puts each pair's R and L in parallel, in series with R and L, so
    # Z' = R + jwL + jwLk Rk / (Rk + jwLk), 0.1 + 0.0814j ohm per um at 10 GHz
    z = measure.impedance("fine.sp", "fine", tmp_path, [FREQUENCY], "short", "z_short")[0]
    want = fit.network_series(NETWORK, FREQUENCY) * length
    # the shunt C moves the shorted input by |Z Y| / 3, 2.7e-5 at 1000 um
    assert z == pytest.approx(want, rel=1e-3, abs=0)

# gm/ID table parsing and lookups

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "gmid_sweep.py"
spec = importlib.util.spec_from_file_location("gmid_sweep", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

VT = 0.45
GAIN = 2e-4
WIDTH = 2.0
CGG = 1e-15


def square_law():
    vgs = np.round(np.arange(0, 1.8 + 1e-9, 0.005), 6)
    overdrive = np.clip(vgs - VT, 0, None)
    drain_current = GAIN * overdrive**2 + 1e-15
    gm = 2 * GAIN * overdrive
    return gmid.curve(vgs, drain_current, gm, gm * 0.05, np.full_like(vgs, CGG), WIDTH)


def wrdata_text(rows):
    header = " v-sweep  vd#branch  @m.x1.m1[gm]\n"
    return header + "".join(" ".join(f"{value:.7e}" for value in row) + "\n" for row in rows)


# square law, where gm/ID = 2/Vov

def test_vth_sits_at_vov_of_0p2():
    table = square_law()
    assert table["vth_v"] == pytest.approx(VT + 0.2, abs=1e-3)


@pytest.mark.parametrize("target", [5.0, 10.0, 15.0])
def test_current_density_at_gm_id(target):
    table = square_law()
    overdrive = 2 / target
    expected = GAIN * overdrive**2 / WIDTH
    assert gmid.value_at_gm_id(table, "id_w_a_per_um", target) == pytest.approx(expected, rel=2e-3)


def test_ft_at_gm_id_10():
    table = square_law()
    expected = 2 * GAIN * 0.2 / (2 * math.pi * CGG)
    assert gmid.value_at_gm_id(table, "ft_hz", 10.0) == pytest.approx(expected, rel=2e-3)


def test_out_of_range_lookups_are_nan():
    table = square_law()
    assert math.isnan(gmid.value_at_gm_id(table, "id_a", 1000.0))
    assert math.isnan(gmid.value_at_gm_id(table, "id_a", 0.5))
    assert math.isnan(gmid.value_at_vgs(table, "id_a", 2.5))


def test_crossing_ignores_weak_inversion_hump():
    vgs = np.linspace(0, 1, 11)
    gm_id = np.array([16, 14, 15.5, 14, 12, 10, 8, 6, 4, 2, 1], dtype=float)
    assert gmid.falling_crossing(vgs, gm_id, 15.0) == pytest.approx(0.2 + 0.1 * 0.5 / 1.5)


# ngspice output

def test_parse_wrdata_columns():
    text = wrdata_text([(0.0, -1e-9, 2e-8), (0.5, -2e-6, 3e-5)])
    data = gmid.parse_wrdata(text, ["vd#branch", "@m.x1.m1[gm]"])
    assert list(data["v-sweep"]) == [0.0, 0.5]
    assert data["@m.x1.m1[gm]"][1] == pytest.approx(3e-5)


def test_parse_wrdata_missing_vector():
    text = wrdata_text([(0.0, -1e-9, 2e-8)])
    with pytest.raises(gmid.SweepError, match=r"lacks 1 vector.*\[gds\]"):
        gmid.parse_wrdata(text, ["vd#branch", "@m.x1.m1[gds]"])


def test_parse_wrdata_garbled_row():
    text = wrdata_text([(0.0, -1e-9, 2e-8)]) + " 5.0e-01 -2.0e-06 nan(ind)x\n"
    with pytest.raises(gmid.SweepError, match="line 3 is not numeric"):
        gmid.parse_wrdata(text, ["vd#branch"])


def test_parse_wrdata_truncated_row():
    text = wrdata_text([(0.0, -1e-9, 2e-8)]) + " 5.0e-01 -2.0e-06\n"
    with pytest.raises(gmid.SweepError, match="line 3 has 2 fields, expected 3"):
        gmid.parse_wrdata(text, ["vd#branch"])


def test_parse_wrdata_empty():
    with pytest.raises(gmid.SweepError, match="is empty"):
        gmid.parse_wrdata("\n", ["vd#branch"])


def test_missing_output_file(tmp_path):
    with pytest.raises(gmid.SweepError, match="was not written"):
        gmid.read_wrdata(tmp_path / "sweep.txt", ["vd#branch"])


def test_log_error_is_fatal():
    log = "Doing analysis at TEMP = 27\nError: no such vector @m.xq.msky130_fd_pr__pfet_01v8[gm]\n"
    with pytest.raises(gmid.SweepError, match="no such vector"):
        gmid.check_log(log, "sweep.log")


def test_zero_current_is_rejected():
    vgs = np.array([0.0, 0.5, 1.0])
    with pytest.raises(gmid.SweepError, match="drain current is zero"):
        gmid.curve(vgs, [0.0, 1e-6, 1e-5], [0, 1e-5, 5e-5], [0, 0, 0], [1e-15] * 3, 1.0)


# deck and delays

def test_sweep_deck_holds_every_saved_instance():
    deck = gmid.sweep_deck("tt", "* tt header\n")
    for vector in gmid.sweep_vectors():
        if vector.startswith("@m."):
            assert f"\n{vector.split('.')[1]} " in deck


def test_inverter_delays_from_ramps():
    time_axis = np.linspace(0, 1e-9, 1001)
    vdd = 1.8
    node_in = np.interp(time_axis, [0, 100e-12, 120e-12, 500e-12, 520e-12], [vdd, vdd, 0, 0, vdd])
    node_out = np.interp(time_axis, [0, 140e-12, 160e-12, 550e-12, 570e-12], [0, 0, vdd, vdd, 0])
    device = gmid.INVERTERS[0][0]
    first, second = gmid.delay_nodes(device)
    data = {"time": time_axis, f"v({first})": node_in, f"v({second})": node_out}
    tphl, tplh = gmid.inverter_delays(data, device, vdd)
    assert tplh == pytest.approx(40e-12, rel=1e-6)
    assert tphl == pytest.approx(50e-12, rel=1e-6)

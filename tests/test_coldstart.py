"""Tests of the cold-start bench: port wiring, deck results and the testbench's result."""

import os

import numpy as np
import pytest

from mocrel import coldstart

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MULTIPLIERS = [35, 42, 50, 59, 71, 84, 100, 119]

PUMP_TODAY = ".subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 cp_en clk80 vmid vc vdd vss"
PUMP_GAIN = (".subckt chargepump up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en\n"
             "+ clk80 vmid vc vdd vss")
LOOPCAP_TODAY = ".subckt loopcap vc vmid preset vdd vss"
LOOPCAP_LEVELS = ".subckt loopcap vc vmid vlow vhigh preset level1 level0 vdd vss"
WINCOMP_TODAY = ".subckt wincomp vc clk80 comp_en ladder_en vmid above below vdd vss"
WINCOMP_TAPS = ".subckt wincomp vc clk80 comp_en ladder_en vmid vlow vhigh above below vdd vss"


def netlist(*lines):
    return "\n".join(["* cells"] + [line + "\nm1 a b c d nmos\n.ends" for line in lines]) + "\n"


# port lists and wiring

def test_ports_read_across_a_continuation_line():
    ports = coldstart.subckt_ports(netlist(PUMP_GAIN), "chargepump")
    assert ports[9:12] == ["gain2", "gain1", "gain0"]
    assert ports[-1] == "vss" and len(ports) == 18


def test_ports_stop_at_parameters():
    ports = coldstart.subckt_ports(netlist(LOOPCAP_TODAY + " params: wide=1"), "loopcap")
    assert ports == ["vc", "vmid", "preset", "vdd", "vss"]


def test_missing_or_repeated_subckt_fails():
    with pytest.raises(coldstart.ColdStartError, match="0 .subckt lines for loopcap"):
        coldstart.subckt_ports(netlist(PUMP_TODAY), "loopcap")
    with pytest.raises(coldstart.ColdStartError, match="2 .subckt lines"):
        coldstart.subckt_ports(netlist(LOOPCAP_TODAY, LOOPCAP_TODAY), "loopcap")


def test_pump_is_wired_with_and_without_gain_pins():
    today = coldstart.subckt_ports(netlist(PUMP_TODAY), "chargepump")
    assert coldstart.instance("xcp", "chargepump", today) == (
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 cp_en clk80 vmid vc vdd 0 chargepump")
    gain = coldstart.subckt_ports(netlist(PUMP_GAIN), "chargepump")
    assert coldstart.instance("xcp", "chargepump", gain) == (
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en clk80 vmid vc vdd 0 chargepump")


def test_level_pins_reach_the_level_nodes():
    ports = coldstart.subckt_ports(netlist(LOOPCAP_LEVELS), "loopcap")
    assert coldstart.instance("xlc", "loopcap", ports) == (
        "xlc vc vmid vlow vhigh preset preset_level1 preset_level0 vdd 0 loopcap")


def test_blocks_say_what_they_lack():
    today = coldstart.Blocks(netlist(PUMP_TODAY, LOOPCAP_TODAY, WINCOMP_TODAY))
    assert (today.gain, today.levels, today.taps) == (False, False, False)
    assert len(today.notes()) == 3
    assert today.tap_vectors() == ["v(xwc.tapl)", "v(xwc.taph)"]
    landed = coldstart.Blocks(netlist(PUMP_GAIN, LOOPCAP_LEVELS, WINCOMP_TAPS))
    assert (landed.gain, landed.levels, landed.taps) == (True, True, True)
    assert landed.notes() == []
    assert landed.tap_vectors() == ["v(vlow)", "v(vhigh)"]


def test_unknown_port_fails():
    ports = coldstart.subckt_ports(netlist(PUMP_TODAY.replace("cp_en", "cp_en bias")), "chargepump")
    with pytest.raises(coldstart.ColdStartError, match="does not know: bias"):
        coldstart.instance("xcp", "chargepump", ports)


def test_missing_port_or_part_of_a_group_fails():
    with pytest.raises(coldstart.ColdStartError, match="lacks ports clk80"):
        coldstart.groups("chargepump", coldstart.subckt_ports(netlist(PUMP_TODAY.replace(" clk80", "")),
                                                               "chargepump"))
    with pytest.raises(coldstart.ColdStartError, match="part of its gain pins"):
        coldstart.groups("chargepump", coldstart.subckt_ports(netlist(PUMP_GAIN.replace(" gain0", "")),
                                                               "chargepump"))


def test_loopcap_taps_need_wincomp_taps():
    with pytest.raises(coldstart.ColdStartError, match="wincomp brings no taps out"):
        coldstart.Blocks(netlist(PUMP_GAIN, LOOPCAP_LEVELS, WINCOMP_TODAY))


# deck results

def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert coldstart.window_mean(time, 2 * time, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(coldstart.ColdStartError, match="does not cover"):
        coldstart.window_mean(time, time, 0.5, 5.0)


def preset_wave(levels, vmid=0.9, low=0.86, high=0.94, cap_pf=2.0):
    """vc held at each level in turn, then rising at the injected current over cap_pf."""
    time = np.linspace(0, coldstart.PRESET_STOP, 20001)
    vc = np.full_like(time, levels[0])
    for index, level in enumerate(coldstart.LEVEL_ORDER):
        vc[time >= coldstart.SEGMENT * index] = levels[level]
    vc[time >= coldstart.RELEASE] = levels[0]
    ramp = time >= coldstart.INJECT_START
    vc[ramp] = levels[0] + coldstart.INJECT_UA * 1e-6 * (time[ramp] - coldstart.INJECT_START) / (cap_pf * 1e-12)
    vectors = {"vc": vc, "vmid": np.full_like(time, vmid), "low": np.full_like(time, low),
               "high": np.full_like(time, high)}
    return time, vectors


def test_preset_levels_and_capacitance():
    time, vectors = preset_wave({0: 0.901, 1: 0.861, 2: 0.942}, cap_pf=2.1)
    figures = coldstart.preset_levels(time, vectors, "vc", "vmid", "low", "high")
    assert figures["preset_mid_v"] == pytest.approx(0.901, abs=1e-5)
    assert figures["preset_low_v"] == pytest.approx(0.861, abs=1e-5)
    assert figures["preset_high_v"] == pytest.approx(0.942, abs=1e-5)
    assert (figures["vmid_v"], figures["ladder_low_v"], figures["ladder_high_v"]) == pytest.approx((0.9, 0.86, 0.94))
    assert figures["loop_cap_pf"] == pytest.approx(2.1, rel=1e-3)


def test_preset_that_has_not_settled_fails():
    time, vectors = preset_wave({0: 0.9, 1: 0.86, 2: 0.94})
    end = coldstart.SEGMENT
    vectors["vc"] = vectors["vc"] + np.where(time < end, 0.2 * (time - end + 30e-9) / 30e-9, 0) * (time > end - 30e-9)
    with pytest.raises(coldstart.ColdStartError, match="at level 1"):
        coldstart.preset_levels(time, vectors, "vc", "vmid", "low", "high")


def test_swapped_ladder_edges_fail():
    time, vectors = preset_wave({0: 0.9, 1: 0.86, 2: 0.94}, low=0.94, high=0.86)
    with pytest.raises(coldstart.ColdStartError, match="do not enclose"):
        coldstart.preset_levels(time, vectors, "vc", "vmid", "low", "high")


def pump_wave(up_ua, dn_ua, kick_pc=0.0, drift=0.0):
    """The sense current with each pulse's source current and a fixed injected charge per pulse."""
    # samples between the 5 ps grid's points, so that no edge falls on one
    count = int(round(coldstart.PUMP_STOP / 5e-12))
    time = np.concatenate(([0.0], (np.arange(count) + 0.5) * 5e-12, [coldstart.PUMP_STOP]))
    current = np.zeros_like(time)
    for side, value, sign in (("up", up_ua, -1), ("dn", dn_ua, 1)):
        for rise, fall in zip(*coldstart.pulse_edges(side)):
            scale = 1 + drift * (rise - coldstart.PUMP_SETTLE) / 0.1e-6
            current[(time >= rise) & (time < fall)] = sign * value * scale * 1e-6
            kick = (time >= fall) & (time < fall + 1e-9)
            current[kick] += kick_pc * 1e-12 / 1e-9
    return time, current


def test_pulses_alternate_and_fit_in_their_cycles():
    rises, falls = coldstart.pulse_edges("dn")
    assert len(rises) == 2 * coldstart.TRAIN
    assert rises[0] == pytest.approx(coldstart.train_start(2) + coldstart.PULSE_OFFSET)
    assert all(0 < fall - rise < coldstart.PERIOD for rise, fall in zip(rises, falls))
    assert all(later > fall for fall, later in zip(falls, rises[1:]))


def test_pump_currents_with_their_signs():
    assert coldstart.pump_currents(*pump_wave(111.0, 98.0, kick_pc=0.05)) == pytest.approx((111.0, 98.0), rel=2e-3)
    assert coldstart.pump_currents(*pump_wave(50.0, 60.0)) == pytest.approx((50.0, 60.0), rel=2e-3)


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(coldstart.ColdStartError, match="no up current"):
        coldstart.pump_currents(*pump_wave(-111.0, 111.0))


def test_pump_current_still_moving_fails():
    with pytest.raises(coldstart.ColdStartError, match="up current moved"):
        coldstart.pump_currents(*pump_wave(111.0, 111.0, drift=0.2))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(coldstart.ColdStartError, match="no such file"):
        coldstart.read(tmp_path / "pump0.txt", ["i(vsense)"])


# testbench

def test_result_line_gives_its_figures():
    lines = ["coldstart: en high",
             "coldstart: result locked 1 out_en_us 151.074 gain 4 cal_fail 0 state 8 step 99"]
    assert coldstart.result(lines) == {"locked": 1, "lock_us": 151.074, "gain_code": 4, "cal_fail": 0,
                                       "final_state": 8, "gain_step_counts": 99}
    failed = coldstart.result(["coldstart: result locked 0 out_en_us - gain 3 cal_fail 1 state 11 step -1"])
    assert failed == {"locked": 0, "gain_code": 3, "cal_fail": 1, "final_state": 11, "gain_step_counts": -1}


@pytest.mark.parametrize("lines, message", [
    (["coldstart: en high"], "0 result lines"),
    (["coldstart: result locked 0 out_en_us - gain 3 cal_fail 1 state 11 step 0"] * 2, "2 result lines"),
    (["coldstart: result locked yes out_en_us 1.0 gain 4 cal_fail 0 state 8 step 99"], "cannot read"),
    (["coldstart: result locked 1 out_en_us - gain 4 cal_fail 0 state 8 step 99"], "without an out_en time"),
])
def test_missing_or_garbled_result_fails(lines, message):
    with pytest.raises(coldstart.ColdStartError, match=message):
        coldstart.result(lines)


def model_figures(low, high, up_ua=98.0, dn_ua=98.0):
    figures = {"preset_mid_v": 0.9, "preset_low_v": low, "preset_high_v": high, "ladder_low_v": 0.86,
               "ladder_high_v": 0.94, "loop_cap_pf": 2.0}
    for code, multiplier in enumerate(MULTIPLIERS):
        figures[f"pump_up_ua_{code}"] = up_ua * multiplier / 64
        figures[f"pump_dn_ua_{code}"] = dn_ua * multiplier / 64
    return figures


def test_missing_figure_fails():
    figures = model_figures(0.86, 0.94)
    del figures["pump_dn_ua_5"]
    with pytest.raises(coldstart.ColdStartError, match="pump_dn_ua_5"):
        coldstart.plusargs(figures)


def test_rtl_locks_with_the_presets_at_the_ladder_edges(tmp_path):
    figures = coldstart.start(str(tmp_path), model_figures(0.86, 0.94))
    assert figures["locked"] == 1 and figures["cal_fail"] == 0 and figures["final_state"] == 8
    assert figures["gain_step_counts"] == 99 and figures["gain_code"] == 4
    assert 140 < figures["lock_us"] < 165


def test_rtl_fails_with_every_preset_at_vmid(tmp_path):
    figures = coldstart.start(str(tmp_path), model_figures(0.9, 0.9))
    assert figures == {"locked": 0, "gain_code": 3, "cal_fail": 1, "final_state": 11, "gain_step_counts": 0}


def test_loop_model_without_its_figures_fails(tmp_path):
    image = coldstart.logicbench.build(str(tmp_path), coldstart.logicbench.RTL, coldstart.BENCH, coldstart.TOP,
                                       "coldstart")
    arguments = [argument for argument in coldstart.plusargs(model_figures(0.86, 0.94))
                 if not argument.startswith("+loop_cap_pf")]
    with pytest.raises(coldstart.logicbench.LogicBenchError, match="exited with"):
        coldstart.logicbench.simulate(str(tmp_path), image, "coldstart", arguments)

"""Pump gain code, the behavioural pump and the block bench on a stub pump."""

import math
import os
import re
import subprocess
import sys

import pytest

from mocrel import spice
from mocrel.model import MULTIPLIERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = ("up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 cp_en clk80 vmid vc vdd vss").split()
# MIM edge growth at the kit's low, typical and high capacitor corners, in um
EDGE_GROWTH = (0.055, 0.15, 0.245)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def subckt(text, name):
    match = re.search(r"^\.subckt %s (.*?)$(.*?)^\.ends" % name, text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), match.group(2)


def sample_pairs(body):
    """Each sample pair of the pump: select literals, capacitor size and switch widths."""
    pairs = {}
    for tag, literals in re.findall(r"^x(c\d+)_g1 ph1 ((?:gain\d_[bt] ?)+) ", body, re.M):
        cap = re.search(r"^x%s_ca %s_a vss \S+ w=([\d.]+) l=([\d.]+)" % (tag, tag), body, re.M)
        switch = re.search(r"^x%s_san \S+ \S+ \S+ \S+ \S+ w=([\d.]+)" % tag, body, re.M)
        discharge = re.search(r"^x%s_sad \S+ \S+ \S+ \S+ \S+ w=([\d.]+)" % tag, body, re.M)
        assert cap and switch and discharge, f"pair {tag} incomplete"
        pairs[tag] = (literals.split(), float(cap.group(1)), float(cap.group(2)),
                      float(switch.group(1)), float(discharge.group(1)))
    return pairs


def selected(literals, code):
    for literal in literals:
        bit = int(literal[4])
        level = (code >> bit) & 1
        if level != (literal.endswith("_t")):
            return False
    return True


def test_ports_follow_the_fixed_list():
    for path in ("analog/chargepump.sp", "benches/behavioural/blocks.sp"):
        ports, _ = subckt(read(path), "chargepump")
        print(f"{path}: {len(ports)} ports")
        assert ports == PORTS


def test_every_code_selects_one_pair_of_its_multiplier():
    _, body = subckt(read("analog/chargepump.sp"), "chargepump")
    pairs = sample_pairs(body)
    assert len(pairs) >= 4
    for code, multiplier in enumerate(MULTIPLIERS):
        chosen = [tag for tag, pair in pairs.items() if selected(pair[0], code)]
        assert len(chosen) == 1, f"code {code} selects {chosen}"
        literals, width, length, switch, discharge = pairs[chosen[0]]
        # codes 0 to 3 double the capacitor and halve it with the second reference group
        ratio = multiplier / 64 * (2 if code < 4 else 1)
        for growth in EDGE_GROWTH:
            capacitance = (width + growth) * (length + growth) / (5 + growth) ** 2
            assert capacitance == pytest.approx(ratio, rel=1e-3), f"code {code} at {growth} um"
        assert switch == pytest.approx(2 * ratio, abs=0.006)
        assert discharge == pytest.approx(0.42 * ratio, abs=0.006)
        print(f"code {code}: pair {chosen[0]}, {width} by {length} um, ratio {ratio:.4f}")


def test_selection_reads_the_bits_in_order():
    assert selected(["gain2_t", "gain1_b", "gain0_b"], 4)
    assert not selected(["gain2_t", "gain1_b", "gain0_b"], 1)
    assert selected(["gain1_b", "gain0_t"], 5)
    assert not selected(["gain1_b", "gain0_t"], 6)


def behavioural_deck(codes, up=1.8, dn=0.0, enable=1.8, ports=None):
    _, body = subckt(read("benches/behavioural/blocks.sp"), "chargepump")
    lines = ["* behavioural pump at each gain code",
             ".subckt chargepump " + " ".join(PORTS) + body + ".ends chargepump",
             f"vup up 0 {up}", f"vdn dn 0 {dn}", f"ven en 0 {enable}", "vhi hi 0 1.8"]
    for code in codes:
        bits = ["hi" if (code >> bit) & 1 else "0" for bit in (2, 1, 0)]
        pins = ports or f"up 0 dn 0 0 0 0 0 0 {' '.join(bits)} en 0 0 vc{code} hi 0"
        lines += [f"vc{code} vc{code} 0 0.9", f"x{code} {pins} chargepump"]
    lines += [".control", "op"]
    lines += [f"let code_{code}_ua = i(vc{code}) * 1e6" for code in codes]
    lines += ["print " + " ".join(f"code_{code}_ua" for code in codes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_behavioural_pump_scales_with_the_code(tmp_path):
    codes = list(range(8))
    result = spice.run(behavioural_deck(codes), str(tmp_path), "gain", expect=[f"code_{c}_ua" for c in codes])
    for code in codes:
        value = result[f"code_{code}_ua"]
        print(f"code {code}: {value:.3f} uA")
        assert value == pytest.approx(100 * MULTIPLIERS[code] / 64, abs=0.01)


def test_behavioural_pump_sinks_on_dn_and_stops_when_disabled(tmp_path):
    down = spice.run(behavioural_deck([7], up=0.0, dn=1.8), str(tmp_path), "down", expect=["code_7_ua"])
    assert down["code_7_ua"] == pytest.approx(-100 * 119 / 64, abs=0.01)
    off = spice.run(behavioural_deck([7], enable=0.0), str(tmp_path), "off", expect=["code_7_ua"])
    assert off["code_7_ua"] == pytest.approx(0, abs=1e-6)


def test_instance_without_gain_pins_fails(tmp_path):
    deck = behavioural_deck([0], ports="up 0 dn 0 0 0 0 0 0 en 0 0 vc0 hi 0")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, str(tmp_path), "old", expect=["code_0_ua"])


# block benches on a stub pump with known currents
STUB = os.path.join(ROOT, "tests", "cases", "chargepump_stub.sp")
CODE4 = 100 * 71 / 64
DECKS = {
    "chargepump": ["iup_09_ua", "idn_09_ua", "trim_lsb_pct", "up_high_c7_v", "dn_low_c0_v", "vc_step_uv",
                   "c_loop_pf", "failed"],
    "chargepump_codes": ["iup_c0_ua", "idn_c7_ua", "up_scaled_c3", "unit_ua", "o_c7_v", "failed"],
    "chargepump_start": ["leak_vc09_pa", "settle_up_c7_ns", "settle_dn_c0_ns", "failed"],
}


def bench_on_stub(folder, deck, stub):
    """One block deck at tt with the stub pump and the behavioural loop capacitor."""
    _, body = subckt(read("benches/behavioural/blocks.sp"), "loopcap")
    loopcap = folder / "loopcap.sp"
    loopcap.write_text(".subckt loopcap vc vmid vlow vhigh preset level1 level0 vdd vss" + body + ".ends loopcap\n")
    pump = folder / "chargepump.sp"
    pump.write_text(stub)
    header = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "header.py"), "tt"],
                            check=True, capture_output=True, text=True).stdout
    lines = read(f"benches/blocks/{deck}.sp").splitlines(keepends=True)
    body = "".join(lines[1:])
    body = body.replace("$ROOT/analog/chargepump.sp", str(pump)).replace("$ROOT/analog/loopcap.sp", str(loopcap))
    print(f"{deck}: running on the stub")
    return spice.run(lines[0] + header + body, str(folder), deck, expect=DECKS[deck])


def stub_settle_ns(tau, start=20.1e-9, period=12.5e-9, band=0.02):
    """Time from cp_en to the end of the last cycle whose mean stub current is outside the band."""
    last = -1
    for k in range(120):
        lag = max(20e-9 + k * period - start, 0.0)
        mean = 1 - math.exp(-lag / tau) * tau / period * (1 - math.exp(-period / tau))
        if abs(mean - 1) > band:
            last = k
    return (last + 1) * 12.5


@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    runs = {}
    for deck in DECKS:
        runs[deck] = bench_on_stub(tmp_path_factory.mktemp(deck), deck, read(STUB))
    return runs


def check_figures(result, expected, rel=2e-3):
    for name, value in expected.items():
        print(f"{name}: {result[name]:.4f} against {value:.4f}")
        assert result[name] == pytest.approx(value, rel=rel), name


def test_bench_reads_code_4_up_and_dn_apart(stub_runs):
    result = stub_runs["chargepump"]
    check_figures(result, {
        "iup_09_ua": 1.02 * CODE4, "idn_09_ua": CODE4, "iup_05_ua": 1.02 * CODE4, "idn_05_ua": 0.991 * CODE4,
        "iup_13_ua": 0.991 * 1.02 * CODE4, "idn_13_ua": CODE4, "match_09_pct": 200 * 0.02 / 2.02,
        "icp_ua": 1.01 * CODE4, "c_loop_pf": 2.0, "icp_over_c_vus": 1.01 * CODE4 / 2.0,
    })
    assert result["failed"] == 0


def test_bench_reads_the_trim_codes_in_order(stub_runs):
    result = stub_runs["chargepump"]
    for name, code in (("trim_m16_pct", -16), ("trim_m1_pct", -1), ("trim_0_pct", 0), ("trim_p1_pct", 1),
                       ("trim_p15_pct", 15)):
        value = 100 * (1.02 * (1 + 0.015 * code) - 1)
        print(f"{name}: {result[name]:.3f} against {value:.3f}")
        assert result[name] == pytest.approx(value, abs=0.03), name
    assert result["trim_lsb_pct"] == pytest.approx(1.53, abs=0.01)
    assert result["trim_monotonic"] == 1


def test_bench_finds_each_edge_of_the_headroom(stub_runs):
    result = stub_runs["chargepump"]
    for code in (0, 3, 7):
        edges = [result[f"{side}_c{code}_v"] for side in ("up_low", "up_high", "dn_low", "dn_high")]
        print(f"code {code}: up {edges[0]:.2f} to {edges[1]:.2f} V, dn {edges[2]:.2f} to {edges[3]:.2f} V")
        assert edges == pytest.approx([0.3, 1.4, 0.4, 1.6], abs=1e-6)


def test_bench_reads_the_loads_and_the_lock_step(stub_runs):
    result = stub_runs["chargepump"]
    assert result["clk_cin_ff"] == pytest.approx(5.0, rel=0.05)
    assert result["power_mw"] == pytest.approx(0.18, rel=0.01)
    # up is 2 % above dn, so vc rises about 0.02 * 113 uA * 150 ps / 2 pF a cycle
    print(f"vc step {result['vc_step_uv']:.1f} uV")
    assert 100 < result["vc_step_uv"] < 250


def test_codes_bench_reads_every_code(stub_runs):
    result = stub_runs["chargepump_codes"]
    for code, multiplier in enumerate(MULTIPLIERS):
        check_figures(result, {
            f"iup_c{code}_ua": 1.02 * 100 * multiplier / 64, f"idn_c{code}_ua": 100 * multiplier / 64,
            f"up_scaled_c{code}": 1, f"dn_scaled_c{code}": 1, f"mismatch_c{code}_pct": 200 * 0.02 / 2.02,
        })
    check_figures(result, {"unit_ua": 101, "up_c7_over_c6": 1.19, "unit_spread_pct": 200 / 101})
    assert result["failed"] == 0


def test_start_bench_times_the_settling_after_cp_en(stub_runs):
    result = stub_runs["chargepump_start"]
    expected = stub_settle_ns(100e-9)
    assert expected == 387.5
    for name in ("settle_up_c0_ns", "settle_dn_c0_ns", "settle_up_c7_ns", "settle_dn_c7_ns"):
        print(f"{name}: {result[name]} against {expected}")
        assert result[name] == expected
    for name, volts in (("leak_vc05_pa", 0.5), ("leak_vc09_pa", 0.9), ("leak_vc13_pa", 1.3)):
        assert result[name] == pytest.approx(-1000 * volts, rel=0.01), name
    assert result["failed"] == 0


def test_codes_bench_fails_a_drifting_current(tmp_path):
    stub = read(STUB).replace("drift=0", "drift=0.2")
    with pytest.raises(spice.SpiceError, match="failed"):
        bench_on_stub(tmp_path, "chargepump_codes", stub)


def test_start_bench_fails_a_pump_that_never_settles(tmp_path):
    stub = read(STUB).replace("settle=100n", "settle=1u")
    with pytest.raises(spice.SpiceError, match="failed"):
        bench_on_stub(tmp_path, "chargepump_start", stub)


def test_bench_fails_a_pump_without_its_integrator(tmp_path):
    stub = read(STUB).replace("ro o vss 1meg\n", "")
    with pytest.raises(spice.SpiceError):
        bench_on_stub(tmp_path, "chargepump", stub)

"""Pump gain code, the behavioural pump and the block bench on a stub pump."""

import os
import re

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


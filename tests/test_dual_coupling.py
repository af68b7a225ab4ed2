import math
import re
import subprocess

import pytest
from rawfile import ROOT

from vband import dual_coupling
from vband.dual_coupling import (INDUCTORS, bar_inductance, coupling, ground_lead, main, main_inductance,
                                 mean_diameter, strap, substrate_capacitance, substrate_resistance, turns,
                                 pair_mutual, wheeler, wire_inductance)

SPICE = ROOT / "spice"
NETWORKS = ("match_in", "match_12", "match_23", "match_out")
SPACINGS_UM = (100, 200, 300, 400)
# inductor pairs for the k check; 200 pH is the last one-turn spiral
PAIRS = {"out": 411, "feed": 100, "trap": 200}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    assert match, f"not a spice number: {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def test_bar_inductance_known_answer():
    # 6e-11 * (ln(600 / 103) + 0.5 + 0.2235 * 103 / 300)
    assert bar_inductance(300e-6, 100e-6, 3e-6) == pytest.approx(1.4033614e-10, rel=1e-6)
    # length and width swapped
    assert bar_inductance(100e-6, 300e-6, 3e-6) == pytest.approx(1.5235791e-11, rel=1e-6)


def test_wire_inductance_and_mutual_known_answers():
    # 1e-10 * (ln 80 - 0.75)
    assert wire_inductance(500e-6, 12.5e-6) == pytest.approx(3.6320266e-10, rel=1e-6)
    # 1e-10 * (ln(5 + sqrt 26) - sqrt 1.04 + 0.2)
    assert pair_mutual(500e-6, 100e-6) == pytest.approx(1.4926344e-10, rel=1e-6)
    assert pair_mutual(500e-6, 200e-6) == pytest.approx(9.7019819e-11, rel=1e-6)
    assert pair_mutual(500e-6, 300e-6) == pytest.approx(7.1760528e-11, rel=1e-6)
    # farther apart than long, where the short form ln(2l/d) - 1 + d/l no longer holds
    assert pair_mutual(300e-6, 800e-6) == pytest.approx(1.1123401e-11, rel=1e-6)


def test_ground_lead_known_answer():
    # four wires in a row: three pairs 100 um apart, two 200 um, one 300 um
    lone = 3.6320266e-10
    pairs = 3 * 1.4926344e-10 + 2 * 9.7019819e-11 + 7.1760528e-11
    inductance, resistance = ground_lead()
    assert inductance == pytest.approx((4 * lone + 2 * pairs) / 16, rel=1e-6)
    assert inductance == pytest.approx(1.7999948e-10, rel=1e-6)

    # 500 um of gold, 25 um across, four in parallel
    assert resistance == pytest.approx(500e-6 / (4.1e7 * math.pi * 12.5e-6 ** 2) / 4, rel=1e-9)
    assert resistance == pytest.approx(6.2109246e-3, rel=1e-6)


def test_substrate_known_answer():
    # the core as a disc of radius 31.648873 um, counterparts 550 um apart at 300 um spacing
    radius = 31.648873e-6
    assert dual_coupling.disc_radius(*dual_coupling.CORE) == pytest.approx(radius, rel=1e-7)
    resistance = 0.5 / (2 * radius) - 0.5 / (math.pi * 550e-6)
    assert substrate_resistance(300e-6) == pytest.approx(resistance, rel=1e-6)
    assert substrate_resistance(300e-6) == pytest.approx(7609.8027, rel=1e-6)
    assert substrate_capacitance(300e-6) == pytest.approx(0.5 * 11.9 * 8.8541878128e-12 / 7609.8027, rel=1e-6)


def test_strap_known_answer():
    # five bars 300 um long on a 200 um pitch: four pairs 200 um apart, three 400, two 600, one 800
    bar = 1.4033614e-10
    pairs = 4 * 3.9574768e-11 + 3 * 2.1588831e-11 + 2 * 1.4708631e-11 + 1.1123401e-11
    inductance, resistance = strap(300e-6)
    assert inductance == pytest.approx((5 * bar + 2 * pairs) / 25, rel=1e-6)
    assert inductance == pytest.approx(4.9155726e-11, rel=1e-6)
    assert resistance == pytest.approx(300e-6 / (3.03e7 * 100e-6 * 3e-6) / 5, rel=1e-9)


def test_back_known_answer():
    # 250 by 1000 um over 280 um of 0.5 ohm m bulk
    resistance, capacitance = dual_coupling.back()
    assert resistance == pytest.approx(560.0, rel=1e-9)
    assert capacitance == pytest.approx(11.9 * 8.8541878128e-12 * 250e-6 * 1000e-6 / 280e-6, rel=1e-9)
    assert capacitance == pytest.approx(9.4075745e-14, rel=1e-6)


@pytest.mark.parametrize("l", [64.5e-12, 120e-12, 200e-12, 201e-12, 411e-12, 600e-12])
def test_mean_diameter_inverts_wheeler(l):
    assert wheeler(mean_diameter(l), turns(l)) == pytest.approx(l, rel=1e-9)


def test_turns_switch_above_200_ph():
    assert [turns(l) for l in (64.5e-12, 120e-12, 200e-12)] == [1, 1, 1]
    assert [turns(l) for l in (201e-12, 411e-12, 600e-12)] == [2, 2, 2]


def _bulk_impedance(spacing):
    admittance = 1 / substrate_resistance(spacing) + 2j * math.pi * 60e9 * substrate_capacitance(spacing)
    return abs(1 / admittance)


def _rising(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def _falling(values):
    return all(later < earlier for earlier, later in zip(values, values[1:]))


def test_coupling_weakens_with_spacing():
    spacings = [value * 1e-6 for value in SPACINGS_UM]
    for network, name, l in INDUCTORS:
        values = [coupling(l, spacing) for spacing in spacings]
        assert all(value < 0 for value in values), (network, name)
        assert _falling([abs(value) for value in values]), (network, name)

    assert _rising([strap(spacing)[0] for spacing in spacings])
    assert _rising([strap(spacing)[1] for spacing in spacings])
    assert _rising([substrate_resistance(spacing) for spacing in spacings])
    assert _falling([substrate_capacitance(spacing) for spacing in spacings])
    assert _rising([_bulk_impedance(spacing) for spacing in spacings])


def _deck(spacing_um):
    # ngspice reports a k element's k as the mutual inductance k sqrt(l1 l2), so each pair carries the
    # python main inductance and the reading compares with coupling times main_inductance
    lines = ["dual_coupling against vband.dual_coupling",
             f".include {SPICE / 'dual_coupling.spice'}",
             f"X1 ga gb sa sb 0 dual_coupling spacing={spacing_um}u",
             "RGA ga 0 1m", "RGB gb 0 1m", "RSA sa 0 1m", "RSB sb 0 1m"]
    for label, l_ph in PAIRS.items():
        lmain = main_inductance(l_ph * 1e-12)
        lines += [f"L{label}a {label}a 0 {lmain!r}", f"L{label}b {label}b 0 {lmain!r}",
                  f"R{label}a {label}a 0 1", f"R{label}b {label}b 0 1",
                  f"K{label} L{label}a L{label}b {{dual_k({l_ph}p, {spacing_um}u)}}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op",
              "print @r.x1.rstrap[resistance] @l.x1.lstrap[inductance]",
              "print @r.x1.rsub[resistance] @c.x1.csub[capacitance]",
              "print @l.x1.lgrounda[inductance] @r.x1.rgrounda[resistance]",
              "print @l.x1.lgroundb[inductance] @r.x1.rgroundb[resistance]",
              "print @r.x1.rbacka[resistance] @c.x1.cbacka[capacitance]",
              "print " + " ".join(f"@k{label}[k]" for label in PAIRS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice_values(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(@\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


@pytest.mark.parametrize("spacing_um", SPACINGS_UM)
def test_spice_matches_python(tmp_path, spacing_um):
    spacing = spacing_um * 1e-6
    values = _ngspice_values(tmp_path, _deck(spacing_um))
    lstrap, rstrap = strap(spacing)
    lground, rground = ground_lead()
    expected = {
        "@r.x1.rstrap[resistance]": rstrap,
        "@l.x1.lstrap[inductance]": lstrap,
        "@r.x1.rsub[resistance]": substrate_resistance(spacing),
        "@c.x1.csub[capacitance]": substrate_capacitance(spacing),
        "@l.x1.lgrounda[inductance]": lground,
        "@r.x1.rgrounda[resistance]": rground,
        "@l.x1.lgroundb[inductance]": lground,
        "@r.x1.rgroundb[resistance]": rground,
        "@r.x1.rbacka[resistance]": dual_coupling.back()[0],
        "@c.x1.cbacka[capacitance]": dual_coupling.back()[1],
    }
    for label, l_ph in PAIRS.items():
        expected[f"@k{label}[k]"] = coupling(l_ph * 1e-12, spacing) * main_inductance(l_ph * 1e-12)
    assert set(expected) <= set(values), sorted(values)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-6), name


def _network_inductors(network):
    text = (SPICE / f"{network}.spice").read_text()
    header = re.search(rf"^\.subckt\s+{network}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, network
    defaults = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", header.group(1))}
    inductors = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "ind_q15" not in fields:
            continue
        setting = dict(field.split("=", 1) for field in fields if "=" in field)
        value = setting["l"]
        if value.startswith("{"):
            value = defaults[value.strip("{}").lower()]
        name = fields[0].lower()[1:]
        assert name not in inductors, (network, name)
        inductors[name] = _spice_number(value)
    return inductors


def _instances():
    # vband_pa's instance of each network, as the k lines name it
    instances = {}
    for line in (SPICE / "vband_pa.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[-1] in NETWORKS:
            instances[fields[0].lower()] = fields[-1]
    assert sorted(instances.values()) == sorted(NETWORKS)
    return instances


def _mutual_lines():
    instances = _instances()
    pairs = []
    pattern = re.compile(r"l\.xdut\.x([ab])\.(\w+)\.x(\w+)\.lmain")
    for line in (SPICE / "vband_pa_dual_mutual.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("K"):
            continue
        first, second = (pattern.fullmatch(field.lower()) for field in fields[1:3])
        assert first and second, line
        assert first.group(1) == "a" and second.group(1) == "b", line
        assert first.group(2, 3) == second.group(2, 3), line
        value = re.fullmatch(r"\{mutual\*dual_k\((\S+),\s*spacing\)\}", "".join(fields[3:]))
        assert value, line
        pairs.append((instances[first.group(2)], first.group(3), _spice_number(value.group(1))))
    return pairs


def test_mutual_lines_hold_the_network_values():
    networks = {network: _network_inductors(network) for network in NETWORKS}
    pairs = _mutual_lines()
    named = [(network, name) for network, name, _ in pairs]
    assert len(named) == len(set(named))
    assert sorted(named) == sorted((network, name) for network in NETWORKS for name in networks[network])
    for network, name, l in pairs:
        assert l == pytest.approx(networks[network][name], rel=1e-12), (network, name)


def test_module_inductors_hold_the_network_values():
    networks = {network: _network_inductors(network) for network in NETWORKS}
    assert sorted((network, name) for network, name, _ in INDUCTORS) == \
        sorted((network, name) for network in NETWORKS for name in networks[network])
    for network, name, l in INDUCTORS:
        assert l == pytest.approx(networks[network][name], rel=1e-12), (network, name)
    mutual = {(network, name): l for network, name, l in _mutual_lines()}
    assert mutual == {(network, name): pytest.approx(l, rel=1e-12) for network, name, l in INDUCTORS}


def test_table_prints_each_spacing(capsys):
    main(["150", "250"])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" | ")[0] for line in lines[3:]] == ["150", "250"]


@pytest.mark.parametrize("argument", ["0", "-100", "nan"])
def test_spacing_must_be_positive(argument):
    with pytest.raises(SystemExit) as error:
        main(["100", argument])
    assert error.value.code != 0


def test_bulk_impedance_is_mostly_capacitive():
    # at 60 GHz the displacement path carries about 20 times the conduction current
    spacing = 300e-6
    ratio = 2 * math.pi * 60e9 * substrate_capacitance(spacing) * substrate_resistance(spacing)
    assert ratio == pytest.approx(2 * math.pi * 60e9 * 0.5 * 11.9 * 8.8541878128e-12, rel=1e-9)
    assert 15 < ratio < 25

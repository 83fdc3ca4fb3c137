import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kudlna import fano, gate, match
from kudlna.fano import Element

ROOT = Path(__file__).parent.parent
FIT_HZ = np.arange(2.0e9, 3.0e9 + 1, 10e6)
OMEGA_0 = 2 * math.pi * fano.center_frequency(*fano.FIT_BAND_HZ)


def series_rlc(freq_hz, resistance, inductance, capacitance):
    omega = 2 * math.pi * np.asarray(freq_hz)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def gate_models(resistance, inductance, capacitance, spread=0.15):
    models = {}
    for name, scale in (("tt", 1.0), ("ss_hot", 1 - spread), ("ff_cold", 1 + spread)):
        z = series_rlc(FIT_HZ, resistance * scale, inductance, capacitance)
        models[name] = gate.GateData(name, FIT_HZ, z)
    return models


def write_csv(path, freq_hz, z_ohm, header=gate.CSV_HEADER):
    rows = [header] + [f"{f:.6e},{z.real:.6f},{z.imag:.6f}" for f, z in zip(freq_hz, z_ohm)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("load_ohm", [50.0, 25.0])
def test_loss_of_one_series_inductor(load_ohm, monkeypatch):
    inductance = 3e-9
    # by hand: r = 2 pi 2.44 GHz 3 nH / 40 = 1.1498 ohm; the same current runs
    # through r and the load, so the loss is 1 + r / R_load whatever the mismatch
    r = 2 * math.pi * 2.44e9 * inductance / 40
    assert r == pytest.approx(1.1498, abs=1e-4)
    elements = [Element("series", "L", inductance, "test", 1)]
    freq_hz = np.array([2.36e9, 2.44e9, 2.5e9])

    # with the winding's 0.1 pF across L and r, the series resistance is
    # Re((jwL + r) / (1 + jwC (jwL + r))), about r / (1 - w^2 L C)^2 = 1.331 ohm at 2.44 GHz
    omega = 2 * math.pi * freq_hz
    winding = 1j * omega * inductance + r
    resistance = (winding / (1 + 1j * omega * 0.1e-12 * winding)).real
    assert resistance[1] == pytest.approx(1.331, abs=1e-3)
    loss = match.dissipation_loss_db(elements, load_ohm, freq_hz)
    assert loss == pytest.approx(10 * np.log10(1 + resistance / load_ohm), rel=1e-9)

    monkeypatch.setattr(match, "WINDING_C", 0.0)
    loss = match.dissipation_loss_db(elements, load_ohm, freq_hz)
    assert loss == pytest.approx([10 * math.log10(1 + r / load_ohm)] * 3, rel=1e-9)
    assert match.part_loss_ohm("C", 1e-12) == pytest.approx(1 / (2 * math.pi * 2.44e9 * 1e-12 * 200))


def test_loss_of_a_lossless_ladder_is_zero():
    fit = gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    synthesis = fano.synthesize(fit, 3, "inductive")
    freq_hz = np.linspace(*match.OPERATING_BAND_HZ, 5)
    parts = match.part_values(synthesis.elements)
    loss = match.dissipation_loss_db(parts, fit.impedance(freq_hz), freq_hz)
    # near Q_BP/40 for the series L plus the resonators, well above zero
    assert np.all(loss > 0.8) and np.all(loss < 1.8)


def test_resolved_rounding_rescues_a_network_that_nearest_parts_miss(monkeypatch):
    # At Q_BP 4.5 and 51 ohm the shunt resonator's L is 1.04 nH, which rounds to
    # 1.0 nH and detunes it by 2%. Nearest parts leave its C at 4.1 pF and give
    # -8.9 dB at ss_hot, while the C re-solved for 1.0 nH rounds to 4.2 pF.
    # These values hold for parts without winding capacitance.
    monkeypatch.setattr(match, "WINDING_C", 0.0)
    capacitance = 1 / (OMEGA_0 * 51.0 * 4.5)
    models = gate_models(51.0, 0.5e-9, capacitance)
    fit = gate.fit_gate(FIT_HZ, models["tt"].z_ohm)
    candidate = match.evaluate_candidate(fit, models, 3, "capacitive")

    assert candidate.s11_nearest_worst_db > -10.0
    assert candidate.s11_rounded_worst_db <= -10.0
    for element in candidate.rounded:
        if not element.on_chip:
            steps = element.value / match.GRID[element.kind]
            assert steps == pytest.approx(round(steps), abs=1e-6)

    # no other neighbour set does better, and some do far worse
    elements = candidate.synthesis.elements
    groups = match.rounding_groups(elements)
    worst = []
    for combination in itertools.product(*(match._group_choices(elements, g) for g in groups)):
        values = {position: value for choice in combination for position, value in choice.items()}
        worst.append(match.worst_s11(match._with_values(elements, values), models)[0])
    assert candidate.s11_rounded_worst_db == pytest.approx(min(worst), abs=1e-12)
    assert max(worst) > -10.0


def test_rounding_keeps_the_pair_resonance_of_untouched_resonators():
    fit = gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    synthesis = fano.synthesize(fit, 3, "inductive")
    elements = synthesis.elements
    groups = [g for g in match.rounding_groups(elements) if len(g) == 2]
    assert len(groups) == 2

    # the series resonator on the MOD side keeps the band centre
    pair = next(g for g in groups if elements[g[0]].placement == "series")
    choices = match._group_choices(elements, pair)
    assert len(choices) == 4
    for choice in choices:
        values = list(choice.values())
        resonance = 1 / (2 * math.pi * math.sqrt(values[0] * values[1]))
        assert resonance == pytest.approx(2.425e9, rel=0.06)


def test_tiny_shunt_c_and_series_l_may_vanish_but_not_the_others():
    elements = (
        Element("series", "C", 0.04e-12, "series C", 3),
        Element("shunt", "C", 0.04e-12, "shunt C", 2),
        Element("series", "L", 0.04e-9, "series L", 1),
        Element("shunt", "L", 0.04e-9, "shunt L", 2),
    )
    nearest = match.nearest_parts(elements)
    assert [e.value for e in nearest] == pytest.approx([0.1e-12, 0.0, 0.0, 0.1e-9], abs=1e-24)

    # a vanished part is left out of the ABCD and of the netlist
    freq_hz = np.array([2.4e9])
    kept = (nearest[0], nearest[3])
    assert match.module_abcd(nearest, freq_hz) == pytest.approx(match.module_abcd(kept, freq_hz))
    assert match.netlist(nearest) == match.netlist(kept)


def test_worst_gate_model_in_both_orders():
    fit = gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    elements = match.part_values(fano.synthesize(fit, 3, "inductive").elements)
    matched = gate.GateData("a", FIT_HZ, series_rlc(FIT_HZ, 30, 1e-9, 0.45e-12))
    off = gate.GateData("b", FIT_HZ, series_rlc(FIT_HZ, 60, 1e-9, 0.45e-12))

    for models in ({"a": matched, "b": off}, {"b": off, "a": matched}):
        worst, name, per_model = match.worst_s11(elements, models)
        assert name == "b"
        assert worst == per_model["b"] > per_model["a"]

    swapped = {
        "a": gate.GateData("a", FIT_HZ, off.z_ohm),
        "b": gate.GateData("b", FIT_HZ, matched.z_ohm),
    }
    assert match.worst_s11(elements, swapped)[1] == "a"


def fake_candidate(name, s11_db, loss_db):
    return match.Candidate(name, None, (), s11_db, "tt", s11_db, loss_db, loss_db)


def test_choose_takes_the_least_loss_within_the_goal_in_both_orders():
    low_loss = fake_candidate("low_loss", -12.0, 1.1)
    high_loss = fake_candidate("high_loss", -15.0, 1.4)
    for candidates in ([low_loss, high_loss], [high_loss, low_loss]):
        chosen, rule = match.choose(candidates)
        assert chosen.name == "low_loss"
        assert "least loss" in rule

    # a lower loss that misses the goal is not taken
    missing = fake_candidate("missing", -10.5, 0.9)
    for candidates in ([missing, high_loss], [high_loss, missing]):
        assert match.choose(candidates)[0].name == "high_loss"


def test_choose_falls_back_to_the_least_worst_s11_in_both_orders():
    first = fake_candidate("first", -10.2, 1.4)
    second = fake_candidate("second", -9.0, 0.9)
    for candidates in ([first, second], [second, first]):
        chosen, rule = match.choose(candidates)
        assert chosen.name == "first"
        assert "least rounded worst S11" in rule
    with pytest.raises(ValueError):
        match.choose([])


def test_netlist_form_and_values():
    fit = gate.fit_gate(FIT_HZ, series_rlc(FIT_HZ, 18, 1e-9, 0.8e-12))
    models = gate_models(18, 1e-9, 0.8e-12)
    candidate = match.evaluate_candidate(fit, models, 3, "inductive")
    text = match.netlist(candidate.rounded)
    lines = text.splitlines()

    assert lines[0] == "* generated by kudlna.match (make match), do not edit"
    assert lines[1] == ".subckt match_network MOD RFIN"
    assert lines[-1] == ".ends match_network"

    parts = [line.split() for line in lines[2:-1] if not line.startswith("*")]
    windings = [fields for fields in parts if fields[0].startswith("CW")]
    parts = [fields for fields in parts if not fields[0].startswith("CW")]
    assert {fields[0][0] for fields in parts} == {"L", "C", "R"}
    assert all(len(fields) == 4 for fields in parts)
    nodes = {node for fields in parts for node in fields[1:3]}
    assert {"MOD", "RFIN", "0"} <= nodes

    # each part is followed by its loss resistor, and the values read back
    units = {"n": 1e-9, "p": 1e-12}
    module = [e for e in reversed(candidate.rounded) if not e.on_chip]
    reactive = parts[0::2]
    resistors = parts[1::2]
    assert len(reactive) == len(module) == len(resistors)
    for element, part, resistor in zip(module, reactive, resistors):
        assert part[0][0] == element.kind
        assert part[3][-1] in units
        assert float(part[3][:-1]) * units[part[3][-1]] == pytest.approx(element.value, rel=1e-9)
        assert resistor[0] == "R" + part[0]
        assert resistor[1] == part[2]
        loss_ohm = match.part_loss_ohm(element.kind, element.value)
        assert float(resistor[3]) == pytest.approx(loss_ohm, rel=1e-3)

    # every inductor has its winding capacitance across the inductor and its loss
    inductors = [(part, resistor) for part, resistor in zip(reactive, resistors) if part[0][0] == "L"]
    assert len(windings) == len(inductors) > 0
    for (part, resistor), winding in zip(inductors, windings):
        assert winding[0] == "CW" + part[0]
        assert winding[1:3] == [part[1], resistor[2]]
        assert winding[3] == "0.1p"
    assert any(line.startswith("* shunt resonator") for line in lines)


def test_winding_capacitance_sets_the_self_resonance():
    # 10 nH with 0.1 pF across resonates at 1 / (2 pi sqrt(L C)) = 5.03 GHz
    freq_hz = np.linspace(4.5e9, 5.5e9, 2001)
    impedance = match.part_impedance("L", 10e-9, freq_hz)
    peak = freq_hz[np.argmax(abs(impedance))]
    assert peak == pytest.approx(5.033e9, rel=2e-3)
    assert match.part_impedance("L", 10e-9, [2.44e9], ideal=True)[0] == \
        pytest.approx(2j * math.pi * 2.44e9 * 10e-9)

    # the part for a designed 10 nH is smaller by 1 + w0^2 L C at 2.425 GHz
    designed = (Element("series", "L", 10e-9, "test", 1), Element("series", "C", 1e-12, "test", 1))
    part, capacitor = match.part_values(designed)
    assert part.value == pytest.approx(10e-9 / (1 + (2 * math.pi * 2.4249e9) ** 2 * 1e-21), rel=1e-4)
    assert part.value == pytest.approx(8.12e-9, abs=0.01e-9)
    assert capacitor.value == 1e-12
    effective = match.part_impedance("L", part.value, [2.4249e9])[0].imag / (2 * math.pi * 2.4249e9)
    assert effective == pytest.approx(10e-9, rel=1e-3)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "kudlna.match", *args],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def gate_files(tmp_path, resistance=18.0, capacitance=0.8e-12):
    files = {}
    for name, scale in (("tt", 1.0), ("ss_hot", 0.85), ("ff_cold", 1.15)):
        z = series_rlc(FIT_HZ, resistance * scale, 1e-9, capacitance)
        files[name] = write_csv(tmp_path / f"{name}.csv", FIT_HZ, z)
    return files


def test_cli_writes_the_chosen_network(tmp_path):
    files = gate_files(tmp_path)
    out = tmp_path / "match.sp"
    args = [f"--gate={name}={path}" for name, path in files.items()] + ["--out", str(out)]
    first = run_cli(*args)
    assert first.returncode == 0, first.stderr

    figures = {}
    for line in first.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    assert figures["order"] == "3"
    assert figures["norton"] == "capacitive"
    assert float(figures["norton_n_max"]) > float(figures["norton_n"]) > 1
    module_c = float(figures["module_c_pf"]) * 1e-12
    total_c = 1 / (1 / 0.8e-12 + 1 / module_c)
    assert float(figures["q_bp"]) == pytest.approx(1 / (OMEGA_0 * 18 * total_c), abs=0.001)
    assert float(figures["s11_rounded_worst_db"]) <= -11
    assert 0.5 < float(figures["loss_db"]) < 2.0
    assert any(name.startswith("part_L") for name in figures)

    # The chosen one has the least loss of the capacitive Nortons that reach
    # -11 dB. Here the order-2 ones miss it, and the inductive one at order 2
    # (-11.07 dB, 0.72 dB) would have less loss but is not of the preferred kind.
    within = {
        name[:-len("_s11_rounded_worst_db")]: float(value) for name, value in figures.items()
        if name.endswith("_s11_rounded_worst_db") and name.startswith("n")
        and float(value) <= -11 and "_capacitive" in name
    }
    losses = {name: float(figures[f"{name}_loss_db"]) for name in within}
    assert len(losses) > 2
    chosen = next(line for line in first.stdout.splitlines() if line.startswith("chosen: "))
    name = chosen.split()[1].rstrip(",")
    assert name.startswith("n3_capacitive") and "by least loss" in chosen
    assert losses[name] == min(losses.values())
    assert float(figures["n2_inductive_loss_db"]) < losses[name]
    assert out.read_text().startswith(match.NETLIST_FIRST_LINE + "\n")

    # same inputs, same bytes
    written = out.read_text()
    second = run_cli(*args)
    assert second.stdout == first.stdout
    assert out.read_text() == written


def test_cli_missing_gate_model_fails(tmp_path):
    files = gate_files(tmp_path)
    result = run_cli(f"--gate=tt={files['tt']}", f"--gate=ss_hot={files['ss_hot']}")
    assert result.returncode != 0
    assert "missing --gate for ff_cold" in result.stderr


def test_cli_garbled_gate_file_fails(tmp_path):
    files = gate_files(tmp_path)
    files["ss_hot"].write_text("freq_hz,re_ohm,im_ohm\n2.0e9,abc,1\n")
    out = tmp_path / "match.sp"
    args = [f"--gate={name}={path}" for name, path in files.items()] + ["--out", str(out)]
    result = run_cli(*args)
    assert result.returncode != 0
    assert "garbled number" in result.stderr
    assert not out.exists()


def test_a_network_without_norton_is_taken_only_when_no_norton_fits(tmp_path, monkeypatch, capsys):
    # At 30 ohm the inductive Norton's shunt inductor is 28 nH, beyond 0402
    # parts. With a module C the capacitive one fits, so it is taken; with no
    # module C left to turn, only the plain network remains.
    files = gate_files(tmp_path, resistance=30.0, capacitance=0.45e-12)
    chosen = match.run(files, tmp_path / "with.sp")
    assert chosen.synthesis.norton == "capacitive"
    assert "n3_inductive: skipped, the Norton shunt inductor" in capsys.readouterr().out

    monkeypatch.setattr(match, "MODULE_C", ())
    out = tmp_path / "without.sp"
    chosen = match.run(files, out)
    printed = capsys.readouterr().out
    assert chosen.synthesis.norton == "none"
    assert "since no Norton fits 0402 parts" in printed
    assert "norton = none" in printed
    assert "no Norton" in out.read_text().splitlines()[1]


def test_parts_beyond_the_0402_range_are_refused():
    small = Element("series", "L", 27e-9, "series inductor", 1)
    large = Element("series", "L", 27.1e-9, "series inductor", 1)
    match.check_part_range([small])
    with pytest.raises(ValueError, match="beyond the 0402 range"):
        match.check_part_range([large])
    with pytest.raises(ValueError, match="beyond the 0402 range"):
        match.check_part_range([Element("shunt", "C", 101e-12, "shunt capacitor", 2)])


def test_cli_fails_when_every_candidate_is_skipped(tmp_path):
    files = {}
    for name in match.GATE_MODELS:
        # 2 kohm at Q 5 asks for some 650 nH in series, beyond any 0402 part
        z = series_rlc(FIT_HZ, 2000, 0.0, 1 / (OMEGA_0 * 2000 * 5))
        files[name] = write_csv(tmp_path / f"{name}.csv", FIT_HZ, z)
    result = run_cli(*[f"--gate={name}={path}" for name, path in files.items()])
    assert result.returncode != 0
    assert "no candidate network" in result.stderr


def test_committed_network_holds_a_norton_of_0402_parts():
    lines = (ROOT / "module" / "match.sp").read_text().splitlines()
    assert lines[0] == match.NETLIST_FIRST_LINE
    assert "Norton N" in lines[1]
    assert "* Norton series capacitor" in lines
    assert "* Norton shunt capacitor" in lines

    units = {"n": 1e-9, "p": 1e-12}
    parts = [line.split() for line in lines if line[:1] in ("L", "C")]
    assert parts
    for name, _, _, value in parts:
        kind = name[0]
        number = float(value[:-1]) * units[value[-1]]
        assert 0 < number <= match.LARGEST_PART[kind]
        steps = number / match.GRID[kind]
        assert steps == pytest.approx(round(steps), abs=1e-6)

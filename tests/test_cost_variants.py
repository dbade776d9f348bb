import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cost_variants  # noqa: E402
from test_phases import pulse_wave  # noqa: E402  ngspice PULSE, evaluated as the simulator does

R0 = 12.5e-9
PERIOD = 976.5625e-9


def source(text, unit):
    found = re.search(rf"^v{unit} {unit} 0 pulse\((\S+) (\S+) \{{r0\+([-0-9.]+)n\}} ([0-9.]+)n ([0-9.]+)n "
                      rf"([0-9.]+)n \{{p\}}\)$", text, re.M)
    low, high, delay, rise, fall, width = (float(value) for value in found.groups())
    return low, high, R0 + delay * 1e-9, rise * 1e-9, fall * 1e-9, width * 1e-9


@pytest.mark.parametrize("scale", [1.0, 3.0])
@pytest.mark.parametrize("unit", ["u1", "u2d"])
def test_pulse_clock_crosses_half_at_the_stated_times(unit, scale):
    low_first, first, _, second, _ = cost_variants.PHASES[unit]
    time = np.arange(0, 2.2 * PERIOD, 1e-12)
    wave = pulse_wave(time, *source(cost_variants.pulse_clock(scale), unit), PERIOD)
    above = wave > 0.5
    changes = time[np.flatnonzero(above[1:] != above[:-1])] - R0
    expected = sorted([first * 1e-9, second * 1e-9, first * 1e-9 + PERIOD])
    assert np.allclose(changes[:3], expected, atol=2e-12)
    assert (wave[0] < 0.5) == low_first


def test_pulse_clock_scales_the_edges():
    _, _, _, rise1, _, _ = source(cost_variants.pulse_clock(1), "u1")
    _, _, _, rise3, _, _ = source(cost_variants.pulse_clock(3), "u1")
    assert rise3 == pytest.approx(3 * rise1)


def test_replace_subckt_swaps_one_and_appends_a_missing_one():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b x\nr1 x 0 2\n.ends b\n"
    swapped = cost_variants.replace_subckt(text, "a", ".subckt a x\nr9 x 0 9\n.ends a\n")
    assert "r9" in swapped and "r1 x 0 1" not in swapped and "r1 x 0 2" in swapped
    added = cost_variants.replace_subckt(text, "c", ".subckt c x\n.ends c\n")
    assert added.startswith(text) and added.endswith(".ends c\n")


def test_switches_become_conductances_only_on_phase_gates():
    text = (".subckt int1_sc a b\nxs a ph1 b vss sg13_lv_nmos w=10u l=0.18u\n"
            "xp a ph1b b vdd sg13_lv_pmos w=20u l=0.13u\nxi a bias b vss sg13_lv_nmos w=1u l=1u\n.ends int1_sc\n")
    out = cost_variants.charge_free_switches(text, {"int1_sc"})
    assert "bxs a b i=v(a,b)*0.004*" in out
    assert "bxp a b i=v(a,b)*0.004*" in out
    assert "xi a bias b vss" in out


def test_switches_refuse_a_cell_without_switches():
    with pytest.raises(SystemExit):
        cost_variants.charge_free_switches(".subckt x a\n.ends x\n", {"x"})


@pytest.mark.parametrize("edit", ["register", "cap=64n", "dcin=0", "option=trtol=14", "nokit"])
def test_edits_refuse_a_deck_without_their_line(edit):
    with pytest.raises(SystemExit):
        cost_variants.apply(edit, "* empty deck\n", "")


def test_option_is_appended_to_the_option_line():
    run, _ = cost_variants.apply("option=trtol=14", ".option seed=1 method=gear\n.tran 1n 1u\n", "")
    assert run.splitlines()[0] == ".option seed=1 method=gear trtol=14"


def test_option_replaces_a_setting_the_line_has():
    run, _ = cost_variants.apply("option=reltol=1e-3", ".option seed=1 reltol=1e-4 cshunt=1e-16\n", "")
    assert run.splitlines()[0] == ".option seed=1 reltol=1e-3 cshunt=1e-16"

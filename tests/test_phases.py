import numpy as np
import pytest

from moiremodulator import phases

PERIOD = 1 / 1.024e6
START = 0.25e-6

# ph1 high in the clock's high half; ph2 high across the clock's rising edge
EDGES = {
    "ph1": {"rise_at_ns": 6.0, "rise_time_ns": 0.8, "fall_at_ns": 490.0, "fall_time_ns": 0.4},
    "ph2": {"rise_at_ns": 495.0, "rise_time_ns": 0.4, "fall_at_ns": 1.5, "fall_time_ns": 1.2},
}


def figure_log(edges):
    lines = ["nonoverlap_ns = 3.1", "timing_errors = 0"]
    for phase in phases.PHASES:
        row = edges.get(phase, EDGES["ph1"])
        lines += [f"{phase}_{field} = {row[field]}" for field in phases.FIELDS]
    return "\n".join(lines) + "\n"


def pulse_wave(time, v1, v2, delay, first, second, width, period):
    """ngspice PULSE, evaluated the way the simulator does."""
    phase = np.mod(time - delay, period)
    wave = np.where(phase < first, v1 + (v2 - v1) * phase / first, v2)
    falling = (phase >= first + width) & (phase < first + width + second)
    wave = np.where(falling, v2 + (v1 - v2) * (phase - first - width) / second, wave)
    wave = np.where(phase >= first + width + second, v1, wave)
    return np.where(time < delay, v1, wave)


def crossing(time, wave, rising):
    """First time at which a 0-to-1 wave passes 0.5 in the given direction."""
    above = wave > 0.5
    index = next(i for i in np.flatnonzero(above[1:] != above[:-1]) if above[i + 1] == rising)
    low, high = wave[index], wave[index + 1]
    return time[index] + (0.5 - low) / (high - low) * (time[index + 1] - time[index])


# PULSE SHAPE

@pytest.mark.parametrize("name", ["ph1", "ph2"])
def test_pulse_crosses_mid_supply_at_the_measured_times(name):
    edges = EDGES[name]
    starts_high, delay, first, second, width = phases.pulse(edges, PERIOD, START)
    v1, v2 = (1.0, 0.0) if starts_high else (0.0, 1.0)
    time = np.arange(0, START + 2 * PERIOD, 1e-12)
    wave = pulse_wave(time, v1, v2, delay, first, second, width, PERIOD)
    assert crossing(time, wave, rising=True) == pytest.approx(START + edges["rise_at_ns"] * 1e-9, abs=2e-12)
    assert crossing(time, wave, rising=False) == pytest.approx(START + edges["fall_at_ns"] * 1e-9, abs=2e-12)


def test_pulse_ramps_are_the_ten_to_ninety_times_over_four_fifths():
    starts_high, _, first, second, width = phases.pulse(EDGES["ph1"], PERIOD, START)
    assert not starts_high
    assert first == pytest.approx(1.0e-9)
    assert second == pytest.approx(0.5e-9)
    assert width == pytest.approx(484e-9 - 0.5e-9 - 0.25e-9)


def test_phase_high_across_the_clock_edge_starts_high_and_falls_first():
    starts_high, delay, first, second, _ = phases.pulse(EDGES["ph2"], PERIOD, START)
    assert starts_high
    assert delay == pytest.approx(START + 1.5e-9 - 0.75e-9)
    assert first == pytest.approx(1.5e-9)
    assert second == pytest.approx(0.5e-9)


def test_sources_put_each_phase_behind_its_resistor():
    table = {phase: EDGES["ph2" if phase.startswith("ph2") and not phase.endswith("b") else "ph1"]
             for phase in phases.PHASES}
    text = phases.sources(table, PERIOD, START, 100)
    assert "vph2 ph2src 0 pulse({vdd} 0 " in text
    assert "vph1 ph1src 0 pulse(0 {vdd} " in text
    assert "rph2d ph2dsrc ph2d 100" in text
    assert len(text.splitlines()) == 2 * len(phases.PHASES)


def test_pulse_refuses_edges_that_overlap():
    edges = {"rise_at_ns": 10.0, "rise_time_ns": 8.0, "fall_at_ns": 14.0, "fall_time_ns": 8.0}
    with pytest.raises(ValueError):
        phases.pulse(edges, PERIOD, START)


# CLKGEN_PHASES LOG

def test_edges_from_log_reads_every_phase():
    edges = phases.edges_from_log(figure_log({"ph2": EDGES["ph2"]}))
    assert list(edges) == phases.PHASES
    assert edges["ph2"] == EDGES["ph2"]
    assert edges["ph1d"] == EDGES["ph1"]


def test_edges_from_log_refuses_a_missing_figure():
    text = figure_log({}).replace("ph2d_fall_at_ns", "ph2d_fall_ns")
    with pytest.raises(ValueError, match="ph2d_fall_at_ns"):
        phases.edges_from_log(text)


@pytest.mark.parametrize("value", ["$&value", "nan", "-0.3", "0"])
def test_edges_from_log_refuses_garbled_or_zero_edges(value):
    text = figure_log({}).replace("ph1b_rise_time_ns = 0.8", f"ph1b_rise_time_ns = {value}")
    with pytest.raises(ValueError):
        phases.edges_from_log(text)


# TABLE

def test_table_round_trip(tmp_path):
    path = tmp_path / "phases.csv"
    tables = {"tt": phases.edges_from_log(figure_log({"ph2": EDGES["ph2"]})),
              "ss_cold": phases.edges_from_log(figure_log({}))}
    phases.write_table(path, tables, "a test")
    assert path.read_text().startswith(phases.GENERATED)
    assert phases.read_table(path, "tt")["ph2"] == EDGES["ph2"]
    assert phases.read_table(path, "ss_cold")["ph2"] == EDGES["ph1"]


def test_table_refuses_an_unknown_corner(tmp_path):
    path = tmp_path / "phases.csv"
    phases.write_table(path, {"tt": phases.edges_from_log(figure_log({}))}, "a test")
    with pytest.raises(ValueError, match="ff_hot"):
        phases.read_table(path, "ff_hot")


def test_table_refuses_a_missing_phase_or_a_garbled_cell(tmp_path):
    path = tmp_path / "phases.csv"
    phases.write_table(path, {"tt": phases.edges_from_log(figure_log({}))}, "a test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("tt,ph2db,")) + "\n")
    with pytest.raises(ValueError, match="ph2db"):
        phases.read_table(path, "tt")
    path.write_text("\n".join(lines).replace("tt,ph1,6.0000", "tt,ph1,six") + "\n")
    with pytest.raises(ValueError):
        phases.read_table(path, "tt")


def test_table_refuses_a_file_that_was_not_generated(tmp_path):
    path = tmp_path / "phases.csv"
    phases.write_table(path, {"tt": phases.edges_from_log(figure_log({}))}, "a test")
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="Generated"):
        phases.read_table(path, "tt")

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("dc_sweep", Path(__file__).resolve().parent.parent / "scripts" / "dc_sweep.py")
dc_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_sweep)


def result(**changes):
    base = {"corner": "ss_cold", "level": 0.5, "status": 0, "cpu_minutes": 15.0, "mean_error_pct": 0.03,
            "d_changes": 0.0, "register_misses": 0.0, "supply_uw": 140.0, "stall_us": None}
    return {**base, **changes}


def test_completed_run_within_the_limit_passes():
    assert dc_sweep.verdict(result()) == "pass"


def test_error_over_the_limit_fails():
    assert dc_sweep.verdict(result(mean_error_pct=1.2)) == "FAIL"


def test_bit_path_faults_fail():
    assert dc_sweep.verdict(result(d_changes=1.0)) == "FAIL"
    assert dc_sweep.verdict(result(register_misses=2.0)) == "FAIL"


def test_stall_is_reported_with_its_time():
    assert dc_sweep.verdict(result(stall_us=88.66, mean_error_pct=None)) == "stalled 88.66 us in"


def test_missing_figure_is_no_pass():
    assert dc_sweep.verdict(result(mean_error_pct=None, status=1)) == "no figure (exit 1)"


def test_report_counts_every_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(dc_sweep, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    runs = [result(level=-0.9), result(level=0.9, stall_us=30.0, mean_error_pct=None), result(level=0.1, mean_error_pct=2.0)]
    failed = dc_sweep.report(runs, 6, 600.0, "method=gear")
    text = (tmp_path / "doc" / "dc_sweep.md").read_text()
    assert len(failed) == 2
    assert "1 of 3 runs completed within the limit." in text
    assert text.index("| ss_cold | -0.9 |") < text.index("| ss_cold | +0.1 |") < text.index("| ss_cold | +0.9 |")


def test_options_line_must_exist(tmp_path, monkeypatch):
    monkeypatch.setattr(dc_sweep, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "modulator.toml").write_text("[spice]\n")
    with pytest.raises(SystemExit):
        dc_sweep.solver_options()


def test_step_cap_is_read_from_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(dc_sweep, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "benches" / "modulator_dc.sp").write_text("title\n.tran 1n {tstop} 0 16n\n")
    assert dc_sweep.step_cap() == "16n"
    dc_sweep.report([result()], 1, 60.0, "method=gear", cap=dc_sweep.step_cap())
    assert "`method=gear` with a step cap of 16n." in (tmp_path / "doc" / "dc_sweep.md").read_text()
    (tmp_path / "benches" / "modulator_dc.sp").write_text("title\n.tran 1n {tstop}\n")
    with pytest.raises(SystemExit):
        dc_sweep.step_cap()


def test_cut_sweep_reads_its_finished_runs(tmp_path):
    folder = tmp_path / "ss_cold_-0.3" / "spec" / "modulator_dc" / "ss_cold_dcin_-0.3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 0.000157023, timestep = 1e-20\n")
    (tmp_path / "ss_cold_-0.3.log").write_text("modulator_dc ss_cold dcin=-0.3: ngspice: stalled\n")
    (tmp_path / "ss_cold_+0.5.log").write_text("modulator_dc ss_cold dcin=0.5: mean=0.5002, mean_error_pct=0.034, "
                                                "d_changes=0, register_misses=0, supply_uw=141.2\n")
    progress = "ss_cold -0.3: stalled 157.02 us in, error none %, 26.8 CPU-minutes\n" \
               "ss_cold +0.5: pass, error 0.034 %, 17.5 CPU-minutes\n"
    stalled = dc_sweep.read_finished(tmp_path, "ss_cold", -0.3, progress)
    assert stalled["stall_us"] == pytest.approx(157.023) and stalled["cpu_minutes"] == 26.8
    done = dc_sweep.read_finished(tmp_path, "ss_cold", 0.5, progress)
    assert done["mean_error_pct"] == 0.034 and done["supply_uw"] == 141.2 and dc_sweep.verdict(done) == "pass"
    assert dc_sweep.read_finished(tmp_path, "ff_hot", 0.5, progress) is None

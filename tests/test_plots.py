# ============================================================================
# test_plots.py           Datasheet plots from a made-up sign-off run
# ============================================================================

import functools
import sys
from pathlib import Path

import pytest
from matplotlib import image

import blocks
import model
import waveforms

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots                           # noqa: E402

# Block figures of a straight 10 uA leg on 4 pF with tau of 1 ns
FIGURES = {
    "path":       {"tau1_ps": 1000, "tau2_ps": 1000, "skew_ps": 0},
    "overlap":    {"up_ps": 300, "dn_ps": 300},
    "leg":        {**{f"charge_{width}ps_fc": width * 0.01 for width in blocks.LEG_WIDTHS},
                   "leg_idle_na": 0, "out_step_mv": 6.25, "late_idle_na": 0, "out_fall_mv": 100,
                   "supply": 1.2, "common": 0.6},
    "opamp_gain": {"gain_db": 80},
    "comparator": {"offset_mv": 0.2, "overdrive_min_mv": 0.05},
    "noise":      {"noise_sense_uv": 100, "resistor_noise_ratio": 1},
}


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))


@functools.cache
def recorded():
    parameters = blocks.parameters(FIGURES)
    return {"inl_count": model.inl(parameters)[0], "zero_count": model.count(parameters, 0.0)}


def made_run(tmp_path, leave_out=None):
    """A spec folder with the model_inl run at tt and one conversion at zero skew."""
    spec = tmp_path / "spec"
    corner = spec / "model_inl" / "tt"
    for name, figures in FIGURES.items():
        if name != leave_out:
            write_log(corner / "blocks" / name / "run.log", figures)
    write_log(corner / "command.log", recorded() if leave_out is None else {"inl_count": 0.1, "zero_count": 32})

    conversion = spec / "conversion" / "tt_skew_0"
    conversion.mkdir(parents=True)
    waveforms.write(conversion / "conversion.dat", waveforms.conversion(0.0, 32), "zero skew")
    write_log(conversion / "command.log", {"count": 32, "count_error": 0.2, "skew_ps": 0.1})
    return spec


@pytest.fixture(autouse=True)
def coarse_grid(monkeypatch):
    monkeypatch.setattr(plots, "SKEW_STEP", 20e-12)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_three_small_plots(tmp_path):
    spec = made_run(tmp_path)
    assert plots.main([str(spec), str(tmp_path / "out"), "--corners", "tt"]) == 0
    for name in ("count_skew", "model_inl", "supply_current"):
        assert image.imread(tmp_path / "out" / f"{name}.png").shape[:2] == (360, 640)


def test_current_per_clock(tmp_path):
    spec = made_run(tmp_path)
    table = plots.measure.read_table(spec / "conversion" / "tt_skew_0" / "conversion.dat")
    edges, currents = plots.clock_currents(table)
    spans = plots.phases(table, edges[0], edges[-1])
    assert [name for name, _, _ in spans] == ["power-down", "reset", "counting", "power-down"]

    # 80 uA and a 1 pC spike each clock
    low, high = spans[2][1:]
    inside = (edges[:-1] > low) & (edges[1:] < high)
    assert currents[inside] == pytest.approx(90e-6, rel=1e-3)


@pytest.mark.parametrize("skew, value", [("0", 0.0), ("-8e-10", -0.8e-9), ("0.4n", 0.4e-9)])
def test_conversion_folder_names(tmp_path, skew, value):
    (tmp_path / "conversion" / f"ss_cold_skew_{skew}").mkdir(parents=True)
    assert plots.conversion_runs(tmp_path) == [("ss_cold", pytest.approx(value), tmp_path / "conversion" / f"ss_cold_skew_{skew}")]


# ----------------------------------------------------------------------------
# Loud failures
# ----------------------------------------------------------------------------

def test_missing_corner_fails(tmp_path, capsys):
    spec = made_run(tmp_path)
    assert plots.main([str(spec), str(tmp_path / "out"), "--only", "model_inl"]) == 1
    assert "ss_cold: no such folder" in capsys.readouterr().err
    assert not (tmp_path / "out" / "model_inl.png").exists()


def test_missing_block_fails(tmp_path, capsys):
    spec = made_run(tmp_path, leave_out="comparator")
    assert plots.main([str(spec), str(tmp_path / "out"), "--corners", "tt", "--only", "model_inl"]) == 1
    assert "block comparator has no result" in capsys.readouterr().err


def test_missing_count_error_fails(tmp_path, capsys):
    spec = made_run(tmp_path)
    write_log(spec / "conversion" / "tt_skew_0" / "command.log", {"count": 32})
    assert plots.main([str(spec), str(tmp_path / "out"), "--corners", "tt", "--only", "count_skew"]) == 1
    assert "no count_error, skew_ps" in capsys.readouterr().err
    assert not (tmp_path / "out" / "count_skew.png").exists()


def test_recorded_inl_must_match(tmp_path, capsys):
    spec = made_run(tmp_path)
    write_log(spec / "model_inl" / "tt" / "command.log", {"inl_count": 0.3, "zero_count": 32})
    assert plots.main([str(spec), str(tmp_path / "out"), "--corners", "tt", "--only", "model_inl"]) == 1
    assert "where the run recorded 0.3" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    spec = made_run(tmp_path)
    signals = waveforms.conversion(0.0, 32)
    del signals["i_avdd"]
    waveforms.write(spec / "conversion" / "tt_skew_0" / "conversion.dat", signals, "no supply")
    assert plots.main([str(spec), str(tmp_path / "out"), "--only", "supply_current"]) == 1
    assert "no vector i_avdd" in capsys.readouterr().err
    assert not (tmp_path / "out" / "supply_current.png").exists()


def test_missing_zero_skew_run_fails(tmp_path, capsys):
    spec = made_run(tmp_path)
    (spec / "conversion" / "tt_skew_0").rename(spec / "conversion" / "tt_skew_4e-10")
    assert plots.main([str(spec), str(tmp_path / "out"), "--only", "supply_current"]) == 1
    assert "no run at tt and zero skew" in capsys.readouterr().err

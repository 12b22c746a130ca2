# ============================================================================
# test_model.py           Loop model and its block results
# ============================================================================

import math
from dataclasses import replace

import numpy
import pytest

import blocks
import model

TAU    = 1.0e-9
SLOPE  = 10e-6       # A, leg current
C      = 4e-12


def straight_leg(slope=SLOPE, intercept=0.0):
    widths = (0.2e-9, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9)
    return model.Leg(widths, tuple(slope * width + intercept for width in widths))


def ideal_parameters(**changes):
    leg = straight_leg()
    found = model.Parameters(
        tau1=TAU, tau2=TAU, direct_skew=0.0, overlap_up=300e-12, overlap_down=300e-12,
        leg_up=leg, leg_down=leg, idle_up=0.0, idle_down=0.0, leak=0.0, capacitance=C,
        gain=math.inf, drive=0.85, offset=0.0, overdrive=0.0, noise=100e-6)
    return replace(found, **changes)


def reference_count(x, leak=0.0):
    """An ideal loop in units of 2 tau, written apart from the model."""
    difference, ones, bit = 0.0, 0, 0
    for _ in range(64):
        ones += bit
        difference = difference * (1 - leak) + (-(1 - x) if bit else x)
        bit = 1 if difference > 0 else 0
    return ones


# Skews on a fixed grid that keeps clear of the ideal loop's ties
SKEWS = [(-0.89 + 0.0371 * k) * 1e-9 for k in range(48)]


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def test_known_tau_and_skew_give_the_known_count():
    assert model.count(ideal_parameters(), 0.4e-9) == 45
    assert model.count(ideal_parameters(tau1=1.2e-9, tau2=1.2e-9), 0.6e-9) == 48


@pytest.mark.parametrize("skew", SKEWS)
def test_ideal_loop_counts_floor_63x_plus_1(skew):
    assert model.count(ideal_parameters(), skew) == model.ideal_loop_count(skew, TAU)


def test_ideal_loop_matches_an_independent_recurrence():
    for skew in SKEWS:
        assert model.count(ideal_parameters(), skew) == reference_count((1 + skew / TAU) / 2)


def test_ideal_loop_inl_is_below_two_hundredths():
    inl, edges = model.inl(ideal_parameters())
    assert inl < 0.02
    assert len(edges) > 50


def test_ideal_loop_shares_are_zero_and_end_state_exact():
    skew = 0.8e-9
    shares = model.shares(ideal_parameters(), skew)
    for term in model.TERMS + ("circuit",):
        assert shares[term] == pytest.approx(0.0, abs=1e-12)
    assert shares["end_state"] == pytest.approx(model.ideal_loop_count(skew, TAU) - 57.6, abs=1e-9)


def test_ideal_count_sign():
    assert model.ideal_count(0.4e-9, 1e-9) == pytest.approx(44.8)
    assert model.ideal_count(-0.4e-9, 1e-9) == pytest.approx(19.2)


# ----------------------------------------------------------------------------
# Known leak
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("leak", [0.02, 0.01])
def test_known_leak_reads_the_bow_of_the_reference(leak):
    leaky = ideal_parameters(leak=leak)
    assert [model.count(leaky, skew) for skew in SKEWS] == \
           [reference_count((1 + skew / TAU) / 2, leak) for skew in SKEWS]

    # The reference's transitions on a fine grid give the same INL.
    grid = numpy.linspace(0.05, 0.95, 9001)
    counts = numpy.array([reference_count(x, leak) for x in grid])
    steps = grid[1:][numpy.diff(counts) > 0]
    step = (steps[-1] - steps[0]) / (len(steps) - 1)
    bow = numpy.max(numpy.abs((steps - steps[0]) / step - numpy.arange(len(steps))))
    inl, _ = model.inl(leaky)
    assert inl == pytest.approx(bow, abs=0.02)
    assert inl > 0.1


# ----------------------------------------------------------------------------
# Each term, its sign and size
# ----------------------------------------------------------------------------

def shift(skew=0.0, **changes):
    return model.mean_count(ideal_parameters(**changes), skew) - model.mean_count(ideal_parameters(), skew)


def test_direct_skew_adds_to_the_skew():
    assert shift(direct_skew=20e-12) == pytest.approx(32 * 0.02, abs=0.04)
    assert shift(direct_skew=-20e-12) == pytest.approx(-32 * 0.02, abs=0.04)


def test_longer_up_overlap_raises_the_count():
    assert shift(overlap_up=320e-12) == pytest.approx(0.64, abs=0.04)
    assert shift(overlap_down=320e-12) == pytest.approx(-0.64, abs=0.04)


def test_path_taus_set_the_balance():
    # Ones take tau1 - skew of down pulse, zeros tau2 + skew of up pulse.
    expected = 64 * 0.9 / 2.0 - 32
    assert shift(tau1=1.1e-9, tau2=0.9e-9) == pytest.approx(expected, abs=0.1)
    assert shift(tau1=0.9e-9, tau2=1.1e-9) == pytest.approx(-expected, abs=0.1)


def test_comparator_offset_moves_the_end_state():
    # 1 mV is 0.4 ns of pulse on 4 pF at 10 uA, and a conversion spans 2 tau a clock.
    assert shift(offset=1e-3) == pytest.approx(-0.2, abs=0.03)
    assert shift(offset=-1e-3) == pytest.approx(0.2, abs=0.03)


def test_stronger_down_leg_lowers_the_count():
    strong = straight_leg(SLOPE * 1.02)
    up = SLOPE * (TAU + 300e-12) - SLOPE * 1.02 * 300e-12
    down = SLOPE * 1.02 * (TAU + 300e-12) - SLOPE * 300e-12
    expected = 64 * up / (up + down) - 32
    assert shift(leg_down=strong) == pytest.approx(expected, abs=0.04)
    assert expected < -0.2


def test_equal_leg_intercepts_cancel():
    offset_leg = straight_leg(intercept=-0.5e-15)
    assert shift(0.8e-9, leg_up=offset_leg, leg_down=offset_leg) == pytest.approx(0.0, abs=1e-12)


def test_curved_leg_is_its_own_share():
    widths = straight_leg().widths
    curved = model.Leg(widths, tuple(SLOPE * w - 0.1e-15 * (w < 0.4e-9) for w in widths))
    parameters = ideal_parameters(leg_up=curved, leg_down=curved)
    shares = model.shares(parameters, 0.8e-9)
    assert shares["leg_curve"] == pytest.approx(shares["circuit"], abs=1e-9)
    assert abs(shares["circuit"]) > 0.05


def test_idle_current_into_one_side_acts_as_skew():
    # 10 pA over 100 ns is 1e-18 C, 0.1 ps of pulse at 10 uA.
    assert shift(idle_up=1e-9) == pytest.approx(32 * 10e-12 / TAU, abs=0.04)


def test_finite_gain_moves_little():
    assert shift(0.8e-9, gain=1e4) == pytest.approx(0.0, abs=0.02)


def test_dead_band_holds_the_previous_decision():
    parameters = ideal_parameters(overdrive=1e-3)
    assert model.decide(parameters, 0.5e-3, 1) == 1
    assert model.decide(parameters, 0.5e-3, 0) == 0
    assert model.decide(parameters, 1.5e-3, 0) == 1
    assert model.decide(parameters, -1.5e-3, 1) == 0


def test_noise_estimate_is_referred_through_the_step():
    estimate = model.noise_estimate(ideal_parameters(noise=100e-6))
    assert estimate == pytest.approx(math.sqrt(2) * 100e-6 * C / SLOPE, rel=1e-6)


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

def block_results():
    return {
        "path":       {"tau1_ps": 972.0, "tau2_ps": 972.1, "skew_ps": -0.3},
        "overlap":    {"up_ps": 354.2, "dn_ps": 353.0},
        "leg":        {"charge_200ps_fc": 1.60, "charge_300ps_fc": 2.62, "charge_400ps_fc": 3.70,
                       "charge_500ps_fc": 4.82, "charge_1000ps_fc": 9.90,
                       "charge_1500ps_fc": 14.96, "charge_2000ps_fc": 19.98, "charge_2500ps_fc": 25.0,
                       "leg_idle_na": 0.034, "late_idle_na": 0.385, "out_step_mv": 5.81,
                       "out_fall_mv": 18.2, "supply": 1.2, "common": 0.342},
        "opamp_gain": {"gain_db": 76.6},
        "comparator": {"offset_mv": 0.48, "overdrive_min_mv": 0.05},
        "noise":      {"noise_sense_uv": 150.0, "resistor_noise_ratio": 1.0},
    }


def test_block_results_give_parameters_in_si_units():
    found = blocks.parameters(block_results())
    assert found.tau == pytest.approx(972.05e-12)
    assert found.direct_skew == pytest.approx(-0.3e-12)
    assert found.overlap_up == pytest.approx(354.2e-12)
    assert found.capacitance == pytest.approx(25e-15 / 5.81e-3)
    assert found.gain == pytest.approx(10 ** (76.6 / 20))
    assert found.drive == pytest.approx(0.858)
    assert found.offset == pytest.approx(0.48e-3)
    assert found.leak < 0


@pytest.mark.parametrize("block, figure", [("path", "tau1_ps"), ("leg", "charge_1000ps_fc"),
                                           ("comparator", "overdrive_min_mv"), ("noise", "noise_sense_uv")])
def test_missing_block_figure_fails(block, figure):
    results = block_results()
    del results[block][figure]
    with pytest.raises(blocks.BlockError, match=figure):
        blocks.parameters(results)


def test_missing_block_fails():
    results = block_results()
    del results["overlap"]
    with pytest.raises(blocks.BlockError, match="overlap"):
        blocks.parameters(results)


def test_non_finite_block_figure_fails():
    results = block_results()
    results["path"]["tau2_ps"] = math.nan
    with pytest.raises(blocks.BlockError, match="tau2_ps"):
        blocks.parameters(results)


def test_leg_charge_must_rise():
    results = block_results()
    results["leg"]["charge_1500ps_fc"] = 9.0
    with pytest.raises(blocks.BlockError, match="does not rise"):
        blocks.parameters(results)


def test_silent_resistors_fail():
    results = block_results()
    results["noise"]["resistor_noise_ratio"] = 0.0
    with pytest.raises(blocks.BlockError, match="thermal noise"):
        blocks.parameters(results)


def test_figures_are_read_and_garbled_lines_skipped(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tau1_ps = 9.72e+02\ntau2_ps = garbled\nskew_ps   =  -0.25\nfoo = 1 2\n")
    found = blocks.figures(log)
    assert found == {"tau1_ps": 972.0, "skew_ps": -0.25}


def test_deck_keeps_parents_and_drops_netlist_cells(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt leaf a b\n.ends leaf\n")
    (tmp_path / "parent.spice").write_text(".subckt parent a\nX1 a 0 leaf\n.ends parent\n")
    (tmp_path / "mixed.spice").write_text(".subckt leaf a b\n.ends\n.subckt other a\n.ends\n")
    lines = blocks.expand([".include cell.spice", ".include parent.spice", "V1 a 0 1"], tmp_path, {"leaf"})
    assert lines == [f".include {tmp_path / 'parent.spice'}", "V1 a 0 1"]
    with pytest.raises(blocks.BlockError, match="some cells"):
        blocks.expand([".include mixed.spice"], tmp_path, {"leaf"})
    with pytest.raises(blocks.BlockError, match="no file"):
        blocks.expand([".include absent.spice"], tmp_path, {"leaf"})

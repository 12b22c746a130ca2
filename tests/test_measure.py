# ============================================================================
# test_measure.py         Tau, count and current extraction
# ============================================================================

import pytest

import measure
import waveforms

LEVEL = waveforms.VDD / 2


def table(tmp_path, signals, name="case.dat"):
    path = tmp_path / name
    waveforms.write(path, signals, "test case")
    return measure.read_table(path)


# ----------------------------------------------------------------------------
# Edges and skew
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skew", [300e-12, -300e-12, 800e-12, -800e-12, 0.0])
def test_pin_skew_sign_and_size(tmp_path, skew):
    signals = {"clk1": waveforms.clock(0.0, 8), "clk2": waveforms.clock(skew, 8)}
    assert measure.pin_skew(table(tmp_path, signals), LEVEL) == pytest.approx(skew, abs=0.5e-12)


def test_crossing_is_interpolated():
    import numpy
    time = numpy.array([0.0, 1.0, 2.0])
    value = numpy.array([0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.25)[0] == pytest.approx(0.25)
    assert len(measure.crossings(time, value, 0.25, rising=False)) == 0


# ----------------------------------------------------------------------------
# Tau from the macro's own paths
# ----------------------------------------------------------------------------

def own_tau(tmp_path, signals):
    read = table(tmp_path, signals)
    edges = measure.conversions(read, LEVEL)[0]["edges"]
    return measure.path_tau(read, LEVEL, edges)


@pytest.mark.parametrize("tau1, tau2", [(1.0e-9, 1.04e-9), (1.04e-9, 1.0e-9)])
@pytest.mark.parametrize("skew, ones", [(400e-12, 45), (-800e-12, 7)])
def test_tau_from_own_paths(tmp_path, tau1, tau2, skew, ones):
    found = own_tau(tmp_path, waveforms.conversion(skew, ones, tau1=tau1, tau2=tau2))
    assert found["tau1"] == pytest.approx(tau1, abs=0.5e-12)
    assert found["tau2"] == pytest.approx(tau2, abs=0.5e-12)
    assert found["tau"] == pytest.approx((tau1 + tau2) / 2, abs=0.5e-12)


@pytest.mark.parametrize("direct1, direct2", [(200e-12, 215e-12), (215e-12, 200e-12)])
def test_direct_skew_sign(tmp_path, direct1, direct2):
    found = own_tau(tmp_path, waveforms.conversion(400e-12, 45, direct1=direct1, direct2=direct2))
    assert found["direct_skew"] == pytest.approx(direct2 - direct1, abs=0.5e-12)


def test_inverted_select_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not positive"):
        own_tau(tmp_path, waveforms.conversion(400e-12, 45, select_high=False))


def test_exchanged_path_outputs_fail(tmp_path):
    signals = waveforms.conversion(400e-12, 45)
    signals["clk1a"], signals["clk2a"] = signals["clk2a"], signals["clk1a"]
    with pytest.raises(measure.MeasureError, match="no output edge|not positive"):
        own_tau(tmp_path, signals)


def test_select_must_hold_across_the_clock(tmp_path):
    signals = waveforms.conversion(400e-12, 45)
    read = table(tmp_path, signals, "clean.dat")
    edges = measure.conversions(read, LEVEL)[0]["edges"]
    low = [when for when in edges if measure.value_at(read["time"], read["dout"], when) < LEVEL]
    glitched = waveforms.Signal()
    glitched.points = sorted(signals["dout"].points + [(low[0] + 150e-12, 0.0), (low[0] + 250e-12, waveforms.VDD),
                                                       (low[0] + 600e-12, waveforms.VDD), (low[0] + 700e-12, 0.0)])
    signals["dout"] = glitched
    with pytest.raises(measure.MeasureError, match="dout changed"):
        own_tau(tmp_path, signals)


def test_tau_needs_both_select_states(tmp_path):
    with pytest.raises(measure.MeasureError, match="fewer than two in a state"):
        own_tau(tmp_path, waveforms.conversion(800e-12, 63))


def test_tau_needs_every_path_edge(tmp_path):
    signals = waveforms.conversion(0.0, 32)
    signals["clk2a"] = waveforms.Signal()
    with pytest.raises(measure.MeasureError, match="path 2"):
        own_tau(tmp_path, signals)


def test_tau_needs_the_path_outputs(tmp_path):
    signals = waveforms.conversion(0.0, 32)
    del signals["clk1a"]
    with pytest.raises(measure.MeasureError, match="no vector clk1a"):
        measure.conversion_figures(table(tmp_path, signals), LEVEL, 0.0)


# ----------------------------------------------------------------------------
# Conversion figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skew, ones", [(400e-12, 45), (-400e-12, 19), (0.0, 32), (800e-12, 57), (-800e-12, 7)])
def test_conversion_count_and_error(tmp_path, skew, ones):
    found = measure.conversion_figures(table(tmp_path, waveforms.conversion(skew, ones)), LEVEL, skew)
    ideal = 32 * (1 + skew / 1.02e-9)
    assert found["count"] == ones
    assert found["count_error"] == pytest.approx(ones - ideal, abs=0.01)
    assert found["skew_ps"] == pytest.approx(skew * 1e12, abs=0.5)
    assert found["tau_ps"] == pytest.approx(1020, abs=0.5)
    assert found["direct_skew_ps"] == pytest.approx(15, abs=0.5)


def test_supply_current_counts_the_spikes(tmp_path):
    found = measure.conversion_figures(table(tmp_path, waveforms.conversion(0.0, 32, current=80e-6)), LEVEL, 0.0)
    assert found["iavdd_ua"] == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("outa, outb", [(0.18, 0.25), (0.25, 0.18)])
def test_lowest_output_in_both_orders(tmp_path, outa, outb):
    found = measure.conversion_figures(table(tmp_path, waveforms.conversion(0.0, 32, outa_low=outa, outb_low=outb)), LEVEL, 0.0)
    assert found["out_min_v"] == pytest.approx(0.18, abs=1e-6)


def test_release_to_ready(tmp_path):
    found = measure.conversion_figures(table(tmp_path, waveforms.conversion(0.0, 32)), LEVEL, 0.0)
    assert found["ready_us"] == pytest.approx((16.5 + 63) * 0.1 + 0.001, abs=1e-4)


def test_controller_count_must_match_dout(tmp_path):
    signals = waveforms.conversion(0.0, 32, controller_count=33)
    with pytest.raises(measure.MeasureError, match="counted 33"):
        measure.conversion_figures(table(tmp_path, signals), LEVEL, 0.0)


@pytest.mark.parametrize("given", [394e-12, 406e-12, -400e-12, 0.0])
def test_skew_given_must_match_the_pins(tmp_path, given):
    signals = waveforms.conversion(400e-12, 45)
    with pytest.raises(measure.MeasureError, match="was given"):
        measure.conversion_figures(table(tmp_path, signals), LEVEL, given)


@pytest.mark.parametrize("given", [396e-12, 404e-12])
def test_skew_within_five_picoseconds_passes(tmp_path, given):
    signals = waveforms.conversion(400e-12, 45)
    assert measure.conversion_figures(table(tmp_path, signals), LEVEL, given)["count"] == 45


@pytest.mark.parametrize("text, value", [("0.4n", 0.4e-9), ("-8e-10", -0.8e-9), ("400p", 0.4e-9), ("0", 0.0),
                                         ("1.5meg", 1.5e6), ("2m", 2e-3), ("-0.9ns", -0.9e-9)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("text", ["", "n", "0.4x", "1e-9 2", "nan"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.spice_number(text)


def test_no_ready_fails(tmp_path):
    signals = waveforms.conversion(0.0, 32)
    signals["ready"] = waveforms.Signal()
    with pytest.raises(measure.MeasureError, match="ready never rose"):
        measure.conversion_figures(table(tmp_path, signals), LEVEL, 0.0)


# ----------------------------------------------------------------------------
# Wake and swap
# ----------------------------------------------------------------------------

def test_wake_step_and_first_error(tmp_path):
    found = measure.wake_figures(table(tmp_path, waveforms.conversion(400e-12, 45, conversions=2)), LEVEL)
    assert found["count_step"] == 0
    assert found["count_first"] == 45
    assert found["first_error"] == pytest.approx(45 - 32 * (1 + 0.4 / 1.02), abs=0.01)
    assert found["tau_ps"] == pytest.approx(1020, abs=0.5)


@pytest.mark.parametrize("resets", [(16, 20), (20, 16)])
def test_wake_ready_is_the_later_of_two(tmp_path, resets):
    signals = waveforms.conversion(0.0, 32, conversions=2, reset_clocks=resets)
    found = measure.wake_figures(table(tmp_path, signals), LEVEL)
    assert found["ready_us"] == pytest.approx((20 + 0.5 + 63) * 0.1 + 0.001, abs=1e-4)


def test_swapped_counts_sum(tmp_path):
    found = measure.swap_figures(table(tmp_path, waveforms.swap(400e-12, 45, 20)), LEVEL)
    assert (found["count_direct"], found["count_swapped"], found["count_sum"]) == (45, 20, 65)
    assert (found["skew_direct_ps"], found["skew_swapped_ps"]) == pytest.approx((400, -400), abs=0.5)


def test_swap_needs_two_conversions(tmp_path):
    signals = waveforms.conversion(400e-12, 45)
    with pytest.raises(measure.MeasureError, match="1 conversions"):
        measure.swap_figures(table(tmp_path, signals), LEVEL)


def test_swap_needs_the_exchange(tmp_path):
    signals = waveforms.conversion(400e-12, [45, 19], conversions=2)
    with pytest.raises(measure.MeasureError, match="not exchanged"):
        measure.swap_figures(table(tmp_path, signals), LEVEL)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [("garbled.dat", "not a number"), ("short_row.dat", "2 values")])
def test_broken_tables_fail(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(waveforms_path(name))


def test_repeated_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "repeated.dat"
    path.write_text("time v(a)\n0 0\n1e-9 0.5\n1e-9 0.6\n1e-9 0.7\n2e-9 1.0\n")
    read = measure.read_table(path)
    assert list(read["time"]) == [0, 1e-9, 2e-9]
    assert list(read["v(a)"]) == [0, 0.7, 1.0]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "falling.dat"
    path.write_text("time v(a)\n0 0\n2e-9 0.5\n1e-9 0.6\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.dat")


def test_missing_vector_fails(tmp_path):
    signals = waveforms.conversion(0.0, 32)
    del signals["outb"]
    with pytest.raises(measure.MeasureError, match="no vector outb"):
        measure.conversion_figures(table(tmp_path, signals), LEVEL, 0.0)


def test_command_line_fails_on_broken_input(capsys):
    assert measure.main(["conversion", str(waveforms_path("garbled.dat")), "--vdd", "1.2", "--skew", "0"]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    waveforms.write(tmp_path / "conversion.dat", waveforms.conversion(400e-12, 45), "test case")
    assert measure.main(["conversion", str(tmp_path / "conversion.dat"), "--vdd", "1.2", "--skew", "400p"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert int(printed["count"]) == 45


def waveforms_path(name):
    from pathlib import Path
    return Path(waveforms.__file__).parent / name

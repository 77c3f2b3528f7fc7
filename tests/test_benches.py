import math
import re
from pathlib import Path
from string import Template

import pytest

from minhold import netlist, ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "detector"
STANDIN = Template((Path(__file__).parent / "cases" / "standin.sp").read_text())

# reading time and highest peak so far, worked out by hand from the capture deck
READINGS = {"first10": (70e-6, 1.0), "last10": (970e-6, 1.0), "step101": (1070.4e-6, 1.01),
            "step1025": (1171.4e-6, 1.025), "step1045": (1273.2e-6, 1.045), "first13": (1385.2e-6, 1.3),
            "last13": (2393.2e-6, 1.3), "step131": (2505.6e-6, 1.31), "step1325": (2618.6e-6, 1.325),
            "step1345": (2732.4e-6, 1.345), "step1555": (2854.6e-6, 1.555), "step1565": (2977.2e-6, 1.565),
            "step158": (3100.4e-6, 1.58), "first16": (3224.4e-6, 1.6), "last16": (4340.4e-6, 1.6),
            "first12": (4448.4e-6, 1.6), "last12": (5420.4e-6, 1.6),
            "edge1n": (40.002e-6, 1.0), "edge1u": (54e-6, 1.0), "edge1n13": (150.002e-6, 1.3),
            "edge1n16": (220.002e-6, 1.6)}
DROOP = {"vpeak": 1.0, "vrest": 0}
STEP = 10e-6


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def standin(points, draw=None, hold=None):
    """A detector whose out follows a fixed waveform, and whose hold node and supply current do too where given."""
    return STANDIN.substitute(out=pwl(points), hold=f"vhold drive vss {pwl(hold)}\nrhold drive hold 1" if hold else "",
                              draw=f"idraw vdd vss {pwl(draw)}" if draw else "")


def bench(name, circuit, replace=(), params=None, wants=()):
    text = (BENCHES / f"{name}.sp").read_text()
    for old, new in replace:
        assert old in text, f"{name}.sp no longer contains {old!r}"
        text = text.replace(old, new)
    body = circuit + "\n".join(text.split("\n")[1:])
    return ngspice.Deck(name, body, params=params or {}, wants=wants)


def run(tmp_path, *arguments, **options):
    return ngspice.run([bench(*arguments, **options)], tmp_path)[0]


def capture(tmp_path, errors=None, levels=None, name="capture", readings=READINGS):
    """Capture figures of a stand-in that reads each peak so far plus an error in mV, and 0 V between readings."""
    points = [(0, 0)]
    for reading, (time, peak) in sorted(readings.items(), key=lambda item: item[1][0]):
        value = (levels or {}).get(reading, peak + (errors or {}).get(reading, 0) / 1000)
        points += [(time - 3e-6, 0), (time - 2e-6, value), (time + 2e-6, value), (time + 3e-6, 0)]
    return run(tmp_path, name, standin(points))


def stepped_hold(start=0.0):
    """A hold at 0.9 V plus start until the step, then 1 V above 0.9 V from 0.7 us after it, as a 1 V step into the
    hold capacitor leaves it."""
    return [(0, 0.9 + start), (STEP, 0.9 + start), (STEP + 0.7e-6, 1.9)]


def settling(*tail, start=0.0):
    """out at 0 V until the step, on a ramp to 0.97 V at 0.7 us, then the given points; hold starts start above its
    1 V step."""
    return standin([(0, 0.0), (STEP, 0.0), (STEP + 0.7e-6, 0.97), *tail], hold=stepped_hold(start))


# capture

@pytest.mark.parametrize("errors, worst", [
    ({"first10": 30, "last12": -20}, 30),
    ({"first10": -30, "last12": 20}, -30),
    ({"last10": -20, "first12": 30}, 30),
    ({"first13": 20, "last16": -30}, -30),
    ({"edge1n": 30, "first16": -20}, 30),
    ({"edge1n": -20, "first16": 30}, 30),
    ({"edge1u": -30, "last10": 20}, -30),
    ({"edge1u": 20, "last10": -30}, -30),
    ({"edge1n13": 30, "edge1n16": -20}, 30),
    ({"edge1n13": -20, "edge1n16": 30}, 30),
])
def test_capture_error_is_the_largest_with_its_sign(tmp_path, errors, worst):
    assert capture(tmp_path, errors)["error_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("errors, worst", [
    ({"edge1n": 12, "edge1u": -8}, 12),
    ({"edge1n": -8, "edge1u": 12}, 12),
    ({"edge1n": -12, "edge1u": 8}, -12),
    ({"edge1n": 8, "edge1u": -12}, -12),
    ({"edge1n13": 12, "edge1n16": -8}, 12),
    ({"edge1n13": -8, "edge1n16": 12}, 12),
    ({"edge1n16": -12, "edge1n": 8}, -12),
])
def test_capture_edge_is_the_larger_fast_edge_with_its_sign(tmp_path, errors, worst):
    figures = capture(tmp_path, dict(errors, first10=30))
    assert figures["edge_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["error_mv"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("reading", ["edge1n", "edge1u", "edge1n13", "edge1n16"])
@pytest.mark.parametrize("worst, within", [(59.5, 1), (60.5, 0), (-59.5, 1), (-60.5, 0)])
def test_capture_fast_edges_count_in_the_window(tmp_path, reading, worst, within):
    figures = capture(tmp_path, {reading: worst, "first10": 10})
    assert figures["error_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["within_60mv"] == within


def test_capture_fast_edges_drive_their_own_detectors():
    # x1 never sees a fast edge, and each fast edge reaches only its own detector, each edge as steep as named
    text = (BENCHES / "capture.sp").read_text()
    assert "x2 vdd vss in1n out1n detector" in text and "x3 vdd vss in1u out1u detector" in text
    assert ("v1n in1n 0 pwl(0 0 {t1n} 0 {t1n+1n} 1 {t1n+10u+1n} 1 {t1n+10u+2n} 0 {t1n13} 0 {t1n13+1n} 1.3 "
            "{t1n13+10u+1n} 1.3\n+ {t1n13+10u+2n} 0 {t1n16} 0 {t1n16+1n} 1.6 {t1n16+10u+1n} 1.6 {t1n16+10u+2n} 0)") in text
    assert "v1u in1u 0 pwl(0 0 {t1u} 0 {t1u+1u} 1 {t1u+11u} 1 {t1u+12u} 0)" in text


@pytest.mark.parametrize("worst, within", [(59.5, 1), (60.5, 0), (-59.5, 1), (-60.5, 0)])
def test_capture_window_edges(tmp_path, worst, within):
    figures = capture(tmp_path, {"first10": 10, "last13": worst, "last12": -10})
    assert figures["error_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["within_60mv"] == within


@pytest.mark.parametrize("level, error, within", [(1.6, 0, 1), (1.2, -400, 0)])
def test_capture_lower_peak_is_held_against_highest(tmp_path, level, error, within):
    figures = capture(tmp_path, levels={"first12": level, "last12": level})
    assert figures["error_first12"] == pytest.approx(error, abs=0.01)
    assert figures["error_mv"] == pytest.approx(error, abs=0.01)
    assert figures["within_60mv"] == within


def test_capture_peak_errors_are_first_pulse(tmp_path):
    figures = capture(tmp_path, {"first10": 5, "last10": 9, "first13": -7, "last13": -3, "first16": 11, "last16": 15})
    assert figures["error_1v0_mv"] == pytest.approx(5, abs=0.01)
    assert figures["error_1v3_mv"] == pytest.approx(-7, abs=0.01)
    assert figures["error_1v6_mv"] == pytest.approx(11, abs=0.01)


@pytest.mark.parametrize("changes, worst", [
    ({"10": 12, "16": -8}, 12),
    ({"10": -8, "16": 12}, 12),
    ({"13": 8, "12": -12}, -12),
    ({"13": -12, "12": 8}, -12),
])
def test_capture_repeat_is_the_largest_change_with_its_sign(tmp_path, changes, worst):
    errors = {f"first{peak}": 5 for peak in ("10", "13", "16", "12")}
    errors.update({f"last{peak}": 5 + change for peak, change in changes.items()})
    assert capture(tmp_path, errors)["repeat_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("errors, worst", [
    ({"step101": -25, "first16": 15}, -25),
    ({"step158": 25, "last10": -15}, 25),
    ({"step1325": -18, "step1565": 12}, -18),
])
def test_capture_steps_count_in_the_worst(tmp_path, errors, worst):
    figures = capture(tmp_path, errors)
    assert figures["error_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["step_mv"] == pytest.approx(worst if "step" in max(errors, key=lambda name: abs(errors[name])) else
                                               max((value for name, value in errors.items() if "step" in name), key=abs),
                                               abs=0.01)


def test_capture_short_run_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="capture"):
        run(tmp_path, "capture", standin([(0, 1.0)]), replace=[("{t12+10*p12}", "{t12}")])


# short capture

# reading time and highest peak so far, worked out by hand from the short capture deck
SHORT = {"first10": (70e-6, 1.0), "last10": (970e-6, 1.0), "step101": (1070.4e-6, 1.01),
         "step1025": (1171.4e-6, 1.025), "first13": (1283.4e-6, 1.3), "step131": (1395.8e-6, 1.31),
         "step1555": (1518.0e-6, 1.555), "step1565": (1640.6e-6, 1.565), "first16": (1764.6e-6, 1.6),
         "edge1n": (40.002e-6, 1.0), "edge1u": (54e-6, 1.0), "edge1n13": (150.002e-6, 1.3),
         "edge1n16": (220.002e-6, 1.6)}


def short_capture(tmp_path, errors=None):
    return capture(tmp_path, errors, name="capture_short", readings=SHORT)


def test_short_capture_reads_at_the_hand_times(tmp_path):
    errors = {name: index + 1.0 for index, name in enumerate(SHORT)}
    figures = short_capture(tmp_path, errors)
    for name, value in errors.items():
        assert figures[f"error_{name}"] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("errors, worst", [
    ({"first10": 30, "step1565": -20}, 30),
    ({"first10": -30, "step1565": 20}, -30),
    ({"step101": -25, "first16": 15}, -25),
    ({"step101": 15, "first16": -25}, -25),
    ({"edge1n13": 30, "first10": -20}, 30),
    ({"edge1n13": -20, "first10": 30}, 30),
    ({"edge1u": -30, "edge1n16": 20}, -30),
])
def test_short_capture_error_is_the_largest_with_its_sign(tmp_path, errors, worst):
    assert short_capture(tmp_path, errors)["error_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("worst, within", [(59.5, 1), (60.5, 0), (-59.5, 1), (-60.5, 0)])
def test_short_capture_window_edges(tmp_path, worst, within):
    figures = short_capture(tmp_path, {"first10": 10, "step131": worst, "first16": -10})
    assert figures["error_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["within_60mv"] == within


def test_short_capture_short_run_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="capture_short"):
        run(tmp_path, "capture_short", standin([(0, 1.0)]), replace=[("{t16+3.2/slope+settle+1u}", "{t16}")])


# the short form against the full bench on each kit's committed detector, where the study's objectives are read
@pytest.fixture(scope="module", params=["sky130", "ihp-sg13g2"])
def both_forms(request, tmp_path_factory):
    from minhold import sizing, spec

    kit = request.param
    circuit = netlist.render("detector", sizing.load(sizing.path_of("detector", kit), "detector"))
    corners = spec.corners(spec.configuration("detector", kit))
    decks = []
    for name in ("tt", "ss_hot", "ff_cold"):
        for form in ("capture", "capture_short"):
            decks.append(ngspice.Deck(f"{form}_{name}", bench(form, circuit).body, corners[name], kit=kit,
                                      wants=("error_mv",)))
    found = {deck.name: figures for deck, figures in zip(decks, ngspice.run(decks, tmp_path_factory.mktemp("forms")))}
    return kit, found


# listed miss: on the SG13G2 sizing of the reference run, trial 73, the short form reads 163.9 mV at ss_hot where the
# full bench reads 174.7 mV, so the study's corner error there leaves out a reading that the short form does not take
SHORT_MISS = pytest.mark.xfail(strict=True, reason="the short capture bench keeps the readings that set error_mv on "
                               "the SKY130 design, and misses the worst one at ss_hot on SG13G2 by about 11 mV")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_short_form_reads_the_full_bench_error(both_forms, corner, request):
    kit, found = both_forms
    if (kit, corner) == ("ihp-sg13g2", "ss_hot"):
        request.applymarker(SHORT_MISS)
    assert found[f"capture_short_{corner}"]["error_mv"] == pytest.approx(found[f"capture_{corner}"]["error_mv"], abs=2.0)


# droop

# hold rises by 1.9 V during the first pulse, which rises from 10 us to 30 us
HOLD = [(0, 0), (12e-6, 0), (30e-6, 1.9)]


def droop(tmp_path, change=0.0, fall=0.0, level=1.0, hold=HOLD, params=DROOP, **options):
    """A stand-in held at level, moving by change between the pulse readings and by fall from 1 ms to 5 ms, in mV."""
    held = level + change / 1000
    points = [(0, level), (120e-6, level), (121e-6, held), (1150e-6, held), (5150e-6, held + fall / 1000)]
    return run(tmp_path, "droop", standin(points, hold=hold), params=params, **options)


@pytest.mark.parametrize("change", [19, -19])
def test_droop_second_pulse_inside_guard(tmp_path, change):
    assert droop(tmp_path, change, wants=("droop_mv_per_ms",))["second_pulse_mv"] == pytest.approx(change, abs=0.01)


@pytest.mark.parametrize("change", [21, -21])
def test_droop_second_pulse_past_guard_fails(tmp_path, change):
    with pytest.raises(ngspice.RunError):
        droop(tmp_path, change)


@pytest.mark.parametrize("fall, rate", [(-4, -1.0), (4, 1.0)])
def test_droop_keeps_its_sign(tmp_path, fall, rate):
    assert droop(tmp_path, fall=fall)["droop_mv_per_ms"] == pytest.approx(rate, abs=0.001)


def test_droop_without_capture_fails(tmp_path):
    with pytest.raises(ngspice.RunError):
        run(tmp_path, "droop", standin([(0, 0)]), params=DROOP, wants=("droop_mv_per_ms",))


@pytest.mark.parametrize("rise, captured", [(0.19, 0), (0.21, 1)])
def test_droop_hold_rise_edges(tmp_path, rise, captured):
    rest = {"vpeak": 1.0, "vrest": 0.6}
    hold = [(0, 1.5), (12e-6, 1.5), (30e-6, 1.5 + rise)]
    if captured:
        assert droop(tmp_path, level=0.7, hold=hold, params=rest)["captured"] == 1
    else:
        with pytest.raises(ngspice.RunError):
            droop(tmp_path, level=0.7, hold=hold, params=rest, wants=("droop_mv_per_ms",))


def test_droop_large_static_error_is_a_capture(tmp_path):
    figures = droop(tmp_path, fall=0.012, level=0.7, params={"vpeak": 1.0, "vrest": 0.6}, wants=("droop_mv_per_ms",))
    assert figures["droop_mv_per_ms"] == pytest.approx(0.003, abs=1e-4)


def test_droop_real_detector_far_below_the_peak(tmp_path):
    spice, _ = netlist.write("detector", "sky130", tmp_path / "netlist")
    deck = bench("droop", spice.read_text(), params={"vpeak": 1.0, "vrest": 0.6}, wants=("droop_mv_per_ms",))
    deck.corner = ngspice.Corner("tt_m40", "tt", 3.3, -40.0)
    figures = ngspice.run([deck], tmp_path)[0]
    assert figures["after_first"] < 0.8
    assert figures["captured"] == 1


def test_droop_short_run_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="droop"):
        droop(tmp_path, replace=[("{done+5.05m}", "{done+4m}")])


@pytest.mark.xfail(strict=True, reason="at slope=500k the real detector overshoots to about 1.07 V on the first "
                                       "1.0 V pulse and the second pulse moves out by under 0.01 mV, so the guard "
                                       "passes and the droop figure is printed for a capture near 70 mV high")
def test_droop_steep_pulse_fails(tmp_path):
    spice, _ = netlist.write("detector", "sky130", tmp_path / "netlist")
    with pytest.raises(ngspice.RunError):
        run(tmp_path, "droop", spice.read_text(), replace=[("slope=50k", "slope=500k")], params=DROOP)


def acquire_fails(tmp_path, circuit, **options):
    """The acquire bench on circuit fails, and time_us, the figure that the row reads, is among its failed figures."""
    with pytest.raises(ngspice.RunError):
        run(tmp_path, "acquire", circuit, **options)
    _, failed = ngspice.values((tmp_path / "acquire" / "acquire.log").read_text())
    assert "time_us" in failed


# acquire

@pytest.mark.parametrize("circuit", [
    settling((STEP + 0.701e-6, 1.0)),
    standin([(0, 0.0), (STEP, 0.0), (STEP + 0.3e-6, 1.05), (STEP + 0.7e-6, 1.021), (STEP + 0.701e-6, 1.0)],
            hold=stepped_hold()),
    settling((STEP + 0.701e-6, 1.019), (STEP + 1.5e-6, 1.019), (STEP + 1.501e-6, 1.0)),
], ids=["ramp", "overshoot", "inside"])
def test_acquire_time_is_last_exit(tmp_path, circuit):
    assert run(tmp_path, "acquire", circuit, wants=("time_us",))["time_us"] == pytest.approx(0.7, abs=0.02)


def test_acquire_just_outside_band(tmp_path):
    circuit = settling((STEP + 0.701e-6, 1.021), (STEP + 1.5e-6, 1.021), (STEP + 1.501e-6, 1.0))
    assert run(tmp_path, "acquire", circuit, wants=("time_us",))["time_us"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("drift", [4.9, -4.9])
def test_acquire_drift_inside_limit(tmp_path, drift):
    circuit = settling((STEP + 0.701e-6, 1.0), (20e-6, 1.0), (29.9e-6, 1.0 + drift / 1000))
    figures = run(tmp_path, "acquire", circuit, wants=("time_us",))
    for tenths in (10, 13, 16):
        assert figures[f"drift{tenths}_mv"] == pytest.approx(drift, abs=0.01)
    assert figures["time_us"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("drift", [5.1, -5.1])
def test_acquire_drift_past_limit_fails(tmp_path, drift):
    circuit = settling((STEP + 0.701e-6, 1.0), (20e-6, 1.0), (29.9e-6, 1.0 + drift / 1000))
    acquire_fails(tmp_path, circuit)


@pytest.mark.parametrize("start", [0.09, -0.09])
def test_acquire_step_inside_limit(tmp_path, start):
    circuit = settling((STEP + 0.701e-6, 1.0), start=start)
    figures = run(tmp_path, "acquire", circuit, wants=("time_us",))
    for tenths in (10, 13, 16):
        assert figures[f"step{tenths}_v"] == pytest.approx(1.0 - start, abs=1e-3)


@pytest.mark.parametrize("start", [0.11, -0.11])
def test_acquire_step_past_limit_fails(tmp_path, start):
    acquire_fails(tmp_path, settling((STEP + 0.701e-6, 1.0), start=start))


def captured_at(level, *points):
    """A stand-in that follows points in the second pass and reads level from 40 us, where the first pass reads."""
    return standin([(0, 0.0), (STEP, 0.0), *points, (35e-6, points[-1][1]), (40e-6, level)], hold=stepped_hold())


@pytest.mark.parametrize("gap", [19, -19])
def test_acquire_captured_inside_limit(tmp_path, gap):
    circuit = captured_at(1.0 - gap / 1000, (STEP + 0.7e-6, 0.97), (STEP + 0.701e-6, 1.0))
    figures = run(tmp_path, "acquire", circuit, wants=("time_us",))
    assert figures["gap_mv"] == pytest.approx(gap, abs=0.01)
    assert figures["time_us"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("gap", [21, -21])
def test_acquire_captured_past_limit_fails(tmp_path, gap):
    circuit = captured_at(1.0 - gap / 1000, (STEP + 0.7e-6, 0.97), (STEP + 0.701e-6, 1.0))
    acquire_fails(tmp_path, circuit)


def test_acquire_times_the_slow_end_below_the_settled_value(tmp_path):
    # out lies within 20 mV of the captured 0.986 V from 0.7 us, and of the settled 1.0 V only from 1.1 us
    circuit = captured_at(0.986, (STEP + 0.7e-6, 0.975), (STEP + 2.7e-6, 1.0))
    assert run(tmp_path, "acquire", circuit, wants=("time_us",))["time_us"] == pytest.approx(1.1, abs=0.02)


def test_acquire_times_an_overshoot_above_the_captured_value(tmp_path):
    # out at 1.015 V lies within 20 mV of the settled 1.0 V, but not of the captured 0.986 V, until 1.5 us
    circuit = captured_at(0.986, (STEP + 0.7e-6, 1.015), (STEP + 1.5e-6, 1.015), (STEP + 1.501e-6, 1.0))
    assert run(tmp_path, "acquire", circuit, wants=("time_us",))["time_us"] == pytest.approx(1.5, abs=0.02)


def test_acquire_out_that_never_moves_fails(tmp_path):
    with pytest.raises(ngspice.RunError):
        run(tmp_path, "acquire", standin([(0, 1.0)], hold=stepped_hold()), wants=("time_us",))


def test_acquire_hold_that_never_steps_fails(tmp_path):
    # out settles as a good step would, but the hold capacitor stays where it started
    acquire_fails(tmp_path, standin([(0, 0.0), (STEP, 0.0), (STEP + 0.7e-6, 0.97), (STEP + 0.701e-6, 1.0)],
                                    hold=[(0, 0.9)]))


# a stand-in whose out follows one waveform at each level, chosen by the bench's level parameter
LEVELLED = Template("""\
.subckt detector vdd vss in out
v10 w10 vss $w10
v13 w13 vss $w13
v16 w16 vss $w16
bout out vss v = {level} < 1.15 ? v(w10) : ({level} < 1.45 ? v(w13) : v(w16))
vhold drive vss $hold
rhold drive hold 1
chold hold vss 1p
.ends detector
""")


def levelled(times, gaps=None):
    """{tenths: settling time} to a stand-in that settles at that time after the step at each level, and reads gaps,
    {tenths: mV}, below its settled value from 40 us, where the first pass reads."""
    waves = {}
    for tenths, time in times.items():
        captured = 1.0 - (gaps or {}).get(tenths, 0.0) / 1000
        waves[f"w{tenths}"] = pwl([(0, 0.0), (STEP, 0.0), (STEP + 0.3e-6, 0.97), (STEP + time, 0.97),
                                   (STEP + time + 1e-9, 1.0), (35e-6, 1.0), (40e-6, captured)])
    return LEVELLED.substitute(hold=pwl(stepped_hold()), **waves)


@pytest.mark.parametrize("gaps, worst", [
    ({10: 15, 13: -18, 16: 5}, -18),
    ({10: -15, 13: 18, 16: 5}, 18),
    ({10: 5, 13: -3, 16: 12}, 12),
    ({10: -12, 13: 3, 16: -5}, -12),
])
def test_acquire_gap_is_the_largest_level_with_its_sign(tmp_path, gaps, worst):
    figures = run(tmp_path, "acquire", levelled({10: 0.5e-6, 13: 0.6e-6, 16: 0.7e-6}, gaps), wants=("time_us",))
    assert figures["gap_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("times, worst", [
    ({10: 0.5e-6, 13: 0.8e-6, 16: 0.7e-6}, 0.8),
    ({10: 0.8e-6, 13: 0.5e-6, 16: 0.7e-6}, 0.8),
    ({10: 0.5e-6, 13: 0.7e-6, 16: 0.9e-6}, 0.9),
    ({10: 0.9e-6, 13: 0.7e-6, 16: 0.5e-6}, 0.9),
])
def test_acquire_time_is_the_longest_level(tmp_path, times, worst):
    figures = run(tmp_path, "acquire", levelled(times), wants=("time_us",))
    assert figures["time_us"] == pytest.approx(worst, abs=0.02)
    for tenths, time in times.items():
        assert figures[f"time{tenths}_us"] == pytest.approx(time * 1e6, abs=0.02)


@pytest.mark.parametrize("failing", [10, 13, 16])
def test_acquire_level_that_never_settles_fails(tmp_path, failing):
    # the failing level's out still moves by 6 mV over the last 10 us of its step, so it has no settled value
    times = {10: 0.5e-6, 13: 0.6e-6, 16: 0.7e-6}
    circuit = levelled(times)
    drifting = pwl([(0, 0.0), (STEP, 0.0), (STEP + 0.7e-6, 1.0), (20e-6, 1.0), (29.9e-6, 1.006)])
    circuit = re.sub(rf"^v{failing} w{failing} vss .*$", f"v{failing} w{failing} vss {drifting}", circuit, flags=re.M)
    acquire_fails(tmp_path, circuit)


def test_acquire_short_run_fails(tmp_path):
    circuit = settling((STEP + 0.701e-6, 1.0))
    with pytest.raises(ngspice.RunError, match="acquire"):
        run(tmp_path, "acquire", circuit, replace=[("tran 0.1u 100u 0 5n", "tran 0.1u 25u 0 5n")], wants=("time_us",))


# supply

@pytest.mark.parametrize("spike, current", [(92.5e-6, 10), (94.5e-6, 15)], ids=["before", "inside"])
def test_supply_averages_hold_window(tmp_path, spike, current):
    draw = [(0, 10e-6), (spike, 10e-6), (spike + 1e-9, 1e-3), (spike + 0.5e-6, 1e-3), (spike + 0.5e-6 + 1e-9, 10e-6)]
    figures = run(tmp_path, "supply", standin([(0, 1.0)], draw), wants=("idd_ua",))
    assert figures["idd_ua"] == pytest.approx(current, rel=0.01)


# every bench

@pytest.mark.parametrize("name", ["capture", "acquire", "droop", "supply"])
def test_bench_without_detector_fails(tmp_path, name):
    with pytest.raises(ngspice.RunError, match=name):
        run(tmp_path, name, "", params=DROOP if name == "droop" else None)


# centre of the readings, as the sizing measures it

def capture_standin(errors):
    points = [(0, 0)]
    for name, (time, peak) in sorted(READINGS.items(), key=lambda item: item[1][0]):
        value = peak + errors.get(name, 0) / 1000
        points += [(time - 3e-6, 0), (time - 2e-6, value), (time + 2e-6, value), (time + 3e-6, 0)]
    return standin(points)


@pytest.mark.parametrize("errors, centre", [
    ({"first10": 12, "step1325": -4}, 4.0),
    ({"first10": -4, "step1325": 12}, 4.0),
    ({"last16": -30, "first13": -2}, -15.0),
    ({"first10": 12, "step1325": -4, "edge1n": 30, "edge1u": -30}, 4.0),
])
def test_capture_centre_is_the_middle_of_the_readings(tmp_path, errors, centre):
    # the sizing aims the pulses at the slope, so the fast edges stay out of the centre
    from minhold.blocks.detector import balance
    found, readings = balance.capture_centre(capture_standin(errors), "sky130", tmp_path)
    assert found == pytest.approx(centre, abs=0.01)
    assert len(readings) == len([name for name in READINGS if not name.startswith("edge")])


@pytest.mark.parametrize("edges, extremes", [({"edge1n": 30, "edge1n16": -25}, (30, -25)),
                                             ({"edge1n": -25, "edge1n16": 30}, (30, -25)),
                                             ({}, (12, -4))])
def test_every_reading_takes_the_fast_edges(tmp_path, edges, extremes):
    from minhold import benches, montecarlo
    figures = capture(tmp_path, dict(edges, first10=12, step1325=-4))
    found = benches.every_reading(figures, "capture")
    assert len(found) == len(READINGS)
    assert montecarlo.sample_extremes(figures, "capture") == pytest.approx(extremes, abs=0.01)


def test_every_reading_refuses_a_garbled_edge():
    from minhold import benches
    with pytest.raises(ngspice.RunError, match="not a finite number"):
        benches.every_reading({"error_first10": 1.0, "error_last10": 2.0, "error_edge1n": math.nan}, "capture")


def test_capture_centre_refuses_a_missing_or_broken_netlist(tmp_path):
    from minhold import benches
    from minhold.blocks.detector import balance
    with pytest.raises(ngspice.RunError):
        balance.capture_centre("* no detector here\n", "sky130", tmp_path)
    with pytest.raises(ngspice.RunError):
        benches.read_netlist(tmp_path / "missing.spice")

"""Start-up timeline tests, on small waveform tables written here"""

import importlib.util
import math
import re

import numpy
import pytest

from conftest import ROOT
from ginkgo_pump import ngspice, source, timeline

FCLK = 5e6
WINDOW = timeline.WINDOW_PERIODS / FCLK
VB_SETTLED = 0.8
VOUT_SETTLED = 1.2
END = 40e-6


def write_table(path, time, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames: the time before each vector."""
    lines = [" ".join(f"time {name}" for name in columns)]
    for k, t in enumerate(time):
        lines.append(" ".join(f"{float(t)!r} {float(values[k])!r}" for values in columns.values()))
    path.write_text("\n".join(lines) + "\n")
    return path


def waveforms(time):
    """A start-up of plain shapes: VIN dips at 5 us, VB and VOUT rise as exponentials, AN and BN as ramps."""
    return {
        "vin_v": 0.45 - 0.05 * numpy.exp(-((time - 5e-6) / 2e-6) ** 2),
        "i_vin": numpy.full(time.shape, 20e-6),
        "i_clock": numpy.full(time.shape, 8e-6),
        "i_plate": numpy.full(time.shape, 5e-6),
        "i_stages": numpy.full(time.shape, 11e-6),
        "vout_v": VOUT_SETTLED * (1 - numpy.exp(-time / 10e-6)),
        "vb_v": VB_SETTLED * (1 - numpy.exp(-time / 1e-6)),
        "an_v": numpy.minimum(time / 2e-6, 1) * VB_SETTLED,
        "bn_v": numpy.minimum(time / 3e-6, 1) * VB_SETTLED,
        "xs1_ga_v": 0.45 + 0.4 * numpy.sin(2 * math.pi * FCLK * time),
        "xs1_gb_v": 0.45 - 0.4 * numpy.sin(2 * math.pi * FCLK * time),
        "xs2_ga_v": 0.9 + 0.4 * numpy.sin(2 * math.pi * FCLK * time),
        "xs2_gb_v": 0.9 - 0.4 * numpy.sin(2 * math.pi * FCLK * time),
    }


TIME = numpy.linspace(0, END, 4001)


def read(tmp_path, columns, time=TIME):
    return timeline.read_table(write_table(tmp_path / "table.txt", time, columns))


# Reading the table

def test_table_reads_each_vector(tmp_path):
    columns = waveforms(TIME)
    table = read(tmp_path, columns)
    print(f"{len(table)} columns of {len(table['time'])} rows")
    assert sorted(table) == sorted(["time", *timeline.VECTORS])
    assert numpy.array_equal(table["time"], TIME) and numpy.array_equal(table["vb_v"], columns["vb_v"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(timeline.TimelineError, match="cannot read"):
        timeline.read_table(tmp_path / "none.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "table.txt").write_text("")
    with pytest.raises(timeline.TimelineError, match="empty"):
        timeline.read_table(tmp_path / "table.txt")


def test_missing_vector_fails(tmp_path):
    columns = waveforms(TIME)
    del columns["bn_v"]
    with pytest.raises(timeline.TimelineError, match="no vector bn_v"):
        read(tmp_path, columns)


def test_header_without_time_pairs_fails(tmp_path):
    path = write_table(tmp_path / "table.txt", TIME, waveforms(TIME))
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0].replace("time", "tyme", 1)] + text[1:]) + "\n")
    with pytest.raises(timeline.TimelineError, match="header"):
        timeline.read_table(path)


@pytest.mark.parametrize("change, message", [
    (lambda fields: fields[:-1], "columns, not"),
    (lambda fields: fields[:5] + ["0.4x"] + fields[6:], "not numbers"),
    (lambda fields: fields[:5] + ["nan"] + fields[6:], "not finite"),
    (lambda fields: fields[:5] + ["inf"] + fields[6:], "not finite"),
    (lambda fields: fields[:2] + ["1e-9"] + fields[3:], "differs from the first"),
], ids=["short-row", "non-number", "nan", "infinite", "time-columns-differ"])
def test_garbled_row_fails(tmp_path, change, message):
    path = write_table(tmp_path / "table.txt", TIME, waveforms(TIME))
    lines = path.read_text().splitlines()
    lines[100] = " ".join(change(lines[100].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(timeline.TimelineError, match=message) as raised:
        timeline.read_table(path)
    print(raised.value)
    assert "line 101" in str(raised.value)


@pytest.mark.parametrize("step", [0.0, -1e-12], ids=["repeated", "backwards"])
def test_time_that_does_not_increase_fails(tmp_path, step):
    time = TIME.copy()
    time[200] = time[199] + step
    with pytest.raises(timeline.TimelineError, match="line 202: time does not increase"):
        read(tmp_path, waveforms(TIME), time)


def test_single_row_fails(tmp_path):
    with pytest.raises(timeline.TimelineError, match="too few"):
        read(tmp_path, {name: values[:1] for name, values in waveforms(TIME).items()}, TIME[:1])


# First rising crossing

TIMES = numpy.array([0.0, 1.0, 2.0, 3.0])


@pytest.mark.parametrize("start, at_start", [(0.5 - 1e-9, False), (0.5, True), (0.5 + 1e-9, True)],
                         ids=["just-below", "at", "just-above"])
def test_start_against_the_level(start, at_start):
    crossing = timeline.first_rise(TIMES, numpy.array([start, 0.6, 0.7, 0.8]), 0.5, "test")
    print(crossing)
    assert crossing.at_start == at_start
    assert crossing.time == pytest.approx(0.0 if at_start else 1e-8, abs=1e-12)


@pytest.mark.parametrize("peak, crosses", [(0.5 - 1e-9, False), (0.5, True), (0.5 + 1e-9, True)],
                         ids=["just-below", "at", "just-above"])
def test_peak_against_the_level(peak, crosses):
    values = numpy.array([0.0, 0.2, peak, 0.1])
    if crosses:
        crossing = timeline.first_rise(TIMES, values, 0.5, "test")
        assert crossing.time == pytest.approx(1.0 + (0.5 - 0.2) / (peak - 0.2)) and not crossing.at_start
    else:
        with pytest.raises(timeline.TimelineError, match="test never reaches 0.5 V"):
            timeline.first_rise(TIMES, values, 0.5, "test")


@pytest.mark.parametrize("values, expected", [
    # a steep first crossing at 0.25 s, then a fall and a shallow one at 2.5 s
    ([0.0, 1.0, 0.0, 0.5, 1.0], 0.25),
    # a shallow first crossing at 1.5 s, then a fall and a steep one at 3.25 s
    ([0.0, 0.0, 0.5, 0.0, 1.0], 1.5),
], ids=["steep-first", "shallow-first"])
def test_first_of_two_crossings(values, expected):
    crossing = timeline.first_rise(numpy.arange(5.0), numpy.array(values), 0.25, "test")
    print(crossing)
    assert crossing.time == pytest.approx(expected)


def test_level_that_is_not_a_number_fails():
    with pytest.raises(timeline.TimelineError, match="not a number"):
        timeline.first_rise(TIMES, numpy.array([0.0, 1.0, 2.0, 3.0]), math.nan, "test")


def test_hand_reading_of_a_crossing(tmp_path):
    # VOUT 50 % of 1.2 V is 0.600 V. By hand, between the samples (2.0 us, 0.580 V) and (2.1 us, 0.640 V):
    # t = 2.0 us + (0.600 - 0.580) / (0.640 - 0.580) x 0.1 us = 2.0 us + 0.0333 us = 2.0333 us.
    # Taking the edge from the later sample instead would give 2.0667 us.
    time = numpy.array([0.0, 1.0e-6, 2.0e-6, 2.1e-6, 3.0e-6])
    vout = numpy.array([0.0, 0.300, 0.580, 0.640, 0.900])
    crossing = timeline.first_rise(time, vout, 0.5 * VOUT_SETTLED, "VOUT")
    print(f"{crossing.time * 1e6:.5f} us")
    assert crossing.time * 1e6 == pytest.approx(2.0333, abs=1e-4)


def test_hand_reading_of_the_tt_run():
    # Four samples of VOUT from the start-up table of the tt run (commit e608e08,
    # run.py build/extracted/pump2.spice tt build/timeline/tt), whose settled VOUT is 1.21324 V. Its 50 %,
    # 0.60662 V, lies between (5.852 us, 0.60649133038 V) and (5.854 us, 0.60680855945 V). By hand:
    # (0.60662 - 0.60649133038) / (0.60680855945 - 0.60649133038) = 0.00012866962 / 0.00031722907 = 0.40560,
    # t = 5.852 us + 0.40560 x 0.002 us = 5.85281 us; from the later sample's edge it would be 5.85319 us.
    time = numpy.array([5.850e-6, 5.852e-6, 5.854e-6, 5.856e-6])
    vout = numpy.array([0.60614163235, 0.60649133038, 0.60680855945, 0.60709772062])
    crossing = timeline.first_rise(time, vout, 0.5 * 1.21324, "VOUT")
    print(f"{crossing.time * 1e6:.6f} us")
    assert crossing.time * 1e6 == pytest.approx(5.85281, abs=1e-5)


# Each time the timeline prints, through timeline()

def levels():
    """(event, vector, level) of every crossing the timeline prints."""
    out = [(f"VB {f:.0%}", "vb_v", f * VB_SETTLED) for f in timeline.VB_FRACTIONS]
    out += [("AN drive", "an_v", timeline.GATE_DRIVE), ("BN drive", "bn_v", timeline.GATE_DRIVE)]
    out += [(f"VOUT {f:.0%}", "vout_v", f * VOUT_SETTLED) for f in timeline.VOUT_FRACTIONS]
    return out


def events(line):
    return dict(line.events)


@pytest.mark.parametrize("event, vector, level", levels(), ids=[event for event, _, _ in levels()])
@pytest.mark.parametrize("side", [-1, 1], ids=["plateau-just-below", "plateau-just-above"])
def test_each_crossing_either_side_of_its_level(tmp_path, event, vector, level, side):
    # The waveform rises to a plateau 1 uV from the level at 10 us, holds it to 20 us, then rises on. Just
    # above, the crossing is on the first rise, before 10 us; just below, it is on the second, after 20 us.
    columns = waveforms(TIME)
    plateau = level + side * 1e-6
    first = numpy.minimum(TIME / 10e-6, 1) * plateau
    columns[vector] = numpy.where(TIME < 20e-6, first, plateau + (TIME - 20e-6) / 10e-6 * 0.5)
    line = timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK)
    found = events(line)[event]
    print(f"{event} at {level:.6f} V, plateau {plateau:.6f} V: {found * 1e6:.4f} us")
    if side > 0:
        assert found == pytest.approx(level / plateau * 10e-6, rel=1e-6)
    else:
        assert found == pytest.approx(20e-6 + 1e-6 / 0.5 * 10e-6, rel=1e-6)


@pytest.mark.parametrize("event, vector, level", levels(), ids=[event for event, _, _ in levels()])
def test_each_crossing_never_reached_fails(tmp_path, event, vector, level):
    columns = waveforms(TIME)
    columns[vector] = numpy.minimum(TIME / 10e-6, 1) * (level - 1e-6)
    name = event.split()[0]
    with pytest.raises(timeline.TimelineError, match=f"{name} .*never reaches") as raised:
        timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK)
    print(raised.value)
    assert f"{level:.4g} V" in str(raised.value)


@pytest.mark.parametrize("stalled", [False, True])
def test_stalled_start_up_leaves_its_last_levels_never_reached(tmp_path, stalled):
    # VOUT stops at 0.5 V, under 50 % of 1.2 V (0.6 V), and rises past 25 % (0.3 V) at 10 us x -ln(1 - 0.3 / 0.5)
    columns = waveforms(TIME)
    columns["vout_v"] = 0.5 * (1 - numpy.exp(-TIME / 10e-6))
    if not stalled:
        with pytest.raises(timeline.TimelineError, match="VOUT .*never reaches"):
            timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK)
        return
    line = timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK, stalled=True)
    text = "\n".join(timeline.report(line))
    print(text)
    assert line.vout[0.25].time == pytest.approx(-math.log(1 - 0.3 / 0.5) * 10e-6, rel=1e-4)
    for f in (0.5, 0.75, 0.9):
        assert line.vout[f].time is None and line.vout[f].highest == pytest.approx(0.5 * (1 - math.exp(-4)), rel=1e-6)
    assert text.count("never reached (highest 0.4908 V)") == 3
    # The stall runs from VOUT's 25 % at 9.16 us to the table's end at 40 us
    assert line.longest[:2] == ("VOUT 25%", "stalled at the end")


def test_timeline_of_plain_shapes(tmp_path):
    line = timeline.timeline(read(tmp_path, waveforms(TIME)), VB_SETTLED, VOUT_SETTLED, FCLK)
    found = events(line)
    print("\n".join(timeline.report(line)))
    # VB = 0.8 V (1 - exp(-t / 1 us)) reaches 50 % at ln 2 us and 90 % at ln 10 us
    assert found["VB 50%"] == pytest.approx(math.log(2) * 1e-6, rel=1e-4)
    assert found["VB 90%"] == pytest.approx(math.log(10) * 1e-6, rel=1e-4)
    assert found["AN drive"] == pytest.approx(timeline.GATE_DRIVE / VB_SETTLED * 2e-6, rel=1e-6)
    assert found["BN drive"] == pytest.approx(timeline.GATE_DRIVE / VB_SETTLED * 3e-6, rel=1e-6)
    for f in timeline.VOUT_FRACTIONS:
        assert found[f"VOUT {f:.0%}"] == pytest.approx(-math.log(1 - f) * 10e-6, rel=1e-4)
    assert line.vin_low == pytest.approx(0.40) and line.vin_low_time == pytest.approx(5e-6)
    # VOUT's last step, from 75 % (13.86 us) to 90 % (23.03 us), is the longest
    assert line.longest[:2] == ("VOUT 75%", "VOUT 90%")
    assert "VIN lowest" not in events(line)
    assert len(line.boosters) == len(line.power) == 10


def test_vin_lowest_splits_no_interval(tmp_path):
    # VIN's dip at 18 us lies inside VOUT's last step, from 13.86 us to 23.03 us, which stays the longest
    columns = waveforms(TIME)
    columns["vin_v"] = 0.45 - 0.05 * numpy.exp(-((TIME - 18e-6) / 2e-6) ** 2)
    line = timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK)
    print(line.longest)
    assert line.vin_low_time == pytest.approx(18e-6)
    assert line.longest[:2] == ("VOUT 75%", "VOUT 90%")


@pytest.mark.parametrize("name, value", [("vb", 0.0), ("vout", -1.2), ("vout", math.nan), ("fclk", math.inf)])
def test_settled_figure_that_is_not_positive_fails(tmp_path, name, value):
    figures = {"vb": VB_SETTLED, "vout": VOUT_SETTLED, "fclk": FCLK} | {name: value}
    with pytest.raises(timeline.TimelineError, match="not a positive number"):
        timeline.timeline(read(tmp_path, waveforms(TIME)), figures["vb"], figures["vout"], figures["fclk"])


# VIN's lowest value

@pytest.mark.parametrize("values, expected", [
    ([0.45, 0.40, 0.44, 0.42, 0.45], (0.40, 1.0)),
    ([0.45, 0.42, 0.44, 0.40, 0.45], (0.40, 3.0)),
    ([0.45, 0.40, 0.44, 0.40, 0.45], (0.40, 1.0)),
], ids=["deeper-first", "deeper-second", "equal-takes-first"])
def test_lowest_of_two_dips(values, expected):
    assert timeline.lowest(numpy.arange(5.0), numpy.array(values)) == expected


# Longest interval

@pytest.mark.parametrize("events, expected", [
    ([("a", 0.0), ("b", 5.0), ("c", 6.0)], ("a", "b", 5.0)),
    ([("a", 0.0), ("b", 1.0), ("c", 6.0)], ("b", "c", 5.0)),
    ([("c", 6.0), ("a", 0.0), ("b", 1.0)], ("b", "c", 5.0)),
    ([("a", 0.0), ("b", 3.0), ("c", 6.0)], ("a", "b", 3.0)),
], ids=["longer-first", "longer-second", "given-out-of-order", "equal-takes-first"])
def test_longest_interval(events, expected):
    ordered, longest = timeline.longest_interval(events)
    print(ordered, longest)
    assert longest == expected
    assert [time for _, time in ordered] == sorted(time for _, time in events)


@pytest.mark.parametrize("events", [[("a", 0.0)], [("a", 0.0), ("b", math.nan)]], ids=["one", "nan"])
def test_longest_interval_refuses(events):
    with pytest.raises(timeline.TimelineError):
        timeline.longest_interval(events)


# Windows, booster levels and power

@pytest.mark.parametrize("end, count", [(2 * WINDOW, 2), (2 * WINDOW + 1e-12, 3)], ids=["two-exactly", "just-past"])
def test_window_count(end, count):
    found = timeline.windows(numpy.linspace(0, end, 101), WINDOW)
    print(found[-1])
    assert len(found) == count and found[-1][1] == end


@pytest.mark.parametrize("values, expected", [
    ([0.1, 0.9, 0.5, 0.2, 0.6], (0.1, 0.9)),
    ([0.6, 0.2, 0.5, 0.9, 0.1], (0.1, 0.9)),
], ids=["low-first", "high-first"])
def test_window_range(values, expected):
    assert timeline.window_range(numpy.arange(5.0), numpy.array(values), 0.0, 4.0) == expected


def test_window_range_reads_its_own_window():
    # The 0.9 V peak lies in the next window; the window's end value is interpolated halfway to it
    time, values = numpy.arange(5.0), numpy.array([0.2, 0.3, 0.1, 0.9, 0.4])
    assert timeline.window_range(time, values, 0.0, 2.5) == (0.1, 0.5)


def test_window_mean_by_hand():
    # A current rising linearly from 0 to 10 uA over 0 s to 1 s at 0.5 V: a mean of 2.5 uW from 0 s to 1 s,
    # and of 0.5 V x 7.5 uA = 3.75 uW from 0.5 s to 1 s
    time = numpy.array([0.0, 1.0])
    power = 0.5 * numpy.array([0.0, 10e-6])
    assert timeline.window_mean(time, power, 0.0, 1.0) == pytest.approx(2.5e-6)
    assert timeline.window_mean(time, power, 0.5, 1.0) == pytest.approx(3.75e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["drawn", "fed-back"])
def test_power_sign_and_rest(tmp_path, sign):
    # The source's current into the block counts as drawn power; the rest is what the devices leave
    columns = waveforms(TIME)
    columns["i_vin"] = sign * columns["i_vin"]
    rows = timeline.power_split(read(tmp_path, columns), WINDOW)
    first = rows[0]
    print(first, first.rest)
    vin_mean = timeline.window_mean(TIME, columns["vin_v"], first.start, first.stop)
    assert first.total == pytest.approx(sign * 20e-6 * vin_mean)
    assert first.clock == pytest.approx(8e-6 * vin_mean) and first.stages == pytest.approx(11e-6 * vin_mean)
    assert first.plate == pytest.approx(5e-6 * vin_mean)
    assert first.rest == pytest.approx((sign * 20e-6 - 19e-6) * vin_mean)
    assert (first.total > 0) == (sign > 0)


def test_report_prints_the_rest(tmp_path):
    line = timeline.timeline(read(tmp_path, waveforms(TIME)), VB_SETTLED, VOUT_SETTLED, FCLK)
    text = timeline.report(line)
    header = next(k for k, row in enumerate(text) if row.startswith("from_us  to_us    total"))
    print("\n".join(text[header - 1:header + 2]))
    assert text[header].split()[-2:] == ["rest", "rest_%"]
    # 20 uA drawn, 19 uA by the clock path and the stages: the rest is 1 uA, 5 %
    assert text[header + 1].split()[-1] == "5.0"


# Devices on VIN in an extracted netlist

NETLIST = """* pump2, extracted by Magic
.subckt pump2 VIN CLK VOUT VSS
X1 phb__label4xt11 b1__label23xt6 VIN__label0xt7 b1__label23xt7 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X3 VIN__label0xt47 dn2__label19xt19 dn1__label18xt3 VIN__label0xt46 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
X5 VIN__label0xt36 db__label31xt10 a1__label24xt15 db__label31xt11 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X7 pha__label3xt15 an__label20xt6 VSS__label14xt20 a1__label24xt17 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X20 xs2_ga__label11xt0 xs2_gb__label12xt2 v1__label2xt1 v1__label2xt0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X51 xs1_ga__label9xt1 qa__label16xt1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X59 VIN__label0xt27 xs1_gb__label10xt2 xs1_n1__label5xt1 VIN__label0xt26 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X78 VIN__label0xt39 xs1_ga__label9xt3 xs1_n2__label6xt4 VIN__label0xt38 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X87 xs1_ga__label9xt0 xs1_gb__label10xt0 VIN__label0xt40 VIN__label0xt41
+ sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X98 xs1_gb__label10xt1 xs1_ga__label9xt2 VIN VIN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Rw893 VIN VIN__label0xn445 36.2935
.ends
"""


def test_devices_on_vin_and_their_parts():
    found = {device.name: (device.sign, device.on_vin, device.part) for device in timeline.vin_devices(NETLIST)}
    print(found)
    assert found == {"x1": (-1, "s", "plate"), "x3": (1, "db", "clock"), "x5": (-1, "d", "clock"),
                     "x59": (1, "db", "stages"), "x78": (1, "db", "stages"), "x87": (1, "sb", "stages"),
                     "x98": (1, "sb", "stages")}


@pytest.mark.parametrize("drop, message", [
    ("X98 ", "stage-1 node xs1_gb"),
    ("X1 ", "no plate device"),
    (".subckt", "no subckt pump2"),
], ids=["stage-node", "plate", "subckt"])
def test_netlist_without_a_part_fails(drop, message):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(drop))
    with pytest.raises(timeline.TimelineError, match=message):
        timeline.vin_devices(text)


# The sign of the device currents, against ngspice's own source currents

SIGN_CASES = [
    # model, terminals d g s b, terminals on VIN, other nodes' voltages
    ("pfet", "o g a g", "s", {"o": 0.1, "g": 0.0}),      # PMOS on, source and forward body junction on VIN
    ("pfet", "a g o g", "d", {"o": 0.1, "g": 0.0}),      # the same PMOS with its terminals swapped
    ("pfet", "a g o g", "d", {"o": 0.8, "g": 0.0}),      # PMOS that feeds VIN: drawn current negative
    ("nfet", "a g o a", "db", {"o": 0.1, "g": 0.9}),     # doubler-like NMOS, drain and body on VIN
    ("nfet", "o g a a", "sb", {"o": 0.1, "g": 0.9}),     # the same NMOS with its terminals swapped
    ("nfet", "a g o a", "db", {"o": 0.7, "g": 0.9}),     # NMOS that feeds VIN
    ("nfet", "o g z a", "b", {"o": 0.3, "g": 0.0, "z": 0.0}),  # body on VIN only, its junction to z forward
]


def test_vin_current_sign_against_ngspice(tmp_path):
    lines = ["* sign of the current out of VIN into a device", f".lib {ngspice.library()} tt"]
    devices = []
    for k, (kind, terminals, on_vin, others) in enumerate(SIGN_CASES):
        nets = {net: f"{net}{k}" for net in "ogz"} | {"a": f"a{k}"}
        model = f"sky130_fd_pr__{kind}_01v8_lvt"
        lines.append(f"va{k} a{k} 0 0.45")
        lines += [f"v{net}{k} {net}{k} 0 {volts}" for net, volts in others.items()]
        lines.append(f"xd{k} {' '.join(nets[t] for t in terminals.split())} {model} w=4 l=0.35")
        devices.append(timeline.Device(f"xd{k}", model, 1 if kind == "nfet" else -1, on_vin, "clock"))
    lines += [".control", "op"]
    for k, device in enumerate(devices):
        lines += [f"let drawn{k} = {timeline.vin_current(device, path='')}", f"let source{k} = -i(va{k})",
                  f"print drawn{k} source{k}"]
    lines += [".endc", ".end"]
    run = ngspice.run(lines, tmp_path)
    assert run.errors == []
    for k, case in enumerate(SIGN_CASES):
        drawn, source = run.value(f"drawn{k}"), run.value(f"source{k}")
        print(f"{case}: expression {drawn:.6e} A, source {source:.6e} A")
        assert abs(source) > 1e-9
        assert drawn == pytest.approx(source, rel=1e-3)


@pytest.mark.parametrize("offset, fails", [(-1e-12, True), (0.0, False), (2e-11, False)],
                         ids=["just-before", "at-zero", "a-step-later"])
def test_table_start_against_the_clock(tmp_path, offset, fails):
    # The clock starts at 0 s: a table may start there or a step later, never before
    columns = waveforms(TIME)
    table = read(tmp_path, columns, TIME + offset)
    if fails:
        with pytest.raises(timeline.TimelineError, match="before the clock"):
            timeline.timeline(table, VB_SETTLED, VOUT_SETTLED, FCLK)
    else:
        line = timeline.timeline(table, VB_SETTLED, VOUT_SETTLED, FCLK)
        assert line.events[0] == ("clock start", 0.0)


# The probe deck built from the committed startup bench

def _probe():
    spec = importlib.util.spec_from_file_location("timeline_run", ROOT / "doc" / "runs" / "timeline" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_deck_saves_the_device_currents_for_the_start_up(tmp_path):
    path = tmp_path / "pump2.spice"
    path.write_text(NETLIST)
    lines = _probe().deck(str(path), "ss").splitlines()
    start_up = max(k for k, line in enumerate(lines) if line.strip() == "tran 2n $&tlimit uic")
    save = max(k for k, line in enumerate(lines) if line.strip().startswith("save "))
    # reset and delete all drop a save list, so the save must follow the last of them before the start-up
    last_drop = max(k for k, line in enumerate(lines[:start_up]) if line.strip() in ("reset", "delete all"))
    print(f"last reset or delete all on line {last_drop + 1}, save on {save + 1}, start-up tran on {start_up + 1}")
    assert last_drop < save < start_up
    saved = set(lines[save].split()[1:])
    read = {name for line in lines if line.strip().startswith("let i_") for name in
            re.findall(r"@m\.[\w.]+\[\w+\]", line)}
    assert read and read <= saved
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in lines
    assert any("meas tran vbsettled avg v(xdut.vb)" in line for line in lines)
    assert not any("xdut.xs1." in line for line in lines)


@pytest.mark.parametrize("collapsed", [False, True])
def test_probe_starts_up_after_a_collapse_only_when_asked(tmp_path, collapsed):
    path = tmp_path / "pump2.spice"
    path.write_text(NETLIST)
    text = _probe().deck(str(path), "ss", collapsed)
    gate = "if $settled = 1 | $collapsed = 1\n  meas tran settledmean"
    print(f"collapsed={collapsed}: start-up gate {'widened' if gate in text else 'as the bench has it'}")
    assert (gate in text) == collapsed
    assert ("if $settled = 1\n  meas tran settledmean" in text) != collapsed


def test_probe_refuses_a_schematic_netlist(tmp_path):
    path = tmp_path / "pump2.spice"
    path.write_text(NETLIST.replace("extracted by Magic", "schematic"))
    with pytest.raises(SystemExit, match="not an extracted netlist"):
        _probe().deck(str(path), "ss")


@pytest.mark.parametrize("current, fails", [(-1e-12, True), (0.0, True), (1e-12, False)],
                         ids=["fed-back", "zero", "just-drawn"])
def test_report_refuses_a_share_of_no_power(tmp_path, current, fails):
    columns = waveforms(TIME) | {"i_vin": numpy.full(TIME.shape, current)}
    line = timeline.timeline(read(tmp_path, columns), VB_SETTLED, VOUT_SETTLED, FCLK)
    if fails:
        with pytest.raises(timeline.TimelineError, match="has no share"):
            timeline.report(line)
    else:
        assert len(timeline.report(line)) > 20


# Energy of the start-up and the shortest rise it allows

def ramp_table(current=40e-6, points=2001):
    time = numpy.linspace(0.0, 10e-6, points)
    return {"time": time, "vin_v": numpy.full(points, 0.45), "i_vin": numpy.full(points, current),
            "vout_v": time / 10e-6}


def test_startup_efficiency_by_hand():
    # VIN gives 0.45 V x 40 uA for 10 us, 180 pJ. VOUT ramps to 1 V: 100 pF stores 50 pJ and a 2 uA load takes
    # 2 uA x 0.5 V x 10 us, 10 pJ (its tanh below 50 mV takes about 1e-3 pJ less), so 60 pJ of 180 pJ
    print("start-up efficiency of a 10 us ramp")
    assert timeline.startup_efficiency(ramp_table(), 100e-12, 2e-6) == pytest.approx(1 / 3, rel=1e-3)
    assert timeline.startup_efficiency(ramp_table(), 100e-12, 0.0) == pytest.approx(50 / 180, rel=1e-6)
    assert timeline.startup_efficiency(ramp_table(), 100e-12, 2e-6, stop=5e-6) == pytest.approx((12.5 + 2.5) / 90, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"i_vin": 0.0}, "no efficiency"),
    ({"i_vin": -40e-6}, "no efficiency"),
    ({"stop": 11e-6}, "not to"),
    ({"cload": -1e-12}, "cload"),
    ({"iload": float("nan")}, "iload"),
    ({"drop": "vout_v"}, "no vout_v"),
])
def test_startup_efficiency_refuses(change, message):
    table = ramp_table(current=change.get("i_vin", 40e-6))
    if "drop" in change:
        del table[change["drop"]]
    with pytest.raises(timeline.TimelineError, match=message):
        timeline.startup_efficiency(table, change.get("cload", 100e-12), change.get("iload", 2e-6), change.get("stop"))


def test_shortest_rise_by_hand():
    # 10 uW at 50 % puts 5 uW at VOUT. Into 100 pF alone, 1 V takes 100 pF x 1 V^2 / (2 x 5 uW) = 10 us.
    # With 2 uA: share = 2 uA x 1 V / 5 uW = 0.4 and t = 100 pF x (-1 V / 2 uA - (5 uW / (2 uA)^2) ln 0.6)
    # = 100 pF x (-500,000 + 1.25e6 x 0.510826) = 100 pF x 138,532 = 13.853 us
    print("shortest rise against a hand calculation")
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 0.0, 1.0) == pytest.approx(10e-6, rel=1e-12)
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 2e-6, 1.0) == pytest.approx(13.853e-6, rel=1e-4)
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 1e-12, 1.0) == pytest.approx(10e-6, rel=1e-5)


def test_shortest_rise_falls_as_efficiency_rises():
    times = [timeline.shortest_rise(16.6e-6, efficiency, 100e-12, 2e-6, 1.09) for efficiency in (0.25, 0.31, 1.0)]
    assert times[0] > times[1] > times[2]


@pytest.mark.parametrize("iload, reached", [(4.99e-6, True), (5.0e-6, False), (5.01e-6, False)])
def test_shortest_rise_at_the_load_the_source_can_hold(iload, reached):
    # 5 uW at VOUT holds 5 uA at 1 V exactly, and no more
    if reached:
        assert math.isfinite(timeline.shortest_rise(10e-6, 0.5, 100e-12, iload, 1.0))
    else:
        with pytest.raises(timeline.TimelineError, match="never reaches"):
            timeline.shortest_rise(10e-6, 0.5, 100e-12, iload, 1.0)


@pytest.mark.parametrize("efficiency, fails", [(1.0, False), (1.0001, True), (0.0, True), (-0.3, True), (float("nan"), True)])
def test_shortest_rise_efficiency_limits(efficiency, fails):
    if fails:
        with pytest.raises(timeline.TimelineError, match="efficiency"):
            timeline.shortest_rise(10e-6, efficiency, 100e-12, 2e-6, 1.0)
    else:
        assert timeline.shortest_rise(10e-6, efficiency, 100e-12, 2e-6, 1.0) > 0


@pytest.mark.parametrize("power, cload, target", [(0.0, 100e-12, 1.0), (10e-6, float("inf"), 1.0), (10e-6, 100e-12, -1.0)])
def test_shortest_rise_refuses_a_garbled_input(power, cload, target):
    with pytest.raises(timeline.TimelineError):
        timeline.shortest_rise(power, 0.5, 100e-12 if cload is None else cload, 2e-6, target)


def test_shortest_rise_with_stored_energy_by_hand():
    # 40 pJ at 50 % charge 100 pF to V0 = sqrt(2 x 0.5 x 40 pJ / 100 pF) = 0.6325 V at once. Without a load the
    # rest takes 100 pF x (1 - 0.4) V^2 / (2 x 5 uW) = 6 us. With 2 uA, F(V0) = 100 pF x (-316,228 + 1.25e6 x
    # 0.291667) = 4.836 us, so 13.853 us - 4.836 us = 9.018 us
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 0.0, 1.0, stored=40e-12) == pytest.approx(6e-6, rel=1e-9)
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 2e-6, 1.0, stored=40e-12) == pytest.approx(9.018e-6, rel=2e-4)
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 2e-6, 1.0, stored=100e-12) == 0.0
    assert timeline.shortest_rise(10e-6, 0.5, 100e-12, 2e-6, 1.0, stored=99e-12) > 0.0
    with pytest.raises(timeline.TimelineError, match="stored"):
        timeline.shortest_rise(10e-6, 0.5, 100e-12, 2e-6, 1.0, stored=-1e-12)


def test_released_energy_by_hand():
    # At its open-circuit voltage the source's DC law gives no current, so 10 uA for 10 us at 0.45 V is
    # 45 pJ that its capacitance released; where VIN sits at the law's own point for 10 uA, nothing is released
    law = source.SourceLaw.from_open_circuit(50e-6, 0.45, 1.3632, 27.0)
    table = ramp_table(current=10e-6)
    print(f"law gives {law.current(0.45):.3g} A at 0.45 V")
    assert timeline.released_energy(table, law) == pytest.approx(45e-12, rel=1e-6)
    table["vin_v"] = numpy.full(table["time"].shape, law.voltage(10e-6))
    assert timeline.released_energy(table, law) == pytest.approx(0.0, abs=1e-18)
    del table["i_vin"]
    with pytest.raises(timeline.TimelineError, match="no i_vin"):
        timeline.released_energy(table, law)

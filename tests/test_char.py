# Comparator characterisation decks and searches

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import char_deck  # noqa: E402
import char_search  # noqa: E402
import cmp  # noqa: E402
import rate  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
HEADER = ".param vcc=3.3\n.param vdd=1.2\n.temp 25\n.option trtol=2\n"
PERIOD = char_deck.PERIOD

# Stand-in comparators. V(IBK) is 0, 0.5 and 1 V in the instances i0, i50 and i100
# (IBK into 100 kOhm), and 0 V without an IBK pin, so a figure can differ by instance.
# op_m and on_m exist only for the decks' balanced start.
# A lossless line delays 30 times the input by DELAY, so the decision read at
# (n + 1.5) periods is the input of period n where the delay fits the period.
DECIDING = """
.subckt {cell} {ports}
Rk kbias VSS 100k
{ibk}
Ein drive VSS value={{{gain} * (V(INP) - V(INN) - {offset} - {slope} * V(kbias))}}
Rs drive sent 50
T1 sent VSS late VSS Z0=50 TD={delay}
Rl late VSS 50
Bqp QP VSS V = V(VCC) - 0.82 + 0.15 * tanh(V(late) / 0.3)
Bqn QN VSS V = V(VCC) - 0.82 - 0.15 * tanh(V(late) / 0.3)
Rload VCC VSS {load}
Rt IBT VSS 10k
Rmp op_m VSS 1meg
Rmn on_m VSS 1meg
{extra}
.ends
"""


def stand_in(cell="zi_cmp_ms", gain=30.0, offset=0.0, slope=0.0, delay="100p", load="1meg", extra=""):
    ports = char_deck.ports_of(cell)
    ibk = "Vk kbias IBK 0" if "IBK" in ports else "Vk kbias VSS 0"
    return DECIDING.format(cell=cell, ports=" ".join(ports), ibk=ibk, gain=gain, offset=offset, slope=slope,
                           delay=delay, load=load, extra=extra)


def simulate(deck, folder, cells):
    """Run a generated deck as sign-off does, with the header and cells ahead of its body."""
    title, body = deck.split("\n", 1)
    log = cmp.run(f"{title}\n{HEADER}{cells}\n{body}", folder, timeout=600)
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


def search_bench(tmp_path, cells):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(cells)
    return char_search.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs")


# Generated decks
def test_committed_decks_match_generator(tmp_path):
    print("regenerating every characterisation deck")
    for fresh in char_deck.write(tmp_path):
        committed = ROOT / "bench" / fresh.name
        assert committed.read_text() == fresh.read_text(), f"{committed} is stale"


def test_no_stale_decks(tmp_path):
    print("looking for generated decks that the generator no longer writes")
    written = {path.name for path in char_deck.write(tmp_path)}
    for path in (ROOT / "bench").glob("*.sp"):
        if char_deck.GENERATED in path.read_text().splitlines()[:2]:
            assert path.name in written, f"{path} is no longer generated"


@pytest.mark.parametrize("kind", sorted(char_deck.DECKS))
def test_deck_follows_sign_off_rules(kind):
    print(f"checking the form of {kind}.sp")
    text = (ROOT / "bench" / f"{kind}.sp").read_text()
    lines = text.splitlines()
    assert lines[0].strip() and not lines[0].startswith("*")
    assert lines[1] == char_deck.GENERATED
    for forbidden in (".lib", ".include", ".param", ".temp", ".subckt"):
        assert forbidden not in text.lower()
    ports = char_deck.ports_of("zi_cmp_ms")
    for line in lines:
        if line.startswith("xdut_"):
            assert len(line.split()) == len(ports) + 2


def test_new_ports_follow_the_intent():
    print("writing the decks for a port list with Q and VDD")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "Q", "IBT", "IBK", "VCC", "VDD", "VSS"]
    found = cmp.intent("zi_cmp_ms")._replace(ports=ports)
    for kind, (make, _) in char_deck.DECKS.items():
        text = make(found)
        assert "Vdd VDD 0 {vdd}" in text, kind
        instances = [line.split() for line in text.splitlines() if line.startswith("xdut_")]
        assert instances, kind
        for words in instances:
            suffix = words[0].split("_", 1)[1]
            own = {"VCC"} if kind.startswith("clocked") else set()
            assert words[1:-1] == [port if port in char_deck.SHARED and port not in own else f"{port}_{suffix}"
                                   for port in ports]


def test_latch_vbe_keeps_its_sequence():
    print("checking the latch VBE sequence")
    text = (ROOT / "bench" / "latch_vbe.sp").read_text()
    assert char_deck.LATCH_TRACK >= 3e-9
    assert "tran 1p 3500p 0 2p" in text
    assert "500p {vcc-0.45} 535p {vcc-0.85}" in text
    assert "Vinp INP 0 {vcc-1.245}" in text and "Vinn INN 0 {vcc-1.255}" in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("xdut_")] == ["xdut_i100"]
    assert text.count("at=3450p") == 1


# Latch VBE
def latch_stand_in(high, low, late=None):
    """op_m and on_m HIGH and LOW above node L, the higher one moving to LATE 100 ps before the read."""
    read = char_deck.LATCH_HOLD + char_deck.LATCH_TRACK - char_deck.READ_BEFORE
    top = max(high, low)
    late = top if late is None else late
    moving = f"PWL(0 {top} {(read - 200e-12) * 1e12:g}p {top} {(read - 100e-12) * 1e12:g}p {late})"
    op, on = (moving, low) if high >= low else (high, moving)
    ports = char_deck.ports_of("zi_cmp_ms")
    return (f".subckt zi_cmp_ms {' '.join(ports)}\nVl l_m VSS 2\n"
            f"Vop op_m l_m {op}\nVon on_m l_m {on}\n"
            "Rt IBT VSS 10k\nRk IBK VSS 100k\nRp QP VSS 1k\nRn QN VSS 1k\n.ends\n")


@pytest.mark.parametrize("high,low", [(0.7, 0.3), (0.3, 0.7)])
def test_latch_vbe_just_past_limit(tmp_path, high, low):
    print(f"latch VBE of a stand-in with op_m {high} V and on_m {low} V over L, the higher one at 0.649 V at the read")
    deck = char_deck.latch_vbe_deck(cmp.intent("zi_cmp_ms"))
    figures, _ = simulate(deck, tmp_path / "run", latch_stand_in(high, low, late=0.649))
    print(figures)
    assert figures["vbe_latch_i100"] == pytest.approx(0.649, abs=1e-4)
    assert figures["vbe_latch_i100"] < 0.65


def test_latch_vbe_reads_end_of_track(tmp_path):
    print("latch VBE of a stand-in that is 0.62 V early in the track and 0.66 V at its end")
    deck = char_deck.latch_vbe_deck(cmp.intent("zi_cmp_ms"))
    figures, _ = simulate(deck, tmp_path / "run", latch_stand_in(0.62, 0.3, late=0.66))
    print(figures)
    assert figures["vbe_latch_i100"] == pytest.approx(0.66, abs=1e-4)


def test_latch_vbe_without_node_l_fails(tmp_path):
    print("latch VBE of a stand-in without node L")
    deck = char_deck.latch_vbe_deck(cmp.intent("zi_cmp_ms"))
    cells = latch_stand_in(0.7, 0.3).replace("l_m", "other")
    with pytest.raises(cmp.RunError) as failure:
        simulate(deck, tmp_path / "run", cells)
    figures = dict(FIGURE.findall(failure.value.log))
    print(failure.value, figures)
    assert "vbe_latch_i100" not in figures
    assert re.search(r"(?m)^Error", failure.value.log)


# Swing
@pytest.mark.parametrize("slope,least", [(0.02, "i0"), (-0.02, "i100")])
def test_swing_takes_least_instance(tmp_path, slope, least):
    print(f"swing of stand-ins whose amplitude changes by {slope} V per volt of IBK")
    amplitude = f"(0.15 + {slope} * V(kbias))"
    cells = stand_in(gain=300.0).replace("0.15 * tanh", f"{amplitude} * tanh")
    figures, _ = simulate(char_deck.swing_deck(cmp.intent("zi_cmp_ms")), tmp_path / "run", cells)
    print(figures)
    swings = {name: figures[f"swing_{name}"] for name in ("i0", "i50", "i100")}
    assert min(swings, key=swings.get) == least
    assert figures["swing"] == pytest.approx(0.3 + 2 * min(0.0, slope), abs=2e-3)


@pytest.mark.parametrize("order", ["qp", "qn"])
def test_swing_takes_smaller_output(tmp_path, order):
    print(f"swing of a stand-in whose {order.upper()} swings 2 mV under the 0.25 V limit")
    sign = "+" if order == "qp" else "-"
    cells = stand_in(gain=300.0).replace(f"{sign} 0.15 * tanh", f"{sign} 0.124 * tanh")
    figures, _ = simulate(char_deck.swing_deck(cmp.intent("zi_cmp_ms")), tmp_path / "run", cells)
    print(figures)
    swings = {pin: figures[f"{pin}_high_i100"] - figures[f"{pin}_low_i100"] for pin in ("qp", "qn")}
    assert min(swings, key=swings.get) == order
    assert 0.245 < figures["swing"] < 0.25


# Master swing
def master_stand_in(high, low, slope=0.0):
    """op_m - on_m reaches 2 HIGH after a + decision and -2 LOW after a - one, plus SLOPE per volt of IBK."""
    cells = stand_in(gain=300.0)
    amplitude = f"(({high} + {low}) / 2 + ({high} - {low}) / 2 * sgn(V(late)) + {slope} * V(kbias))"
    return (cells.replace("Rmp op_m VSS 1meg", f"Bmp op_m VSS V = V(VCC) - 0.2 + {amplitude} * tanh(V(late) / 0.3)")
                 .replace("Rmn on_m VSS 1meg", f"Bmn on_m VSS V = V(VCC) - 0.2 - {amplitude} * tanh(V(late) / 0.3)"))


def swing_run(tmp_path, cells):
    figures, log = simulate(char_deck.swing_deck(cmp.intent("zi_cmp_ms")), tmp_path / "run", cells)
    print(figures)
    return figures, log


@pytest.mark.parametrize("half,below", [(0.1245, True), (0.1255, False)])
def test_master_swing_just_past_limit(tmp_path, half, below):
    print(f"master swing of a stand-in at {2 * half:.3f} V against the 0.25 V limit")
    figures, _ = swing_run(tmp_path, master_stand_in(half, half))
    assert figures["master_swing"] == pytest.approx(2 * half, abs=1e-3)
    assert (figures["master_swing"] < 0.25) == below


@pytest.mark.parametrize("high,low", [(0.13, 0.124), (0.124, 0.13)])
def test_master_swing_takes_smaller_sign(tmp_path, high, low):
    print(f"master swing of a stand-in holding {2 * high:.3f} V after + and {2 * low:.3f} V after -")
    figures, _ = swing_run(tmp_path, master_stand_in(high, low))
    assert figures["master_swing"] == pytest.approx(2 * min(high, low), abs=1e-3)


@pytest.mark.parametrize("slope,least", [(0.02, "i0"), (-0.02, "i100")])
def test_master_swing_takes_least_instance(tmp_path, slope, least):
    print(f"master swing of stand-ins whose amplitude changes by {slope} V per volt of IBK")
    figures, _ = swing_run(tmp_path, master_stand_in(0.15, 0.15, slope))
    swings = {name: figures[f"master_swing_{name}"] for name in ("i0", "i50", "i100")}
    assert min(swings, key=swings.get) == least
    assert figures["master_swing"] == pytest.approx(0.3 + 2 * min(0.0, slope), abs=2e-3)


def test_master_swing_without_master_nets_fails(tmp_path):
    print("master swing of a stand-in that has no op_m")
    cells = stand_in(gain=300.0).replace("Rmp op_m VSS 1meg\n", "")
    deck = char_deck.swing_deck(cmp.intent("zi_cmp_ms"))
    with pytest.raises(cmp.BenchError):
        simulate(deck, tmp_path / "run", cells)


# Current and delay
def clocked(cell="zi_cmp_ms"):
    return char_deck.clocked_deck(cmp.intent(cell))


def test_current_just_past_limit(tmp_path):
    print("VCC current of a stand-in drawing 5.891 mA plus its 110 uA of fixtures")
    cells = stand_in(load=f"{3.3 / 5.891e-3:.8g}")
    figures, _ = simulate(clocked(), tmp_path / "run", cells)
    print(figures)
    assert figures["current"] == pytest.approx(6.001, abs=2e-4)
    assert figures["current"] > 6.0


def test_current_of_reference_cell(tmp_path):
    print("VCC current of a stand-in zi_cmp_ref drawing 4 mA plus its 100 uA of IBT")
    cells = stand_in(cell="zi_cmp_ref", load=f"{3.3 / 4e-3:.8g}")
    figures, _ = simulate(clocked("zi_cmp_ref"), tmp_path / "run", cells)
    print(figures)
    assert figures["current"] == pytest.approx(4.1, abs=2e-4)


def delay_stand_in(rise, fall):
    """QP - QN rises RISE after the falling CKP crossing of decision 4 and falls FALL after that of 5."""
    crossing = [index * PERIOD + 0.625 * PERIOD for index in (char_deck.DELAY_RISE, char_deck.DELAY_FALL)]
    points = [(0, -0.3), (crossing[0] + rise - 1e-12, -0.3), (crossing[0] + rise + 1e-12, 0.3),
              (crossing[1] + fall - 1e-12, 0.3), (crossing[1] + fall + 1e-12, -0.3)]
    wave = " ".join(f"{time * 1e12:.4f}p {value}" for time, value in points)
    ports = char_deck.ports_of("zi_cmp_ms")
    return (f".subckt zi_cmp_ms {' '.join(ports)}\nVout out VSS PWL({wave})\n"
            "Bqp QP VSS V = V(VCC) - 0.82 + V(out) / 2\nBqn QN VSS V = V(VCC) - 0.82 - V(out) / 2\n"
            "Rt IBT VSS 10k\nRk IBK VSS 100k\nRmp op_m VSS 1meg\nRmn on_m VSS 1meg\n.ends\n")


@pytest.mark.parametrize("rise,fall", [(12e-12, 15.1e-12), (15.1e-12, 12e-12)])
def test_delay_takes_larger_edge(tmp_path, rise, fall):
    print(f"delay of a stand-in, rising output {rise * 1e12:g} ps and falling {fall * 1e12:g} ps")
    figures, _ = simulate(clocked(), tmp_path / "run", delay_stand_in(rise, fall))
    print(figures)
    assert figures["delay_rise"] == pytest.approx(rise, abs=0.05e-12)
    assert figures["delay_fall"] == pytest.approx(fall, abs=0.05e-12)
    assert figures["delay"] == pytest.approx(15.1, abs=0.05)
    assert figures["delay"] > 15


def test_delay_without_crossing_gives_no_figure(tmp_path):
    print("delay of a stand-in whose output never crosses")
    with pytest.raises(cmp.RunError) as failure:
        simulate(clocked(), tmp_path / "run", delay_stand_in(1.0, 1.0))
    figures = dict(FIGURE.findall(failure.value.log))
    print(failure.value, figures)
    assert "delay" not in figures
    assert re.search(r"(?im)^\s*error|failed", failure.value.log)


def crossing(time, values, start, falling):
    """First crossing of zero after START in the given direction, by linear interpolation."""
    for index in np.nonzero(time >= start)[0][:-1]:
        low, high = values[index], values[index + 1]
        if (low > 0 >= high) if falling else (low < 0 <= high):
            return time[index] + (time[index + 1] - time[index]) * low / (low - high)
    raise AssertionError(f"no crossing after {start:.4g} s")


def test_delay_against_waveform_crossings(tmp_path):
    print("delay of the zi_cmp_ms schematic at tt, by measure and from the written waveform")
    deck = clocked().replace(".endc", "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
                                 "wrdata wave.txt v(CKP) v(CKN) v(QP_i100) v(QN_i100)\n.endc")
    models = ".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerMOSlv.lib mos_tt\n"
    cells = models + f".include {ROOT / 'views/cdl/zi_cmp_ms.cdl'}"
    figures, _ = simulate(deck, tmp_path / "run", cells)
    print(figures)
    table = rate.read_table(tmp_path / "run" / "wave.txt", ["v(ckp)", "v(ckn)", "v(qp_i100)", "v(qn_i100)"])
    clock = table["v(ckp)"] - table["v(ckn)"]
    output = table["v(qp_i100)"] - table["v(qn_i100)"]
    delays = []
    for index, falling in ((char_deck.DELAY_RISE, False), (char_deck.DELAY_FALL, True)):
        start = index * PERIOD + PERIOD / 2
        edge = crossing(table["time"], clock, start, falling=True)
        assert edge == pytest.approx(index * PERIOD + 0.625 * PERIOD, abs=0.5e-12)
        delays.append(crossing(table["time"], output, start, falling) - edge)
    print(f"from the waveform: rise {delays[0] * 1e12:.2f} ps, fall {delays[1] * 1e12:.2f} ps")
    assert 3 < figures["delay"] < 60
    assert figures["delay"] == pytest.approx(max(delays) * 1e12, abs=0.3)


# Fed by the bias cell
# Stand-in zi_cmp_bias that delivers IBT and IBK from VCC and draws OWN besides
BIAS = """
.subckt zi_cmp_bias {ports}
Ibt VCC IBT {ibt}
Ibk VCC IBK {ibk}
Rown VCC VSS {own}
.ends
"""


def bias_stand_in(ibt="100u", ibk="10u", own="1meg"):
    return BIAS.format(ports=" ".join(char_deck.bias_intent().ports), ibt=ibt, ibk=ibk, own=own)


def fed_deck(kind):
    make, _ = char_deck.DECKS[kind]
    return make(cmp.intent("zi_cmp_ms"))


@pytest.mark.parametrize("comparator,bias,above", [(5.491e-3, 0.4e-3, True), (5.791e-3, 0.1e-3, True),
                                                   (5.489e-3, 0.4e-3, False)])
def test_fed_current_counts_both_cells(tmp_path, comparator, bias, above):
    print(f"VCC current of a stand-in drawing {comparator * 1e3:g} mA fed by a bias drawing "
          f"{bias * 1e3:g} mA besides its 110 uA of outputs")
    cells = stand_in(load=f"{3.3 / comparator:.8g}") + bias_stand_in(own=f"{3.3 / bias:.8g}")
    figures, _ = simulate(fed_deck("clocked_bias"), tmp_path / "run", cells)
    print(figures)
    assert figures["current"] == pytest.approx((comparator + bias + 110e-6) * 1e3, abs=2e-4)
    assert (figures["current"] > 6.0) == above


@pytest.mark.parametrize("kind", ["clocked_bias", "latch_vbe_bias"])
def test_fed_decks_read_bias_currents(tmp_path, kind):
    print(f"{kind} with a bias stand-in delivering 118.7 uA and 11.98 uA")
    comparator = stand_in() if kind == "clocked_bias" else latch_stand_in(0.7, 0.3)
    cells = comparator + bias_stand_in(ibt="118.7u", ibk="11.98u")
    figures, _ = simulate(fed_deck(kind), tmp_path / "run", cells)
    print(figures)
    assert figures["ibt"] == pytest.approx(118.7, abs=1e-3)
    assert figures["ibk"] == pytest.approx(11.98, abs=1e-4)


@pytest.mark.parametrize("high,low", [(0.7, 0.3), (0.3, 0.7)])
@pytest.mark.parametrize("late", [0.649, 0.651])
def test_fed_latch_vbe_just_past_limit(tmp_path, high, low, late):
    print(f"fed latch VBE of a stand-in with op_m {high} V and on_m {low} V over L, the higher one at {late} V "
          "at the read")
    cells = latch_stand_in(high, low, late=late) + bias_stand_in()
    figures, _ = simulate(fed_deck("latch_vbe_bias"), tmp_path / "run", cells)
    print(figures)
    assert figures["vbe_latch_i100"] == pytest.approx(late, abs=1e-4)
    assert (figures["vbe_latch_i100"] < 0.65) == (late < 0.65)


@pytest.mark.parametrize("kind", ["clocked_bias", "latch_vbe_bias"])
def test_fed_deck_without_bias_cell_fails(tmp_path, kind):
    print(f"{kind} on a netlist without zi_cmp_bias")
    comparator = stand_in() if kind == "clocked_bias" else latch_stand_in(0.7, 0.3)
    with pytest.raises(cmp.RunError) as failure:
        simulate(fed_deck(kind), tmp_path / "run", comparator)
    figures = dict(FIGURE.findall(failure.value.log))
    print(failure.value, figures)
    assert "ibt" not in figures and "vbe_latch_i100" not in figures


def test_fed_current_of_dead_bias_fails(tmp_path):
    print("fed current of a stand-in whose gain follows V(IBT), with a bias that delivers nothing")
    cells = stand_in(gain="30 * V(IBT)") + bias_stand_in(ibt="0", ibk="0")
    with pytest.raises(cmp.RunError) as failure:
        simulate(fed_deck("clocked_bias"), tmp_path / "run", cells)
    figures = dict(FIGURE.findall(failure.value.log))
    print(failure.value, figures)
    assert "delay" not in figures
    assert re.search(r"(?im)^\s*error|failed", failure.value.log)


# Sense
@pytest.mark.parametrize("gain,sense", [(30.0, 1), (-30.0, 0), (0.2, 0)])
def test_sense_judging(tmp_path, gain, sense):
    print(f"sense of a stand-in with gain {gain}")
    cells = stand_in(gain=gain)
    figures, _ = simulate(char_deck.sense_deck(cmp.intent("zi_cmp_ms")), tmp_path / "run", cells)
    print(figures)
    assert figures["sense"] == sense


def test_sense_catches_one_wrong_order(tmp_path):
    print("sense of a stand-in that keeps + after + and never turns to -")
    cells = stand_in(offset=-0.02)
    figures, _ = simulate(char_deck.sense_deck(cmp.intent("zi_cmp_ms")), tmp_path / "run", cells)
    print(figures)
    assert figures["decision_2"] > 0.1 and figures["decision_3"] > 0.1
    assert figures["sense"] == 0


# Searches
def run_command(tmp_path, command, cells, *extra):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(cells)
    return char_search.main([command, "--header", str(tmp_path / "header.spice"), "--netlist",
                             str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "runs"), *extra])


@pytest.mark.parametrize("corner,delay,figure", [
    ("tt", "49.5p", "25.0000"), ("tt", "52p", "23.8095"),
    ("ss", "69.6p", "18.0180"), ("ss", "72p", "17.2414"),
])
def test_max_rate_at_and_just_past_limit(tmp_path, capsys, corner, delay, figure):
    print(f"max_rate at {corner} of a stand-in whose decisions come {delay} late")
    status = run_command(tmp_path, "max_rate", stand_in(delay=delay), "--corner", corner)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert re.search(rf"(?m)^max_rate = {figure}$", printed)
    assert len(list((tmp_path / "runs").iterdir())) == rate.run_count(len(char_search.RATE_PERIODS[corner]))


@pytest.mark.parametrize("corner", sorted(char_search.RATE_PERIODS))
def test_rate_lists_hold_their_limit(corner):
    periods = char_search.RATE_PERIODS[corner]
    limit = {"tt": 25.0, "ss": 18.0}[corner]
    print(f"{len(periods)} periods at {corner}, limit {limit:g} GHz")
    assert rate.run_count(len(periods)) == 4
    assert periods == tuple(sorted(periods))
    limit_period = periods[len(periods) // 2]
    assert 1e-9 / limit_period >= limit and 1e-9 / (limit_period + 0.1e-12) < limit
    assert periods[0] < {"tt": 32e-12, "ss": 48e-12}[corner] < periods[len(periods) // 2]


class FakeBench:
    """Rate runs that pass from PASSING on, without ngspice."""

    def __init__(self, passing):
        self.passing = passing
        self.periods = []

    def decides(self, variant, period):
        self.periods.append(period)
        return [] if period >= self.passing else [(2, 0.0)]


@pytest.mark.parametrize("corner,end", [("tt", 0), ("tt", -1), ("ss", 0), ("ss", -1)])
def test_max_rate_at_end_of_list_fails(capsys, corner, end):
    periods = char_search.RATE_PERIODS[corner]
    passing = periods[0] - 1e-12 if end == 0 else periods[-1] + 1e-12
    print(f"max_rate at {corner} of a cell that passes from {passing * 1e12:g} ps")
    bench = FakeBench(passing)
    arguments = argparse.Namespace(corner=corner, variant=["100"])
    with pytest.raises(char_search.SearchError, match="entry"):
        char_search.command_max_rate(bench, arguments)
    assert len(bench.periods) == 4
    assert "max_rate =" not in capsys.readouterr().out


def test_max_rate_needs_known_corner(tmp_path, capsys):
    print("max_rate at a corner without a period list")
    status = run_command(tmp_path, "max_rate", stand_in(), "--corner", "ff")
    assert status != 0
    assert "max_rate =" not in capsys.readouterr().out


def test_garbled_rate_output_raises(tmp_path, monkeypatch):
    print("a rate run whose output lacks QN")
    bench = search_bench(tmp_path, stand_in(delay="49.5p"))
    original = bench.rate_deck
    monkeypatch.setattr(bench, "rate_deck", lambda *args: original(*args).replace(" v(QN_v100)", ""))
    with pytest.raises(rate.OutputError):
        bench.decides("100", 40e-12)


def test_missing_netlist_fails(tmp_path, capsys):
    print("max_rate command without a netlist")
    (tmp_path / "header.spice").write_text(HEADER)
    status = char_search.main(["max_rate", "--header", str(tmp_path / "header.spice"),
                                    "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path / "runs")])
    assert status != 0
    assert "max_rate =" not in capsys.readouterr().out


def test_failing_simulation_raises(tmp_path):
    print("a rate run whose cell is undefined")
    bench = search_bench(tmp_path, "* no cells\n")
    with pytest.raises(cmp.RunError):
        bench.decides("100", 60e-12)


def test_garbled_threshold_output_raises(tmp_path, monkeypatch):
    print("a threshold run whose output lacks a column")
    bench = search_bench(tmp_path, stand_in())
    searches = [("i0p", 0.0, 1), ("i0n", 0.0, -1)]
    original = bench.threshold_deck
    monkeypatch.setattr(bench, "threshold_deck",
                        lambda *args: original(*args).replace("v(QP_i0n) v(QN_i0n)", "v(QP_i0n)"))
    with pytest.raises(rate.OutputError):
        bench.tested_decisions(searches, [0.0, 0.0], 0)


@pytest.mark.parametrize("slope", [1.14e-3, -1.14e-3])
def test_threshold_search_just_past_limit(tmp_path, slope):
    print(f"thresholds of stand-ins offset by {slope * 1e3:g} mV per volt of IBK")
    bench = search_bench(tmp_path, stand_in(gain=300.0, offset=0.05e-3, slope=slope, delay="140p"))
    searches = [(f"{label}{'p' if prior > 0 else 'n'}", ibk, prior)
                for label, ibk in char_deck.sweep("zi_cmp_ms") for prior in (1, -1)]
    calls = []
    indices = char_search.together(searches, char_search.THRESHOLDS,
                                   lambda inputs, step: calls.append(step) or bench.tested_decisions(searches, inputs, step))
    assert len(calls) == rate.run_count(len(char_search.THRESHOLDS))
    found = {(name[:-1], prior): char_search.threshold(char_search.THRESHOLDS, index)
             for (name, _, prior), index in zip(searches, indices)}
    print(found)
    for (label, _), expected in zip(char_deck.sweep("zi_cmp_ms"), (0.0, 0.5, 1.0)):
        for prior in (1, -1):
            assert found[(label, prior)] == pytest.approx(0.05e-3 + slope * expected, abs=0.05e-3)
    assert char_search.induced(found, "i100") == pytest.approx(1.1e-3, abs=1e-9)


def test_offset_command_prints_figure(tmp_path, capsys):
    print("offset command on a stand-in whose threshold moves by 0.8 mV at I1 = 100 uA")
    cells = stand_in(gain=300.0, offset=-0.25e-3, slope=0.8e-3, delay="140p")
    status = run_command(tmp_path, "offset", cells)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert re.search(r"(?m)^threshold_i0p = -0\.25$", printed)
    assert re.search(r"(?m)^threshold_i100n = 0\.55$", printed)
    assert re.search(r"(?m)^offset_i50 = 0\.40$", printed)
    assert re.search(r"(?m)^offset = 0\.80$", printed)


def test_offset_beyond_list_fails(tmp_path, capsys):
    print("offset command on a stand-in whose threshold lies at +3.5 mV")
    status = run_command(tmp_path, "offset", stand_in(gain=300.0, offset=3.5e-3, delay="140p"))
    assert status != 0
    assert "offset =" not in capsys.readouterr().out


def test_together_matches_single_searches():
    print("lockstep searches against one search each")
    limits = [-2.95e-3, 0.15e-3, 2.45e-3, -0.05e-3]
    steps = []

    def batch(inputs, step):
        steps.append(step)
        return [value >= limit for value, limit in zip(inputs, limits)]

    found = char_search.together([("a",), ("b",), ("c",), ("d",)], char_search.THRESHOLDS, batch)
    alone = [rate.search(char_search.THRESHOLDS, lambda value, limit=limit: value >= limit) for limit in limits]
    assert found == alone
    assert steps == list(range(rate.run_count(len(char_search.THRESHOLDS))))


def test_together_passes_failure_on():
    print("a failing step stops every search")

    def batch(inputs, step):
        raise rate.OutputError("garbled")

    with pytest.raises(rate.OutputError):
        char_search.together([("a",), ("b",)], char_search.THRESHOLDS, batch)


@pytest.mark.parametrize("after_positive,after_negative", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_induced_takes_larger_shift(after_positive, after_negative):
    print(f"shifts {after_positive * 1e3:g} and {after_negative * 1e3:g} mV")
    thresholds = {("i0", 1): 0.1e-3, ("i0", -1): -0.1e-3,
                  ("i100", 1): 0.1e-3 + after_positive, ("i100", -1): -0.1e-3 - after_negative}
    assert char_search.induced(thresholds, "i100") == pytest.approx(0.8e-3)


@pytest.mark.parametrize("index", [0, len(char_search.THRESHOLDS)])
def test_threshold_beyond_list_fails(index):
    print(f"threshold at search index {index}")
    with pytest.raises(char_search.SearchError):
        char_search.threshold(char_search.THRESHOLDS, index)


def test_threshold_list_has_fixed_run_count():
    print(f"{len(char_search.THRESHOLDS)} thresholds")
    assert rate.run_count(len(char_search.THRESHOLDS)) == 6
    assert char_search.THRESHOLDS == tuple(sorted(char_search.THRESHOLDS))
    steps = np.diff(char_search.THRESHOLDS)
    assert np.allclose(steps, 0.1e-3)
    assert char_search.THRESHOLDS[0] < -1e-3 and char_search.THRESHOLDS[-1] > 1.5e-3


def test_rate_test_needs_known_corner(tmp_path, capsys):
    print("rate_test at a corner without a period")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(stand_in())
    status = char_search.main(["rate_test", "--header", str(tmp_path / "header.spice"),
                                    "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "runs"),
                                    "--corner", "ff"])
    assert status != 0
    assert "rate_test =" not in capsys.readouterr().out


# Operating point reuse
START = ROOT / "tests" / "cases" / "char" / "start.txt"

# Lines of start.txt, an ASCII raw file that ngspice wrote for a divider with .ic v(mid)=0.9
FIRST_OUT = "\t6.069116501243093e-01"
FIRST_TIME = " 0\t0.000000000000000e+00"


def spoiled_start(tmp_path, old, new):
    text = START.read_text()
    assert old in text
    path = tmp_path / "start.raw"
    path.write_text(text.replace(old, new, 1))
    return path


def test_start_reads_first_point():
    print(f"node voltages of {START.name}")
    voltages = char_search.read_start(START)
    print(voltages)
    assert voltages == {"mid": 0.9, "out": 0.6069116501243093, "vcc": 1.2, "x1.inner": 0.7534558250621547}


def test_start_leaves_out_internal_nodes(tmp_path):
    print("a raw file with a device-internal node")
    voltages = char_search.read_start(spoiled_start(tmp_path, "v(out)", "v(d1#internal)"))
    assert sorted(voltages) == ["mid", "vcc", "x1.inner"]


@pytest.mark.parametrize("old,new", [
    (FIRST_OUT, "\tgarbled"),
    (FIRST_OUT, "\tnan"),
    (FIRST_OUT + "\n", ""),
    (FIRST_OUT, FIRST_OUT + " 0.5"),
    (FIRST_TIME, " 0\t1.000000000000000e-16"),
    (" 0\t", " 1\t"),
    ("No. Variables: 6", "No. Variables: six"),
    ("\t5\tv(x1.inner)\tvoltage\n", ""),
    ("Flags: real", "Flags: complex"),
    ("Values:", "Binary:"),
])
def test_spoiled_start_fails(tmp_path, old, new):
    print(f"a raw file with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(rate.OutputError):
        char_search.read_start(spoiled_start(tmp_path, old, new))


def test_missing_start_fails(tmp_path):
    print("no raw file")
    with pytest.raises(rate.OutputError):
        char_search.read_start(tmp_path / "start.raw")


def test_start_skips_nodes_held_by_ic():
    print("nodesets on a deck that holds op_m and on_m")
    deck = "title\n.ic v(xdut_a.op_m)={vcc-0.17} v(xdut_a.on_m)={vcc-0.17}\n.control\ntran 1p 1n\n.endc\n.end\n"
    voltages = {"xdut_a.op_m": 3.1, "xdut_a.on_m": 3.1, "xdut_a.fp_m": 2.5, "qp_a": 2.4}
    lines = char_search.with_start(deck, voltages).split("\n")
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(xdut_a.fp_m)=2.5", ".nodeset v(qp_a)=2.4"]
    assert lines.index(".control") > lines.index(nodesets[-1])


def test_later_rate_runs_start_from_first(tmp_path, capsys):
    print("max_rate on a stand-in, the first run keeping its operating point")
    status = run_command(tmp_path, "max_rate", stand_in(delay="49.5p"), "--corner", "tt")
    assert status == 0
    decks = {folder.name: (folder / "deck.sp").read_text() for folder in (tmp_path / "runs").iterdir()}
    first = f"rate_100_{char_search.RATE_PERIODS['tt'][7] * 1e12:g}ps"
    assert len(decks) == rate.run_count(len(char_search.RATE_PERIODS["tt"]))
    assert [name for name, deck in decks.items() if ".nodeset" not in deck] == [first]
    assert f"write {char_search.START}" in decks[first]
    assert not (tmp_path / "runs" / first / char_search.START).exists()
    for name, deck in decks.items():
        if name == first:
            continue
        print(f"{name}: {deck.count('.nodeset')} nodesets")
        assert re.search(r"(?m)^\.nodeset v\(qp_v100\)=", deck)
        assert not re.search(r"(?m)^\.nodeset v\(xdut_v100\.o[pn]_m\)=", deck)
        assert f"write {char_search.START}" not in deck


def test_threshold_runs_start_from_scratch(tmp_path, capsys):
    print("offset on a stand-in, every step solving its own operating point")
    status = run_command(tmp_path, "offset", stand_in(gain=300.0, delay="140p"))
    assert status == 0
    folders = sorted((tmp_path / "runs").iterdir())
    decks = [(folder / "deck.sp").read_text() for folder in folders]
    searches = {folder.name.split("_", 2)[2] for folder in folders}
    assert len(searches) == 6
    assert len(decks) == rate.run_count(len(char_search.THRESHOLDS)) * len(searches)
    assert not any(".nodeset" in deck or char_search.START in deck for deck in decks)

    # one instance in each deck
    assert all(sum(line.startswith("xdut") for line in deck.splitlines()) == 1 for deck in decks)


def test_rate_test_keeps_no_operating_point(tmp_path, capsys):
    print("rate_test runs once, without nodesets or a raw file")
    status = run_command(tmp_path, "rate_test", stand_in(delay="30p"), "--corner", "tt")
    assert status == 0
    (folder,) = (tmp_path / "runs").iterdir()
    deck = (folder / "deck.sp").read_text()
    assert ".nodeset" not in deck and char_search.START not in deck

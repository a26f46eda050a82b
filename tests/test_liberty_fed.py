# Fed comparator against its Liberty file

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import bias  # noqa: E402
import cmp  # noqa: E402
import liberty_fed  # noqa: E402

HEADER = ".param vcc=3.3\n.param vdd=1.2\n.temp 25\n"

LIBERTY = """/* small library */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (zi_cmp_ms) {
    pin (INP) {
      direction : input;
      capacitance : {cap_inp};
    }
    pin (INN) {
      direction : input;
      max_capacitance : 1;
      capacitance : {cap_inn};
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CKP";
        timing_type : falling_edge;
        cell_rise (zi_arc) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.03");
          values ( \\
            "{rise_2}, {rise_30}", \\
            "{rise_2}, {rise_30}" \\
          );
        }
        rise_transition (zi_arc) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.03");
          values ("{slew_2}, {slew_30}", "{slew_2}, {slew_30}");
        }
        cell_fall (zi_arc) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.03");
          values ("{fall_2}, {fall_30}", "{fall_2}, {fall_30}");
        }
        fall_transition (zi_arc) {
          index_1 ("0.01, 0.04");
          index_2 ("0.002, 0.03");
          values ("{slew_2}, {slew_30}", "{slew_2}, {slew_30}");
        }
      }
    }
  }
}
"""

# Stand-in cells. The master cap follows the input sign while CKP is above CKN,
# the slave cap follows a buffered master while CKN is above CKP, and Q is the
# slave's sign at VDD through a 300 ps line and 1 kOhm into the Q load. A
# decision therefore reaches VDD/2 at Q 300 ps + 1 kOhm C ln 2 after the
# falling clock crossing, plus about 0.7 ps of slave sampling, and Q moves
# from 20 to 80 % in 1 kOhm C ln 4.
LINE_DELAY = 300e-12
Q_OHMS = 1e3
STAND_IN = """
.subckt zi_cmp_bias IBT IBK VCC VSS
Rt VCC IBT 1meg
Rk VCC IBK 1meg
.ends
.subckt {cell} {ports}
Bsign sign VSS V = tanh((V(INP) - V(INN)) / 1m)
Smaster sign master CKP CKN clock
Cmaster master VSS 1p
Bmaster held VSS V = V(master)
Sslave held slave CKN CKP clock
Cslave slave VSS 1p
Bdrive drive VSS V = V(VDD) * 0.5 * (1 + tanh(V(slave) / 1m))
Rsent drive sent 50
T1 sent VSS late VSS Z0=50 TD={delay}
Rlate late VSS 50
Bout out VSS V = 2 * V(late)
Rq out Q {ohms}
Rqp QP VSS 1meg
Rqn QN VSS 1meg
Rib IBT VSS 1meg
Rik IBK VSS 1meg
Rmp op_m VSS 1meg
Rmn on_m VSS 1meg
Cinp INP VSS {cap_inp}
Ginp INP VSS INP VSS 50u
Cinn INN VSS {cap_inn}
.model clock sw vt=0 vh=0 ron=1 roff=1g
.ends
"""


# Input capacitors of the stand-in; INP also draws 50 uS, which is no capacitance
CAP_INP = 8e-15
CAP_INN = 6e-15


def stand_in():
    ports = cmp.intent(cmp.main_cell()).ports
    return STAND_IN.format(cell=cmp.main_cell(), ports=" ".join(ports), delay=LINE_DELAY, ohms=Q_OHMS,
                           cap_inp=CAP_INP, cap_inn=CAP_INN)


def hand_delay(load):
    return LINE_DELAY + Q_OHMS * load * math.log(2)


def hand_transition(load):
    return Q_OHMS * load * math.log(4)


def liberty_text(scale=1.0, fall_scale=None, cap_inp=CAP_INP, cap_inn=CAP_INN):
    """The small library with the hand figures of the stand-in, the delays times SCALE."""
    fall_scale = scale if fall_scale is None else fall_scale
    values = {"cap_inp": f"{cap_inp * 1e12:.6g}", "cap_inn": f"{cap_inn * 1e12:.6g}"}
    for load, tag in ((2e-15, "2"), (30e-15, "30")):
        values[f"rise_{tag}"] = f"{hand_delay(load) * scale * 1e9:.6g}"
        values[f"fall_{tag}"] = f"{hand_delay(load) * fall_scale * 1e9:.6g}"
        values[f"slew_{tag}"] = f"{hand_transition(load) * 1e9:.6g}"
    text = LIBERTY
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text


def run_fed(tmp_path, capsys, liberty, command="arc"):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(stand_in())
    (tmp_path / "small.lib").write_text(liberty)
    code = liberty_fed.main([command, "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                     "--dir", str(tmp_path / "runs"), "--corner", "tt", "--liberty", str(tmp_path / "small.lib")])
    output = capsys.readouterr()
    print(output.err)
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


# Liberty reading
def test_committed_liberty_files_are_read():
    for corner in ("tt", "ss"):
        path = liberty_fed.corner_liberty(corner)
        print(f"reading the arc of {cmp.main_cell()} from {path}")
        tables = liberty_fed.arc_tables(path, cmp.main_cell())
        for kind, table in tables.items():
            assert len(table.values) == len(table.transitions) == 2, kind
            assert all(len(row) == len(table.loads) == 3 for row in table.values), kind
            assert 1e-12 < table.values[0][0] < 2e-9, kind


def test_table_values_in_seconds_and_farad(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(liberty_text())
    tables = liberty_fed.arc_tables(path, "zi_cmp_ms")
    assert tables["cell_rise"].loads == pytest.approx([2e-15, 30e-15])
    assert tables["cell_rise"].transitions == pytest.approx([10e-12, 40e-12])
    assert tables["cell_rise"].values[0][0] == pytest.approx(hand_delay(2e-15), rel=1e-5)
    assert tables["fall_transition"].values[1][1] == pytest.approx(hand_transition(30e-15), rel=1e-5)


@pytest.mark.parametrize("change,message", [
    (("cell (zi_cmp_ms)", "cell (zi_other)"), "groups cell (zi_cmp_ms)"),
    (("related_pin : \"CKP\"", "related_pin : \"CKN\""), "0 arcs from CKP"),
    (("cell_fall (zi_arc)", "cell_fell (zi_arc)"), "0 cell_fall tables"),
    (("values (\"", "values (\"x, "), "is not a number"),
    (("index_2 (\"0.002, 0.03\");\n          values (\"",
      "index_2 (\"0.002, 0.03\");\n          values (\"1, 2, 3\", \""), "rows of values"),
    (("index_1 (\"0.01, 0.04\");", "index_1 (\"0.04, 0.01\");"), "not a rising list"),
    (("time_unit : \"1ns\";", ""), "time_unit"),
    (("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nh);"), "capacitive_load_unit"),
    (("  }\n}\n", "  }\n"), "braces do not balance"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    text = liberty_text()
    assert change[0] in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(liberty_fed.ArcError, match=re.escape(message)):
        liberty_fed.arc_tables(path, "zi_cmp_ms")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty_fed.ArcError, match="no such Liberty file"):
        liberty_fed.arc_tables(tmp_path / "none.lib", "zi_cmp_ms")


def test_unknown_corner_fails():
    with pytest.raises(liberty_fed.ArcError, match="0 corners named nokit"):
        liberty_fed.corner_liberty("nokit")


# Lookup and judging
def test_lookup_at_and_between_points():
    table = liberty_fed.Table([10e-12, 40e-12], [2e-15, 10e-15, 30e-15], [[1.0, 2.0, 4.0], [3.0, 4.0, 6.0]])
    assert liberty_fed.lookup(table, 10e-12, 2e-15) == pytest.approx(1.0)
    assert liberty_fed.lookup(table, 40e-12, 30e-15) == pytest.approx(6.0)
    assert liberty_fed.lookup(table, 25e-12, 6e-15) == pytest.approx(2.5)
    assert liberty_fed.lookup(table, 10e-12, 20e-15) == pytest.approx(3.0)


@pytest.mark.parametrize("transition,load,what", [
    (9e-12, 2e-15, "input transition"), (41e-12, 2e-15, "input transition"),
    (20e-12, 1.9e-15, "load"), (20e-12, 31e-15, "load"),
])
def test_lookup_outside_table_fails(transition, load, what):
    table = liberty_fed.Table([10e-12, 40e-12], [2e-15, 30e-15], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(liberty_fed.ArcError, match=what):
        liberty_fed.lookup(table, transition, load)


@pytest.mark.parametrize("simulated,liberty,misses", [
    (100e-12, 104.9e-12, False), (100e-12, 105.1e-12, True),
    (100e-12, 95.1e-12, False), (100e-12, 94.9e-12, True),
    (20e-12, 21.9e-12, False), (20e-12, 22.1e-12, True),
    (20e-12, 18.1e-12, False), (20e-12, 17.9e-12, True),
])
def test_allowance_just_past_limit(simulated, liberty, misses):
    ratio = liberty_fed.error_ratio(liberty, simulated)
    print(f"ngspice {simulated * 1e12:g} ps, Liberty {liberty * 1e12:g} ps: {ratio:.3f} of the allowance")
    assert (ratio > 1) == misses


@pytest.mark.parametrize("order", [0, 1])
def test_compare_takes_each_edge_at_its_own_slew(order):
    print("rise and fall read the table at the slew of the clock edge that caused them")
    table = liberty_fed.Table([10e-12, 40e-12], [2e-15, 30e-15], [[100e-12, 100e-12], [400e-12, 400e-12]])
    tables = {kind: table for kind in liberty_fed.ARC}
    slews = (10e-12, 40e-12) if order else (40e-12, 10e-12)
    figures = {"delay_rise": 100e-12 if order else 400e-12, "delay_fall": 400e-12 if order else 100e-12,
               "transition_rise": 100e-12 if order else 400e-12, "transition_fall": 400e-12 if order else 100e-12,
               "clock_rise_slew": slews[0], "clock_fall_slew": slews[1]}
    entries = liberty_fed.compare(tables, {2e-15: figures})
    assert bias.greatest(entries)[0] == pytest.approx(0.0, abs=1e-9)


# ngspice log
LOG = """
delay_rise          =  5.505979e-10 targ=  3.53e-09 trig=  2.98e-09
delay_rise = 5.505979e-10
delay_fall = 4.692081e-10
transition_rise = 5.14e-11
transition_fall = 4.22e-11
clock_rise_slew = 1.08e-11
clock_fall_slew = 1.08e-11
"""


def test_log_is_read():
    figures = liberty_fed.measured(LOG, "log")
    assert figures["delay_fall"] == pytest.approx(469.2081e-12)
    assert figures["clock_rise_slew"] == pytest.approx(10.8e-12)


@pytest.mark.parametrize("change", [
    ("delay_fall = 4.692081e-10\n", ""),
    ("transition_rise = 5.14e-11", "transition_rise = -5.14e-11"),
    ("clock_fall_slew = 1.08e-11", "clock_fall_slew = 0"),
    ("delay_fall = 4.692081e-10", "delay_fall = 4.69.2e-10"),
])
def test_garbled_log_fails(change):
    with pytest.raises(liberty_fed.ArcError):
        liberty_fed.measured(LOG.replace(*change), "log")


@pytest.mark.parametrize("text,message", [
    (".param vcc=3.3\n.temp 25\n", "no .param vdd"),
    (".param vcc=3.3 vdd=one\n", "not a number"),
])
def test_header_without_supplies_fails(tmp_path, text, message):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(liberty_fed.ArcError, match=message):
        liberty_fed.header_parameters(path)


# Whole bench on stand-in cells
def test_stand_in_against_hand_figures(tmp_path, capsys):
    print("stand-in comparator with a 300 ps line: delays and transitions against the hand figures")
    code, figures = run_fed(tmp_path, capsys, liberty_text())
    assert code == 0
    for load in liberty_fed.Q_LOADS:
        tag = f"{load * 1e15:g}f"
        print(f"  {tag}: rise {figures[f'delay_rise_{tag}']:.2f} ps, fall {figures[f'delay_fall_{tag}']:.2f} ps, "
              f"hand {hand_delay(load) * 1e12:.2f} ps")
        for edge in ("rise", "fall"):
            assert figures[f"delay_{edge}_{tag}"] == pytest.approx(hand_delay(load) * 1e12, abs=2.0)
    assert figures["arc_error"] < 0.5


@pytest.mark.parametrize("scale,fall_scale,misses", [
    (1.0, 1.08, True), (1.08, 1.0, True), (1.0, 0.92, True),
])
def test_stand_in_with_late_or_early_table_misses(tmp_path, capsys, scale, fall_scale, misses):
    print(f"Liberty rise delays times {scale}, fall delays times {fall_scale}")
    code, figures = run_fed(tmp_path, capsys, liberty_text(scale, fall_scale))
    assert code == 0
    assert (figures["arc_error"] > 1) == misses


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "header.spice").write_text(HEADER)
    code = liberty_fed.main(["arc", "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "none.spice"),
                     "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    assert code == 1
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_bias_cell_fails(tmp_path, capsys):
    (tmp_path / "header.spice").write_text(HEADER)
    text = stand_in()
    text = text[text.index(".subckt zi_cmp_ms"):]
    (tmp_path / "cells.spice").write_text(text)
    code = liberty_fed.main(["arc", "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                     "--dir", str(tmp_path / "runs"), "--corner", "tt"])
    assert code == 1
    assert "no subcircuit zi_cmp_bias" in capsys.readouterr().err


# Input capacitance
def test_committed_pin_capacitances_are_read():
    for corner in ("tt", "ss"):
        values = liberty_fed.pin_capacitances(liberty_fed.corner_liberty(corner), cmp.main_cell(), ("INP", "INN"))
        print(f"{corner}: {values}")
        assert all(2e-15 < value < 20e-15 for value in values.values())


@pytest.mark.parametrize("change,message", [
    (("pin (INN)", "pin (INX)"), "groups pin (INN)"),
    (("capacitance : 0.008;", ""), "0 capacitance attributes"),
    (("capacitance : 0.008;", "capacitance : 0.008;\n      capacitance : 0.009;"), "2 capacitance attributes"),
    (("capacitance : 0.008;", "capacitance : eight;"), "is not a number"),
    (("capacitance : 0.008;", "capacitance : 0;"), "is not above zero"),
])
def test_garbled_pin_capacitance_fails(tmp_path, change, message):
    text = liberty_text()
    assert change[0] in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(liberty_fed.ArcError, match=re.escape(message)):
        liberty_fed.pin_capacitances(path, "zi_cmp_ms", ("INP", "INN"))


@pytest.mark.parametrize("liberty,simulated,past", [
    (1.34, 1.0, False), (1.36, 1.0, True), (1.0, 1.34, False), (1.0, 1.36, True),
])
def test_factor_just_past_limit_either_way(liberty, simulated, past):
    value = liberty_fed.factor(liberty * 1e-15, simulated * 1e-15)
    print(f"Liberty {liberty} fF, ngspice {simulated} fF: factor {value:.3f}")
    assert (value > 1.35) == past


def test_factor_of_nothing_fails():
    with pytest.raises(liberty_fed.ArcError):
        liberty_fed.factor(0.0, 1e-15)


@pytest.mark.parametrize("change", [
    ("c_inp_track_p50 = 8e-15\n", ""),
    ("c_inp_track_p50 = 8e-15", "c_inp_track_p50 = -8e-15"),
    ("c_inp_track_p50 = 8e-15", "c_inp_track_p50 = nan"),
])
def test_garbled_cap_log_fails(change):
    log = "c_inp_track_p50 = 8e-15\nc_inn_track_p50 = 6e-15\ni_inp_track_p50 = -2e-6\n"
    assert liberty_fed.log_figures(log, ["c_inp_track_p50", "c_inn_track_p50"], "log")["c_inn_track_p50"] == 6e-15
    assert liberty_fed.log_figures(log, ["i_inp_track_p50"], "log", positive=False)["i_inp_track_p50"] == -2e-6
    with pytest.raises(liberty_fed.ArcError):
        liberty_fed.log_figures(log.replace(*change), ["c_inp_track_p50", "c_inn_track_p50"], "log")


def test_stand_in_capacitors_by_hand(tmp_path, capsys):
    print("stand-in inputs of 8 fF (with 50 uS beside it) and 6 fF")
    code, figures = run_fed(tmp_path, capsys, liberty_text(), command="cap")
    assert code == 0
    assert figures["inp_least_ff"] == pytest.approx(8.0, rel=1e-3)
    assert figures["inp_greatest_ff"] == pytest.approx(8.0, rel=1e-3)
    assert figures["inn_least_ff"] == pytest.approx(6.0, rel=1e-3)
    assert figures["cap_factor"] == pytest.approx(1.0, rel=1e-3)

    # 50 uS at the input level, vcc - 1.25 V -+ 25 mV, and no current into INN
    common = 3.3 - cmp.LEVELS.input_cm
    assert figures["inp_current_least_ua"] == pytest.approx(50 * (common - 0.025), rel=1e-3)
    assert figures["inp_current_greatest_ua"] == pytest.approx(50 * (common + 0.025), rel=1e-3)
    assert figures["inn_current_greatest_ua"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("cap_inp,cap_inn", [(11e-15, 6e-15), (8e-15, 4.3e-15)])
def test_stand_in_with_wrong_capacitance_misses(tmp_path, capsys, cap_inp, cap_inn):
    print(f"Liberty INP {cap_inp * 1e15:g} fF, INN {cap_inn * 1e15:g} fF against 8 and 6 fF")
    code, figures = run_fed(tmp_path, capsys, liberty_text(cap_inp=cap_inp, cap_inn=cap_inn), command="cap")
    assert code == 0
    assert figures["cap_factor"] > 1.35

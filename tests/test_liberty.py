# Characteriser and Liberty writer

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = "INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS"


def tcl(script):
    """Run Tcl with the characteriser loaded; return (ok, output)."""
    text = (f"source {ROOT / 'char' / 'corners.tcl'}\n"
            f"source {ROOT / 'char' / 'characterise.tcl'}\n"
            f"if {{[catch {{{script}}} result]}} {{ puts \"ERROR<$result>\" }} else {{ puts \"OK<$result>\" }}\n")
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    if "OK<" in output:
        return True, output.split("OK<", 1)[1].rsplit(">", 1)[0]
    return False, output


LOG = """
Circuit: * zi_cmp_ms CKP to Q
delay_rise          =  4.051744e-10 targ=  2.5e-09 trig=  2.1e-09
delay_rise = 4.051744e-10
delay_fall = 3.497507e-10
transition_rise = 3.656822e-11
transition_fall = 2.993235e-11
"""


def write(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


def test_figures_are_read(tmp_path):
    print("reading a clean log")
    ok, output = tcl(f"zi::char::arc_figures [zi::char::read_figures {write(tmp_path, LOG)}]")
    assert ok, output
    figures = dict(zip(output.split()[::2], map(float, output.split()[1::2])))
    assert figures["delay_rise"] == pytest.approx(0.4051744)
    assert figures["transition_fall"] == pytest.approx(0.02993235)


def test_missing_log_fails(tmp_path):
    ok, output = tcl(f"zi::char::read_figures {tmp_path / 'none.log'}")
    assert not ok and "no ngspice log" in output


@pytest.mark.parametrize("text", [
    LOG + "Error: measure  delay_fall  trig(TARG) : out of interval\n",
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 5.25e-10\n",
    LOG + "tran simulation(s) aborted\n",
    "Circuit: * nothing measured\n",
])
def test_garbled_or_failed_log_fails(tmp_path, text):
    ok, output = tcl(f"zi::char::read_figures {write(tmp_path, text)}")
    assert not ok, output


def test_missing_arc_figure_fails(tmp_path):
    text = LOG.replace("delay_fall = 3.497507e-10\n", "")
    text = text.replace("delay_rise          =", "delay_rise =")
    ok, output = tcl(f"zi::char::arc_figures [zi::char::read_figures {write(tmp_path, text)}]")
    assert not ok and "delay_fall" in output


@pytest.mark.parametrize("value", ["-7.48854e-10", "0"])
def test_delay_just_past_zero_fails(tmp_path, value):
    text = LOG.replace("delay_rise = 4.051744e-10", f"delay_rise = {value}")
    ok, output = tcl(f"zi::char::arc_figures [zi::char::read_figures {write(tmp_path, text)}]")
    assert not ok and "not positive" in output


def test_pin_capacitance_by_hand():
    # 2 fF over 0.1 V on each ramp, with 1 uA and 0.5 uA of DC over the 0.31 ns window
    window = 0.31e-9
    rise = 2e-15 * 0.1 + 1e-6 * window
    fall = -2e-15 * 0.1 + 0.5e-6 * window
    figures = f"rise {rise} fall {fall} high 1e-6 low 0.5e-6 swing 0.1"
    ok, output = tcl(f"zi::char::pin_capacitance {{{figures}}} INP")
    assert ok, output
    assert float(output) == pytest.approx(0.002, rel=1e-6)


def test_pin_without_swing_fails():
    ok, output = tcl("zi::char::pin_capacitance {rise 1e-16 fall -1e-16 high 0 low 0 swing 0} INP")
    assert not ok and "no swing" in output


def test_unknown_corner_fails():
    ok, output = tcl("zi::char::corner nokit")
    assert not ok and "unknown corner" in output


# Fixtures and decks
def small_case(tmp_path, old=None, new=""):
    """The small sign-off case, with OLD replaced by NEW."""
    text = (CASES / "toml" / "small.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "small.toml"
    path.write_text(text)
    return path


def test_fixture_of_each_comparator():
    print("fixtures of both comparators in signoff/zi_lib.toml")
    ok, output = tcl("list [zi::char::fixture zi_cmp_ms] [zi::char::fixture zi_cmp_ref]")
    assert ok, output
    ok, main = tcl(f"dict get [lindex {{{output}}} 0] cells")
    assert main == "zi_cmp_bias"
    ok, reference = tcl(f"list [dict get [lindex {{{output}}} 1] cells] [dict get [lindex {{{output}}} 1] lines]")
    assert reference == "{} {{iibt VCC IBT 100u}}"


@pytest.mark.parametrize("old,new,message", [
    ('fixture = "xbias IBT IBK VCC VSS zi_cmp_bias"\n', "", "has no fixture"),
    ("zi_cmp_bias\"\n", "nokit_bias\"\n", "names no library cell"),
    ("IBT IBK VCC VSS zi_cmp_bias", "IBT IBK VCC VSS zi_cmp_ms", "instantiates the cell itself"),
])
def test_wrong_fixture_fails(tmp_path, old, new, message):
    print(f"fixture with {old.strip()!r} as {new.strip()!r}")
    path = small_case(tmp_path, old, new)
    ok, output = tcl(f"set zi::char::library_file {path}\nzi::char::fixture zi_cmp_ms")
    assert not ok and message in output


def test_fixture_must_reach_every_bias_pin(tmp_path):
    print("a fixture that feeds IBT alone")
    path = small_case(tmp_path, "xbias IBT IBK VCC VSS zi_cmp_bias", "iibt VCC IBT 100u")
    ok, output = tcl(f"set zi::char::library_file {path}\n"
                     f"zi::char::fixture_setup zi_cmp_ms {{{PORTS}}} {tmp_path / 'zi_cmp_ms.spice'}")
    assert not ok and "does not reach its bias pin IBK" in output


def test_current_without_its_pin_fails(tmp_path):
    print("zi_cmp_ms intent against a netlist without IBK")
    ok, output = tcl(f"set zi::char::library_file {small_case(tmp_path)}\n"
                     f"zi::char::fixture_setup zi_cmp_ms {{{PORTS.replace(' IBK', '')}}} "
                     f"{tmp_path / 'zi_cmp_ms.spice'}")
    assert not ok and "feeds IBK, which the netlist lacks" in output


def test_fixture_needs_the_bias_netlist(tmp_path):
    print("the bias cell's extracted netlist beside the comparator's, missing and then there")
    script = (f"set zi::char::library_file {small_case(tmp_path)}\n"
              f"zi::char::fixture_setup zi_cmp_ms {{{PORTS}}} {tmp_path / 'zi_cmp_ms.spice'}")
    ok, output = tcl(script)
    assert not ok and "zi_cmp_bias.spice of zi_cmp_bias" in output and "run signoff extract first" in output
    (tmp_path / "zi_cmp_bias.spice").write_text(".subckt zi_cmp_bias IBT IBK VCC VSS\n.ends\n")
    ok, output = tcl(script)
    assert ok, output
    ok, includes = tcl(f"dict get {{{output}}} includes")
    assert includes == str(tmp_path / "zi_cmp_bias.spice")


def test_deck_head_places_the_fixture():
    print("deck head with the bias cell's netlist and instance")
    setup = (f"cell zi_cmp_ms corner tt netlist NETLIST ports {{{PORTS}}} levels {{}} "
             "fixture {{xbias IBT IBK VCC VSS zi_cmp_bias}} includes BIAS")
    ok, output = tcl(f"zi::char::deck_head {{{setup}}} title")
    assert ok, output
    lines = output.splitlines()
    assert [line for line in lines if line.startswith(".include")] == [".include NETLIST", ".include BIAS"]
    assert lines[-1] == "xbias IBT IBK VCC VSS zi_cmp_bias"
    assert not [line for line in lines if line.startswith("I")]


@pytest.mark.parametrize("name,make", [
    ("zi_cmp_ms_tt_cap_INN_high", "capacitance_deck $setup INN high"),
    ("zi_cmp_ms_tt_arc_0.04_0.002", "arc_deck $setup 0.04 0.002"),
    ("zi_cmp_ms_ss_cap_CKP_against", "capacitance_deck $setup CKP against"),
])
def test_decks_keep_their_text(name, make):
    print(f"{name} from the levels and corners of the small sign-off case")
    corner = name.split("_")[3]
    script = (f"set zi::char::library_file {CASES / 'toml' / 'small.toml'}\n"
              "set zi::char::pdk_root PDK\n"
              f"set setup [dict create cell zi_cmp_ms corner {corner} netlist NETLIST ports {{{PORTS}}} "
              "fixture [dict get [zi::char::fixture zi_cmp_ms] lines] includes BIAS "
              "levels [zi::char::levels zi_cmp_ms]]\n"
              f"zi::char::{make}")
    ok, output = tcl(script)
    assert ok, output
    assert output + "\n" == (CASES / "char" / f"{name}.sp").read_text()


def test_middle_of_table_is_read(tmp_path):
    liberty = tmp_path / "x.lib"
    liberty.write_text("""library (x) {
  cell (zi_cell) {
    pin (Q) {
      timing () {
        cell_rise (t) {
          values ( \\
            "0.1, 0.2, 0.3", \\
            "0.4, 0.5, 0.6", \\
            "0.7, 0.8, 0.9" \\
          );
        }
        cell_fall (t) {
          values ( \\
            "0.9, 0.8, 0.7", \\
            "0.6, 0.45, 0.4", \\
            "0.3, 0.2, 0.1" \\
          );
        }
      }
    }
  }
}
""")
    script = (f"source {ROOT / 'tcl' / 'zi' / 'views.tcl'}\n"
              f"puts \"MIDDLE<[zi::liberty_middle {liberty} zi_cell Q cell_rise] "
              f"[zi::liberty_middle {liberty} zi_cell Q cell_fall]>\"\n"
              f"if {{[catch {{zi::liberty_middle {liberty} zi_other Q cell_rise}} message]}} "
              f"{{ puts \"MISSING<$message>\" }}\n")
    text = f"namespace eval zi {{ variable root {ROOT} }}\n{script}"
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    middle = result.stdout.split("MIDDLE<", 1)[1].split(">", 1)[0].split()
    assert middle == ["0.5", "0.45"]
    assert "no cell_rise table of zi_other/Q" in result.stdout

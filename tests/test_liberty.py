# Characteriser and Liberty writer

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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

# Bias cell generator, its views and its abutment with zi_cmp_ms

import re

import pytest

from conftest import ROOT, run_magic
from test_generator_args import built_in_magic, run_tclsh, tclsh_results

# Ends of each range of zi::bias_intent, and a value just past each end
ENDS = [
    ("-unit", "5u", "10u", "4.995u", "10.01u"),
    ("-nx", "2", "10", "1", "11"),
]

# Calls that must stop with one line naming an argument
CASES = [
    ("-unit abc", "-unit"),
    ("-unit", "-unit"),
    ("-nx 2.5", "-nx"),
    ("-colour red", "-colour"),
    ("-nx 4 -nx 6", "-nx"),
    ("-unit 7.5u", "-unit"),
    ("8", "8"),
]

# Range ends that are built in Magic
BUILT_ENDS = ["-unit 5u -nx 2", "-unit 5u -nx 10", "-unit 10u -nx 2", "-unit 10u -nx 10"]


def bias_errors(calls):
    """Error line of each zi::bias_intent call, or None where it returns."""
    return tclsh_results([f"zi::bias_intent {call}" for call in calls])


def lef_pins(path):
    """Size and pin rectangles of a LEF macro, in um."""
    text = path.read_text()
    size = tuple(float(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    pins = {}
    for name, body in re.findall(r"PIN (\w+)(.*?)END \1", text, re.S):
        pins[name] = [tuple(float(value) for value in rect)
                      for rect in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]
    return size, pins


def test_range_ends():
    print("each range of zi::bias_intent at its ends and just past them")
    calls, expected = [], []
    for flag, low, high, below, above in ENDS:
        calls += [f"{flag} {low}", f"{flag} {high}", f"{flag} {below}", f"{flag} {above}"]
        expected += [None, None, flag, flag]
    for call, flag, error in zip(calls, expected, bias_errors(calls)):
        print(f"  zi::bias_intent {call}: {error or 'returns'}")
        if flag is None:
            assert error is None, f"{call}: {error}"
        else:
            assert error is not None and error.startswith("zi::bias_intent: ") and flag in error, error


@pytest.mark.parametrize("call,argument", CASES)
def test_bad_argument_stops_intent(call, argument):
    print(f"zi::bias_intent {call}")
    error, = bias_errors([call])
    assert error is not None, f"{call} returned"
    assert error.startswith("zi::bias_intent: ") and argument in error, error


def test_outputs_follow_comparator_intent():
    print("the outputs are whole units of the currents that zi_cmp_ms takes")
    code, output = run_tclsh(
        "set intent [zi::bias_intent]\n"
        "set served [zi::library_intent zi_cmp_ms]\n"
        'puts "<[dict get $intent currents]|[dict get $served currents]>"\n'
        "foreach device [dict get $intent devices] {\n"
        '    puts "D [dict get $device name] [dict get $device type] [dict get $device params]"\n'
        "}\n")
    assert code == 0, output
    ours, theirs = output.split("<", 1)[1].split(">", 1)[0].split("|")
    assert ours == theirs == "IBT 100e-6 IBK 10e-6"
    devices = {line.split()[1]: line.split()[2:] for line in output.splitlines() if line.startswith("D ")}
    print(f"  {len(devices)} devices")
    assert devices["MPIBT"][0] == "sg13_hv_pmos" and "ng 10" in " ".join(devices["MPIBT"])
    assert devices["MPIBK"][0] == "sg13_hv_pmos" and "ng 1" in " ".join(devices["MPIBK"])
    assert not [name for name, words in devices.items() if words[0].startswith("sg13_lv_")]


def test_range_ends_build(tmp_path):
    print(f"building zi::bias at {len(BUILT_ENDS)} range ends in one Magic run")
    calls = ["zi::cmp -ibias 2.0m -ikeep 100u", *(f"zi::bias {call}" for call in BUILT_ENDS)]
    failed = built_in_magic(calls, tmp_path)
    assert not failed, failed


def test_bad_call_leaves_no_cell(tmp_path):
    print("zi::bias -nx 11 stops before drawing")
    output = run_magic('if {[catch {zi::bias -nx 11} message]} { puts "CAUGHT<$message>" }\n'
                       'puts "CELLS<[lsort [cellname list allcells]]>"', tmp_path)
    caught = output.split("CAUGHT<", 1)[1].split(">\n", 1)[0]
    assert caught.startswith("zi::bias: ") and "-nx" in caught, caught
    cells = output.split("CELLS<", 1)[1].split(">", 1)[0].split()
    assert "zi_cmp_bias" not in cells and "zi_cmp_ms" not in cells


def test_committed_pins_meet_by_abutment():
    print("zi_cmp_bias placed west of zi_cmp_ms meets its IBT and IBK pins")
    (bias_width, bias_height), bias = lef_pins(ROOT / "views/lef/zi_cmp_bias.lef")
    (_, comparator_height), comparator = lef_pins(ROOT / "views/lef/zi_cmp_ms.lef")
    assert bias_height % 3.78 == pytest.approx(0, abs=1e-6) or bias_height % 3.78 == pytest.approx(3.78)
    for pin in ("IBT", "IBK"):
        ours = [rect for rect in bias[pin] if rect[2] == pytest.approx(bias_width)]
        theirs = [rect for rect in comparator[pin] if rect[0] == pytest.approx(0)]
        print(f"  {pin}: {ours} against {theirs}")
        assert len(ours) == 1 and len(theirs) == 1
        assert ours[0][1] == pytest.approx(theirs[0][1]) and ours[0][3] == pytest.approx(theirs[0][3])
    assert bias["VCC"] and all(rect for rect in bias["VCC"])
    assert "LAYER Metal3" in (ROOT / "views/lef/zi_cmp_bias.lef").read_text().split("PIN VCC", 1)[1].split("END VCC")[0]


def test_abutted_pair_passes_drc_and_lvs(tmp_path):
    print("zi_cmp_bias abutted to zi_cmp_ms: the kit's DRC and LVS of the pair")
    import os
    import subprocess
    for cell in ("zi_cmp_ms", "zi_cmp_bias"):
        assert (ROOT / "build/gds" / f"{cell}.gds").is_file(), "make cells first"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    written = subprocess.run(["klayout", "-zz", "-rd", "gds=build/gds", "-rd", "views=views", "-rd", "out=build/pair",
                              "-r", "klayout/bias_pair.py"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=120)
    print(written.stdout + written.stderr)
    assert written.returncode == 0
    result = subprocess.run(["signoff", "run", "tests/cases/bias_pair.toml", "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:])
    assert result.returncode == 0
    assert re.search(r"^PASS\s+drc\b", result.stdout, re.M), result.stdout
    assert re.search(r"^PASS\s+lvs\b", result.stdout, re.M), result.stdout
    assert "FAIL" not in result.stdout

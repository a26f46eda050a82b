# Wiring capacitance per net

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import wiring  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B VCC VSS
X0 a_int b_int VSS rppd l=1.08u w=1u
XQ1 a_int B L_m VSS npn13g2 nx=1
Cw0 a_int VSS 2e-15
Cw1 a_int l_m 1.5f
Cw2 l_m VSS 3.0e-15
Cw3 B VCC
+ 0.25f
Cw4 l_m VCC 0
Rfloat0 net_1 0 1e15
.ends cell
"""

CDL = """.SUBCKT cell A B VCC VSS
XQ1 a_int B L_m VSS npn13G2 Nx=1
XR1 a_int b_int VSS rppd w=1u l=1.08u m=1 b=0
XR2 b_int other VSS rppd w=1u l=1.08u m=1 b=0
.ENDS
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_sums_every_capacitor_on_each_net(tmp_path):
    print("summing capacitors per net, coupling counted on both nets")
    totals = wiring.net_capacitance(write(tmp_path, EXTRACTED))
    assert totals["a_int"] == pytest.approx(3.5e-15, rel=1e-9, abs=0)
    assert totals["l_m"] == pytest.approx(4.5e-15, rel=1e-9, abs=0)
    assert totals["b"] == pytest.approx(0.25e-15, rel=1e-9, abs=0)
    assert totals["vcc"] == pytest.approx(0.25e-15, rel=1e-9, abs=0)
    assert "net_1" not in totals


def test_schematic_nets_get_their_sum_to_vss(tmp_path):
    print("adding the sums to the schematic, matching names in any case")
    totals = wiring.net_capacitance(write(tmp_path, EXTRACTED))
    text, count = wiring.with_layout_wiring(CDL, totals)
    added = [line for line in text.splitlines() if line.startswith("Cw_")]
    assert added == ["Cw_B B VSS 2.5e-16", "Cw_a_int a_int VSS 3.5e-15", "Cw_L_m L_m VSS 4.5e-15"]
    assert count == 3
    assert text.index("Cw_L_m") < text.index(".ENDS")


def test_net_without_match_gets_none(tmp_path):
    print("leaving a schematic net that the layout does not name without wiring")
    totals = wiring.net_capacitance(write(tmp_path, EXTRACTED))
    text, _ = wiring.with_layout_wiring(CDL, totals)
    assert "Cw_other" not in text
    assert "Cw_VCC" not in text and "Cw_VSS" not in text


@pytest.mark.parametrize("value,accepted", [("1e-9", True), ("1.0001e-9", False),
                                            ("0", True), ("-1e-18", False)])
def test_value_just_past_each_limit(tmp_path, value, accepted):
    print(f"capacitor of {value} F")
    path = write(tmp_path, f".subckt c a VSS\nC1 a VSS {value}\n.ends\n")
    if accepted:
        assert wiring.net_capacitance(path)["a"] == pytest.approx(float(value), rel=1e-9, abs=0)
    else:
        with pytest.raises(wiring.WiringError):
            wiring.net_capacitance(path)


def test_missing_netlist_raises(tmp_path):
    print("reading an extracted netlist that does not exist")
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", [
    "",
    ".subckt c a VSS\nX0 a VSS VSS rppd l=1u w=1u\n.ends\n",
    ".subckt c a VSS\nC1 a VSS garbled\n.ends\n",
    ".subckt c a VSS\nC1 a VSS\n.ends\n",
    ".subckt c a VSS\nC1 a VSS w=2f\n.ends\n",
    "+ 1f\n.subckt c a VSS\nC1 a VSS 1f\n.ends\n",
])
def test_garbled_netlist_raises(tmp_path, text):
    print(f"reading a garbled netlist of {len(text)} characters")
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(write(tmp_path, text))


@pytest.mark.parametrize("text,farad", [("2.5f", 2.5e-15), ("3p", 3e-12), ("1meg", 1e6),
                                        ("4.7e-15", 4.7e-15), ("1.5fF", 1.5e-15)])
def test_spice_numbers(text, farad):
    print(f"parsing {text}")
    assert wiring.number(text) == pytest.approx(farad, rel=1e-9, abs=0)


def test_sizes_match_across_cdl_and_extraction(tmp_path):
    print("holding an extraction to its intent by device sizes")
    cdl = "XQ1 c b e VSS npn13G2 Nx=1\nXR1 a b VSS rppd w=1u l=1.08u m=1 b=0\n"
    same = "XQ7 c b e VSS npn13g2 nx=1\nX0 a b VSS rppd l=1.08u w=1u\n"
    longer = "XQ7 c b e VSS npn13g2 nx=1\nX0 a b VSS rppd l=1.1u w=1u\n"
    assert wiring.device_sizes(cdl) == wiring.device_sizes(same)
    assert wiring.device_sizes(cdl) != wiring.device_sizes(longer)


def test_sizes_count_mos_by_total_width(tmp_path):
    print("holding extracted MOS fingers to the CDL's total width")
    cdl = "XMP1 t g VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4 m=1\n"
    fingers = "".join(f"X{index} t g VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u\n"
                      for index in range(4))
    narrower = "".join(f"X{index} t g VDD VDD sg13_lv_pmos w=2u l=0.26u\n" for index in range(3))
    longer = "".join(f"X{index} t g VDD VDD sg13_lv_pmos w=2u l=0.3u\n" for index in range(4))
    assert wiring.device_sizes(cdl) == wiring.device_sizes(fingers)
    assert wiring.device_sizes(cdl) != wiring.device_sizes(narrower)
    assert wiring.device_sizes(cdl) != wiring.device_sizes(longer)


# MOS fingers as drawn
CASES = Path(__file__).resolve().parent / "cases" / "study"


def test_extracted_fingers_match_the_intent():
    print("output-stage MOS of zi_cmp_ms, CDL against Magic's extraction")
    intent = (CASES / "output_intent.cdl").read_text()
    extracted = (CASES / "output_extracted.spice").read_text()
    assert wiring.size_differences(intent, extracted) == []


@pytest.mark.parametrize("side", ["intent", "extracted"])
def test_one_finger_more_is_found(side):
    print(f"one pb_o finger more in the {side} netlist")
    intent = (CASES / "output_intent.cdl").read_text()
    extracted = (CASES / "output_extracted.spice").read_text()
    finger = "X99 t_o pb_o VDD VDD sg13_lv_pmos w=2u l=0.26u\n"
    if side == "intent":
        intent += finger
    else:
        extracted += finger
    differences = wiring.size_differences(intent, extracted)
    print(differences)
    expected = "7 in the intent, 6 extracted" if side == "intent" else "6 in the intent, 7 extracted"
    assert len(differences) == 1 and differences[0].endswith(expected)


def test_fingers_of_another_width_are_found():
    print("four 2 um fingers against two 4 um fingers of the same total width")
    intent = "XMP1 t g VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4 m=1\n"
    wider = "".join(f"X{index} t g VDD VDD sg13_lv_pmos w=4u l=0.26u\n" for index in range(2))
    assert len(wiring.size_differences(intent, wider)) == 2


def test_multiplier_counts_fingers():
    print("a CDL device with m=2 and ng=2 against four extracted fingers")
    intent = "XMP1 t g VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 m=2\n"
    fingers = "".join(f"X{index} t g VDD VDD sg13_lv_pmos w=2u l=0.26u\n" for index in range(4))
    assert wiring.size_differences(intent, fingers) == []


@pytest.mark.parametrize("line", ["X1 t g VDD VDD sg13_lv_pmos w=2u l=0.26x.u\n",
                                  "X1 t g VDD VDD sg13_lv_pmos l=0.26u\n",
                                  "X1 t g VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1.5\n"])
def test_garbled_mos_fails(line):
    print(f"device line {line.strip()!r}")
    with pytest.raises(wiring.WiringError):
        wiring.device_sizes(line)

# Largest-VCE decks

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cmp  # noqa: E402
import vce_deck  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

# Times of the stand-ins, in ps: the middle of the slave's track phase, the middle of
# the last clocked period, and 100 ps after the end of the master's track phase
START = vce_deck.MASTER_TRACK + vce_deck.SLAVE_TRACK
SLAVE = round((vce_deck.MASTER_TRACK + vce_deck.SLAVE_TRACK / 2) * 1e12)
LAST = round((START + (vce_deck.PERIODS - 0.5) * vce_deck.PERIOD) * 1e12)
AFTER = round((vce_deck.MASTER_TRACK + 100e-12) * 1e12)


def spike(at, base, peak):
    return f"PWL(0 {base} {at - 20}p {base} {at}p {peak} {at + 20}p {base})"


# Stand-in cells whose inner nets follow PWL sources, so every maximum is known.
# Device d1 peaks at 1.2 V in the slave's track phase and d2 at 1.4 V in the last
# clocked period, and the tail holds 1.1 V with a spike of 1.9 V just before 100 ps
# and one of 1.5 V just after. The latch VBE is 0.8 V up to the end of the master's
# track phase and 0.7 V after it. The three zi_cmp_ms instances set V(IBK) to 0, 0.5
# and 1 V, so K1 (VCE = V(IBK)) peaks in the last instance and K2 (VCE = VCC - V(IBK))
# in the first.
STAND_IN = f"""
.subckt {{cell}} INP INN CKP CKN QP QN IBT {{ibk}} VCC VSS
Vd1 n1 VSS {spike(SLAVE, 0.3, 1.2)}
Vd2 n2 VSS {spike(LAST, 0.3, 1.4)}
Vtail tail VSS PWL(0 1.1 90p 1.1 99.5p 1.9 99.9p 1.1 100.1p 1.1 100.5p 1.5 101p 1.1)
Vop op_m VSS PWL(0 3.3 {AFTER}p 3.3 {AFTER + 100}p 2.9)
Von on_m VSS PWL(0 2.95 {AFTER}p 2.95 {AFTER + 100}p 3.2)
Vl L_m VSS 2.5
Rt IBT VSS 1k
Rqp QP VSS 1k
Rqn QN VSS 1k
{{keep}}
.ends
"""
KEEP = "Rk IBK VSS 100k\nEk k VSS IBK VSS 1"


def fake_devices(order, keep):
    devices = [
        {"name": "D1", "type": "npn13G2", "group": "input", "nets": {"c": "n1", "e": "VSS"}},
        {"name": "D2", "type": "npn13G2", "group": "input", "nets": {"c": "n2", "e": "VSS"}},
        {"name": "QT", "type": "npn13G2", "group": "tail", "nets": {"c": "tail", "e": "VSS"}},
        {"name": "RL", "type": "rppd", "group": "load", "nets": {"1": "VCC", "2": "op_m"}},
    ]
    if keep:
        devices += [
            {"name": "K1", "type": "npn13G2", "group": "bias", "nets": {"c": "k", "e": "VSS"}},
            {"name": "K2", "type": "npn13G2", "group": "keepalive", "nets": {"c": "VCC", "e": "IBK"}},
        ]
    return devices if order == "forward" else devices[::-1]


def stand_in_intent(cell, ports, devices):
    """Intent of a stand-in cell at ikeep 100 uA, with IBK 10 uA where it has the pin."""
    currents = {"IBT": 100e-6, **({"IBK": 10e-6} if "IBK" in ports else {})}
    return cmp.Intent("stand-in", cell, ports, currents, {"ikeep": 100e-6}, devices, "")


def simulate(deck, folder, vcc, corner="tt", cells=""):
    """Run a sign-off deck in ngspice as sign-off does, with models, cells, .param vcc, vdd and .temp."""
    found = cmp.CORNERS[corner]
    title, body = deck.split("\n", 1)
    text = (f"{title}\n.lib cornerHBT.lib hbt_{found.hbt}\n.lib cornerRES.lib res_{found.res}\n"
            f".lib cornerMOSlv.lib mos_{found.process}\n"
            f"{cells}\n.param vcc={vcc} vdd={found.vdd}\n.temp {found.temp}\n{body}")
    log = cmp.run(text, folder, timeout=600)
    return {name: float(value) for name, value in FIGURE.findall(log)}


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_maxima_of_stand_in_ref(tmp_path, order):
    print(f"largest VCE of a stand-in zi_cmp_ref, devices in {order} order")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "VCC", "VSS"]
    deck = vce_deck.deck(stand_in_intent("zi_cmp_ref", ports, fake_devices(order, keep=False)))
    cells = STAND_IN.format(cell="zi_cmp_ref", ibk="", keep="")
    figures = simulate(deck, tmp_path / "run", 3.3, cells=cells)
    print(figures)
    assert figures["vce_input"] == pytest.approx(1.4, abs=2e-3)
    assert figures["vce_tail"] == pytest.approx(1.5, abs=2e-3)
    assert figures["vce_max"] == pytest.approx(1.5, abs=2e-3)
    assert figures["vbe_latch_ref"] == pytest.approx(0.8, abs=2e-3)
    assert "vce_keepalive" not in figures


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_maxima_across_instances(tmp_path, order):
    print(f"largest VCE over three stand-in zi_cmp_ms instances, devices in {order} order")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "IBK", "VCC", "VSS"]
    deck = vce_deck.deck(stand_in_intent("zi_cmp_ms", ports, fake_devices(order, keep=True)))
    cells = STAND_IN.format(cell="zi_cmp_ms", ibk="IBK", keep=KEEP)
    figures = simulate(deck, tmp_path / "run", 3.0, cells=cells)
    print(figures)

    assert figures["vce_bias"] == pytest.approx(1.0, abs=2e-3)
    assert figures["vce_keepalive"] == pytest.approx(3.0, abs=2e-3)
    assert figures["vce_max"] == pytest.approx(3.0, abs=2e-3)
    assert figures["vce_tail"] == pytest.approx(1.5, abs=2e-3)
    for instance in ("i0", "i50", "i100"):
        assert figures[f"vbe_latch_{instance}"] == pytest.approx(0.8, abs=2e-3)


def test_vce_just_past_limit(tmp_path):
    print("largest VCE of a stand-in zi_cmp_ref whose d2 reaches 1.601 V in the last clocked period")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "VCC", "VSS"]
    deck = vce_deck.deck(stand_in_intent("zi_cmp_ref", ports, fake_devices("forward", keep=False)))
    cells = STAND_IN.format(cell="zi_cmp_ref", ibk="", keep="").replace(spike(LAST, 0.3, 1.4), spike(LAST, 0.3, 1.601))
    figures = simulate(deck, tmp_path / "run", 3.3, cells=cells)
    print(figures)
    assert figures["vce_max"] == pytest.approx(1.601, abs=2e-4)
    assert figures["vce_max"] > 1.6


GATE_STAND_IN = f"""
.subckt zi_cmp_ref INP INN CKP CKN QP QN IBT VCC VSS
Vd1 n1 VSS 0.5
Vg1 g1 VSS PWL(0 0.6 90p 0.6 99.5p 1.5 99.9p 0.6 {SLAVE - 20}p 0.6 {SLAVE}p 1.1 {SLAVE + 20}p 0.6)
Vg2 g2 VSS {spike(LAST, 0.6, 1.25)}
Vop op_m VSS 3.3
Von on_m VSS 2.95
Vl L_m VSS 2.5
Rt IBT VSS 1k
Rqp QP VSS 1k
Rqn QN VSS 1k
.ends
"""


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_gate_maximum(tmp_path, order):
    print(f"highest gate voltage of a stand-in cell, gates in {order} order")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "VCC", "VSS"]
    devices = [
        {"name": "D1", "type": "npn13G2", "group": "input", "nets": {"c": "n1", "e": "VSS"}},
        {"name": "M1", "type": "sg13_lv_pmos", "group": "cmos", "nets": {"d": "x", "g": "g1", "s": "y", "b": "VDD"}},
        {"name": "M2", "type": "sg13_lv_nmos", "group": "cmos", "nets": {"d": "x", "g": "g2", "s": "VSS", "b": "VSS"}},
        {"name": "M3", "type": "sg13_lv_nmos", "group": "cmos", "nets": {"d": "x", "g": "g1", "s": "VSS", "b": "VSS"}},
    ]
    if order == "reverse":
        devices = devices[::-1]
    deck = vce_deck.deck(stand_in_intent("zi_cmp_ref", ports, devices))
    assert deck.count("let gate_g1_ref") == 1
    figures = simulate(deck, tmp_path / "run", 3.3, cells=GATE_STAND_IN)
    print(figures)
    assert figures["gate_max"] == pytest.approx(1.25, abs=2e-3)


def test_gate_without_net_is_refused():
    devices = [{"name": "D1", "type": "npn13G2", "group": "input", "nets": {"c": "n1", "e": "VSS"}},
               {"name": "M1", "type": "sg13_lv_nmos", "group": "cmos", "nets": {"d": "x", "s": "VSS"}}]
    with pytest.raises(vce_deck.DeckError):
        vce_deck.deck(stand_in_intent("zi_cmp_ref", ["INP", "VCC", "VSS"], devices))


def test_committed_decks_match_generator(tmp_path):
    print("regenerating vce_ms.sp and vce_ref.sp")
    for cell in cmp.comparator_cells():
        fresh = vce_deck.write(cell, tmp_path)
        committed = ROOT / "bench" / fresh.name
        assert committed.read_text() == fresh.read_text(), f"{committed} is stale"


@pytest.mark.parametrize("name", ["vce_ms.sp", "vce_ref.sp"])
def test_deck_follows_sign_off_rules(name):
    print(f"checking the form of {name}")
    text = (ROOT / "bench" / name).read_text()
    lines = text.splitlines()
    assert not lines[0].startswith("*") and lines[0].strip()
    assert lines[1].startswith("* Generated by python3 bench/vce_deck.py")
    lowered = text.lower()
    for forbidden in (".lib", ".include", ".param", ".temp", ".subckt"):
        assert forbidden not in lowered
    cell = "zi_cmp_ms" if name == "vce_ms.sp" else "zi_cmp_ref"
    instances = [line for line in lines if line.startswith("xdut_")]
    found = cmp.intent(cell)
    devices = found.devices
    assert len(instances) == len(vce_deck.instances(found))
    assert all(line.split()[-1] == cell for line in instances)
    npns = [device for device in devices if device["type"] == "npn13G2"]
    gates = vce_deck.gate_nets(devices)
    assert gates
    assert len([line for line in lines if "vecmax(" in line and "let gate_" not in line]) == len(npns) * len(instances)
    assert len([line for line in lines if line.startswith("let gate_") and "vecmax(" in line]) == len(gates) * len(instances)


def test_sequence_keeps_long_track_phases():
    print("checking the clock of vce_ms.sp: master track from the operating point, slave track, clocked")
    text = (ROOT / "bench" / "vce_ms.sp").read_text()
    clock = re.search(r"^Vckp CKP 0 PWL\((.*?)\)$", text, re.MULTILINE | re.DOTALL).group(1)
    words = clock.replace("+", " ").split()
    times = [float(word.rstrip("p")) * 1e-12 for word in words[0::2]]
    levels = words[1::2]
    assert levels[0] == "{vcc-0.45}"
    starts = [times[index - 1] for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    assert starts[:2] == pytest.approx([vce_deck.MASTER_TRACK, START])
    assert len(starts) == 1 + 2 * vce_deck.PERIODS
    assert vce_deck.SLAVE_TRACK >= 2e-9 and vce_deck.PERIODS >= 6
    stop = START + vce_deck.PERIODS * vce_deck.PERIOD
    assert re.search(rf"^tran \S+ {stop * 1e12:g}p 0 {vce_deck.PERIOD / 50 * 1e12:g}p$", text, re.MULTILINE)


def test_missing_net_voids_run(tmp_path):
    print("largest VCE of a stand-in zi_cmp_ref without its tail net")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "VCC", "VSS"]
    deck = vce_deck.deck(stand_in_intent("zi_cmp_ref", ports, fake_devices("forward", keep=False)))
    cells = STAND_IN.format(cell="zi_cmp_ref", ibk="", keep="").replace("Vtail tail", "Vtail other")

    # sign-off voids a run whose log holds an ngspice error, and so does the bench runner
    with pytest.raises(cmp.RunError) as failure:
        simulate(deck, tmp_path / "run", 3.3, cells=cells)
    figures = dict(FIGURE.findall(failure.value.log))
    print(failure.value, figures)
    assert "vce_tail" not in figures
    assert re.search(r"(?m)^Error: .*xdut_ref\.tail", failure.value.log)


def test_device_without_emitter_refused():
    print("refusing an npn without an emitter net")
    devices = [{"name": "Q1", "type": "npn13G2", "group": "input", "nets": {"c": "a", "b": "b"}}]
    with pytest.raises(vce_deck.DeckError):
        vce_deck.deck(stand_in_intent("zi_cmp_ref", ["VCC", "VSS"], devices))


def test_unknown_group_refused():
    print("refusing an npn of an unknown group")
    devices = [{"name": "Q1", "type": "npn13G2", "group": "mystery", "nets": {"c": "a", "e": "b"}}]
    with pytest.raises(vce_deck.DeckError):
        vce_deck.deck(stand_in_intent("zi_cmp_ref", ["VCC", "VSS"], devices))


def test_intent_without_npn_refused():
    print("refusing an intent without npn13G2")
    devices = [{"name": "R1", "type": "rppd", "group": "load", "nets": {"1": "a", "2": "b"}}]
    with pytest.raises(vce_deck.DeckError):
        vce_deck.deck(stand_in_intent("zi_cmp_ref", ["VCC", "VSS"], devices))


def test_keep_alive_without_ikeep_refused():
    print("refusing a cell that takes IBK but has no keep-alive current to sweep")
    devices = [{"name": "Q1", "type": "npn13G2", "group": "input", "nets": {"c": "a", "e": "b"}}]
    found = stand_in_intent("zi_cmp_ms", ["IBK", "VCC", "VSS"], devices)._replace(values={"ikeep": 0.0})
    with pytest.raises(cmp.BenchError):
        vce_deck.deck(found)


@pytest.mark.parametrize("ikeep,labels,currents", [
    (100e-6, ["i0", "i50", "i100"], ["0u", "5u", "10u"]),
    (60e-6, ["i0", "i30", "i60"], ["0u", "5u", "10u"]),
])
def test_instances_follow_the_intent_ikeep(ikeep, labels, currents):
    print(f"instances of a stand-in zi_cmp_ms built at ikeep {ikeep * 1e6:g} uA")
    ports = ["INP", "INN", "CKP", "CKN", "QP", "QN", "IBT", "IBK", "VCC", "VSS"]
    found = stand_in_intent("zi_cmp_ms", ports, fake_devices("forward", keep=True))._replace(values={"ikeep": ikeep})
    text = vce_deck.deck(found)
    assert [line.split()[0] for line in text.splitlines() if line.startswith("xdut_")] == [f"xdut_{label}"
                                                                                           for label in labels]
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Ibk_")] == currents


def test_tail_against_operating_point(tmp_path):
    print("comparing vce_tail of zi_cmp_ref at tt with .op runs of both tails")
    deck = (ROOT / "bench" / "vce_ref.sp").read_text()
    cells = f".include {ROOT / 'views/cdl/zi_cmp_ref.cdl'}"
    figures = simulate(deck, tmp_path / "tran", 3.3, cells=cells)
    print(figures)

    # operating points of the master tail while the master tracks 10 mV, and of the
    #   slave tail behind a decided master. The slave tail follows the higher slave
    #   input whether the slave tracks or latches, so a 0.2 V master input stands in
    #   for the held decision, which an operating point with the master latching
    #   would leave balanced.
    values = {}
    for phase, half, take in (("master", 0.005, "qtm"), ("slave", 0.1, "qts")):
        op = "\n".join([
            f"* zi_cmp_ref operating point, {phase} tail",
            ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerMOSlv.lib mos_tt",
            cells, ".temp 25",
            "Vcc VCC 0 3.3", "Vdd VDD 0 1.2", "Ibt VCC IBT 100u", "Vckp CKP 0 2.85", "Vckn CKN 0 2.45",
            f"Vinp INP 0 {2.05 + half}", f"Vinn INN 0 {2.05 - half}",
            "xdut INP INN CKP CKN QP QN Q IBT VCC VDD 0 zi_cmp_ref",
            ".control", "op",
            "let qtm = v(xdut.tail_m) - v(xdut.te_m)", "let qts = v(xdut.tail_s) - v(xdut.te_s)",
            f"print {take}", ".endc", ".end", ""])
        log = cmp.run(op, tmp_path / f"op_{phase}", timeout=300)
        values.update({name: float(value) for name, value in FIGURE.findall(log)})
    print(values)
    assert set(values) == {"qtm", "qts"}
    by_hand = max(values.values())
    assert 0.8 < by_hand < 1.4
    assert by_hand - 0.005 <= figures["vce_tail"] <= by_hand + 0.05

# Generator intent, deck header and the ngspice runner of the benches

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cmp  # noqa: E402

# Stand-in for ngspice: record the environment and deck, print LOG, write OUTPUT, exit with STATUS
FAKE = """#!/bin/sh
env > environment.txt
cp "$2" seen.sp
{action}
printf '%s\\n' "{log}"
exit {status}
"""


def fake_ngspice(tmp_path, monkeypatch, log="No. of Data Rows : 3", status=0, action="echo data > out.txt"):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(log=log, status=status, action=action))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def stand_in(**values):
    return cmp.Intent("stand-in", "zi_cmp_ms", ["IBT", "IBK", "VCC", "VSS"], {"IBT": 100e-6, "IBK": 10e-6},
                      {"ikeep": 100e-6, **values}, [], "")


# Runner
def test_clean_run_returns_log(tmp_path, monkeypatch):
    print("a run that ends cleanly and writes its output")
    fake_ngspice(tmp_path, monkeypatch)
    log = cmp.run("* deck\n.control\ntran 1p 2p\n.endc\n.end\n", tmp_path / "run", outputs=["out.txt"])
    assert "Data Rows" in log
    assert (tmp_path / "run" / "ngspice.log").read_text() == log


def test_run_holds_one_thread(tmp_path, monkeypatch):
    print("one solver thread, by environment and by the deck")
    fake_ngspice(tmp_path, monkeypatch)
    cmp.run("* deck\n.control\ntran 1p 2p\n.endc\n.end\n", tmp_path / "run")
    assert "OMP_NUM_THREADS=1" in (tmp_path / "run" / "environment.txt").read_text().splitlines()
    seen = (tmp_path / "run" / "seen.sp").read_text().splitlines()
    assert seen[seen.index(".control") + 1] == "set num_threads=1"
    assert seen.count("set num_threads=1") == 1


def test_deck_with_one_thread_is_kept():
    print("a deck that already sets one thread")
    deck = "* deck\n.control\nset num_threads=1\ntran 1p 2p\n.endc\n"
    assert cmp.single_thread(deck) == deck


def test_each_run_starts_in_an_empty_folder(tmp_path, monkeypatch):
    print("a stale output of an earlier run in the folder")
    fake_ngspice(tmp_path, monkeypatch, action=":")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("stale\n")
    with pytest.raises(cmp.RunError, match="no out.txt"):
        cmp.run("* deck\n", folder, outputs=["out.txt"])


@pytest.mark.parametrize("log,status,action,reason", [
    ("No. of Data Rows : 3", 1, ":", "exited with 1"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-06", 0, ":", "Timestep too small"),
    ("tran simulation(s) aborted", 0, ":", "aborted"),
    ("Error: no such vector v(qp)", 0, ":", "Error"),
    ("Transient solution failed", 0, ":", "failed"),
    ("No. of Data Rows : 3", 0, ":", "no out.txt"),
    ("No. of Data Rows : 3", 0, ": > out.txt", "no out.txt"),
])
def test_failed_run_raises(tmp_path, monkeypatch, log, status, action, reason):
    print(f"ngspice printing {log!r}, exit {status}, then {action!r}")
    fake_ngspice(tmp_path, monkeypatch, log, status, action)
    with pytest.raises(cmp.RunError, match=reason) as failure:
        cmp.run("* deck\n", tmp_path / "run", outputs=["out.txt"])
    assert failure.value.log.strip() == log


def test_run_past_its_time_raises(tmp_path, monkeypatch):
    print("ngspice that runs past the time-out")
    fake_ngspice(tmp_path, monkeypatch, action="sleep 5")
    with pytest.raises(cmp.RunError, match="ran past 1 s"):
        cmp.run("* deck\n", tmp_path / "run", timeout=1)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    print("no ngspice on PATH")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(cmp.RunError, match="no ngspice"):
        cmp.run("* deck\n", tmp_path / "run")


# Deck header
def test_header_of_the_slow_corner():
    print("header of ss")
    text, corner = cmp.header("* title", "ss")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert f".lib cornerHBT.lib hbt_{corner.hbt}" in lines and f".lib cornerMOSlv.lib mos_{corner.process}" in lines
    assert f".param vcc={corner.vcc:g} vdd={corner.vdd:g}" in lines
    assert f".options {cmp.OPTIONS}" in lines
    assert "trtol=" in cmp.OPTIONS


def test_header_of_unknown_corner_fails():
    print("header of a corner that the library does not define")
    with pytest.raises(cmp.BenchError, match="no corner"):
        cmp.header("* title", "typical")


# Keep-alive current
@pytest.mark.parametrize("i1,ibk", [(0.0, 0.0), (50e-6, 5e-6), (100e-6, 10e-6), (25e-6, 2.5e-6)])
def test_ibk_follows_i1(i1, ibk):
    print(f"IBK at I1 = {i1 * 1e6:g} uA")
    assert stand_in().ibk(i1) == pytest.approx(ibk)


def test_sweep_is_labelled_from_the_intent():
    print("sweep of an intent at ikeep 60 uA")
    sweep = stand_in(ikeep=60e-6).sweep()
    assert [name for name, _, _ in sweep] == ["i0", "i30", "i60"]
    assert [ibk for _, _, ibk in sweep] == pytest.approx([0.0, 5e-6, 10e-6])


@pytest.mark.parametrize("i1,name", [(0.0, "i0"), (4.9999999999999996e-05, "i50"), (12.5e-6, "i12p5")])
def test_labels(i1, name):
    print(f"label of {i1!r}")
    assert cmp.label(i1) == name


def test_cell_without_ibk():
    print("a cell without an IBK pin")
    found = stand_in()._replace(currents={"IBT": 100e-6})
    assert found.ibk(0.0) is None
    assert found.sweep() == [("ref", 0.0, None)]
    with pytest.raises(cmp.BenchError):
        found.ibk(50e-6)


@pytest.mark.parametrize("ikeep", [0.0, "100u"])
def test_unusable_ikeep_fails(ikeep):
    print(f"IBK of an intent with ikeep {ikeep!r}")
    with pytest.raises(cmp.BenchError):
        stand_in(ikeep=ikeep).ibk(50e-6)


# Generator intent
def test_library_intent():
    print("intent of both library cells")
    main, reference = cmp.main_cell(), cmp.reference_cell()
    assert set(cmp.comparator_cells()) == {main, reference}
    found = cmp.intent(main)
    assert found.cell == main and "IBK" in found.ports and "IBK" in found.currents
    assert found.cdl.startswith("*") and ".ENDS" in found.cdl
    assert [name for name, _, _ in found.sweep()] == ["i0", cmp.label(found.ikeep / 2), cmp.label(found.ikeep)]
    assert "IBK" not in cmp.intent(reference).currents


def test_arguments_replace_the_call():
    print("intent of the main cell at another ikeep")
    found = cmp.intent(cmp.main_cell(), ikeep="50u")
    print(found.call)
    assert found.ikeep == pytest.approx(50e-6)
    assert found.call.count("-ikeep") == 1
    assert [name for name, _, _ in found.sweep()] == ["i0", "i25", "i50"]
    assert found.sweep()[-1][2] == pytest.approx(found.currents["IBK"])


@pytest.mark.parametrize("cell,arguments", [("zi_cmp_none", {}), (None, {"ikeep": "0"}),
                                            (None, {"ikeep": "1u}"}), (None, {"width": "3"})])
def test_unusable_intent_fails(cell, arguments):
    cell = cell or cmp.main_cell()
    print(f"intent of {cell} with {arguments}")
    with pytest.raises(cmp.BenchError):
        cmp.intent(cell, **arguments)


def test_generator_error_raises():
    print("a Tcl error in the middle of a generator script stops with its message")
    with pytest.raises(cmp.BenchError, match="stand-in failure"):
        cmp.generator('puts first\nerror "stand-in failure"\nputs second\n', "a stand-in script")
    assert int(cmp.generator("puts [llength [dict keys [zi::library_calls]]]\n", "library calls")) > 0

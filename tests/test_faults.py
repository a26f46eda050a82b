# Fault patches of sign-off

import subprocess
import tomllib

import pytest

from conftest import ROOT

with open(ROOT / "signoff/zi_lib.toml", "rb") as handle:
    FAULTS = tomllib.load(handle).get("fault", [])


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_to_the_tree(fault):
    print(f"{fault['name']}: {fault['patch']} against the working tree")
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug"), path
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_faults_are_listed():
    assert FAULTS, "signoff/zi_lib.toml lists no fault"

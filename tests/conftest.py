# Shared test helpers

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def run_magic(script, workdir, env_extra=None):
    """Run a Tcl script in batch Magic with the kit's set-up."""
    path = Path(workdir) / "script.tcl"
    path.write_text(f"lappend auto_path {ROOT / 'tcl'}\npackage require zi\n{script}\nquit -noprompt\n")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT)
    env.update(env_extra or {})
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
        cwd=workdir, env=env, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


@pytest.fixture
def root():
    return ROOT

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"
STRUCTURES = sorted(path.stem for path in (ROOT / "structures").glob("*.tcl"))


def run_tiler(structure, build):
    """Tile one structure into its own build folder."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(
        ["bash", str(ROOT / "tiler" / "tile.sh"), str(structure), str(build)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600,
    )


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


def run_script(script, *arguments, timeout=300):
    """Run one of the project's Python scripts; its result and last line."""
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=timeout)
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    return result, lines[-1] if lines else ""


@pytest.fixture(scope="session")
def built_tree():
    """Every accepted structure, built once by make."""
    result = subprocess.run(["make", "structures"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return ROOT / "build"


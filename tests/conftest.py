import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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

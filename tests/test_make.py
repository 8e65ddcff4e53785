#-------------------------------------------------------------------------------
# test_make.py  Make targets on a tree with nothing built
#-------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The tracked files alone, as in a fresh clone."""
    tree = tmp_path_factory.mktemp("clean")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = tree / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert not (tree / "build").exists()
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", ["march", "sim", "signoff", "write-weak"])
def test_slice_bench_targets_draw_the_core_first(clean_tree, target):
    lines = dry_run(clean_tree, target).splitlines()
    drawing = [number for number, line in enumerate(lines) if "layout/core.py" in line]
    benches = [number for number, line in enumerate(lines) if line.lstrip().startswith(("signoff sim", "set -e; for config"))]
    assert drawing, f"make -n {target} does not draw the core"
    assert benches, f"make -n {target} runs no bench"
    assert drawing[0] < benches[0]

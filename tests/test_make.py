import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# targets that run a bench on a drawn block, whose extracted netlist needs the GDS
BENCH_TARGETS = ("convert", "trim", "model", "crossings", "datasheet-plots")


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean") / "impcdc"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return tree


def layout_scripts():
    scripts = sorted(path.name for path in (ROOT / "layout").glob("*.tcl") if path.name != "devices.tcl")
    assert scripts, "no layout script found"
    return scripts


def dry_run(tree, target):
    done = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_layouts_built_before_the_benches(clean_tree, target):
    lines = dry_run(clean_tree, target)
    first_bench = next(index for index, line in enumerate(lines) if "signoff sim" in line or "scripts/crossings.py" in line)
    for script in layout_scripts():
        built = [index for index, line in enumerate(lines) if line.startswith("magic ") and f"layout/{script}" in line]
        assert built and built[0] < first_bench, f"make {target} runs a bench before layout/{script}"


def test_unknown_target_fails(clean_tree):
    done = subprocess.run(["make", "-n", "no-such-target"], cwd=clean_tree, capture_output=True, text=True)
    assert done.returncode != 0

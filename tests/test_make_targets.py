import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# MAKEFILE
def signoff_targets(makefile):
    """Targets whose recipe calls signoff, with the configuration that each names."""
    text = makefile.read_text().replace("\\\n", " ")
    targets, current = {}, None
    for line in text.splitlines():
        rule = re.match(r"^([\w.-]+)\s*:(?!=)", line)
        if rule:
            current = rule.group(1)
        elif line.startswith("\t") and current:
            call = re.search(r"\bsignoff\s+(?:sim|run)\s+(\S+)", line)
            if call:
                targets[current] = call.group(1).replace("$(CONFIG)", "signoff/batram.toml")
        elif line.strip() and not line.startswith("#"):
            current = None
    return targets


def drawn_cells(config):
    """Every cell with a layout key in the configuration or the files it includes."""
    data = tomllib.loads(config.read_text())
    cells = {}
    library = data.get("library", {})
    if library.get("layout"):
        for name in library.get("cells", []):
            cells[name] = library["layout"].replace("{cell}", name)
    for entry in data.get("cell", []):
        if entry.get("layout"):
            cells[entry["name"]] = entry["layout"]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        cells.update(drawn_cells(ROOT / include))
    return cells


def drawing_script(cell):
    for script in sorted((ROOT / "layout").glob("*.py")):
        if f'Cell("{cell}")' in script.read_text():
            return f"layout/{script.name}"
    raise AssertionError(f"no layout script draws {cell}")


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    """The project's sources with no build/, as on a fresh clone."""
    tree = tmp_path_factory.mktemp("clone")
    shutil.copytree(ROOT, tree, dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    assert not (tree / "build").exists()
    return tree


def missing_layouts(tree, target, config):
    """Cells that make -n TARGET does not draw before its first signoff call."""
    lines = dry_run(tree, target)
    calls = [index for index, line in enumerate(lines) if re.search(r"\bsignoff\s+(sim|run)\b", line)]
    assert calls, f"make -n {target} runs no signoff"
    cells = drawn_cells(config)
    assert cells, f"{config} names no layout"
    missing = []
    for cell, gds in cells.items():
        assert gds.startswith("build/layout/"), f"{cell}: {gds} is outside build/layout"
        script = drawing_script(cell)
        drawn = [index for index, line in enumerate(lines) if script in line and "build/layout" in line]
        if not drawn or drawn[0] > calls[0]:
            missing.append(cell)
    return missing


# EVERY SIGNOFF TARGET DRAWS ITS LAYOUTS FIRST
TARGETS = signoff_targets(ROOT / "Makefile")


def test_signoff_targets_are_found():
    assert {"bist", "bitcell200", "retention"} <= set(TARGETS)


@pytest.mark.parametrize("target", sorted(TARGETS))
def test_target_draws_its_layouts_before_signoff(fresh_tree, target):
    assert missing_layouts(fresh_tree, target, ROOT / TARGETS[target]) == []


def test_missing_layout_step_is_found(fresh_tree, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(fresh_tree, broken)
    makefile = broken / "Makefile"
    text = makefile.read_text()
    assert "bist: $(BUILD)/rtl/bist_cosim.so layout" in text
    makefile.write_text(text.replace("bist: $(BUILD)/rtl/bist_cosim.so layout", "bist: $(BUILD)/rtl/bist_cosim.so"))
    missing = missing_layouts(broken, "bist", ROOT / TARGETS["bist"])
    assert set(missing) == {"sram_core", "write_driver", "sense_amp", "output_latch"}

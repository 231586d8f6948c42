import json
import shutil
import subprocess
from pathlib import Path

import pytest

from exlatt import draw
from exlatt.slice import floorplan, rom

ROOT = Path(__file__).resolve().parents[1]
STACK = "xl_rom16x8_stack"

# bit 0 on xl_head_x1 below bit 1 on xl_head_x2, mirrored, so both heads and the widest lattice meet at the rail


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the stacked slices' drc cannot run")
    root = tmp_path_factory.mktemp("rom_stack") / "main"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff/exlatt.limits.toml", root / "signoff")
    slices = rom.slices()
    pitch, field = floorplan.rom_outline([gate.matrix for gate in slices.values()])
    layout = draw.new_layout()
    top = floorplan.stack_cell(layout, STACK, [slices["xl_rom16x8_b0"], slices["xl_rom16x8_b1"]], pitch, field)
    draw.write(top, root / "build/gds" / f"{STACK}.gds")
    (root / "signoff/rom_stack.toml").write_text(
        f'include = "signoff/exlatt.limits.toml"\n\n[library]\ncells = ["{STACK}"]\n'
        f'layout = "build/gds/{{cell}}.gds"\nschematic = ""\nlef = []\nverilog = ""\n\n'
        f'[[cell]]\nname = "{STACK}"\nrow = false\n')
    result = subprocess.run(["signoff", "run", "signoff/rom_stack.toml", "--only", "drc"], cwd=root,
                            capture_output=True, text=True, timeout=600)
    path = root / "build/signoff/rom_stack/report.json"
    assert path.is_file(), result.stdout + result.stderr
    return json.loads(path.read_text())


def test_two_stacked_slices_pass_drc(report):
    items = report["checks"]["drc"]["items"]
    assert [item["name"] for item in items] == [STACK]
    assert items[0]["status"] == "pass", items

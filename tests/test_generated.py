import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("branches")
    shutil.copy(ROOT / "xschem" / "hueptat_branches.py", folder)
    subprocess.run([sys.executable, str(folder / "hueptat_branches.py")], check=True)
    return folder


@pytest.mark.parametrize("name", ["hueptat_refbranch.sch", "hueptat_refbranch.sym",
                                  "hueptat_ptatbranch.sch", "hueptat_ptatbranch.sym",
                                  "hueptat_mirror.sch", "hueptat_mirror.sym"])
def test_generated_cells_match_their_generator(generated, name):
    assert (generated / name).read_text() == (ROOT / "xschem" / name).read_text()

import shutil

import klayout.db as db
import pytest

from emberkeep import BuildError
from emberkeep.checks import rings, ties, wells

from test_wells import built_gds

CHECKS = {"wells": wells.check_gds, "ties": ties.check_gds, "rings": rings.check_gds}


@pytest.fixture(params=sorted(CHECKS))
def check(request):
    return CHECKS[request.param]


# UNUSABLE INPUT, EVERY GDS CHECK
def test_missing_file_raises(tmp_path, check):
    with pytest.raises(BuildError, match="file not found"):
        check(tmp_path / "ek_inv_2.gds")


def test_garbled_file_raises(tmp_path, check):
    path = tmp_path / "ek_inv_2.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 40)
    with pytest.raises(BuildError, match="not a readable GDS"):
        check(path)


@pytest.mark.tools
def test_truncated_built_file_raises(tmp_path, check):
    source = built_gds() / "ek_inv_2.gds"
    path = tmp_path / "ek_inv_2.gds"
    path.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    with pytest.raises(BuildError, match="not a readable GDS"):
        check(path)


@pytest.mark.tools
def test_built_file_without_nwell_raises(tmp_path, check):
    path = tmp_path / "ek_inv_2.gds"
    shutil.copy(built_gds() / "ek_inv_2.gds", path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("ek_inv_2").shapes(layout.find_layer(*wells.NWELL)).clear()
    layout.write(str(path))
    with pytest.raises(BuildError, match=r"no NWell \(31/0\)"):
        check(path)

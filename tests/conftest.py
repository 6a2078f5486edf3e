import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs" / "telescopic_ota" / "sizing.toml"


@pytest.fixture
def sizing():
    from arcgm import sizing as sizing_file

    return sizing_file.load(SIZING)


@pytest.fixture
def python_exe():
    """The Python with the klayout module; a missing one fails the test."""
    path = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert shutil.which(path), f"PYTHON_EXE {path} is not there, so the KLayout checks can't run"
    return path


@pytest.fixture
def ring_check(python_exe):
    """Runs checks/guard_ring.py on a GDS with the rings.json of the same name beside it."""
    def run(gds):
        gds = Path(gds)
        return subprocess.run([python_exe, str(ROOT / "checks" / "guard_ring.py"), str(gds),
                               str(gds.with_suffix(".rings.json"))], capture_output=True, text=True)
    return run


LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="session")
def lut_folder():
    """The tables that `make lut` builds; tests that read them fail, not skip, when they are missing."""
    stamp = LUT / ".built"
    assert stamp.is_file(), f"{stamp} is missing: run make lut before these tests"
    return LUT


SPEC = ROOT / "designs" / "telescopic_ota" / "spec.toml"


@pytest.fixture
def spec_tables():
    import tomllib

    with SPEC.open("rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def first_estimate():
    """The hand-written sizing that preceded arcgm size, for tests whose figures follow from its sizes."""
    from arcgm import sizing as sizing_file

    return sizing_file.load(CASES / "sizing" / "first_estimate.toml")


@pytest.fixture(scope="session")
def committed_flow(lut_folder):
    """The committed sizing's choices sized again, with the flow's operating point at every corner."""
    import tomllib
    from types import SimpleNamespace

    from arcgm import optimize, predict, size, spec as spec_file
    from arcgm.devices import Kit

    written = tomllib.loads(SIZING.read_text())
    spec = optimize.variant(spec_file.load(SPEC), optimize.read_point(written["optimizer"]["choices"]))
    kit = Kit(lut_folder)
    result = size.run(spec, kit)
    assert result.sized is not None, "the committed choices no longer give a sizing"
    points = {name: predict.solve(spec, kit, result.sized, name, result.verdict.design) for name in spec.corners}
    return SimpleNamespace(spec=spec, kit=kit, result=result, points=points)

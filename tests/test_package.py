# ============================================================================
# test_package.py    IBIS-AMI package read as a board simulator reads it
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel

from godar import ami

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "build" / "package"


@pytest.fixture(scope="module")
def package():
    built = subprocess.run(["make", "-s", "package"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return PACKAGE


def test_ibis_file_finds_its_library_and_parameters(package):
    model = IBISModel(str(package / "godar_rx.ibs")).get_model("godar_rx")
    assert (package / model.dll_file).is_file()
    assert (package / model.ami_file).is_file()


def test_default_parameters_initialise_the_library_from_the_package(package, monkeypatch):
    model = IBISModel(str(package / "godar_rx.ibs")).get_model("godar_rx")
    errors, _, root, _, reserved, specific = parse_ami_file_contents((package / model.ami_file).read_text())
    assert not errors and root == ami.ROOT_NAME
    values = {name: parameter.pvalue for name, parameter in specific.items()}
    values["clock_phase"] = values["clock_phase"] * 1e-12

    # data_file counts from the working folder, as in a board simulator
    monkeypatch.chdir(package)
    library = ami.load(package / model.dll_file)
    impulse = np.zeros(4096)
    impulse[100] = 1 / ami.STEP
    out = ami.initialize(library, ami.parameters(values["boost"], values["data_file"], values["clock_phase"]),
                         impulse)
    assert out.size == impulse.size
    assert np.max(np.abs(out)) > 0


def test_package_without_its_data_fails(package, tmp_path, monkeypatch):
    model = IBISModel(str(package / "godar_rx.ibs")).get_model("godar_rx")
    monkeypatch.chdir(tmp_path)
    library = ami.load(package / model.dll_file)
    impulse = np.zeros(4096)
    impulse[100] = 1 / ami.STEP
    with pytest.raises(ami.AmiError, match="data"):
        ami.initialize(library, ami.parameters(6, "ami/data/tt_27C_1v80.txt", 1.8674e-9), impulse)

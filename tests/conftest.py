import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
DECKS = TESTS / "cases"
sys.path.insert(0, str(TESTS.parent))
sys.path.insert(0, str(DECKS))

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def run_cli(argv, capsys):
    """Run the measure command; return its exit code, printed figures and stderr."""
    from measure.__main__ import main

    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return code, figures, err


def run_ngspice(folder, deck, options, outputs, replace=None):
    """Copy a deck from tests/cases into folder and run ngspice on it there."""
    if shutil.which("ngspice") is None:
        pytest.fail(f"ngspice is not on PATH, and tests/cases/{deck} must run to write {', '.join(outputs)}",
                    pytrace=False)

    text = (DECKS / deck).read_text()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    (folder / deck).write_text(text)

    result = subprocess.run(["ngspice", *options, deck], cwd=folder, capture_output=True, text=True)
    missing = [name for name in outputs if not (folder / name).is_file()]
    problems = []
    if result.returncode != 0:
        problems.append(f"exited with {result.returncode}")
    if missing:
        problems.append(f"did not write {', '.join(missing)}")
    if problems:
        log = (result.stdout + result.stderr).strip().splitlines()[-20:]
        pytest.fail(f"ngspice {' '.join(options)} {deck} in {folder} {' and '.join(problems)}\n" + "\n".join(log),
                    pytrace=False)


@pytest.fixture(scope="session")
def case_dir(tmp_path_factory):
    from make_cases import write_cases

    folder = tmp_path_factory.mktemp("cases")
    write_cases(folder)
    return folder


@pytest.fixture(scope="session")
def rc_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(folder, "rc.cir", ["-b"], ["rc_binary.raw", "rc_ascii.raw"])
    run_ngspice(folder, "rc_batch.cir", ["-b", "-r", "rc_batch.raw"], ["rc_batch.raw"])
    return folder


@pytest.fixture(scope="session")
def fcs_slice_raw(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, and tests/cases/fcs_slice.cir needs the SKY130 models under it",
                    pytrace=False)
    library = Path(root) / MODEL_LIBRARY
    if not library.is_file():
        pytest.fail(f"PDK_ROOT is {root}, but {library} does not exist", pytrace=False)

    # The path is written into the copy so that the run does not depend on ngspice expanding $PDK_ROOT.
    folder = tmp_path_factory.mktemp("fcs")
    run_ngspice(folder, "fcs_slice.cir", ["-b"], ["fcs_slice.raw"], {"$PDK_ROOT": root})
    return folder / "fcs_slice.raw"

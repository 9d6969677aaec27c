import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCAS2", "VBIAS", "VDD", "GND"]
LABEL_DATATYPE = 25

# nx = 1 and stack = 3 pass the design checks but the generator draws neither
BAD = {
    "design_nx0.toml": "pa_cell.hbt.nx = 0",
    "design_nx11.toml": "pa_cell.hbt.nx = 11",
    "design_garbled.toml": "not valid TOML",
    "design_nx1.toml": "pa_cell.hbt.nx = 1",
    "design_stack3.toml": "pa_cell.stack = 3",
}


def tools():
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    technology = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        pytest.fail(f"{technology} does not exist")
    return klayout, {**os.environ, "KLAYOUT_PATH": str(technology)}


def start(design, output, script="layout/pa_cell.py", **variables):
    klayout, environment = tools()
    # The kit's PCell library writes and deletes a file of fixed name in TMPDIR at start-up, so
    # KLayout runs started together each need a TMPDIR of their own.
    scratch = tempfile.mkdtemp(prefix="klayout-")
    given = [word for name, value in variables.items() for word in ("-rd", f"{name}={value}")]
    process = subprocess.Popen([klayout, "-zz", "-r", script, "-rd", f"design={design}", *given,
                                "-rd", f"output={output}"], cwd=ROOT, env={**environment, "TMPDIR": scratch},
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    process.scratch = scratch
    return process


def finish(process):
    try:
        stdout, stderr = process.communicate(timeout=300)
    finally:
        shutil.rmtree(process.scratch, ignore_errors=True)
    return process.returncode, stdout, stderr


# RUNS
# The bad cases are started together because each KLayout start-up costs seconds.

@pytest.fixture(scope="module")
def bad_runs(tmp_path_factory):
    cases = Path(__file__).resolve().parent / "cases"
    runs = {}
    for name in BAD:
        directory = tmp_path_factory.mktemp(Path(name).stem)
        runs[name] = (directory, start(cases / name, directory / "pa_cell.gds"))
    return {name: (directory, *finish(process)) for name, (directory, process) in runs.items()}


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    directory = tmp_path_factory.mktemp("good")
    output = directory / "pa_cell.gds"
    code, stdout, stderr = finish(start(ROOT / "design" / "doherty28.toml", output))
    assert code == 0, stderr
    return directory, output


@pytest.fixture(scope="module")
def gds(good_run):
    layout = db.Layout()
    layout.read(str(good_run[1]))
    return layout


def test_tools_present():
    klayout, environment = tools()
    assert Path(environment["KLAYOUT_PATH"], "tech").is_dir()


# BAD DESIGNS

@pytest.mark.parametrize("name", BAD)
def test_bad_design_exits_with_message(bad_runs, name):
    directory, code, stdout, stderr = bad_runs[name]
    assert code != 0
    assert "pa_cell layout:" in stderr
    assert BAD[name] in stderr


@pytest.mark.parametrize("name", BAD)
def test_bad_design_writes_no_gds(bad_runs, name):
    directory = bad_runs[name][0]
    assert list(directory.iterdir()) == []


# COMMITTED DESIGN

def test_good_run_leaves_only_gds(good_run):
    directory, output = good_run
    assert list(directory.iterdir()) == [output]


def test_top_cell(gds):
    assert [cell.name for cell in gds.top_cells()] == ["pa_cell"]


def test_port_labels(gds):
    top = gds.cell("pa_cell")
    labels = set()
    for index in gds.layer_indexes():
        if gds.get_info(index).datatype == LABEL_DATATYPE:
            labels |= {shape.text_string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert set(PORTS) <= labels, f"missing labels: {sorted(set(PORTS) - labels)}"

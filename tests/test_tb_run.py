import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)


def run(tmp_path, model):
    environment = dict(os.environ, SYLTRA_MODEL=str(model), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([str(ROOT / "tb" / "run.sh")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_missing_model_fails(tmp_path):
    result = run(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "no model" in result.stderr


def test_garbled_model_fails(tmp_path):
    model = tmp_path / "syltra_model.sv"
    model.write_text("module syltra_model (\n    input real VDDA,\n    output real\n")
    result = run(tmp_path, model)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "does not compile" in result.stderr


def test_model_without_sequencer_fails(tmp_path):
    model = tmp_path / "syltra_model.sv"
    model.write_text(
        "`timescale 1ns / 1ps\n"
        "module syltra_model (input real VDDA, input real IREF, input real IN, output real OUT,\n"
        "                     input logic PD, input logic CLK, input logic RST_N, output logic READY);\n"
        "endmodule\n")
    result = run(tmp_path, model)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_rising_model_fails_its_checks(tmp_path):
    """A model whose OUT rises for a charge is counted as failing, and the product model is not."""
    source = (ROOT / "model" / "syltra_model.sv").read_text()
    falling = "OUT = (level - fall < VDDA) ? level - fall : VDDA;"
    assert source.count(falling) == 1
    rising = tmp_path / "syltra_model.sv"
    rising.write_text(source.replace(falling, "OUT = level + fall;"))
    result = run(tmp_path, rising)
    assert result.returncode == 0
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1 and int(counts[0]) > 0
    assert "MeV fall is" in result.stdout

    result = run(tmp_path, ROOT / "model" / "syltra_model.sv")
    assert result.returncode == 0
    assert re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE) == ["0"]

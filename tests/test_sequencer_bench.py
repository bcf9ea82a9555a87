import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402
from sequencer import BenchError, parse_count, parse_reset  # noqa: E402


def log(name):
    return (CASES / name).read_text()


def test_failure_count():
    assert parse_count(log("sequencer_bench_pass.log"), "failures") == 0
    assert parse_count(log("sequencer_bench_fail.log"), "failures") == 12
    assert parse_count(log("sequencer_bench_fail.log"), "checks") == 6294


@pytest.mark.parametrize("name", ["sequencer_bench_cut.log", "sequencer_bench_garbled.log", "sequencer_bench_twice.log"])
def test_bad_bench_log_fails(name):
    with pytest.raises(BenchError):
        parse_count(log(name), "failures")


def test_unknown_outputs():
    assert parse_reset(log("sequencer_reset_pass.log")) == 0
    assert parse_reset(log("sequencer_reset_unknown.log")) == 2


def test_reset_from_known_state_fails():
    with pytest.raises(BenchError, match="unknown state"):
        parse_reset(log("sequencer_reset_known_start.log"))


def test_reset_test_counts_unreset_outputs(tmp_path):
    sources = [str(CASES / "sequencer_reset_case.sv"), str(ROOT / "benches/sequencer/cadet_sequencer_reset_tb.sv")]
    assert parse_reset(sequencer.simulate("reset", sources, tmp_path)) == 2


def test_missing_model_fails(tmp_path):
    for source in sequencer.RESET + ["rtl/cadet_sequencer.sv", "benches/sequencer/cadet_sequencer_tb.sv", "benches/sequencer.py"]:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    run = subprocess.run([sys.executable, "benches/sequencer.py"], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run")})
    assert run.returncode != 0
    assert "model/cadet_macro_model.sv" in run.stderr
    assert "failures" not in run.stdout

import os
import subprocess
import sys
from pathlib import Path

import pytest
from scripts import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

decimator_tb = load("decimator_tb", "benches/decimator_tb.py")
read_log = decimator_tb.read_log
BenchError = decimator_tb.BenchError


def case(name):
    return (CASES / name).read_text()


def test_clean_log():
    assert read_log(case("decimator_tb_pass.log")) == (0, 0)


def test_counts_read_exactly():
    # planted comb fault: every output but the first two of each stream
    assert read_log(case("decimator_tb_fault.log")) == (794, 0)
    # valid left out of reset: failures and unknown outputs differ
    assert read_log(case("decimator_tb_stale_valid.log")) == (14, 3)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("stream sine ", "stream tone "),
    lambda text: text.replace("bits 8192 outputs 128", "bits 8192 outputs 127"),
    lambda text: text.replace("stream random_cut_37", "junk\nstream random_cut_37"),
    lambda text: "WARNING: decimator_tb.sv:210: $readmemb(dc.mem): Not enough words\n" + text,
    lambda text: text + "stream dc bits 8192 outputs 128 failures 0 unknown 0\n",
    lambda text: text.replace("done failures 0", "done failures 1"),
    lambda text: "mismatch: dc sample 63: output 0 is 5, reference 4\n" + text,
], ids=["empty", "truncated", "renamed", "short_stream", "junk_line", "icarus_warning",
        "after_total", "bad_total", "report_without_failure"])
def test_garbled_log_fails(edit):
    with pytest.raises(BenchError):
        read_log(edit(case("decimator_tb_pass.log")))


def test_failures_without_reports_fail():
    text = case("decimator_tb_fault.log")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("mismatch:"))
    with pytest.raises(BenchError):
        read_log(text)


def test_missing_iverilog_fails(tmp_path):
    environment = {**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "decimator_tb.py")],
                         capture_output=True, text=True, env=environment, timeout=60)
    assert run.returncode != 0
    assert "failures" not in run.stdout

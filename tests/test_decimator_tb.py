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
    # planted comb fault: every full word of every stream in all four modes
    assert read_log(case("decimator_tb_fault.log")) == (3080, 0)
    # valid left out of reset: failures and unknown outputs differ
    assert read_log(case("decimator_tb_stale_valid.log")) == (55, 3)


def test_expected_streams():
    rows = decimator_tb.expected_streams()
    assert len(rows) == 40
    assert rows[0] == ("constant_one", 1, 2048, 29)
    assert ("random_cut_mid", 0, 181, 2) in rows
    assert ("random_cut_end", 3, 2047, 4) in rows
    assert ("sine", 0, 16384, 509) in rows
    assert ("sine", 3, 16384, 61) in rows
    assert rows[-1] == ("osr_held", 2, 1568, 9)


def first_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("stream sine ", "stream tone "),
    lambda text: text.replace("osr 1 bits 8192 outputs 125", "osr 1 bits 8192 outputs 124"),
    lambda text: text.replace("stream random_cut_mid osr 3", "junk\nstream random_cut_mid osr 3"),
    lambda text: "WARNING: decimator_tb.sv:210: $readmemb(dc.mem): Not enough words\n" + text,
    lambda text: text + "stream dc osr 2 bits 8192 outputs 61 failures 0 unknown 0\n",
    lambda text: text.replace("done failures 0", "done failures 1"),
    lambda text: "mismatch: dc osr 1 sample 255: word 3 is 5, reference 4\n" + text,
    # all words counted, none withheld
    lambda text: text.replace("osr 1 bits 2048 outputs 29", "osr 1 bits 2048 outputs 32"),
    # one mode left out
    lambda text: "\n".join(line for line in text.splitlines() if " osr 2 " not in line) + "\n",
    # two modes swapped
    lambda text: text.replace(" osr 3 ", " osr 9 ").replace(" osr 2 ", " osr 3 ").replace(" osr 9 ", " osr 2 "),
    # the first mode's streams run at the second mode's lengths
    lambda text: text.replace(first_line(text, "stream constant_one osr 1"),
                              first_line(text, "stream constant_one osr 0").replace("osr 0", "osr 1")),
    # a stream missing in one mode
    lambda text: text.replace(first_line(text, "stream osr_held osr 0") + "\n", ""),
], ids=["empty", "truncated", "renamed", "short_stream", "junk_line", "icarus_warning",
        "after_total", "bad_total", "report_without_failure", "nothing_withheld", "mode_missing",
        "modes_swapped", "wrong_ratio", "stream_missing"])
def test_garbled_log_fails(edit):
    text = case("decimator_tb_pass.log")
    assert edit(text) != text
    with pytest.raises(BenchError):
        read_log(edit(text))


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

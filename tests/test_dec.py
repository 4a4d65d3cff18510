#------------------------------------------------------------------------------
# test_dec.py  -  synthesis and reset tests of the decimator
#------------------------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sinc3_dec.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "dec_reset_tb.sv")

DUMP = "  assign dump = (phase == 5'(RATIO - 1));"
DUMP_LATCH = "  always_latch if (!clk) dump = (phase == 5'(RATIO - 1));"

WORD_RESET = """  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      word  <= '0;
      valid <= 1'b0;
    end else begin"""
WORD_NO_RESET = """  always_ff @(posedge clk)
    begin"""


def synthesise(source):
    script = f"read_slang {source}; synth -top sinc3_dec; select -assert-none t:$_DLATCH*; check -assert; stat"
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def reset_bench(source, folder):
    binary = os.path.join(folder, "dec_reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, source, RESET_BENCH], check=True)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert result.returncode == 0
    found = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return int(found.group(1))


def test_synthesises_without_latch():
    result = synthesise(RTL)
    assert result.returncode == 0, result.stderr


def test_latch_is_refused(tmp_path):
    text = open(RTL).read()
    assert DUMP in text
    source = tmp_path / "latch.sv"
    source.write_text(text.replace(DUMP, DUMP_LATCH))
    result = synthesise(str(source))
    assert result.returncode != 0
    assert "DLATCH" in result.stderr


def test_reset_clears_outputs(tmp_path):
    assert reset_bench(RTL, str(tmp_path)) == 0


def test_unreset_word_is_caught(tmp_path):
    text = open(RTL).read()
    assert WORD_RESET in text
    source = tmp_path / "no_reset.sv"
    source.write_text(text.replace(WORD_RESET, WORD_NO_RESET))
    assert reset_bench(str(source), str(tmp_path)) > 0


def test_missing_rtl_fails(tmp_path):
    binary = str(tmp_path / "missing.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, str(tmp_path / "none.sv"), RESET_BENCH],
                            capture_output=True, text=True)
    assert result.returncode != 0

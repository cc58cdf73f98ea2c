"""Tests of the conversion bench's own readings: ngspice's counts, mu from the code, the timeline."""
import shutil
import subprocess
from pathlib import Path

import pytest

from tupix.conv import mu_of, n_cycles, stats, t_done

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_stats_reads_the_transient_counts():
    text = (CASES / "rusage_tail.txt").read_text()
    st = stats(text)
    assert st == {"points": 15706.0, "iterations": 74406.0}


def test_stats_of_a_garbled_log_is_empty():
    text = (CASES / "rusage_tail.txt").read_text().replace("=", ":")
    assert stats(text) == {}


def _first_order_count(mu: float, n: int) -> int:
    """Ones of an ideal first-order incremental conversion started at the threshold (v = 0): a one
    (v < 0) adds 1 - mu, a zero subtracts mu."""
    v, n1 = 0.0, 0
    for _ in range(n):
        if v < 0:
            v += 1 - mu
            n1 += 1
        else:
            v -= mu
    return n1


def test_mu_centres_the_one_count_band():
    assert mu_of(1000, "fast") == pytest.approx((125 - 0.5) / 255)
    assert mu_of(1000, "precise") == pytest.approx(999.5 / 2047)
    # over mu in the sensor's span, the reading lies within half a count of the true mu, centred:
    # the plan's (N1 + 1/2)/N would be half a count high on average
    for rng, n, step in (("fast", 256, 8), ("precise", 2048, 1)):
        errs = []
        for k in range(400):
            mu = 0.37 + 0.25 * k / 399
            errs.append((mu_of(_first_order_count(mu, n) * step, rng) - mu) * (n - 1))
        assert max(abs(e) for e in errs) <= 0.5 + 1e-9
        assert abs(sum(errs) / len(errs)) < 0.05
    # a fast code is 8 * N1: one that is not is refused, and so is one out of range
    with pytest.raises(ValueError):
        mu_of(1001, "fast")
    with pytest.raises(ValueError):
        mu_of(2049, "precise")


TB = """`timescale 1ns / 1ps
module tb;
    logic clk = 0, rst_n = 0, start = 1, range = RANGE, bse = 0;
    logic int_rst, half, mir, done; logic [11:0] code;
    ctrl_log dut (.*);
    // CKC rises at k + 0.5 us, as the clock block's end of phi2 follows the CLK rise
    initial #500 forever begin clk = 1; #500 clk = 0; #500; end
    initial #9700 rst_n = 1;
    integer k = 0;
    always @(posedge clk) begin bse <= (k % 3 == 0); k = k + 1; end
    always @(posedge done) begin $display("done_ps %0t", $time); $finish; end
    initial #3000000 $finish;
endmodule
"""


@pytest.mark.parametrize("rng", ["fast", "precise"])
def test_controller_timeline_matches_the_bench(tmp_path, rng):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    (tmp_path / "tb.sv").write_text(TB.replace("RANGE", "1" if rng == "precise" else "0"))
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.sv"),
                    str(ROOT / "benches" / "ctrl_log.sv"), str(ROOT / "rtl" / "tupix_ctrl.sv")],
                   check=True, cwd=tmp_path, env={"PATH": "/usr/bin:/bin:" + str(Path(iverilog).parent),
                                                  "TMPDIR": str(tmp_path)})
    out = subprocess.run([vvp, "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    done_ps = [float(line.split()[1]) for line in out.splitlines() if line.startswith("done_ps")]
    assert done_ps, out
    # done rises at the CKC edge that ends the last cycle; the bench's t_done is that instant
    assert done_ps[0] * 1e-12 == pytest.approx(t_done(rng), abs=1e-9)
    log = (tmp_path / "ctrl_log.txt").read_text().split()
    fields = dict(kv.split("=") for kv in log[1:])
    assert int(fields["cycles_first"]) == int(fields["cycles_second"]) == n_cycles(rng) // 2
    # one bit in three is a one: N1 = 86 of 256 (fast), 683 of 2048 (precise); code = N1 (x 8 fast)
    n1 = int(fields["n1_first"]) + int(fields["n1_second"])
    assert int(fields["code"]) == (n1 if rng == "precise" else 8 * n1)

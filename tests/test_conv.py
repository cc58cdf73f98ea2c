"""Tests of the conversion bench's own readings: ngspice's counts, the MOS count, mu from the code, the
timeline, the progress and the summary."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tupix import conv
from tupix.conv import mu_of, n_cycles, stats, t_done

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_stats_reads_the_transient_counts():
    text = (CASES / "rusage_tail.txt").read_text()
    st = stats(text)
    assert st == {"points": 15706.0, "iterations": 74406.0, "rejected": 6552.0}


def test_stats_of_a_garbled_log_is_empty():
    text = (CASES / "rusage_tail.txt").read_text().replace("=", ":")
    assert stats(text) == {}


def test_stats_reads_ngspices_own_rusage_of_a_short_run(tmp_path):
    """The lines as ngspice 45 prints them: tests/cases/rc_step.cir with `rusage all`, a run of a few
    milliseconds (no step is rejected there: the count is printed, and it is 0)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed"
    deck = (CASES / "rc_step.cir").read_text().replace(".endc", "rusage all\n.endc")
    (tmp_path / "rc.cir").write_text(deck)
    out = subprocess.run([ngspice, "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    st = stats(out.stdout + out.stderr)
    assert set(st) == {"points", "iterations", "rejected"}, st
    assert st["points"] > 400 and st["iterations"] > st["points"] and st["rejected"] == 0


def test_a_missing_count_fails_the_run(tmp_path, monkeypatch, capsys):
    """A log without the rejected time points (or any other count) is an error, never a zero."""
    tail = "\n".join(line for line in (CASES / "rusage_tail.txt").read_text().splitlines()
                     if not line.startswith("Rejected"))

    def fake(ngspice, run, log, env, n_run, what):
        log.write_text(tail + "\n")
        return 0
    monkeypatch.setattr(conv, "run_ngspice", fake)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    rc = conv.main(["--range", "fast", "--stop-cycles", "3", "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    assert rc == 1
    assert "no rejected count" in captured.err
    assert "rejected_per_cycle" not in captured.out


SMALL = """* a small netlist with a known MOS count (test input): 2 + 3*2 + 1 = 9
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN y a vss vss sg13_lv_nmos
+ w = 0.5u l=0.13u $ parameters on a continuation line, spaces about '='
.ends inv
.subckt tupix_buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m n vdd vss inv
* XMX n n vss vss sg13_lv_nmos  (a comment, not a device)
Xi3 n y vdd vss inv
RL y vss 1meg
XC y vss cap_cmim w=5u l=5u
.ends tupix_buf
.subckt tupix_top a y vdd vss
XB a y vdd vss tupix_buf
XMH y a vss vss sg13_hv_nmos w=1u l=0.45u m=2
XQ vss vss vss npn13g2 nx=1
.ends tupix_top
"""


def test_mos_count_of_a_small_netlist():
    defs = conv.subckts(SMALL)
    assert conv.mos_count(defs, "inv") == 2
    assert conv.mos_count(defs, "tupix_buf") == 6
    assert conv.mos_count(defs, "tupix_top") == 7
    # a tupix cell used but not defined is an error, never a zero
    with pytest.raises(ValueError):
        conv.mos_count(conv.subckts(SMALL.replace(".subckt tupix_buf", ".subckt tupix_bux")), "tupix_top")
    with pytest.raises(ValueError):
        conv.mos_count(defs, "tupix_missing")


def test_mos_count_of_the_front_end_agrees_with_make_size():
    """The conversion's count and make size's device list read the same cells alike."""
    from tupix.size import devices
    text = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in conv.CELLS)
    defs = conv.subckts(text + "\n" + (ROOT / "spice" / "tupix_afe.spice").read_text())
    n = conv.mos_count(defs, "tupix_afe")
    assert n > 100
    assert n == len(devices(defs, "tupix_afe", "xafe"))


def test_progress_reads_the_controllers_last_cycle(tmp_path):
    assert conv.cycles_done(tmp_path) == 0                       # not begun: no file yet
    (tmp_path / "ctrl_progress.txt").write_text("".join(f"cycle {k} t_ps {14500000 + k * 1000000}\n"
                                                        for k in range(1, 41)) + "cyc")
    assert conv.cycles_done(tmp_path) == 40                      # a line being written is passed over


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")            # signoff's and the datasheet's figure


def _summary_of(rng, temp=27.0, vdd=1.2, stopped=None, model=True):
    s = {"rng": rng, "where": "corner tt (MOS tt, passives and HBT typ), 1.2 V, 27 degC, no mismatch",
         "netlist": "schematic cells from spice/ (tupix_bias, tupix_core), as build/x/cells.spice",
         "run": Path("build/convert/fast_tt_1.2_27.0"), "mos": 316, "cycles_sim": 271.0,
         "st": {"points": 65000.0, "iterations": 450000.0, "rejected": 30000.0}, "cpu": 1260.0,
         "wall0": 0.0, "retries": 0, "temp": temp, "vdd": vdd}
    if stopped is None:
        s.update(code=960, mu=0.4686, t_c=28.29, n1_first=60, n1_second=60, power_uw=32.16, iavg=26.8e-6)
        if model:
            s.update(model_code=960, count_diff_signed=0, model_cpu_s=70.0)
    return s


def test_the_summary_reads_as_words_not_figures(capsys):
    conv.summary(_summary_of("fast"))
    out = capsys.readouterr().out
    lines = out.strip().splitlines()
    assert lines[0] == "Summary"
    assert not [line for line in lines if FIGURE_LINE.match(line) or "=" in line]
    for want in ("temperature read: 28.29 degC", "bench temperature: 27 degC",
                 "read minus bench temperature: +1.29 degC, within the fast range's row: +-6 degC", "code: 960",
                 "conversion time: 257 us (256 cycles of the 1 MHz clock", "supply power: 32.2 uW",
                 "CPU time: 1330.0 s", "wall time: ", "run folder: build/convert/fast_tt_1.2_27.0",
                 "core netlist: schematic cells from spice/", "point: corner tt"):
        assert want in out, want
    conv.summary(_summary_of("precise"))
    out = capsys.readouterr().out
    assert "conversion time: 2049 us (2048 cycles" in out
    assert "+-2.0 degC" in out and "after the one offset trim at 27 degC" in out and "user's step" in out
    assert "read minus bench temperature: +1.29 degC untrimmed" in out and "this run is at the trim point" in out
    conv.summary(_summary_of("fast", stopped=5), stopped=5)
    out = capsys.readouterr().out
    assert "stopped after 5 of the 256" in out and "temperature read:" not in out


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
    # the progress file: one line a conversion cycle, the last one the whole conversion's
    assert conv.cycles_done(tmp_path) == n_cycles(rng)


def test_summary_has_no_line_that_signoff_reads_as_a_failure(capsys):
    """signoff takes a printed line that begins with 'error:' for the command's report of a failure
    (the CI run of commit 0f2b0d3 judged all nine conv_fast runs as giving no value for it): the
    summary, in both ranges and at the trim point, has none, and no `name = number` line either."""
    for rng, temp in (("fast", 27.0), ("precise", 27.0), ("precise", 125.0)):
        s = _summary_of(rng, temp)
        conv.summary(s)
        out = capsys.readouterr().out
        for line in out.splitlines():
            assert not re.match(r"^\s*error\b", line, re.I), line
            assert not FIGURE_LINE.match(line), line


def test_rerun_line_quotes_no_simulator_failure():
    """The rerun's progress line names the stop without ngspice's words, which signoff takes for a
    failed run, and without 'error'."""
    said = conv.rerun_said("method gear reltol 1e-4")
    assert "gear" in said and "stopped" in said
    for bad in ("timestep too small", "error", "abort"):
        assert bad not in said.lower()

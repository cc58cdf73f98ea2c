"""The README's conversion command, typed as a new user types it.

`make convert RANGE=fast TEMP=27` hands TEMP=27 to every tool's environment (GNU make exports
command-line variables); Icarus once took it as its temporary folder and the conversion stopped before
ngspice started. The run is stopped here once ngspice has begun the transient: the whole conversion is
conv_fast's, in the sign-off.
"""
import os
import signal
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "convert" / "fast_tt_1.2_27.0"
POLLS = 1200            # at 0.25 s a poll: the compile and the operating point take a few seconds


def test_make_convert_as_typed_reaches_the_transient():
    log = RUN / "conv.log"
    log.unlink(missing_ok=True)
    (RUN / "ctrl.vvp").unlink(missing_ok=True)
    proc = subprocess.Popen(["make", "convert", "RANGE=fast", "TEMP=27"], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    started = False
    try:
        for _ in range(POLLS):
            if log.is_file() and "Initial Transient Solution" in log.read_text(errors="replace"):
                started = True
                break
            if proc.poll() is not None:
                break
            time.sleep(0.25)
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGTERM)
        out = proc.communicate()[0].decode(errors="replace")
    assert started, f"ngspice did not reach the transient; make printed:\n{out}"
    assert (RUN / "ctrl.vvp").is_file(), "Icarus wrote no controller image"

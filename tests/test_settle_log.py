"""The settling run's log: figures, failed runs and edges that d_cosim moved."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))

# bench/model has a run.py of its own, so the settling run's is loaded by path
SPEC = importlib.util.spec_from_file_location("settle_run", ROOT / "bench" / "loop" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

MOVED = ("Instance: a.xdut.xring.aring   Message: WARNING: output scheduled with impossible delay "
         "({delay}) at {when}/{when}.")
LOG = """Circuit: settling run
lock_error_ps = 3.52
start_error_ps = 21.58
logic_state = 5
"""


def moved(delay, when):
    return MOVED.format(delay=delay, when=when) + "\n"


def test_figures():
    assert run.read_log(LOG, 0, "settle") == {"lock_error_ps": 3.52, "start_error_ps": 21.58, "logic_state": 5}


def test_small_moves_pass():
    figures = run.read_log(moved("-8.1e-15", "1.32e-08") + moved("-8.4e-13", "2.94e-08") + LOG, 0, "settle")
    assert figures["lock_error_ps"] == 3.52


def test_large_move_before_the_first_compare_passes():
    figures = run.read_log(moved("-2.7472e-12", "3.30005e-09") + LOG, 0, "settle")
    assert figures["logic_state"] == 5


@pytest.mark.parametrize("moves", [[("-1.2e-12", "2.94e-08"), ("-3e-13", "3.3e-08")],
                                   [("-3e-13", "3.3e-08"), ("-1.2e-12", "2.94e-08")]])
def test_move_over_a_picosecond_fails_in_either_order(moves):
    text = "".join(moved(delay, when) for delay, when in moves) + LOG
    with pytest.raises(run.LoopError, match="moved by 1.20 ps"):
        run.read_log(text, 0, "settle")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 5.4e-09",
                                  "Error: d_cosim failed to load the library",
                                  "output scheduled in the past"])
def test_failed_run(line):
    with pytest.raises(run.LoopError, match="ngspice failed"):
        run.read_log(LOG + line + "\n", 0, "settle")


def test_exit_code_fails():
    with pytest.raises(run.LoopError, match="exit 1"):
        run.read_log(LOG, 1, "settle")


def test_garbled_figure_is_not_read():
    assert "lock_error_ps" not in run.read_log(LOG.replace("3.52", "3.5x2"), 0, "settle")

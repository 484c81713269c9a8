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


def test_log_without_moves_passes(capsys):
    assert run.read_log(LOG, 0, "settle")["lock_error_ps"] == 3.52
    assert "moved" not in capsys.readouterr().out


def test_move_of_zero_delay_is_one_picosecond(capsys):
    # the step ended exactly the model's delay after the edge, and the edge lands 1 ps after that
    figures = run.read_log(moved("0", "2.94e-08") + LOG, 0, "settle")
    assert figures["lock_error_ps"] == 3.52
    assert "the most by 1.00 ps at 29.40 ns" in capsys.readouterr().out


def test_large_move_before_the_first_compare_passes():
    figures = run.read_log(moved("-2.7472e-12", "3.30005e-09") + LOG, 0, "settle")
    assert figures["logic_state"] == 5


def test_small_negative_delay_is_over_the_limit():
    with pytest.raises(run.LoopError, match="moved by 1.01 ps"):
        run.read_log(moved("-8.1e-15", "1.32e-08") + LOG, 0, "settle")


@pytest.mark.parametrize("moves", [[("-1.2e-12", "2.94e-08"), ("-3e-13", "3.3e-08")],
                                   [("-3e-13", "3.3e-08"), ("-1.2e-12", "2.94e-08")]])
def test_largest_move_is_taken_in_either_order(moves):
    text = "".join(moved(delay, when) for delay, when in moves) + LOG
    with pytest.raises(run.LoopError, match="moved by 2.20 ps"):
        run.read_log(text, 0, "settle")


@pytest.mark.parametrize("delay, when", [("x1e-12", "2.94e-08"), ("-1e-12", "2.9x4e-08"), ("", "2.94e-08"),
                                         ("1e-12", "2.94e-08")])
def test_garbled_move_fails(delay, when):
    with pytest.raises(run.LoopError, match="unread d_cosim line"):
        run.read_log(moved(delay, when) + LOG, 0, "settle")


def test_move_without_times_fails():
    line = "Instance: a.xdut.xring.aring   Message: WARNING: output scheduled with impossible delay\n"
    with pytest.raises(run.LoopError, match="unread d_cosim line"):
        run.read_log(line + LOG, 0, "settle")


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

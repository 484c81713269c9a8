"""Known-answer runs of the retime bench's measurements on synthetic clock, data, TC and SEL edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure"


def measure(tmp_path, text):
    return run_deck(tmp_path, text)


# Flip search. The third clock fall crosses at 650 ps and each data edge 5 ps after dr or df.
# The stand-in flop takes a rising data edge up to flip_rise after that clock edge, and a
# falling one up to flip_fall after it; its output settles at 705 ps.

def search_deck(flip_rise_ps, flip_fall_ps, cut_run=None, steps=9):
    cut = "" if cut_run is None else f"""  if $step = {cut_run}
    set stop = 600p
  end
"""
    return f"""retime flip case
.param dr=650p df=650p
.param qrl={{(dr + 5e-12 - 650e-12) < {flip_rise_ps}e-12 ? 0.7 : 0}}
.param qfl={{(df + 5e-12 - 650e-12) < {flip_fall_ps}e-12 ? 0 : 0.7}}
Vdd VDD 0 0.7
Vck CKC 0 pulse(0 0.7 20p 10p 10p 115p 250p)
Vdr DR 0 pwl(0 0 {{dr}} 0 {{dr+10p}} 0.7)
Vdf DF 0 pwl(0 0.7 {{df}} 0.7 {{df+10p}} 0)
Vqr QR 0 pwl(0 0 700p 0 710p {{qrl}})
Vqf QF 0 pwl(0 0.7 700p 0.7 710p {{qfl}})

.control
set rpass = 550e-12
set rfail = 750e-12
set fpass = 550e-12
set ffail = 750e-12
set t_stop = 800p
set step = 1
repeat {steps}
  let drn = ($rpass + $rfail)/2
  let dfn = ($fpass + $ffail)/2
  set drs = $&drn
  set dfs = $&dfn
  alterparam dr=$drs
  alterparam df=$dfs
  reset
  set stop = $t_stop
{cut}  tran 0.5p $stop 0 0.5p
  .include "{MEASURE / 'retime_capture.inc'}"
  if $rise_taken
    set rpass = $drs
  else
    set rfail = $drs
  end
  if $fall_taken
    set fpass = $dfs
  else
    set ffail = $dfs
  end
  let next = $step + 1
  set step = "$&next"
end
.include "{MEASURE / 'retime_flip.inc'}"
.endc
.end
"""


@pytest.mark.parametrize("rise, fall", [(10.7, -2.8), (-2.8, 10.7), (30.0, 15.0)])
def test_flip_offsets(tmp_path, rise, fall):
    figures, log = measure(tmp_path, search_deck(rise, fall))
    assert "failed" not in log
    assert figures["flip_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert figures["flip_fall_ps"] == pytest.approx(fall, abs=0.5)


def test_flop_that_never_misses_fails(tmp_path):
    figures, log = measure(tmp_path, search_deck(200, -2.8))
    assert "the search saw no capture or no miss" in log
    assert "flip_rise_ps" not in figures and "flip_fall_ps" not in figures


def test_search_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, search_deck(10.7, -2.8, cut_run=4))
    assert "retime measurement failed: a flop run ended at" in log
    assert "flip_rise_ps" not in figures


# SEL and TC against Q2N. Q2N falls at e0 + k tk with e1 = e0 + tk; TC rises at cr and falls
# at cf; SEL rises delay after e1, falls delay after e2 = e1 + tk and rises again 16 periods on.

def sel_run(tag, tk, cr_before_e1, cf_before_e2, delay=17.4e-12, stop_short=False, tc_fall=True):
    e1 = 10 * tk + (3e-9 if tk > 200e-12 else 1.6e-9)
    e2 = e1 + tk
    values = {"tk": tk, "q0": e1 - 20 * tk - 2.5e-12, "cr": e1 - cr_before_e1 - 2.5e-12,
              "cf": (e2 - cf_before_e2 - 2.5e-12) if tc_fall else 1.0,
              "sr": e1 + delay - 2.5e-12, "sf": e2 + delay - 2.5e-12, "sr2": e1 + 16 * tk + delay - 2.5e-12}
    t_stop = 1e-9 + 48 * tk
    alters = "".join(f"alterparam {key} = {value:.9e}\n" for key, value in values.items())
    return f"""{alters}reset
set t_stop = {t_stop:.9e}
tran 0.5p {t_stop - (1e-9 if stop_short else 0):.9e} 0 1p
let tk = {tk:.9e}
let tstart = 8*tk + 0.5e-9
set tag = "{tag}"
.include "{MEASURE / 'retime_sel.inc'}"
"""


def sel_deck(runs, flips=True, power=False, margins=False):
    flip = "set flipr = 10.7e-12\nset flipf = -2.8e-12\n" if flips else ""
    tail = ""
    if power:
        tail += f'.include "{MEASURE / "retime_power.inc"}"\n'
    tail += """if $?setup_margin
  echo "setup_4g = $setup_margin"
  echo "hold_4g = $hold_margin"
end
if $?setup_margin_fast
  echo "setup_fast = $setup_margin_fast"
  echo "hold_fast = $hold_margin_fast"
end
"""
    if margins:
        tail += f'.include "{MEASURE / "retime_margins.inc"}"\n'
    return f"""retime sel case
.param tk=250p q0=0.5n cr=2n cf=2.2n sr=2.1n sf=2.3n sr2=6.1n
Vdd VDD 0 0.7
Vrt VRT 0 0.7
Rrt VRT 0 140k
Vq2n Q2N 0 pulse(0.7 0 {{q0}} 5p 5p {{tk/2-5p}} {{tk}})
Vtc TC 0 pwl(0 0 {{cr}} 0 {{cr+5p}} 0.7 {{cf}} 0.7 {{cf+5p}} 0)
Vsel SEL 0 pwl(0 0 {{sr}} 0 {{sr+5p}} 0.7 {{sf}} 0.7 {{sf+5p}} 0 {{sr2}} 0 {{sr2+5p}} 0.7 {{sr2+50p}} 0.7 {{sr2+55p}} 0)

.control
{flip}{''.join(runs)}{tail}.endc
.end
"""


def test_sel_timing_and_margins(tmp_path):
    figures, log = measure(tmp_path, sel_deck([sel_run("", 250e-12, 195e-12, 188e-12)], power=True))
    assert "failed" not in log
    assert figures["sel_width_ps"] == pytest.approx(250, abs=0.5)
    assert figures["clk_to_sel_ps"] == pytest.approx(17.4, abs=0.5)
    assert figures["sel_period_cycles"] == 16
    # setup 10.7 + 195 and -2.8 + 188, hold 55 - 10.7 and 62 + 2.8
    assert figures["setup_4g"] == pytest.approx(185.2, abs=0.5)
    assert figures["hold_4g"] == pytest.approx(44.3, abs=0.5)
    assert figures["retime_uw"] == pytest.approx(3.5, rel=0.01)


def test_margins_pick_the_other_edge(tmp_path):
    figures, _ = measure(tmp_path, sel_deck([sel_run("", 250e-12, 100e-12, 150e-12)]))
    # setup 10.7 + 100 and -2.8 + 150, hold 150 - 10.7 and 100 + 2.8
    assert figures["setup_4g"] == pytest.approx(110.7, abs=0.5)
    assert figures["hold_4g"] == pytest.approx(102.8, abs=0.5)


def test_fast_run_names(tmp_path):
    figures, _ = measure(tmp_path, sel_deck([sel_run("_fast", 133.333e-12, 93e-12, 86e-12)]))
    assert figures["sel_width_fast_ps"] == pytest.approx(133.3, abs=0.5)
    assert figures["clk_to_sel_fast_ps"] == pytest.approx(17.4, abs=0.5)
    assert figures["sel_period_fast_cycles"] == 16
    assert "sel_width_ps" not in figures


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((195e-12, 188e-12), (93e-12, 86e-12), 83.2, 29.6),
    ((93e-12, 86e-12), (110e-12, 118e-12), 83.2, 12.6),
    ((230e-12, 240e-12), (93e-12, 86e-12), 83.2, 9.3),
    ((60e-12, 80e-12), (93e-12, 86e-12), 70.7, 29.6),
])
def test_worse_of_two_frequencies(tmp_path, slow, fast, setup, hold):
    runs = [sel_run("", 250e-12, *slow), sel_run("_fast", 133.333e-12, *fast)]
    figures, log = measure(tmp_path, sel_deck(runs, margins=True))
    assert "failed" not in log
    assert figures["retime_setup_ps"] == pytest.approx(setup, abs=0.5)
    assert figures["retime_hold_ps"] == pytest.approx(hold, abs=0.5)


def test_missing_tc_edge_fails(tmp_path):
    runs = [sel_run("", 250e-12, 195e-12, 188e-12, tc_fall=False), sel_run("_fast", 133.333e-12, 93e-12, 86e-12)]
    figures, log = measure(tmp_path, sel_deck(runs, margins=True))
    assert "a TC or Q2N edge is missing at a 250 ps clock" in log
    assert "a margin at 4 or 7.5 GHz is missing" in log
    assert "retime_setup_ps" not in figures and "retime_hold_ps" not in figures


def test_run_stopped_early_fails(tmp_path):
    runs = [sel_run("", 250e-12, 195e-12, 188e-12), sel_run("_fast", 133.333e-12, 93e-12, 86e-12, stop_short=True)]
    figures, log = measure(tmp_path, sel_deck(runs, margins=True))
    assert "the run at a 133.333 ps clock ended at" in log
    assert "sel_width_fast_ps" not in figures
    assert "retime_setup_ps" not in figures


def test_no_flip_offsets_fails(tmp_path):
    figures, log = measure(tmp_path, sel_deck([sel_run("", 250e-12, 195e-12, 188e-12)], flips=False))
    assert "no flip offsets for the margins" in log
    assert "setup_4g" not in figures

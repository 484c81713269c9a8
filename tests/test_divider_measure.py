"""Known-answer runs of the divider bench's measurements on synthetic DIVCK, TC and clock edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure"
CK_TO_TC = 24e-12


def run(name, ratio, tk=250e-12, intervals=None, width=1.0, tc=False, detail=False, stop=None, last_edge=True):
    """One transient. DIVCK rises 100 ps after tstart and then after the given intervals in
    clock periods, with an earlier edge before tstart; TC rises CK_TO_TC after a clock edge,
    stays high for width periods and rises again ratio periods later."""
    intervals = intervals or (ratio, ratio)
    tstart = 8 * tk + 0.5e-9
    edges = [tstart - 3 * tk, tstart + 100e-12]
    for interval in intervals:
        edges.append(edges[-1] + interval * tk)
    if not last_edge:
        edges[-1] = 1.0
    t_stop = edges[3] + 3 * tk if last_edge else edges[2] + 3 * tk
    ta = edges[1] + 3 * tk + CK_TO_TC
    ck0 = ta - CK_TO_TC - 8 * tk
    return {"name": name, "ratio": ratio, "tk": tk, "edges": edges, "ta": ta, "ck0": ck0,
            "tw": width * tk, "t_stop": t_stop, "stop": stop or t_stop, "tc": tc, "detail": detail}


def deck(runs, width_figure=False):
    blocks = []
    for r in runs:
        params = {"tk": r["tk"], "ck0": r["ck0"], "ta": r["ta"], "tw": r["tw"]}
        params.update({f"b{k}": edge for k, edge in enumerate(r["edges"])})
        alters = "".join(f"alterparam {key} = {value:.6e}\n" for key, value in params.items())
        includes = f'.include "{MEASURE / "divider_count.inc"}"\n'
        if r["tc"]:
            includes += f'.include "{MEASURE / "divider_tc.inc"}"\n'
        if r["detail"]:
            includes += f'.include "{MEASURE / "divider_detail.inc"}"\n'
        blocks.append(f"""{alters}reset
set t_stop = {r['t_stop']:.6e}
tran 1p {r['stop']:.6e} 0 1p
let tk = {r['tk']:.6e}
let tstart = 8*tk + 0.5e-9
let ratio = {r['ratio']}
set count_name = {r['name']}
{includes}""")
    width = f'.include "{MEASURE / "divider_width.inc"}"\n' if width_figure else ""
    pulse = "{b%d} 0 {b%d+5p} 0.7 {b%d+2*tk} 0.7 {b%d+2*tk+5p} 0"
    dv = " ".join(pulse % (k, k, k, k) for k in range(4))
    return f"""divider measurement case
.param tk=250p ck0=10p ta=3n tw=250p b0=1n b1=2n b2=3n b3=4n
Vdd VDD 0 0.7
Vdiv VDIV 0 0.7
Rdiv VDIV 0 70k
Vck CK 0 pulse(0 0.7 {{ck0}} 5p 5p {{tk/2-5p}} {{tk}})
Vdv DV 0 pwl(0 0 {dv})
Vtc TC 0 pwl(0 0 {{ta}} 0 {{ta+5p}} 0.7 {{ta+tw}} 0.7 {{ta+tw+5p}} 0 {{ta+b3-b2}} 0 {{ta+b3-b2+5p}} 0.7 {{ta+b3-b2+tw}} 0.7 {{ta+b3-b2+tw+5p}} 0)

.control
{''.join(blocks)}{width}.endc
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text)


def sequence(**changes):
    """The bench's five runs; changes maps a count name to the intervals it sees."""
    runs = [run("count16", 16), run("count12", 12), run("count20", 20),
            run("count16_fast", 16, tk=133.333e-12), run("count16_slow", 16, tk=555.556e-12)]
    for r in runs:
        if r["name"] in changes:
            r.update(run(r["name"], r["ratio"], r["tk"], intervals=changes[r["name"]]))
    return runs


def test_every_ratio_counts(tmp_path):
    figures, log = measure(tmp_path, deck(sequence()))
    assert "failed" not in log
    assert figures["count12"] == 12
    assert figures["count16"] == 16
    assert figures["count20"] == 20
    assert figures["count16_fast"] == 16
    assert figures["count16_slow"] == 16


@pytest.mark.parametrize("name, intervals, count", [
    ("count12", (13, 13), 13), ("count20", (19, 19), 19), ("count16_fast", (8, 8), 8),
    ("count16_slow", (32, 32), 32), ("count16", (17, 16), 17),
])
def test_one_ratio_off_shows(tmp_path, name, intervals, count):
    figures, _ = measure(tmp_path, deck(sequence(**{name: intervals})))
    assert figures[name] == count
    others = {"count12": 12, "count16": 16, "count20": 20, "count16_fast": 16, "count16_slow": 16}
    del others[name]
    for other, value in others.items():
        assert figures[other] == value


@pytest.mark.parametrize("intervals, count", [
    ((16, 17), 17), ((17, 16), 17), ((15, 16), 15), ((16, 15), 15),
    ((16, 16.3), 16.3), ((16.3, 16), 16.3),
])
def test_worse_interval_in_either_order(tmp_path, intervals, count):
    figures, _ = measure(tmp_path, deck([run("count16", 16, intervals=intervals)]))
    assert figures["count16"] == pytest.approx(count, abs=0.01)


def test_terminal_count_timing_and_power(tmp_path):
    figures, log = measure(tmp_path, deck([run("count16", 16, width=1.03, tc=True, detail=True)]))
    assert "failed" not in log
    assert figures["tc_period16"] == 16
    assert figures["ck_to_tc_ps"] == pytest.approx(24, abs=0.5)
    assert figures["divider_uw"] == pytest.approx(7.0, rel=0.01)


@pytest.mark.parametrize("widths, widest", [
    ((0.9, 1.02, 1.05), 0.9), ((1.05, 1.02, 0.9), 0.9), ((1.02, 1.2, 0.95), 1.2), ((1.0, 1.0, 1.03), 1.03),
])
def test_widest_terminal_count(tmp_path, widths, widest):
    runs = [run(f"count{ratio}", ratio, width=width, tc=True) for ratio, width in zip((12, 16, 20), widths)]
    figures, _ = measure(tmp_path, deck(runs, width_figure=True))
    assert figures["tc_width_periods"] == pytest.approx(widest, abs=0.005)


def test_missing_divck_edge_fails(tmp_path):
    figures, log = measure(tmp_path, deck([run("count16", 16, last_edge=False)]))
    assert "divider measurement failed: fewer than three DIVCK edges" in log
    assert "count16" not in figures


def test_run_stopped_early_fails(tmp_path):
    r = run("count16", 16, tc=True, detail=True)
    r["stop"] = r["t_stop"] - 0.5e-9
    figures, log = measure(tmp_path, deck([r]))
    assert "divider measurement failed: the run for count16 ended at" in log
    assert not {"count16", "tc_period16", "ck_to_tc_ps", "divider_uw"} & set(figures)


def test_missing_width_fails(tmp_path):
    runs = [run("count12", 12, tc=True), run("count16", 16, tc=True), run("count20", 20, tc=True)]
    runs[2]["stop"] = runs[2]["t_stop"] - 0.5e-9
    figures, log = measure(tmp_path, deck(runs, width_figure=True))
    assert "a TC width at ratio 12, 16 or 20 is missing" in log
    assert "tc_width_periods" not in figures

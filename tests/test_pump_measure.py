"""Known-answer runs of the pump bench's measurements on PWL sources."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure"
CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9


def measure(tmp_path, text):
    return run_deck(tmp_path, text)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def current_pulses(pulses, baseline=0.0, end=200e-9):
    """A PWL current of trapezoids (start, width, amplitude) with 10 ps ramps on a baseline."""
    points = [(0, baseline)]
    for start, width, amplitude in sorted(pulses):
        points += [(start, baseline), (start + 10e-12, baseline + amplitude),
                   (start + width - 10e-12, baseline + amplitude), (start + width, baseline)]
    points.append((end, baseline))
    return pwl(points)


def voltage_pulses(pulses, end=200e-9, high=0.7):
    """A PWL voltage of 5 ps edges, each pulse (start, width) measured at half height."""
    points = [(0, 0)]
    for start, width in sorted(pulses):
        points += [(start - 2.5e-12, 0), (start + 2.5e-12, high), (start + width - 2.5e-12, high),
                   (start + width + 2.5e-12, 0)]
    points.append((end, 0))
    return pwl(points)


# static figures

def static_deck(unset=None, sweep_end=0.55, swap_dn=False):
    values = {"iref_supply": 19.5e-6, "vpre": 0.389, "idle_supply": 80e-6, "iup_mid": 41.7e-6,
              "idn_mid": 41.9e-6, "iup_code11": 82e-6, "iup_code00": 29e-6, "idn_trim0": 29.3e-6,
              "idn_trim63": 54.5e-6}
    lines = [f'set {name} = "{value:.6e}"' for name, value in values.items() if name != unset]
    sign = "-" if swap_dn else ""
    return f"""static pump measurement case
Vc VC 0 0.35
Rc VC 0 1k
.control
dc Vc 0.15 {sweep_end} 0.01
let vc_sweep = v(vc)
let iup_sweep = 40u*(1 + 0.1*(v(vc) - 0.15)/0.4)
let idn_sweep = {sign}40u + 0*v(vc)
set sweep_low = 0.15
set sweep_high = 0.55
{chr(10).join(lines)}
.include "{MEASURE / 'pump_static.inc'}"
.endc
.end
"""


def test_static_known_answers(tmp_path):
    figures, log = measure(tmp_path, static_deck())
    assert "failed" not in log
    assert figures["mismatch_pct"] == pytest.approx(4 / 42 * 100, abs=0.05)
    assert figures["iref_supply_ua"] == pytest.approx(19.5, abs=0.01)
    assert figures["vpre_v"] == pytest.approx(0.389, abs=1e-4)
    assert figures["pump_idle_ua"] == pytest.approx(80, abs=0.01)
    assert figures["icp_up_ua"] == pytest.approx(41.7, abs=0.01)
    assert figures["icp_dn_ua"] == pytest.approx(41.9, abs=0.01)
    assert figures["icp_range_ratio"] == pytest.approx(82 / 29, abs=0.001)
    assert figures["trim_low_pct"] == pytest.approx((29.3 / 41.9 - 1) * 100, abs=0.01)
    assert figures["trim_high_pct"] == pytest.approx((54.5 / 41.9 - 1) * 100, abs=0.01)


def test_static_missing_current_fails(tmp_path):
    figures, log = measure(tmp_path, static_deck(unset="idn_trim0"))
    assert "pump measurement failed: a static current or voltage was not set" in log
    assert not figures


def test_static_cut_sweep_fails(tmp_path):
    figures, log = measure(tmp_path, static_deck(sweep_end=0.45))
    assert "the sweep ends at" in log
    assert "mismatch_pct" not in figures


def test_static_swapped_dn_fails(tmp_path):
    figures, log = measure(tmp_path, static_deck(swap_dn=True))
    assert "DN is not positive over the sweep" in log
    assert "mismatch_pct" not in figures


# charge per compare, 50 ps each way

def pulse_deck(late=(120e-12, 70e-12, 2.0e-15), early=(118e-12, 1.9e-15), cut_ns=0, dn_in_early=True):
    up_width, reset_width, q_late = late
    dn_width, q_early = early
    runs = []
    # late run: UP at 1.0 ns for up_width, DN at 1.05 ns for reset_width, charge q_late
    runs.append((voltage_pulses([(1.0e-9, up_width)]), voltage_pulses([(1.05e-9, reset_width)]),
                 current_pulses([(1.0e-9, 110e-12, q_late / 100e-12)])))
    # early run: DN first for dn_width, UP as the reset pulse
    dn = voltage_pulses([(1.0e-9, dn_width)]) if dn_in_early else "0"
    runs.append((voltage_pulses([(1.05e-9, 68e-12)]), dn, current_pulses([(1.0e-9, 110e-12, -q_early / 100e-12)])))
    end = 3e-9 - cut_ns * 1e-9
    sources = []
    for k, (up, dn, charge) in enumerate(runs):
        sources.append(f"Vup{k} UPS{k} 0 {up}\nVdn{k} DNS{k} 0 {dn}\nIq{k} 0 QS{k} {charge}\n"
                       f"Vq{k} QS{k} QG{k} 0\nRg{k} QG{k} 0 1m")
    return f"""pulse measurement case
.param late=1
{chr(10).join(sources)}
Bup UP2 0 V = {{late}} > 0.5 ? V(UPS0) : V(UPS1)
Bdn DN2 0 V = {{late}} > 0.5 ? V(DNS0) : V(DNS1)
Bq 0 VAMN I = {{late}} > 0.5 ? I(Vq0) : I(Vq1)
Vam VAMN 0 0
.control
tran 1p {end:.6e} 0 1p
set pulse_late = $curplot
alterparam late = 0
reset
tran 1p {end:.6e} 0 1p
set pulse_early = $curplot
set vmid = 0.35
set pulse_from = 0.95n
set pulse_to = 3n
.include "{MEASURE / 'pump_pulse.inc'}"
.endc
.end
"""


def test_pulse_known_answers(tmp_path):
    figures, log = measure(tmp_path, pulse_deck())
    assert "failed" not in log
    assert figures["q_up_fc"] == pytest.approx(2.0, abs=0.02)
    assert figures["q_dn_fc"] == pytest.approx(1.9, abs=0.02)
    assert figures["up_pulse_ps"] == pytest.approx(120, abs=1)
    assert figures["reset_pulse_ps"] == pytest.approx(70, abs=1)
    assert figures["dn_pulse_ps"] == pytest.approx(118, abs=1)


def test_pulse_missing_dn_fails(tmp_path):
    figures, log = measure(tmp_path, pulse_deck(dn_in_early=False))
    assert "no whole DN pulse in the early run" in log
    assert "q_dn_fc" not in figures and "q_up_fc" not in figures


def test_pulse_cut_run_fails(tmp_path):
    figures, log = measure(tmp_path, pulse_deck(cut_ns=1))
    assert "the late run ended at" in log
    assert not figures


# first compare after an enable

def first_deck(pumps, enable_ns=83.0, end_ns=108.0, fbg=True, last_end_ns=None, runs=None):
    """pumps: (error_ps, first_percent), one run each. The compare j after EN has the charge
    q*(1 + 0.05*(j - 6)) for j > 1 and q*first_percent/100 at j = 1, so picking a
    neighbour of either compare gives another answer; q has the error's sign.
    last_end_ns cuts the last run alone, and runs replaces the list of plots."""
    sources, feedbacks, charges = [], [], []
    after = [n for n in range(32) if 1e-9 + n * PERIOD > enable_ns * 1e-9]
    for k, (error_ps, percent) in enumerate(pumps):
        q = 0.5e-15 if error_ps > 0 else -0.5e-15
        pulses = []
        for j in range(32):
            index = after.index(j) + 1 if j in after else 0
            if index == 0:
                charge = 0.3 * q
            elif index == 1:
                charge = q * percent / 100
            else:
                charge = q * (1 + 0.05 * (index - 6))
            edge = 1e-9 + j * PERIOD + max(error_ps, 0) * 1e-12 - 20e-12
            pulses.append((edge, 110e-12, charge / 100e-12))
        feedback = f"pulse(0 0.7 {1e-9 + error_ps * 1e-12:.6e} 5p 5p 1.99n 4n)" if fbg else "0"
        sources.append(f"Vfb{k} FB{k} 0 {feedback}\nIq{k} 0 QS{k} {current_pulses(pulses)}\n"
                       f"Vs{k} QS{k} QG{k} 0\nRg{k} QG{k} 0 1m")
        feedbacks.append(f"V(FB{k})")
        charges.append(f"I(Vs{k})")

    def pick(terms):
        text = terms[-1]
        for k in reversed(range(len(terms) - 1)):
            text = f"{{run}} < {k + 0.5} ? {terms[k]} : ({text})"
        return text

    analyses = []
    for k in range(len(pumps)):
        end = last_end_ns if last_end_ns and k == len(pumps) - 1 else end_ns
        if k > 0:
            analyses.append(f"alterparam run = {k}\nreset")
        analyses.append(f"tran 5p {end}n 0 5p\nset run{k} = $curplot")
    plots = runs if runs is not None else " ".join(f"$run{k}" for k in range(len(pumps)))
    return f"""first compare measurement case
.param run=0
Ven EN4 0 pwl(0 0 {enable_ns}n 0 {enable_ns + 0.01}n 0.7)
Vrg REFG4 0 pulse(0 0.7 1n 5p 5p 1.99n 4n)
{chr(10).join(sources)}
Bfb FBG4 0 V = {pick(feedbacks)}
Bq 0 VQ4 I = {pick(charges)}
Vq4 VQ4 0 0
.control
{chr(10).join(analyses)}
set first_runs = ( {plots} )
set tref = 4n
set vmid = 0.35
.include "{MEASURE / 'pump_first.inc'}"
.endc
.end
"""


@pytest.mark.parametrize("pumps, worst", [
    ([(25, 92.0), (-25, 105.0)], 92.0),
    ([(25, 105.0), (-25, 92.0)], 92.0),
    ([(25, 96.0), (-25, 111.0)], 111.0),
    ([(-25, 111.0), (25, 96.0)], 111.0),
])
def test_first_compare_worse_of_both_errors(tmp_path, pumps, worst):
    figures, log = measure(tmp_path, first_deck(pumps))
    assert "failed" not in log
    assert figures["first_compare_pct"] == pytest.approx(worst, abs=0.3)


def test_first_compare_needs_both_signs(tmp_path):
    figures, log = measure(tmp_path, first_deck([(25, 95.0), (25, 97.0)]))
    assert "no run with FBG early" in log
    assert "first_compare_pct" not in figures


def test_first_compare_short_park_fails(tmp_path):
    figures, log = measure(tmp_path, first_deck([(25, 95.0), (-25, 97.0)], enable_ns=43.0, end_ns=88.0))
    assert "EN was low for only" in log
    assert "first_compare_pct" not in figures


def test_first_compare_missing_feedback_fails(tmp_path):
    figures, log = measure(tmp_path, first_deck([(25, 95.0), (-25, 97.0)], fbg=False))
    assert "no FBG edge" in log
    assert "first_compare_pct" not in figures


def test_first_compare_cut_run_fails(tmp_path):
    figures, log = measure(tmp_path, first_deck([(25, 95.0), (-25, 97.0)], last_end_ns=106.0))
    assert "ended at" in log
    assert "first_compare_pct" not in figures


def test_first_compare_unknown_plot_fails(tmp_path):
    figures, log = measure(tmp_path, first_deck([(25, 95.0), (-25, 97.0)], runs="$run0 tran9"))
    assert "no plot tran9" in log
    assert "first_compare_pct" not in figures


def test_first_compare_no_runs_fails(tmp_path):
    deck = first_deck([(25, 95.0), (-25, 97.0)]).replace("set first_runs", "set other_runs")
    figures, log = measure(tmp_path, deck)
    assert "no runs named" in log
    assert "first_compare_pct" not in figures


def first_raw(path, error_ps, percent, ringing):
    """A transient plot of one pump on a uniform 10 ps grid, written as an ASCII rawfile.
    Each compare is a 100 ps pulse of q (q*percent/100 at the first after EN, q at the
    others) followed by a current that flips sign at every point for 1.5 ns, as the
    solver leaves it after an edge. The flipping adds no charge, but its sign at the
    first compare is the opposite of that at the others."""
    step = 10e-12
    count = int(round(108e-9 / step)) + 1
    times = [k * step for k in range(count)]

    def ramp(t, start, width):
        if t <= start or t >= start + width + 20e-12:
            return 0.0
        if t < start + 10e-12:
            return (t - start) / 10e-12
        if t > start + width + 10e-12:
            return (start + width + 20e-12 - t) / 10e-12
        return 1.0

    def clock(t, delay):
        phase = (t - delay) % PERIOD if t >= delay else -1
        return 0.7 * ramp(phase, 0, 1.98e-9) if phase >= 0 else 0.0

    q = 0.5e-15 if error_ps > 0 else -0.5e-15
    edges = [1e-9 + j * PERIOD + max(error_ps, 0) * 1e-12 for j in range(27)]
    first = next(e for e in edges if e > 83e-9)
    rows = []
    for t in times:
        current = 0.0
        for edge in edges:
            if edge - 10e-12 <= t <= edge + 120e-12:
                charge = q * percent / 100 if edge == first else q
                current = charge / 100e-12 * ramp(t, edge, 90e-12)
            point = round((t - edge - 200e-12) / step)
            if 0 <= point < 150:
                sign = 1 if point % 2 == 0 else -1
                current = (-1 if edge == first else 1) * sign * ringing
        en = 0.7 * min(max((t - 83e-9) / 10e-12, 0), 1)
        rows.append((t, en, clock(t, 1e-9), clock(t, 1e-9 + error_ps * 1e-12), current))
    lines = ["Title: first compare raw case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", "No. Variables: 5", f"No. Points: {count}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(en4)\tvoltage", "\t2\tv(refg4)\tvoltage",
             "\t3\tv(fbg4)\tvoltage", "\t4\ti(vq4)\tcurrent", "Values:"]
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_first_compare_charge_ignores_flipping_current(tmp_path):
    first_raw(tmp_path / "late.raw", 25, 104.0, 5e-6)
    first_raw(tmp_path / "early.raw", -25, 97.0, 5e-6)
    figures, log = measure(tmp_path, f"""first compare rawfile case
.control
load late.raw
set run0 = $curplot
load early.raw
set run1 = $curplot
set first_runs = ( $run0 $run1 )
set tref = 4n
set vmid = 0.35
.include "{MEASURE / 'pump_first.inc'}"
.endc
.end
""")
    assert "failed" not in log
    assert figures["first_compare_pct"] == pytest.approx(104.0, abs=0.3)


# charge at the rails

def rails_deck(up_low=0.7, dn_high=0.6, baselines=(2e-6, -1e-6, 3e-6), dn_pulses=3, end_ns=42.0, levels=(0.05, 0.35, 0.65)):
    """VCTRL at 0.05 V, 0.35 V and 0.65 V (VDD 0.7 V) for 14 ns each, UP at 6 ns and DN at 10 ns
    into each level. Mid-range UP and DN carry 4 fC each, the bottom's UP up_low of it and the
    top's DN dn_high of it, each level on its own baseline current."""
    ups = (up_low, 1.0, 0.9)
    dns = (0.8, 1.0, dn_high)
    pulses, up_edges, dn_edges, current = [], [], [], [(0, baselines[0])]
    for k in range(3):
        start = 14e-9 * k
        up_edges.append((start + 6e-9, 200e-12))
        if k < dn_pulses:
            dn_edges.append((start + 10e-9, 200e-12))
        for edge, amount in ((start + 6.02e-9, ups[k]), (start + 10.02e-9, -dns[k] if k < dn_pulses else 0)):
            amplitude = amount * 4e-15 / 200e-12
            current += [(edge, baselines[k]), (edge + 10e-12, baselines[k] + amplitude),
                        (edge + 200e-12, baselines[k] + amplitude), (edge + 210e-12, baselines[k])]
        current.append((start + 13.3e-9, baselines[k]))
        if k < 2:
            current.append((start + 13.4e-9, baselines[k + 1]))
    vctrl = [(0, levels[0]), (13.2e-9, levels[0]), (14e-9, levels[1]), (27.2e-9, levels[1]), (28e-9, levels[2]), (60e-9, levels[2])]
    return f"""rail measurement case
Iq 0 VR3 {pwl(current)}
Vr3 VR3 0 {pwl(vctrl)}
Vup UP3 0 {voltage_pulses(up_edges)}
Vdn DN3 0 {voltage_pulses(dn_edges) if dn_edges else "0"}
.control
tran 2p {end_ns}n 0 2p
set vdd_s = 0.7
set vmid = 0.35
.include "{MEASURE / 'pump_rails.inc'}"
.endc
.end
"""


def test_rails_known_answer(tmp_path):
    figures, log = measure(tmp_path, rails_deck())
    assert "failed" not in log
    assert figures["rail_up_ratio"] == pytest.approx(0.7, abs=0.01)
    assert figures["rail_dn_ratio"] == pytest.approx(0.6, abs=0.01)
    assert figures["rail_ratio"] == pytest.approx(0.6, abs=0.01)


def test_rails_lesser_in_the_other_order(tmp_path):
    figures, _ = measure(tmp_path, rails_deck(up_low=0.55, dn_high=0.8))
    assert figures["rail_ratio"] == pytest.approx(0.55, abs=0.01)


def test_rails_missing_dn_pulse_fails(tmp_path):
    figures, log = measure(tmp_path, rails_deck(dn_pulses=2))
    assert "no DN pulse at the high level" in log
    assert "rail_ratio" not in figures


def test_rails_cut_run_fails(tmp_path):
    figures, log = measure(tmp_path, rails_deck(end_ns=40.0))
    assert "run ended at" in log
    assert "rail_ratio" not in figures


def test_rails_level_out_of_place_fails(tmp_path):
    figures, log = measure(tmp_path, rails_deck(levels=(0.35, 0.05, 0.65)))
    assert "VCTRL is" in log
    assert "rail_ratio" not in figures

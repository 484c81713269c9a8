"""Known-answer runs of the PFD bench's ring-width measurement on synthetic LEAD and WIN."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "bench" / "measure" / "pfd_ring.inc"
FIGURES = ROOT / "bench" / "measure" / "pfd_ring_figures.inc"
LABELS = ("m40", "m10", "p10", "p40")


def sound():
    """LEAD and WIN in volts at 3 ns, as a sound PFD gives them at VDD = 0.7 V."""
    return {label: {"lead": 0.7 if label.startswith("p") else 0.0,
                    "win": 0.7 if label.endswith("10") else 0.0} for label in LABELS}


def deck(levels, cut=None, win_node="WIN"):
    """One run for each label. LEAD and WIN step to their levels at 2.5 ns and leave
    them at 3.02 ns, so a reading taken later than 3 ns sees 0.35 V. The run of label
    cut stops at 2.9 ns."""
    runs = []
    for label, level in levels.items():
        stop = "2.9n" if label == cut else "3.05n"
        runs.append(f"""alterparam lv = {level['lead']}
alterparam wv = {level['win']}
reset
set lab = {label}
tran 1p {stop} 0 1p
.include "{RING}"
""")
    return f"""pfd ring-width measurement case
.param lv=0 wv=0
Vdd VDD 0 0.7
Vlead LEAD 0 pwl(0 0.35 2.5n 0.35 2.51n {{lv}} 3.01n {{lv}} 3.02n 0.35)
Vwin {win_node} 0 pwl(0 0.35 2.5n 0.35 2.51n {{wv}} 3.01n {{wv}} 3.02n 0.35)

.control
{''.join(runs)}
.include "{FIGURES}"
.endc
.end
"""


def with_change(label, **change):
    levels = sound()
    levels[label].update(change)
    return levels


def test_sound_pfd(tmp_path):
    figures, log = run_deck(tmp_path, deck(sound()))
    assert "failed" not in log
    assert figures["win_ring_in_frac"] == pytest.approx(1.0, abs=1e-3)
    assert figures["win_ring_out_frac"] == pytest.approx(0.0, abs=1e-3)
    assert figures["lead_ring_ok"] == 1


@pytest.mark.parametrize("low, high", [("p10", "m10"), ("m10", "p10")])
def test_window_in_takes_the_lower(tmp_path, low, high):
    levels = sound()
    levels[low]["win"] = 0.42
    levels[high]["win"] = 0.63
    figures, _ = run_deck(tmp_path, deck(levels))
    assert figures["win_ring_in_frac"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("high, low", [("p40", "m40"), ("m40", "p40")])
def test_window_out_takes_the_higher(tmp_path, high, low):
    levels = sound()
    levels[high]["win"] = 0.28
    levels[low]["win"] = 0.07
    figures, _ = run_deck(tmp_path, deck(levels))
    assert figures["win_ring_out_frac"] == pytest.approx(0.4, rel=1e-3)


def test_window_lost_before_the_ref_fall(tmp_path):
    figures, _ = run_deck(tmp_path, deck(with_change("p10", win=0.0)))
    assert figures["win_ring_in_frac"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("label", LABELS)
def test_lead_wrong_caught(tmp_path, label):
    figures, _ = run_deck(tmp_path, deck(with_change(label, lead=0.7 - sound()[label]["lead"])))
    assert figures["lead_ring_ok"] == 0
    assert figures["win_ring_in_frac"] == pytest.approx(1.0, abs=1e-3)


def test_run_stopped_early_fails(tmp_path):
    figures, log = run_deck(tmp_path, deck(sound(), cut="m10"))
    assert "the ring-width run at error m10 ended at" in log
    assert "pfd measurement failed: a ring-width run was not measured" in log
    assert "win_ring_in_frac" not in figures and "lead_ring_ok" not in figures


def test_missing_run_fails(tmp_path):
    levels = sound()
    del levels["p40"]
    figures, log = run_deck(tmp_path, deck(levels))
    assert "pfd measurement failed: a ring-width run was not measured" in log
    assert "win_ring_out_frac" not in figures


def test_missing_window_net_fails(tmp_path):
    figures, log = run_deck(tmp_path, deck(sound(), win_node="WOUT"))
    assert "a reading of the ring-width run at error m40 is missing" in log
    assert "win_ring_in_frac" not in figures

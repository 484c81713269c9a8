"""Known-answer runs of the PFD bench's measurement on synthetic pump charge, LEAD and WIN."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
COMPARE = ROOT / "bench" / "measure" / "pfd_compare.inc"
FIGURES = ROOT / "bench" / "measure" / "pfd_figures.inc"
ERRORS = {"m100": -100, "m40": -40, "m25": -25, "m10": -10, "m3": -3, "z": 0,
          "p3": 3, "p10": 10, "p25": 25, "p40": 40, "p100": 100}

# pump charge in fC, LEAD and WIN at 2.1 ns and at the hold time, as a sound PFD gives them
CHARGE = {"m100": -4.0, "m40": -1.6, "m25": -1.0, "m10": -0.36, "m3": -0.08, "z": 0.06,
          "p3": 0.18, "p10": 0.46, "p25": 1.06, "p40": 1.7, "p100": 4.1}


def sound():
    levels = {}
    for label, error in ERRORS.items():
        lead = 1 if error >= 0 else 0
        win = 1 if abs(error) in (0, 3, 10, 25) else 0
        levels[label] = {"q": CHARGE[label], "la": lead, "lb": lead, "wa": win, "wb": win}
    return levels


def deck(levels, cut=None, win_node="WIN"):
    """One run for each label in levels. The charge flows through Vam onto 500 fF, LEAD and
    WIN switch from their first level to their second at 3 ns, and the PFD's supply gives
    0.9 fC after each clock edge, at 1 ns and at 3 ns. The run of label cut stops at 3 ns."""
    runs = []
    for label, level in levels.items():
        tstop, thold = ("4.95n", "4.9n") if abs(ERRORS[label]) == 25 else ("2.2n", "2.1n")
        if label == "z":
            tstop = "4.95n"
        stop = "3n" if label == cut else tstop
        runs.append(f"""alterparam qfc = {level['q']}
alterparam la = {level['la']}
alterparam lb = {level['lb']}
alterparam wa = {level['wa']}
alterparam wb = {level['wb']}
reset
set lab = {label}
set tstop = {tstop}
set thold = {thold}
tran 1p {stop} 0 1p
.include "{COMPARE}"
""")
    return f"""pfd measurement case
.param qfc=0 la=0 lb=0 wa=0 wb=0
Vdd VDD 0 0.7
Vddf VDDF 0 0.7
Ipfd VDDF 0 pwl(0 0 1n 0 1.01n 10u 1.09n 10u 1.1n 0 3n 0 3.01n 10u 3.09n 10u 3.1n 0)
Iup 0 VP pwl(0 0 1n 0 1.01n {{qfc*1e-15/90p}} 1.09n {{qfc*1e-15/90p}} 1.1n 0)
Vam VP VCTRL 0
Cf VCTRL 0 500f
Rhi VDD VCTRL 1g
Rlo VCTRL 0 1g
Vlead LEAD 0 pwl(0 {{la*0.7}} 3n {{la*0.7}} 3.05n {{lb*0.7}})
Vwin {win_node} 0 pwl(0 {{wa*0.7}} 3n {{wa*0.7}} 3.05n {{wb*0.7}})

.control
{''.join(runs)}
.include "{FIGURES}"
.endc
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text)


def with_change(label, **change):
    levels = sound()
    levels[label].update(change)
    return levels


def test_known_charge_gain_and_supply(tmp_path):
    figures, log = measure(tmp_path, deck(sound()))
    assert "failed" not in log
    assert figures["q_p10_fc"] == pytest.approx(0.46, rel=0.01)
    assert figures["q_m10_fc"] == pytest.approx(-0.36, rel=0.01)
    assert figures["dv_p10_mv"] == pytest.approx(0.92, rel=0.01)
    assert figures["dv_m100_mv"] == pytest.approx(-8.0, rel=0.01)
    assert figures["q_per_ps_fc"] == pytest.approx(0.041, rel=0.01)
    assert figures["dvdt_gain_mv_per_ps"] == pytest.approx(0.082, rel=0.01)
    assert figures["q_zero_fc"] == pytest.approx(0.06, rel=0.01)
    # 1.8 fC over the 4 ns reference period
    assert figures["pfd_supply_ua"] == pytest.approx(0.45, rel=0.01)


def test_sound_pfd_passes(tmp_path):
    figures, _ = measure(tmp_path, deck(sound()))
    assert figures["deadzone_ps"] == 3
    assert figures["win_ok"] == 1
    assert figures["lead_ok"] == 1
    assert figures["lead_m25"] == 0 and figures["lead_p25"] == 1
    assert figures["win_m40"] == 0 and figures["win_p25"] == 1


@pytest.mark.parametrize("label, charge, deadzone", [
    ("p3", -0.02, 10), ("m3", 0.02, 10),
    ("m10", 0.05, 25), ("p10", -0.05, 25),
    ("p25", -0.1, 40), ("m40", 0.1, 100),
    ("p100", -0.1, 1000), ("m100", 0.1, 1000),
])
def test_deadzone_from_wrong_sign(tmp_path, label, charge, deadzone):
    figures, _ = measure(tmp_path, deck(with_change(label, q=charge)))
    assert figures["deadzone_ps"] == deadzone


@pytest.mark.parametrize("label, change", [
    ("m10", {"wa": 0, "wb": 0}), ("p10", {"wa": 0, "wb": 0}),
    ("m25", {"wb": 0}), ("p25", {"wb": 0}),
    ("m40", {"wa": 1, "wb": 1}), ("p40", {"wa": 1, "wb": 1}),
    ("m100", {"wa": 1, "wb": 1}), ("p100", {"wa": 1, "wb": 1}),
])
def test_window_fault_caught(tmp_path, label, change):
    figures, _ = measure(tmp_path, deck(with_change(label, **change)))
    assert figures["win_ok"] == 0
    assert figures["lead_ok"] == 1


@pytest.mark.parametrize("label, change", [
    ("m3", {"la": 1, "lb": 1}), ("p3", {"la": 0, "lb": 0}),
    ("m100", {"la": 1, "lb": 1}), ("p100", {"la": 0, "lb": 0}),
    ("m25", {"lb": 1}), ("p25", {"lb": 0}),
])
def test_lead_fault_caught(tmp_path, label, change):
    figures, _ = measure(tmp_path, deck(with_change(label, **change)))
    assert figures["lead_ok"] == 0
    assert figures["win_ok"] == 1


def test_lead_swapped_caught(tmp_path):
    levels = sound()
    for level in levels.values():
        level["la"] = level["lb"] = 1 - level["la"]
    figures, _ = measure(tmp_path, deck(levels))
    assert figures["lead_ok"] == 0
    assert figures["lead_m10"] == 1


@pytest.mark.parametrize("lead", [0, 1])
def test_lead_at_zero_error_is_free(tmp_path, lead):
    figures, _ = measure(tmp_path, deck(with_change("z", la=lead, lb=lead)))
    assert figures["lead_ok"] == 1


def test_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, deck(sound(), cut="p25"))
    assert "the run at error p25 ended at" in log
    assert "dv_p25_mv" not in figures
    for name in ("win_ok", "lead_ok", "deadzone_ps", "dvdt_gain_mv_per_ps"):
        assert name not in figures


def test_zero_error_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, deck(sound(), cut="z"))
    assert "the run at error z ended at" in log
    assert "no supply charge over a whole reference period at zero error" in log
    assert "pfd_supply_ua" not in figures and "win_ok" not in figures


def test_missing_run_fails(tmp_path):
    levels = sound()
    del levels["p40"]
    figures, log = measure(tmp_path, deck(levels))
    assert "pfd measurement failed: an error's run was not measured" in log
    assert "win_ok" not in figures and "lead_ok" not in figures


def test_missing_window_net_fails(tmp_path):
    figures, log = measure(tmp_path, deck(sound(), win_node="WOUT"))
    assert "pfd measurement failed: a reading at error m100 is missing" in log
    assert "win_m100" not in figures
    assert "win_ok" not in figures

"""The logic through d_cosim: the wrapper's starts in Verilator, the bridges of
bench/cosim/logic.inc in ngspice, and the state read-out at the end of a run."""
import subprocess
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "jurtick_cosim.so"
RTL = ["jurtick_pkg", "jurtick_sync", "jurtick_reset_sync", "jurtick_lor", "jurtick_seq",
       "jurtick_regs", "jurtick_ctrl"]


@pytest.fixture(scope="module")
def wrapper_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_cosim")
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    sources += [str(ROOT / "bench" / "cosim" / "jurtick_cosim.sv"), str(ROOT / "bench" / "cosim" / "tb_cosim.sv")]
    build = subprocess.run(["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "--top-module", "tb_cosim",
                            "-Mdir", str(folder), "-o", "tb_cosim", *sources],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:]
    return folder / "tb_cosim"


@pytest.mark.parametrize("mode, band", [(2, 20), (2, 7), (1, 20), (1, 48), (3, 20), (3, 1), (3, 62),
                                        (3, 0), (3, 63), (0, 20)])
def test_wrapper_start(wrapper_bench, mode, band):
    run = subprocess.run([str(wrapper_bench), f"+mode={mode}", f"+band={band}"], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=60)
    assert run.returncode == 0, run.stdout
    assert "failures = 0" in run.stdout, run.stdout


# the bridges and the library, with ideal sources for the loop

def bits(name, value, width):
    return "\n".join(f".param {name}{k}={value >> k & 1}" for k in range(width))


def logic_deck(mode=2, band=20, trim=30, roll_pulses=120, stop_ns=60, lead=0, win=1):
    """The logic's include alone: REF at 250 MHz, DIVCK a copy of REF once START has
    fallen, LEAD and WIN held. Every control and status level is written at the end."""
    text = (ROOT / "bench" / "cosim" / "logic.inc").read_text().replace("$ROOT", str(ROOT))
    return f"""logic bridges case
.param vdd=0.7 tref=4n t_roll=0.55n roll_pulses={roll_pulses} t_por=0.65n t_pclk=1.7n
.param start_mode={mode} ratio_code=1
{bits("band", band, 6)}
{bits("trim", trim, 6)}
Vref REF 0 pulse(0 0.7 1.2n 20p 20p 1.98n 4n)
Bdiv DIVCK 0 V = v(ref) * (time > 7n)
Vlead LEAD 0 {lead * 0.7}
Vwin WIN 0 {win * 0.7}
{text}
.control
set num_threads=1
tran 5p {stop_ns}n 0 5p
let last = length(time) - 1
let half = 0.35
let t_end = {stop_ns}n
let code = 0
foreach node lb5 lb4 lb3 lb2 lb1 lb0
  let code = 2*code + (v($node)[last] gt half)
end
echo "band_code = $&code"
let code = 0
foreach node lt5 lt4 lt3 lt2 lt1 lt0
  let code = 2*code + (v($node)[last] gt half)
end
echo "trim_code = $&code"
let code = 2*(v(licp1)[last] gt half) + (v(licp0)[last] gt half)
echo "icp_code = $&code"
let code = 2*(v(lr1)[last] gt half) + (v(lr0)[last] gt half)
echo "ratio_code = $&code"
foreach node lpreset lcentre lpump_en liref_en linj lstart lclr lrstb
  let level = v($node)[last] gt half
  echo "level_$node = $&level"
end
.endc
.include "{ROOT / "bench" / "cosim" / "state_measure.inc"}"
.end
"""


def run_logic(folder, **settings):
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: make cosim builds it")
    return run_deck(folder, logic_deck(**settings))


def test_lock_start_through_the_bridges(tmp_path):
    figures, log = run_logic(tmp_path)
    assert "Error" not in log and "d_cosim failed" not in log
    assert figures["band_code"] == 20
    assert figures["trim_code"] == 30
    assert figures["ratio_code"] == 1
    assert figures["icp_code"] == 0            # band group 2 at ratio 16 in the logic's table
    assert figures["level_lpump_en"] == 1 and figures["level_lrstb"] == 1 and figures["level_linj"] == 1
    assert figures["level_lstart"] == 0 and figures["level_lclr"] == 0 and figures["level_lpreset"] == 0
    assert figures["logic_state"] == 6
    assert figures["logic_locked"] == 1
    assert figures["logic_lor"] == 0


def test_other_codes_through_the_bridges(tmp_path):
    figures, _ = run_logic(tmp_path, band=41, trim=13)
    assert figures["band_code"] == 41
    assert figures["trim_code"] == 13
    assert figures["icp_code"] == 0


def test_lost_window_stays_in_lock_state(tmp_path):
    # WIN low in every compare: the lock detector never counts to LOCKED
    figures, _ = run_logic(tmp_path, win=0)
    assert figures["logic_state"] == 5
    assert figures["logic_locked"] == 0


def test_no_preroll_fails(tmp_path):
    # without the pre-roll clock the logic never reaches LOCK and never takes over
    figures, log = run_logic(tmp_path, roll_pulses=1)
    assert "the logic never took over the loop" in log
    assert "logic_state" not in figures


# the state read-out on known levels

def state_deck(levels, stop_ns=10, cut_ns=0):
    sources = "\n".join(f"V{node} {node} 0 pwl(0 0 1n 0 1.02n {0.7 * level})" for node, level in levels.items())
    return f"""state measurement case
{sources}
.control
tran 10p {stop_ns - cut_ns}n 0 10p
let half = 0.35
let t_end = {stop_ns}n
.endc
.include "{ROOT / "bench" / "cosim" / "state_measure.inc"}"
.end
"""


LEVELS = {"state2": 1, "state1": 0, "state0": 1, "locked": 0, "lol": 1, "lor": 0, "handed": 1}


def test_state_known_answer(tmp_path):
    figures, _ = run_deck(tmp_path, state_deck(LEVELS))
    assert figures == {"logic_state": 5, "logic_locked": 0, "logic_lol": 1, "logic_lor": 0}


def test_state_bits_in_order(tmp_path):
    levels = dict(LEVELS, state2=1, state1=1, state0=0, locked=1, lol=0, lor=1)
    figures, _ = run_deck(tmp_path, state_deck(levels))
    assert figures == {"logic_state": 6, "logic_locked": 1, "logic_lol": 0, "logic_lor": 1}


def test_state_without_handover_fails(tmp_path):
    figures, log = run_deck(tmp_path, state_deck(dict(LEVELS, handed=0)))
    assert "never took over" in log
    assert not figures


def test_state_of_a_cut_run_fails(tmp_path):
    figures, log = run_deck(tmp_path, state_deck(LEVELS, cut_ns=3))
    assert "the run ended before" in log
    assert not figures


def test_state_missing_node_fails(tmp_path):
    levels = dict(LEVELS)
    del levels["lor"]
    figures, log = run_deck(tmp_path, state_deck(levels))
    assert "logic_lor" not in figures


# the settling run's behavioural delay line on known fits

RING_FIT = """levels_v 0.2 0.3 0.4 0.5
periods_ps 260 255 250 245
sel_early_ps 30
backup_ps 110
ref_leg_ps 100
"""


def ring_deck(vctrl, ncycles=10, inject=1, step_ps=0.25, cap_ps=0.25, kick_v=0, ripple_v=0):
    """REF at 250 MHz, the ring held until 3 ns and released on the REF edge at 5.2 ns,
    N = 16, VCTRL held, kicked up after each compare and back over 2 ns, or with a
    1.37 GHz ripple. Each compare reads N T(VCTRL) - Tref plus what injection left."""
    source = vctrl
    if kick_v:
        source = f"pulse({vctrl} {vctrl + kick_v} 1.36n 160p 2n 1p 4n)"
    if ripple_v:
        source = f"sin({vctrl} {ripple_v} 1.37G)"
    text = (ROOT / "bench" / "loop" / "mdll_settle.sp").read_text().replace("$ROOT", str(ROOT))
    return f"""ring model case
.param vdd=0.7 wire_cap=0.15f tref=4n t_ref=1.2n
{text}
.subckt fake VCTRL
Vrefs REF 0 pulse(0 0.7 1.2n 20p 20p 1.98n 4n)
Vstart START 0 pwl(0 0.7 3n 0.7 3.02n 0)
Vinj INJ 0 {0.7 * inject}
Vr1 R1 0 0
Vr0 R0 0 0.7
Xring REF START INJ R1 R0 VCTRL REFG FBG DIVCK VDD 0 ring_behav
.ends
Vdd VDD 0 0.7
Rload VDD 0 7k
Vctrl VCTRL 0 {source}
Xdut VCTRL fake

.control
tran {step_ps}p {7.2 + (ncycles - 0.5) * 4 + 0.6}n 0 {cap_ps}p
let full = 0.7
let half = 0.35
let tref = 4n
let t_first = 7.2n
let ncycles = {ncycles}
let t_end = t_first + (ncycles - 0.5)*tref + 0.6n
.endc
.include "{ROOT / "bench" / "loop" / "lock_measure.inc"}"
.end
"""


def run_ring(folder, vctrl, fit=RING_FIT, **settings):
    if not (ROOT / "build" / "cosim" / "jurtick_ring.so").exists():
        pytest.fail("build/cosim/jurtick_ring.so is missing: make cosim builds it")
    if fit is not None:
        (folder / "ring_fit.txt").write_text(fit)
    figures, log = run_deck(folder, ring_deck(vctrl, **settings), r"\w+_ps")
    rows = [line.split() for line in (folder / "cycles.txt").read_text().splitlines()[1:]] \
        if (folder / "cycles.txt").exists() else []
    return figures, log, [float(row[2]) for row in rows]


def test_ring_slow_by_known_period(tmp_path):
    # 250.5 ps at 0.39 V: every compare 8 ps late, each corrected in full by injection
    figures, log, errors = run_ring(tmp_path, 0.39)
    assert len(errors) == 10
    assert errors == pytest.approx([8.0] * 10, abs=0.3)
    assert figures["start_error_ps"] == pytest.approx(8.0, abs=0.3)


def test_ring_fast_by_known_period(tmp_path):
    figures, log, errors = run_ring(tmp_path, 0.41)
    assert errors == pytest.approx([-8.0] * 10, abs=0.3)
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.3)


def test_ring_between_levels(tmp_path):
    # 0.25 V lies between the first two levels: 257.5 ps, 120 ps a compare late, of
    # which the window's opening takes back 30 ps each cycle
    _, _, errors = run_ring(tmp_path, 0.25, ncycles=4)
    assert errors == pytest.approx([120.0, 210.0, 300.0, 390.0], abs=0.5)


def test_ring_backup_limits_a_fast_ring(tmp_path):
    # 0.45 V: 247.5 ps, 40 ps early a compare, all taken back by REF inside the backup
    _, _, errors = run_ring(tmp_path, 0.45, ncycles=4)
    assert errors == pytest.approx([-40.0] * 4, abs=0.3)


def test_ring_without_injection_drifts(tmp_path):
    _, _, errors = run_ring(tmp_path, 0.39, ncycles=4, inject=0)
    assert errors == pytest.approx([8.0, 16.0, 24.0, 32.0], abs=0.3)


SS_FIT = """levels_v 0.2145 0.2545 0.2945 0.3345
periods_ps 263.3 253.6 245.4 238.9
sel_early_ps 54.6
backup_ps 117.5
ref_leg_ps 104.8
"""


@pytest.mark.parametrize("vctrl, error_ps", [(0.2722, -0.54), (0.2719, 0.45)])
def test_ring_at_the_settling_run_step(tmp_path, vctrl, error_ps):
    # REF just after the due edge at the settling run's 3 to 10 ps steps: with a
    # d_cosim delay of 1 ps the model took REF as high at the window's opening
    # (-55.7 ps) and d_cosim moved its edges
    figures, log, errors = run_ring(tmp_path, vctrl, fit=SS_FIT, ncycles=6, step_ps=3, cap_ps=10)
    assert errors == pytest.approx([error_ps] * 6, abs=0.1)
    assert "impossible delay" not in log


@pytest.mark.parametrize("vctrl_move", [{"kick_v": 0.5e-3}, {"ripple_v": 0.5e-3}])
def test_ring_with_moving_vctrl_at_the_settling_run_step(tmp_path, vctrl_move):
    # VCTRL's bits change every 12 to 16 ps, around FBG's falling edge as after a
    # pump pulse or through the whole cycle, each an input inside a SPICE step. The
    # compares at the settling run's steps are read against the same run at 0.25 ps
    # steps. With a d_cosim delay of 1 ps the kick's run took REF as high at the
    # window's opening (-54.5 ps) and moved edges by up to 3.7 ps, and with one of
    # 10 ps the ripple's run lost REFG at the fifth compare.
    fine, coarse = tmp_path / "fine", tmp_path / "coarse"
    fine.mkdir()
    coarse.mkdir()
    _, _, reference = run_ring(fine, 0.2719, fit=SS_FIT, ncycles=6, **vctrl_move)
    figures, log, errors = run_ring(coarse, 0.2719, fit=SS_FIT, ncycles=6, step_ps=3, cap_ps=10, **vctrl_move)
    assert len(reference) == 6
    assert errors == pytest.approx(reference, abs=0.1)
    assert "impossible delay" not in log


def test_ring_without_fit_fails(tmp_path):
    figures, log, _ = run_ring(tmp_path, 0.39, fit=None)
    assert "no ring_fit.txt" in log
    assert not figures


def test_ring_with_garbled_fit_fails(tmp_path):
    figures, log, _ = run_ring(tmp_path, 0.39, fit=RING_FIT.replace("backup_ps 110", "backup_ps x"))
    assert "of its 11 values" in log
    assert not figures

# ==================================================================================================
# test_post.py  Figures from bench records
# ==================================================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(bench, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


def write_pairs(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


# --------------------------------------------------------------------------------------------------
# ac
# --------------------------------------------------------------------------------------------------

def butterworth(freq, fc, loss_db):
    s = 1j * freq / fc
    return 10 ** (loss_db / 20) / (s * s + math.sqrt(2) * s + 1)


def write_ac(path, freq, *responses):
    columns = []
    for response in responses:
        columns += [freq, response.real, response.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_ac_cutoff_gain_and_q(tmp_path):
    # vout carries a buffer pole and loss; Q is read at vo, whose Q is 0.75
    freq = np.logspace(3, 8, 501)
    s = 1j * freq / 1.0e6
    vo = 1 / (s * s + s / 0.75 + 1)
    write_ac(tmp_path / "ac.dat", freq, butterworth(freq, 1.0e6, -0.6), vo)
    code, figures, _ = post("ac", tmp_path)
    assert code == 0
    assert figures["fc_hz"] == pytest.approx(1.0e6, rel=1e-3)
    assert figures["gain_10k_db"] == pytest.approx(-0.6, abs=0.01)
    assert figures["q"] == pytest.approx(0.75, rel=2e-3)
    assert figures["f0_hz"] == pytest.approx(1.0e6, rel=1e-3)


def test_core_reads_the_core_output(tmp_path):
    freq = np.logspace(3, 8, 501)
    write_ac(tmp_path / "core.dat", freq, butterworth(freq, 0.9e6, -0.2))
    code, figures, _ = post("core", tmp_path)
    assert code == 0
    assert figures["fc_hz"] == pytest.approx(0.9e6, rel=1e-3)


def test_ac_without_vo_fails(tmp_path):
    freq = np.logspace(3, 8, 501)
    write_ac(tmp_path / "ac.dat", freq, butterworth(freq, 1.0e6, -0.6))
    code, figures, error = post("ac", tmp_path)
    assert code == 1 and "columns" in error


def test_ac_without_file_fails(tmp_path):
    code, figures, error = post("ac", tmp_path)
    assert code == 1 and not figures and "ac.dat" in error


# --------------------------------------------------------------------------------------------------
# tran
# --------------------------------------------------------------------------------------------------

def tone(time, hd2_db, hd3_db):
    phase = 2 * math.pi * 200e3 * time
    return 0.5 + 0.2 * np.sin(phase) + 0.2 * 10 ** (hd2_db / 20) * np.sin(2 * phase) \
        + 0.2 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 0.3)


@pytest.mark.parametrize("vout, vo", [((-30, -45), (-52, -41)), ((-52, -41), (-30, -45))])
def test_tran_reads_each_harmonic_at_each_node(tmp_path, vout, vo):
    time = np.linspace(0, 25e-6, 12501)
    write_pairs(tmp_path / "tran.dat", time, tone(time, *vout), tone(time, *vo))
    code, figures, _ = post("tran", tmp_path)
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(vout[0], abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(vout[1], abs=0.1)
    assert figures["hd2_vo_dbc"] == pytest.approx(vo[0], abs=0.1)
    assert figures["hd3_vo_dbc"] == pytest.approx(vo[1], abs=0.1)


def test_tran_without_the_vo_record_fails(tmp_path):
    time = np.linspace(0, 25e-6, 12501)
    write_pairs(tmp_path / "tran.dat", time, tone(time, -30, -45))
    code, figures, error = post("tran", tmp_path)
    assert code == 1 and not figures and "columns" in error


def test_tran_with_short_record_fails(tmp_path):
    time = np.linspace(0, 4e-6, 200)
    wave = np.sin(2 * math.pi * 200e3 * time)
    write_pairs(tmp_path / "tran.dat", time, wave, wave)
    code, _, error = post("tran", tmp_path)
    assert code == 1 and "period" in error


# --------------------------------------------------------------------------------------------------
# function
# --------------------------------------------------------------------------------------------------

def rising(time, final, start, settle):
    """Reaches 1% of final at start + settle."""
    value = final - final * np.exp(-np.maximum(time - start, 0) / (settle / math.log(100)))
    value[time < start] = 0
    return value


def function_record(tone, blocker, settle):
    time = np.linspace(0, 60e-6, 60001)
    vout = 0.5 + tone * np.sin(2 * math.pi * 200e3 * time) + blocker * np.sin(2 * math.pi * 4e6 * time)
    return time, vout, rising(time, 0.7, 1e-6, settle)


@pytest.mark.parametrize("tone, blocker", [(0.1, 0.01), (0.01, 0.1)])
def test_function_rejection_keeps_its_sign(tmp_path, tone, blocker):
    write_pairs(tmp_path / "function.dat", *function_record(tone, blocker, 5e-6))
    code, figures, _ = post("function", tmp_path)
    assert code == 0
    assert figures["reject_db"] == pytest.approx(20 * math.log10(tone / blocker), abs=0.05)


@pytest.mark.parametrize("settle", [3e-6, 8e-6])
def test_function_settling_time(tmp_path, settle):
    write_pairs(tmp_path / "function.dat", *function_record(0.1, 0.01, settle))
    code, figures, _ = post("function", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(settle * 1e6, rel=0.01)


def test_function_without_vb_fails(tmp_path):
    time, vout, _ = function_record(0.1, 0.01, 5e-6)
    write_pairs(tmp_path / "function.dat", time, vout)
    code, figures, error = post("function", tmp_path)
    assert code == 1 and not figures and "columns" in error


# --------------------------------------------------------------------------------------------------
# late
# --------------------------------------------------------------------------------------------------

def test_late_settles_from_the_references(tmp_path):
    # settling counts from 21 us, when the last reference has arrived, to 0.1% of vb
    time = np.linspace(0, 80e-6, 80001)
    vb = 0.7 - 0.7 * np.exp(-np.maximum(time - 21e-6, 0) / 1e-6)
    vb[time < 21e-6] = 0
    write_pairs(tmp_path / "late.dat", time, vb)
    code, figures, _ = post("late", tmp_path)
    assert code == 0
    assert figures["vb_settle_us"] == pytest.approx(math.log(1000), rel=0.01)


def test_late_that_never_settles_fails(tmp_path):
    time = np.linspace(0, 80e-6, 80001)
    vb = 0.7 + 0.01 * np.sin(2 * math.pi * 1e5 * time)
    write_pairs(tmp_path / "late.dat", time, vb)
    code, _, error = post("late", tmp_path)
    assert code == 1 and "settle" in error


def test_function_garbled_record_fails(tmp_path):
    (tmp_path / "function.dat").write_text((CASES / "post_function_garbled.dat").read_text())
    code, figures, error = post("function", tmp_path)
    assert code == 1 and not figures and "function.dat:2" in error


# --------------------------------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------------------------------

NOISE_LINES = """onoise_total = {total:.6e}
inoise_total = 1.0e-03
onoise_total.m.xdut.xcore.xg1.xm3.msky130_fd_pr__pfet_01v8_lvt = {first:.6e}
onoise_total.m.xdut.xcore.xg1.xm3.msky130_fd_pr__pfet_01v8_lvt.id = {first:.6e}
onoise_total.m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt = {second:.6e}
"""

RESISTOR_LINES = """onoise_total_r.xdut.xtune.xrm1.x0.rbody = 3.0e-05
onoise_total_r.xdut.xtune.xrm1.x0.rbody_thermal = 3.0e-05
onoise_total_r.xdut.xtune.xrm1.x0.rbody_1overf = 0.0
onoise_total_r.xdut.xtune.xrm1.x0.rhead = 4.0e-05
onoise_total_r.xdut.xtune.xrm1.x0.rhead_thermal = 4.0e-05
onoise_total_rin = 1.0e-06
onoise_total_rin_thermal = 1.0e-06
"""


@pytest.mark.parametrize("first, second", [(150e-6, 80e-6), (80e-6, 150e-6)])
def test_noise_total_range_and_core_share(tmp_path, first, second):
    total = math.hypot(first, second)
    (tmp_path / "noise.txt").write_text(NOISE_LINES.format(total=total, first=first, second=second))
    code, figures, _ = post("noise", tmp_path)
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(total * 1e6, rel=1e-5)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.4 / (2 * math.sqrt(2)) / total), abs=1e-3)
    assert figures["core_share_pct"] == pytest.approx(100 * first ** 2 / total ** 2, rel=1e-3)


def test_noise_contributors_hold_resistors(tmp_path):
    # the divider's unit counts once, as the sum of its body and head, at 50 uVrms
    text = NOISE_LINES.format(total=200e-6, first=150e-6, second=20e-6) + RESISTOR_LINES
    (tmp_path / "noise.txt").write_text(text)
    code, _, error = post("noise", tmp_path)
    assert code == 0, error
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "noise"],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    ranked = [line.split()[2:4] for line in done.stdout.splitlines()
              if line.startswith("contributor")]
    assert ranked[0][0].endswith("xg1.xm3.msky130_fd_pr__pfet_01v8_lvt")
    assert ranked[1] == ["r.xdut.xtune.xrm1", "50"]
    assert ranked[-1][0] == "rin"
    assert len(ranked) == 4


def test_noise_without_total_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("inoise_total = 1.0e-03\n")
    code, _, error = post("noise", tmp_path)
    assert code == 1 and "onoise_total" in error


def test_unknown_bench_fails(tmp_path):
    code, _, error = post("nobench", tmp_path)
    assert code == 2 and "usage" in error


# --------------------------------------------------------------------------------------------------
# refs
# --------------------------------------------------------------------------------------------------

REFS_LOG = """i_normal_ua = {normal}
i_vref_missing_ua = {vref}
i_iref_missing_ua = {iref}
i_vref_late_ua = {late}
i_vref_after_ua = {normal}
"""


@pytest.mark.parametrize("vref, iref", [(150.0, 40.0), (40.0, 150.0)])
def test_refs_ratios_keep_each_case_apart(tmp_path, vref, iref):
    (tmp_path / "run.log").write_text(REFS_LOG.format(normal=300.0, vref=vref, iref=iref, late=450.0))
    code, figures, _ = post("refs", tmp_path)
    assert code == 0
    assert figures["vref_missing_ratio"] == pytest.approx(vref / 300.0, rel=1e-4)
    assert figures["iref_missing_ratio"] == pytest.approx(iref / 300.0, rel=1e-4)
    assert figures["vref_late_ratio"] == pytest.approx(1.5, rel=1e-4)


@pytest.mark.parametrize("log", [
    REFS_LOG.format(normal=0.0, vref=1.0, iref=1.0, late=1.0),
    REFS_LOG.format(normal=300.0, vref=1.0, iref=1.0, late=1.0).replace("i_iref_missing_ua", "i_iref_ua"),
    "",
])
def test_refs_without_a_usable_case_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    code, _, error = post("refs", tmp_path)
    assert code == 1 and "run.log" in error


# --------------------------------------------------------------------------------------------------
# pd
# --------------------------------------------------------------------------------------------------

def pd_record(supply_pd):
    time = np.linspace(0, 120e-6, 12001)
    supply = np.where(time > 20.1e-6, supply_pd, 300e-6)
    return time, supply


def test_pd_current(tmp_path):
    write_pairs(tmp_path / "pd.dat", *pd_record(0.4e-6))
    code, figures, _ = post("pd", tmp_path)
    assert code == 0
    assert figures["i_pd_ua"] == pytest.approx(0.4, rel=1e-3)


def test_pd_record_cut_short_fails(tmp_path):
    time, supply = pd_record(0.4e-6)
    keep = time < 110e-6
    write_pairs(tmp_path / "pd.dat", time[keep], supply[keep])
    code, figures, error = post("pd", tmp_path)
    assert code == 1 and not figures and "record" in error


# --------------------------------------------------------------------------------------------------
# startup and wake
# --------------------------------------------------------------------------------------------------

def ramp_record(end, vb_over, edges=2):
    """vb overshoots by vb_over after the ramp and settles, hold rises with vdd and falls once."""
    time = np.linspace(0, end + 80e-6, 40001)
    after = np.maximum(time - end, 0)
    vb = np.where(time < end, 0.0, 0.6 + vb_over * np.exp(-after / 1e-6))
    vout = np.where(time < end, 0.0, 0.9 - 0.9 * np.exp(-after / 2e-6))
    hold = np.where(time < end, 1.8 * time / end, 0.0)
    if edges == 4:
        hold[(time > end + 0.5e-6) & (time < end + 0.6e-6)] = 1.8
    supply = np.where(time < end, 300e-6 * time / end, 300e-6 * (1 + 0.1 * np.exp(-after / 1e-6)))
    return time, vb, vout, hold, supply


def test_startup_figures(tmp_path):
    write_pairs(tmp_path / "startup.dat", *ramp_record(1e-6, 0.02))
    code, figures, error = post("startup", tmp_path)
    assert code == 0, error
    assert figures["vb_over_mv"] == pytest.approx(20, rel=0.01)
    assert figures["supply_peak_ratio"] == pytest.approx(1.1, rel=0.01)
    assert figures["vb_settle_us"] == pytest.approx(math.log(0.02 / 0.6e-3), rel=0.01)
    assert figures["vout_settle_us"] == pytest.approx(2 * math.log(900), rel=0.01)
    assert figures["hold_edges"] == 2


def test_startup_glitch_counts_every_edge(tmp_path):
    write_pairs(tmp_path / "startup_slow.dat", *ramp_record(100e-6, 0.02, edges=4))
    code, figures, _ = post("startup_slow", tmp_path)
    assert code == 0
    assert figures["hold_edges"] == 4


def test_startup_hold_left_asserted_fails(tmp_path):
    time, vb, vout, hold, supply = ramp_record(1e-6, 0.02)
    write_pairs(tmp_path / "startup.dat", time, vb, vout, np.full_like(time, 1.8), supply)
    code, figures, error = post("startup", tmp_path)
    assert code == 1 and "asserted" in error


def wake_record(vb_settle, hold_op=1.8, supply_op=0.2):
    time = np.linspace(0, 60e-6, 30001)
    after = np.maximum(time - 5e-6, 0)
    vb = np.where(time < 5e-6, 0.0, 0.6 * (1 - np.exp(-after / (vb_settle / math.log(1000)))))
    vo = np.where(time < 5e-6, 0.0, 0.9 * (1 - np.exp(-after / 1e-6)))
    hold = np.where(time < 5e-6, 1.8, 0.0)
    log = f"op_hold_v = {hold_op}\nop_supply_ua = {supply_op}\n"
    return (time, vb, vo, vo, hold), log


def test_wake_figures(tmp_path):
    columns, log = wake_record(4e-6)
    write_pairs(tmp_path / "wake.dat", *columns)
    (tmp_path / "run.log").write_text(log)
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    assert figures["hold_edges"] == 1
    assert figures["vb_us"] == pytest.approx(4.0, rel=0.01)
    assert figures["vo_us"] == pytest.approx(math.log(900), rel=0.01)


def test_wake_from_a_running_operating_point_fails(tmp_path):
    columns, log = wake_record(4e-6, supply_op=300.0)
    write_pairs(tmp_path / "wake.dat", *columns)
    (tmp_path / "run.log").write_text(log)
    code, _, error = post("wake", tmp_path)
    assert code == 1 and "power-down" in error


def test_wake_without_operating_point_fails(tmp_path):
    columns, _ = wake_record(4e-6)
    write_pairs(tmp_path / "wake.dat", *columns)
    (tmp_path / "run.log").write_text("")
    code, _, error = post("wake", tmp_path)
    assert code == 1 and "operating point" in error

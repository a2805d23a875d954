import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post  # noqa: E402


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(repr(float(value)) for value in row) + "\n")


# F0 AGAINST Q

def code_rows(f0s, qs):
    return np.array([[code, f0, f0 - f0 / q / 2, f0 + f0 / q / 2]
                     for code, (f0, q) in enumerate(zip(f0s, qs))])


def test_f0_vs_q_known_answer():
    shift, q, misses = post.f0_vs_q(code_rows([1000, 1000, 1000, 1000], [4, 2, 4 / 3, 1]))
    assert shift == pytest.approx(0, abs=1e-12)
    assert q == pytest.approx({0: 4, 1: 2, 2: 4 / 3, 3: 1})
    assert misses == []


@pytest.mark.parametrize("f0s", [[990, 1000, 1010, 1020], [1020, 1010, 1000, 990]])
def test_f0_vs_q_spread_in_both_orders(f0s):
    shift, _, _ = post.f0_vs_q(code_rows(f0s, [4, 2, 4 / 3, 1]))
    assert shift == pytest.approx(100 * 30 / 990)


def test_f0_vs_q_refuses_a_code_that_misses_its_q(tmp_path):
    # q[1] without effect: codes 0 to 3 give Q of 4, 2, 4 and 2
    write(tmp_path / "codes.dat", code_rows([1000] * 4, [4, 2, 4, 2]))
    _, _, misses = post.f0_vs_q(post.read_table(str(tmp_path / "codes.dat"), 4))
    assert len(misses) == 2
    with pytest.raises(post.MeasureError):
        post.run("f0_vs_q", str(tmp_path))


def test_f0_vs_q_needs_all_four_codes():
    with pytest.raises(post.MeasureError):
        post.f0_vs_q(code_rows([1000] * 3, [4, 2, 4 / 3]))


# SETTLING

def test_settle_time_of_a_rising_tone():
    period = 1e-3
    tau = 2e-3
    time = np.arange(0, 40e-3, period / 100)
    signal = (1 - np.exp(-time / tau)) * np.sin(2 * np.pi * time / period)
    settled = post.settle_time(time, signal, period)
    # the amplitude is within 1% of the end after tau ln(100) = 9.2 ms, taken at whole periods
    assert 8e-3 <= settled <= 10e-3


def test_settle_time_of_a_late_step():
    period = 1e-3
    time = np.arange(0, 20e-3, period / 100)
    amplitude = np.where(time < 12e-3, 0.5, 1.0)
    settled = post.settle_time(time, amplitude * np.sin(2 * np.pi * time / period), period)
    assert settled == pytest.approx(12e-3, abs=1.1e-3)


def test_settle_refuses_a_short_or_garbled_record(tmp_path):
    with pytest.raises(post.MeasureError):
        post.settle_time(np.array([0.0, 1e-4]), np.array([0.0, 1.0]), 1e-3)
    (tmp_path / "record.dat").write_text("0 1\n1e-3 oops\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(tmp_path / "record.dat"), 2)


def test_thd_fails_when_the_window_opens_before_settling(tmp_path):
    period = 1e-3
    time = np.arange(0, 20e-3, period / 100)
    amplitude = np.where(time < 15e-3, 0.5, 1.0)
    write(tmp_path / "record.dat", np.column_stack([time, amplitude * np.sin(2 * np.pi * time / period)]))
    write(tmp_path / "period.dat", [[period]])
    write(tmp_path / "window.dat", [[10e-3]])
    with pytest.raises(post.MeasureError):
        post.run("thd", str(tmp_path))
    write(tmp_path / "window.dat", [[19e-3]])
    assert post.run("thd", str(tmp_path))[0].startswith("settle_ms = 15")


# FUNCTION

def test_function_deviation_of_the_ideal_response_is_zero():
    rows = [[ratio, 1.0, post.ideal_bandpass(ratio, 2.0)] for ratio in (0.25, 1, 4)]
    assert post.function_deviation(np.array(rows)) == pytest.approx(0, abs=1e-12)


def test_function_deviation_catches_a_factor_of_two():
    rows = [[0.25, 1.0, post.ideal_bandpass(0.25, 2.0)], [1, 1.0, 2.0], [4, 1.0, post.ideal_bandpass(4, 2.0)]]
    assert post.function_deviation(np.array(rows)) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_function_deviation_takes_the_worst_in_both_orders(order):
    gains = [10 ** (1 / 20), 10 ** (-2 / 20)]
    rows = [[1, 1.0, gains[index]] for index in order]
    assert post.function_deviation(np.array(rows)) == pytest.approx(2)


def test_function_deviation_refuses_a_missing_tone():
    with pytest.raises(post.MeasureError):
        post.function_deviation(np.array([[1, 1.0, 0.0]]))


# LOOP GAIN

def test_phase_margin_of_an_analytic_loop():
    frequency = np.logspace(1, 7, 601)
    s = 2j * np.pi * frequency
    loop_gain = 100 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)))
    margin, crossover = post.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(52.56, abs=0.05)
    assert crossover == pytest.approx(78.6e3, rel=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed for this case")
def test_tian_probe_on_a_known_loop(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "tian_loop.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    table = post.read_table(str(tmp_path / "loop.dat"), 12)
    margin, crossover = post.loop_margin(table)
    assert margin == pytest.approx(52.56, abs=0.1)
    assert crossover == pytest.approx(78.6e3, rel=0.01)
    # a reversed current probe must not pass for the same loop
    table[:, 4:6] *= -1
    table[:, 10:12] *= -1
    with pytest.raises(post.MeasureError):
        post.loop_margin(table)


def test_loop_refuses_vectors_on_different_axes():
    table = np.ones((5, 12))
    table[:, 0] = [1, 2, 3, 4, 5]
    table[:, 3] = [1, 2, 3, 4, 5]
    table[:, 6] = [1, 2, 3, 4, 5]
    table[:, 9] = [1, 2, 3, 4, 6]
    with pytest.raises(post.MeasureError):
        post.loop_margin(table)


def test_stability_takes_the_worse_loop(tmp_path):
    frequency = np.logspace(1, 7, 601)
    s = 2j * np.pi * frequency
    for probe, second_pole in zip(post.LOOP_PROBES, (1e5, 1e6)):
        loop_gain = 100 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole)))
        # with i1 = v2 = i2 = 0 the formula reduces to T = -1/(1 - 1/v1)
        d = 1 / (1 + 1 / loop_gain)
        columns = [frequency, d.real, d.imag, frequency, 0 * frequency, 0 * frequency,
                   frequency, 0 * frequency, 0 * frequency, frequency, 0 * frequency, 0 * frequency]
        write(tmp_path / f"loop_{probe}.dat", np.column_stack(columns))
    lines = post.run("stability", str(tmp_path))
    worst = float(lines[-1].split("=")[1])
    assert lines[-1].startswith("pm_deg")
    assert worst == pytest.approx(52.56, abs=0.1)


# COMMAND LINE

def test_missing_files_fail(tmp_path):
    assert post.main(["post.py", "function", str(tmp_path)]) == 1
    assert post.main(["post.py", "stability", str(tmp_path)]) == 1
    assert post.main(["post.py", "nobench", str(tmp_path)]) == 1
    assert post.main(["post.py"]) == 2


# RESETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_resettle_of_a_decaying_step(sign):
    period = 1e-3
    time = np.arange(0, 60e-3, period / 50)
    change = 10e-3
    # a tone on a level that jumps by 20 mV at the change and decays with 5 ms
    level = np.where(time < change, 0.0, sign * 0.02 * np.exp(-(time - change) / 5e-3))
    signal = 0.5 + level + 0.03 * np.sin(2 * np.pi * time / period)
    excursion, settle = post.resettle(time, signal, period, change)
    assert excursion == pytest.approx(0.02 * (1 - math.exp(-0.2)) / 0.2, rel=0.05)
    # 20 mV falls to 1 mV after 5 ms ln(20) = 15 ms, counted at whole periods
    assert 14e-3 <= settle <= 17e-3


def test_resettle_refuses_a_change_outside_the_record():
    time = np.arange(0, 10e-3, 1e-5)
    with pytest.raises(post.MeasureError):
        post.resettle(time, np.sin(time), 1e-3, 9.5e-3)


# OPERATING POINT

SHOW = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.x.xa.nsg13_lv_nm n.x.xb.nsg13_lv_nm n.x.xswon.nsg13_lv
      model x.xa:sg13g2_lv_nmo x.xb:sg13g2_lv_nmo x.xswon:sg13g2_lv
        vds              0.30               0.20              0.001
        vgs              0.10               0.20              1.100
       vdss              0.10               0.10              0.050
        ids              1e-9               1e-9              1e-9

 PSP103VA: A simulator independent device loaded with OSDI
     device n.x.xc.nsg13_lv_pm
      model x.xc:sg13g2_lv_pmo
        vds              0.15
        vgs              0.30
       vdss              0.11
        ids              2e-9

 PSP103VA: A simulator independent device loaded with OSDI
     device n.x.xoff.nsg13_lv_nm
      model x.xoff:sg13g2_lv_nmo
        vds              0.0
        vgs              0.4
       vdss              0.11
        ids              0.0
"""


def test_worst_margin_skips_diodes_and_switches():
    margin, name = post.worst_margin(post.device_table(SHOW), prefix="n.x.")
    assert name == "n.x.xc.nsg13_lv_pm"
    assert margin == pytest.approx(0.04)


def test_worst_margin_in_both_orders():
    devices = post.device_table(SHOW)
    reordered = dict(reversed(list(devices.items())))
    assert post.worst_margin(reordered, prefix="n.x.") == post.worst_margin(devices, prefix="n.x.")


def test_worst_margin_leaves_out_other_devices():
    with pytest.raises(post.MeasureError):
        post.worst_margin(post.device_table(SHOW), prefix="n.xdut.")


def test_show_of_the_core_parses():
    with open(os.path.join(ROOT, "tests", "cases", "show_core.txt")) as handle:
        devices = post.device_table(handle.read())
    assert len(devices) == 53  # the MOS devices of the core when the case was taken
    margin, _ = post.worst_margin(devices, prefix="n.xd.")
    assert -0.2 < margin < 1.0


def test_garbled_show_fails():
    with pytest.raises(post.MeasureError):
        post.device_table(SHOW.replace("0.20              0.001", "0.20"))
    with pytest.raises(post.MeasureError):
        post.device_table("nothing here\\n")

"""Tests of benches/macro_post.py on synthetic waveforms with known answers."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("macro_post", ROOT / "benches" / "macro_post.py")
mp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mp)

T = 5e-9
VDD = 1.2
VREF = VDD - 0.25


def step(t, when, lo, hi, edge=20e-12):
    """lo before `when`, hi after, a linear edge."""
    return lo + (hi - lo) * np.clip((t - when) / edge, 0, 1)


def schedule(order=0):
    e3 = [1, 0] + [None] * 14
    e4 = [0, 1] + [None] * 14
    if order:
        e3, e4 = e4, e3
    return {"cycles": [
        {"n": 0, "op": "reset", "tag": ""},
        {"n": 1, "op": "cal", "tag": ""},
        {"n": 2, "op": "write", "tag": "write", "row": 0, "wd": 1, "wx": 0},
        {"n": 3, "op": "search", "tag": "designed", "key": 1, "kmask": 0, "expect": e3},
        {"n": 4, "op": "search", "tag": "random", "key": 2, "kmask": 0, "expect": e4},
        {"n": 5, "op": "idle", "tag": "hold", "expect": e4},
    ]}


def make_table(order=0, late_flag=False, overlap=False, i_sup=-1e-3, done_at=2.5):
    t = np.arange(0, 7 * T, 1e-12)
    edge = [(n + 1) * T for n in range(6)]
    clk = np.zeros_like(t)
    for e in edge:
        clk = clk + step(t, e, 0, VDD) - step(t, e + T / 2, 0, VDD)
    tab = {"time": t, "v(clk)": clk, "v(vsup)": step(t, 0.1e-9, 0, VDD, 2e-9),
           "i(vsup)": np.full_like(t, i_sup), "v(vref)": np.full_like(t, VREF),
           "v(rst_n)": step(t, 1.1 * T, 0, VDD), "v(cal_done)": step(t, done_at * T, 0, VDD),
           "v(cal_err)": np.zeros_like(t)}
    # strobes: cycle 1 (first SAR trial) and both searches, 1.0 ns after the edge
    sae = np.zeros_like(t)
    for n in (1, 3, 4):
        sae = sae + step(t, edge[n] + 1.0e-9, 0, VDD) - step(t, edge[n] + 3.0e-9, 0, VDD)
    tab["v(xdut.sae)"] = sae
    # matchlines at the strobes
    ml = {i: np.full_like(t, VDD) for i in range(18)}
    ml[16] = np.full_like(t, VREF + 0.200)          # mid-code match margin 200 mV
    ml[17] = np.full_like(t, VREF - 0.150)          # mid-code miss margin 150 mV
    c3 = (t > edge[3]) & (t < edge[4])
    c4 = (t > edge[4]) & (t < edge[5])
    a3, a4 = (c3, c4) if order == 0 else (c4, c3)
    ml[0][a3] = VREF + 0.250    # row 0 matches in its cycle: 250 mV
    ml[1][a3] = VREF - 0.180    # row 1 misses: 180 mV
    ml[0][a4] = VREF - 0.130    # row 0 misses: 130 mV (worst miss)
    ml[1][a4] = VREF + 0.140    # row 1 matches: 140 mV (worst match)
    for i in range(18):
        tab[f"v(xdut.ml{i})"] = ml[i]
    sch = schedule(order)["cycles"]
    delays = {(0, 3): 1.6e-9, (1, 3): 1.7e-9, (0, 4): 1.9e-9, (1, 4): 2.7e-9 if late_flag else 1.7e-9}
    flag = {0: np.zeros_like(t), 1: np.zeros_like(t)}
    for n in (3, 4):
        for r in (0, 1):
            want = sch[n]["expect"][r]
            now = flag[r][int(round((edge[n] + 0.5e-9) / 1e-12))] > VDD / 2
            if want != now:
                d = step(t, edge[n] + delays[(r, n)], 0, VDD)
                flag[r] = flag[r] + (d if want else -d)
    m0, m1 = flag[0], flag[1]
    for i in range(16):
        tab[f"v(match{i})"] = np.zeros_like(t)
    tab["v(match0)"], tab["v(match1)"] = m0, m1
    pre = np.full_like(t, VDD)
    sen = np.zeros_like(t)
    for e in edge:
        pre = pre - step(t, e + T / 2 + 0.1e-9, 0, VDD) + step(t, e + T, 0, VDD)
        sen = sen + step(t, e + 0.2e-9, 0, VDD) - step(t, e + T / 2 + (0.15e-9 if overlap else 0), 0, VDD)
    tab["v(xdut.pre_n)"], tab["v(xdut.sen)"] = pre, sen
    return tab


@pytest.mark.parametrize("order", [0, 1])
def test_known_answers_both_orders(order):
    fig = mp.analyse(make_table(order), schedule(order))
    assert fig["wrong_flags"] == 0
    assert fig["margin_match_mv"] == pytest.approx(140, abs=0.5)
    assert fig["margin_miss_mv"] == pytest.approx(130, abs=0.5)
    assert fig["mid_margin_match_mv"] == pytest.approx(200, abs=0.5)
    assert fig["mid_margin_miss_mv"] == pytest.approx(150, abs=0.5)
    assert fig["flag_delay_ns"] == pytest.approx(1.9, abs=0.02)
    assert fig["cal_cycles"] == 1
    assert fig["cal_err"] == 0
    assert fig["power_mw"] == pytest.approx(1.2, rel=0.01)
    assert fig["phase_overlap_ps"] == 0
    assert fig["phase_gap_ps"] == pytest.approx(100, abs=3)


def test_late_flag_is_wrong_and_slow():
    fig = mp.analyse(make_table(late_flag=True), schedule())
    assert fig["wrong_flags"] == 1                       # read at 2.5 ns, it rose at 2.7 ns
    assert fig["flag_delay_ns"] == pytest.approx(2.7, abs=0.02)


def test_overlap_measured():
    fig = mp.analyse(make_table(overlap=True), schedule())
    assert fig["phase_overlap_ps"] == pytest.approx(50, abs=3)


def test_power_scales_with_current():
    fig = mp.analyse(make_table(i_sup=-2e-3), schedule())
    assert fig["power_mw"] == pytest.approx(2.4, rel=0.01)


def test_cal_error_counts_as_wrong_flag():
    tab = make_table()
    tab["v(cal_err)"] = step(tab["time"], 2.4 * T, 0, VDD)
    fig = mp.analyse(tab, schedule())
    assert fig["cal_err"] == 1
    assert fig["wrong_flags"] == 1


def test_cal_never_done():
    fig = mp.analyse(make_table(done_at=100), schedule())
    assert fig["cal_cycles"] == mp.NEVER
    assert fig["wrong_flags"] >= 1


def test_cal_cycles_counts_edges():
    fig = mp.analyse(make_table(done_at=3.5), schedule())   # edges at 2T and 3T after release
    assert fig["cal_cycles"] == 2
    assert fig["cal_late"] == 1


def test_missing_column_fails():
    tab = make_table()
    del tab["v(xdut.ml5)"]
    with pytest.raises(mp.PostError):
        mp.analyse(tab, schedule())


def test_wave_file_round_trip_and_garbled(tmp_path):
    tab = make_table()
    names = list(tab)
    data = np.column_stack([tab[n] for n in names])[::7]
    good = tmp_path / "good.txt"
    with good.open("w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    fig = mp.analyse(mp.load_table(good), schedule())
    assert fig["wrong_flags"] == 0
    bad = tmp_path / "bad.txt"
    text = good.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(mp.PostError):
        mp.load_table(bad)
    short = tmp_path / "short.txt"
    short.write_text(good.read_text().splitlines()[0] + "\n1 2 3\n")
    with pytest.raises(mp.PostError):
        mp.load_table(short)
    with pytest.raises(mp.PostError):
        mp.load_table(tmp_path / "absent.txt")


def test_main_without_inputs_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mp.main(["macro_post.py", "macro"]) != 0
    assert mp.main(["macro_post.py", "nokit"]) != 0

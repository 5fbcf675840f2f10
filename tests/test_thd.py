"""Tests of meas/thd.py: coherent sines with known harmonics, sampled at a clock's falling edges."""
import math

import pytest

import thd
from wavedata import WaveError

N, M = 64, 5


def tone(a1=0.3, h=None, n=N, cycles=M, offset=0.01):
    h = h or {}
    return [offset + a1 * math.sin(2 * math.pi * cycles * i / n + 0.3)
            + sum(a * math.sin(2 * math.pi * k * cycles * i / n + 0.7 * k) for k, a in h.items())
            for i in range(n)]


def test_pure_tone_has_no_distortion():
    f = thd.thd(tone(), M)
    assert f["amp_v"] == pytest.approx(0.3, rel=1e-9)
    assert f["thd_db"] < -200


def test_known_third_harmonic():
    # 1 % third harmonic: -40 dB; a factor of 2 in the amplitude would read -34 or -46 dB
    f = thd.thd(tone(h={3: 0.003}), M)
    assert f["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert f["h3_db"] == pytest.approx(-40.0, abs=0.01)
    assert f["h2_db"] < -200


def test_harmonics_add_as_powers_in_either_order():
    a = thd.thd(tone(h={2: 0.003, 5: 0.0003}), M)
    b = thd.thd(tone(h={2: 0.0003, 5: 0.003}), M)
    want = 10 * math.log10(0.01 ** 2 + 0.001 ** 2)
    assert a["thd_db"] == pytest.approx(want, abs=0.01)
    assert b["thd_db"] == pytest.approx(want, abs=0.01)
    assert a["h2_db"] == pytest.approx(-40, abs=0.01) and b["h5_db"] == pytest.approx(-40, abs=0.01)


def test_an_aliased_harmonic_is_found_on_its_folded_bin():
    # 13 cycles in 64: the 3rd harmonic (39) folds to bin 25, the 5th (65) to bin 1
    x = tone(cycles=13, h={3: 0.003, 5: 0.001})
    f = thd.thd(x, 13)
    assert f["h3_db"] == pytest.approx(-40.0, abs=0.01)
    assert f["h5_db"] == pytest.approx(20 * math.log10(0.001 / 0.3), abs=0.01)


@pytest.mark.parametrize("n,cycles", [(64, 8), (64, 0), (64, 40), (4, 1), (64, 16), (10, 3)])
def test_a_record_that_cannot_give_the_harmonics_fails(n, cycles):
    with pytest.raises(WaveError):
        thd.thd([math.sin(2 * math.pi * max(cycles, 1) * i / n) for i in range(n)], cycles)


def write_wave(path, n_edges=20, period=250e-9, vod=lambda t: 0.1 * t / 1e-6):
    """outp/outn and a clock p2 high in the second half of each period, 20 points a period."""
    with open(path, "w") as f:
        f.write("time outp outn p2\n")
        for i in range(n_edges * 20 + 1):
            t = i * period / 20
            v = vod(t)
            f.write(f"{t:.9e} {0.6 + v / 2:.9e} {0.6 - v / 2:.9e} {1.2 if i % 20 >= 10 else 0.0}\n")


def test_samples_are_read_at_the_clock_falls(tmp_path):
    p = tmp_path / "w.dat"
    write_wave(p)
    w = thd.read_wrdata(str(p))
    x = thd.samples_at_edges(w, "outp,outn", "p2", 2, 5)
    # the clock falls between the points at k * 250 ns - 12.5 ns and k * 250 ns (k >= 1), at
    # k * 250 ns - 6.25 ns; vod = 0.1 V/us * t; skip 2 -> the 3rd fall
    assert x == pytest.approx([0.1 * (0.25 * k - 0.00625) for k in range(3, 8)], rel=1e-6)
    # swapped outputs give the opposite sign
    y = thd.samples_at_edges(w, "outn,outp", "p2", 2, 5)
    assert y == pytest.approx([-v for v in x], rel=1e-6)


def test_too_few_edges_or_a_missing_vector_fails(tmp_path):
    p = tmp_path / "w.dat"
    write_wave(p)
    w = thd.read_wrdata(str(p))
    with pytest.raises(WaveError):
        thd.samples_at_edges(w, "outp,outn", "p2", 10, 64)
    with pytest.raises(WaveError):
        thd.samples_at_edges(w, "outp,outx", "p2", 0, 4)


def test_main_prints_and_fails_on_garbled_input(tmp_path, capsys):
    p = tmp_path / "w.dat"
    p.write_text("time outp outn p2\n0 0.6 0.6 0\n1e-9 0.6 x 0\n2e-9 0.6 0.6 0\n")
    assert thd.main([str(p), "--out", "outp,outn", "--clock", "p2", "--skip", "0",
                     "--n", "64", "--cycles", "5"]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    import thd_bench
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert thd_bench.main() == 1
    assert "run by signoff" in capsys.readouterr().out

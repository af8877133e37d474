#!/usr/bin/env python3
"""Writes the synthetic waveforms that test tools/measure.py into tests/cases/ (generated: not committed).

Each case is an ngspice-format binary raw file (the format that `write` in an ngspice deck gives) of two
high-side switch currents at 14 MHz, with a known forward and reverse charge per cycle:
- known_reverse.raw: each conduction is a half sine of 55 mA peak over 17 ns (Qf = 2*Ipk*T/pi), followed by a
  reverse half sine of 10 mA peak over 1.5 ns (late turn-off), on a jittered, non-uniform time step;
- swapped_edge.raw: the same lobes in the other order (reverse first: an early turn-on against VOUT);
- sign_flip.raw: known_reverse with the current of switch A measured the other way round;
- truncated.raw: known_reverse cut off in the middle of its binary data;
- start_good.raw / start_fallback.raw / start_latch.raw: 100 ns of a preset start (VOUT, a bias gate and a latch
  node) with the presets in a .txt beside each, as the decks write them: one that holds its presets, one whose
  VOUT begins at 0.41 V (an operating point that fell back to a transient one), one whose latch sits half-way;
- cold_ok.raw / cold_chatter.raw / cold_early.raw: starts from zero energy (VOUT, VLOAD, act) with t_max beside
  each: one that reaches 3.2 V at a known time with one rise of act, one whose act changes four times after its
  first rise and that never reaches 3.2 V by t_max, and that one cut off 10 us before t_max.
The expected figures are written beside them in expected.txt.
"""

import math
import pathlib
import sys

import numpy as np

FC = 14e6
IPK, TF = 55e-3, 17e-9          # forward lobe
IRV, TR = 10e-3, 1.5e-9         # reverse lobe
CYCLES = 12
QF = 2 * IPK * TF / math.pi
QR = 2 * IRV * TR / math.pi


def write_raw(path, vectors, title="synthetic"):
    """An ngspice binary raw file: ASCII header, then each point as float64 of every vector."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = [f"Title: {title}", "Date: fixed", "Command: ngspice-45 (tests/gen_cases.py)", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if name == 'time' else ('voltage' if name.startswith('v(') else 'current')}"
             for k, name in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())


def lobe(t, start, width, peak):
    inside = (t >= start) & (t <= start + width)
    return np.where(inside, peak * np.sin(math.pi * np.clip((t - start) / width, 0, 1)), 0.0)


def currents(t, reverse_first=False):
    period = 1 / FC
    ia, ib = np.zeros_like(t), np.zeros_like(t)
    for k in range(CYCLES):
        for current, offset in ((ia, 0.1 * period), (ib, 0.6 * period)):
            start = k * period + offset
            if reverse_first:
                current += lobe(t, start, TR, -IRV) + lobe(t, start + TR, TF, IPK)
            else:
                current += lobe(t, start, TF, IPK) + lobe(t, start + TF, TR, -IRV)
    return ia, ib


def time_axis(seed=1):
    """A non-uniform time step of 20-120 ps, fixed seed, with every lobe's edges inside samples."""
    draw = np.random.default_rng(seed)
    steps = draw.uniform(20e-12, 120e-12, size=int(CYCLES / FC / 60e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= CYCLES / FC]


START_PRESETS = ("start v(vout) 3.3 0.05 0\nstart v(vout) 3.3 0.05 50\n"
                 "start v(xdut.xbias.vn) 1.05 0.1 50\nstart v(xdut.xcore.xcmpa.q) 0 0.5 50\n")


def start_cases(folder):
    """Three starts of 100 ns: presets held, VOUT from a fallen-back operating point, a latch left half-way."""
    t = np.linspace(0, 100e-9, 201)
    good = {"time": t, "v(vout)": 3.3 + 0.01 * np.sin(2e8 * t), "v(xdut.xbias.vn)": np.full_like(t, 1.06),
            "v(xdut.xcore.xcmpa.q)": np.full_like(t, 0.02)}
    fallback = dict(good, **{"v(vout)": 0.41 + 0.0 * t})
    latch = dict(good, **{"v(xdut.xcore.xcmpa.q)": np.full_like(t, 1.6)})
    for name, vectors in (("start_good", good), ("start_fallback", fallback), ("start_latch", latch)):
        write_raw(folder / f"{name}.raw", vectors)
        (folder / f"{name}.txt").write_text("fc = 1.4e7\n" + START_PRESETS)


COLD_RISE, COLD_T32, COLD_MAX = 8e-6, 23e-6, 40e-6
COLD_TOGGLES = (10e-6, 12e-6, 14e-6, 16e-6)    # act's changes after its first rise in the chatter case


def cold_cases(folder):
    """Cold starts: VOUT climbs from zero to 2.35 V by COLD_RISE, where act rises; the output then reaches 3.2 V at
    COLD_T32 (the deck stops there), or stays near 2.3 V while act falls and rises again (COLD_TOGGLES)."""
    t = time_axis_us(COLD_MAX)
    vout = np.where(t < COLD_RISE, 2.35 * t / COLD_RISE, 2.35 + (3.2 - 2.35) * (t - COLD_RISE) / (COLD_T32 - COLD_RISE))
    # below 1 V act floats near VOUT (as the detector's output does at zero energy): that is no change of mode
    act = np.where(t < COLD_RISE, np.where(vout < 0.9, 1.05 * vout, 0.02), vout)
    ok = t <= COLD_T32 + 5e-9    # the deck stops at the first step past 3.2 V
    write_raw(folder / "cold_ok.raw", {"time": t[ok], "v(vload)": vout[ok], "v(vout)": vout[ok],
                                       "v(xdut.act)": act[ok], "v(ac1)": 0 * t[ok], "v(ac2)": 0 * t[ok]})
    flat = np.where(t < COLD_RISE, vout, 2.35 - 0.05 * np.sin(1e6 * t))
    high = t >= COLD_RISE
    for edge in COLD_TOGGLES:
        high ^= t >= edge
    vectors = {"time": t, "v(vload)": flat - 1e-3, "v(vout)": flat, "v(xdut.act)": np.where(high, flat, np.where(t < COLD_RISE, act, 0.02)),
               "v(ac1)": 0 * t, "v(ac2)": 0 * t}
    write_raw(folder / "cold_chatter.raw", vectors)
    early = t <= COLD_MAX - 10e-6
    write_raw(folder / "cold_early.raw", {name: wave[early] for name, wave in vectors.items()})
    for name in ("cold_ok", "cold_chatter", "cold_early"):
        (folder / f"{name}.txt").write_text(f"fc = 6e6\nt_max = {COLD_MAX:g}\n")


def time_axis_us(end, seed=2):
    """A non-uniform time step of 1-3 ns up to `end`, fixed seed."""
    steps = np.random.default_rng(seed).uniform(1e-9, 3e-9, size=int(end / 1e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t = time_axis()
    ia, ib = currents(t)
    write_raw(folder / "known_reverse.raw", {"time": t, "isw_a": ia, "isw_b": ib})
    sa, sb = currents(t, reverse_first=True)
    write_raw(folder / "swapped_edge.raw", {"time": t, "isw_a": sa, "isw_b": sb})
    write_raw(folder / "sign_flip.raw", {"time": t, "isw_a": -ia, "isw_b": ib})
    whole = (folder / "known_reverse.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(whole[: len(whole) * 2 // 3])
    start_cases(folder)
    cold_cases(folder)
    (folder / "expected.txt").write_text(f"qf = {QF:.9e}\nqr = {QR:.9e}\nrev_pct = {100 * QR / QF:.9e}\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).parent / "cases")

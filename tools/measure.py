#!/usr/bin/env python3
"""Figures of Maprex's whole-circuit benches, from the ngspice raw files that they write.

Each figure is measured as the specification defines it (section 3, "Definitions"); the comments name the
definition. The bench decks write a raw file of a few named vectors (listed in SIGNALS) and call this script as
their post; it prints one "name = number" line per figure and nothing it did not measure. A raw file that is
missing, truncated, lacks a vector or is too short for a figure's window stops the script with a clear error and
a non-zero exit, so that sign-off sees a failed run, never a zero.

    measure.py BENCH RAW [--fc HZ]      # BENCH: regulation, eff, load_step, startup, passive, coldstart
    measure.py RAW                      # the bench is taken from the file name (build/sim/tt_27_eff.raw)
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

BENCHES = ("regulation", "eff", "load_step", "startup", "passive", "coldstart")

# The vectors that the figures use, and the nodes and probes of the whole-circuit benches that they come from
# (benches/probes.spice saves exactly these; a bench of blocks may write the short names itself).
SIGNALS = {
    "vload": ["v(vload)"],                 # the load node behind the bond wire
    "vout": ["v(vout)"],                   # the on-chip output
    "ac1": ["v(ac1)"], "ac2": ["v(ac2)"],  # the AC terminals, to chip ground
    "vddl": ["v(vddl)"],                   # logic supply
    "icoil": ["i(v.xcar.vic)"],            # coil current into AC1
    "iload": ["i(vil)"],                   # current in the load resistor
    "isw_a": ["i(v.xdut.xbridge.vsa)"],    # high-side switch A, from AC1 to VOUT
    "isw_b": ["i(v.xdut.xbridge.vsb)"],    # high-side switch B, from AC2 to VOUT
    "ga": ["v(xdut.ga)"], "gb": ["v(xdut.gb)"], "wa": ["v(xdut.wa)"], "wb": ["v(xdut.wb)"],
    "dla": ["v(xdut.dla)"], "dlb": ["v(xdut.dlb)"],
    "act": ["v(xdut.act)"], "act18": ["v(xdut.act18)"],
    **{f"c{ch}{bit}": [f"v(xdut.c{ch}{bit})"] for ch in "ab" for bit in range(4)},
}
# Control current (specification: regulation.iq_ua): the vctl probe, the comparators' input probes and the VDDL
# feed of the comparators and the detector (review case: current entering through the comparator inputs).
CONTROL_PROBES = ["i(vpctl)", "i(v.xdut.vp_inpa)", "i(v.xdut.vp_inna)", "i(v.xdut.vp_inpb)", "i(v.xdut.vp_innb)",
                  "i(v.xdut.vp_vddlc)"]
# Gate drive (R13): the drivers' feeds from VOUT and from the wells, times their voltages.
GATE_FEEDS = [("v(vout)", "i(v.xdut.vp_drv)"), ("v(xdut.wa)", "i(v.xdut.vp_wa)"), ("v(xdut.wb)", "i(v.xdut.vp_wb)")]

ON_VSG = 1.0          # V: a high-side switch counts as on while v(w) - v(g) exceeds this (about |Vtp| at tt)
SETTLE_TAIL = 16      # cycles: the final code is the most frequent code of the last 16 cycles
MIN_EFF_CYCLES = 10   # whole carrier cycles for efficiency


class MeasureError(Exception):
    """A figure that cannot be measured from this raw file."""


# ----------------------------------------------------------------------------------------------- reading

class Waves:
    """The vectors of one raw file, by lower-case name, on one time axis."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: no such raw file")
        try:
            from spicelib import RawRead
        except ImportError as error:
            raise MeasureError(f"spicelib is not installed ({error}); run `make setup`") from None
        try:  # read every vector now: spicelib reads lazily, and damage must show here, not mid-figure
            raw = RawRead(str(self.path), verbose=False, dialect="ngspice")
            self.data = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in raw.get_trace_names()}
        except Exception as error:  # spicelib raises its own types for every kind of damage
            raise MeasureError(f"{self.path}: not a complete ngspice raw file ({error})") from None
        # ngspice writes a vector made with `let x = ...` as v(x) or i(x): the decks' names are the inner ones
        for name in list(self.data):
            inner = re.fullmatch(r"[vi]\((\w+)\)", name)
            if inner and inner[1] not in self.data:
                self.data[inner[1]] = self.data[name]
        self.names = {name: name for name in self.data}
        if "time" not in self.data:
            raise MeasureError(f"{self.path}: no time axis; the figures need a transient")
        self.t = np.abs(self.data["time"].real.astype(float))
        if len(self.t) < 3 or np.any(np.diff(self.t) < 0):
            raise MeasureError(f"{self.path}: the time axis is too short or not monotonic")
        self.fc = None

    def _raw(self, name):
        """A vector by its ngspice name; a current may be written i(v.x.name) or v.x.name#branch."""
        key = name.lower()
        branch = re.fullmatch(r"i\((.*)\)", key)
        for form in (key, *([f"{branch[1]}#branch"] if branch else [])):
            if form in self.data:
                return self.data[form]
        return None

    def __getitem__(self, name):
        key = name.lower()
        if key == "ictl":
            return sum(self._need(probe, "control current") for probe in CONTROL_PROBES)
        if key == "igate":
            return sum(self._need(v, "gate drive") * self._need(i, "gate drive") for v, i in GATE_FEEDS)
        for form in [key, *SIGNALS.get(key, [])]:
            wave = self._raw(form)
            if wave is not None:
                return self._checked(name, wave)
        raise MeasureError(f"{self.path}: no vector {name!r} (sought as {', '.join([key, *SIGNALS.get(key, [])])}); "
                           f"the file has {', '.join(sorted(self.data))}")

    def _need(self, form, what):
        wave = self._raw(form)
        if wave is None:
            raise MeasureError(f"{self.path}: no vector {form!r}, a part of the {what}; the file has {', '.join(sorted(self.data))}")
        return self._checked(form, wave)

    def _checked(self, name, wave):
        if np.iscomplexobj(wave):
            wave = wave.real
        wave = wave.astype(float)
        if len(wave) != len(self.t) or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{self.path}: vector {name!r} is damaged (length or non-finite values)")
        return wave


# ------------------------------------------------------------------------------------- waveform helpers

def crossings(t, x, level, rising=True):
    """Times at which x crosses level in one direction, linearly interpolated."""
    above = x > level
    idx = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    x0, x1 = x[idx], x[idx + 1]
    return t[idx] + (level - x0) / (x1 - x0) * (t[idx + 1] - t[idx])


def integral(t, x, t0, t1):
    """Trapezoidal integral of x over [t0, t1], with the ends interpolated."""
    if t1 <= t0:
        return 0.0
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)))


def mean(t, x, t0, t1):
    if t1 <= t0:
        raise MeasureError(f"empty window {t0:g}..{t1:g} s")
    return integral(t, x, t0, t1) / (t1 - t0)


def split_charge(t, i, t0, t1):
    """(forward, reverse) charge of a current over [t0, t1]: the integrals of its positive and negative parts.

    Each sample interval where the current changes sign is split at its linear zero, so a lobe is counted to
    well under 1 % however coarse the time step around it is.
    """
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    fwd = rev = 0.0
    for a, b, ia, ib in zip(tt[:-1], tt[1:], ii[:-1], ii[1:]):
        if ia >= 0 and ib >= 0:
            fwd += 0.5 * (ia + ib) * (b - a)
        elif ia <= 0 and ib <= 0:
            rev -= 0.5 * (ia + ib) * (b - a)
        else:
            tz = a + ia / (ia - ib) * (b - a)
            part_a, part_b = 0.5 * ia * (tz - a), 0.5 * ib * (b - tz)
            fwd += max(part_a, 0) + max(part_b, 0)
            rev -= min(part_a, 0) + min(part_b, 0)
    return fwd, rev


def pulse_centres(t, i):
    """Centres of the conduction pulses of one switch current: intervals above 20 % of its peak."""
    peak = np.max(i)
    if peak <= 0:
        return np.array([])
    up, down = crossings(t, i, 0.2 * peak, True), crossings(t, i, 0.2 * peak, False)
    centres = []
    for start in up:
        after = down[down > start]
        if len(after):
            centres.append(0.5 * (start + after[0]))
    return np.array(centres)


def cycle_charges(t, i_this, i_other):
    """Per carrier cycle of one channel: (start, end, Qf, Qr).

    A cycle of one channel runs from one conduction centre of the other channel to the next: the other switch
    is then carrying the current, so this channel's switch is off at both ends and each cycle holds exactly one
    conduction (with whatever reverse or shoot-through current goes with it, before or after).
    """
    bounds = pulse_centres(t, i_other)
    if len(bounds) < 2:
        raise MeasureError("fewer than two conduction pulses of the other channel: no whole cycle to measure")
    out = []
    for t0, t1 in zip(bounds[:-1], bounds[1:]):
        qf, qr = split_charge(t, i_this, t0, t1)
        out.append((t0, t1, qf, qr))
    return out


def reverse_pct(cycles):
    """100 * the largest Qr/Qf over the given cycles of one channel (specification: eff.rev_pct). A single cycle may
    carry more reverse than forward charge (the figure then exceeds 100); a channel whose cycles carry more reverse
    than forward charge in all is a switch current of the wrong sign or a channel that does not rectify, and is
    refused."""
    if not cycles:
        raise MeasureError("no settled cycle to take the reverse charge from")
    qf_all, qr_all = sum(c[2] for c in cycles), sum(c[3] for c in cycles)
    if qf_all <= qr_all:
        raise MeasureError(f"the cycles from {cycles[0][0] * 1e6:.3f} us carry more reverse than forward charge in all "
                           f"(Qf {qf_all * 1e12:.1f} pC, Qr {qr_all * 1e12:.1f} pC): a switch current of the wrong sign "
                           "(probe flipped?) or a channel that does not rectify")
    ratios = []
    for t0, _, qf, qr in cycles:
        if qf <= 0 and qr > 0:
            raise MeasureError(f"the cycle at {t0 * 1e6:.3f} us carries reverse charge and no forward charge: "
                               "Qr/Qf is not defined")
        if qf > 0:
            ratios.append(qr / qf)
    return 100.0 * max(ratios)


def codes(w, channel, times):
    """The 4-bit code of one channel (a or b) at the given times, from its bits at half of VDDL."""
    vddl = w["vddl"]
    value = np.zeros(len(times), dtype=int)
    for bit in range(4):
        level = np.interp(times, w.t, w[f"c{channel}{bit}"]) > 0.5 * np.interp(times, w.t, vddl)
        value += level.astype(int) << bit
    return value


def settling(samples):
    """(index of the first settled sample, final code): settled means within +-1 of the final code for good."""
    if len(samples) < SETTLE_TAIL:
        raise MeasureError(f"only {len(samples)} cycles after the trim reset; {SETTLE_TAIL} are needed to find the final code")
    tail = list(samples[-SETTLE_TAIL:])
    final = max(sorted(set(tail)), key=tail.count)
    away = np.flatnonzero(np.abs(np.asarray(samples) - final) > 1)
    if len(away) and away[-1] == len(samples) - 1:
        raise MeasureError(f"the code is not settled at the end of the run: its last cycle reads {samples[-1]}, "
                           f"more than one step from the final code {final} of the last {SETTLE_TAIL} cycles")
    return (int(away[-1]) + 1 if len(away) else 0), final


class Trim:
    """Code settling after the release of the trim reset (specification: eff.settle_cycles, eff.code_margin)."""

    def __init__(self, w, period):
        rise = crossings(w.t, w["act18"], 0.5 * float(np.median(w["vddl"])), True)
        if not len(rise):
            raise MeasureError("act18 never rises: the trim reset is never released in this run")
        self.release = rise[0]
        n = int(math.floor((w.t[-1] - self.release) / period))
        self.times = self.release + (np.arange(n) + 0.5) * period
        self.code = {ch: codes(w, ch, self.times) for ch in "ab"}
        settled = {ch: settling(self.code[ch]) for ch in "ab"}
        self.cycles = max(index for index, _ in settled.values())
        self.final = {ch: final for ch, (_, final) in settled.items()}
        self.settled_at = self.release + self.cycles * period
        self.margin = min(int(min(c, 15 - c)) for ch in "ab" for c in self.code[ch][self.cycles:])


# -------------------------------------------------------------------------------------------- figures

def vac_max(w):
    """R11: the highest voltage of either AC terminal, the gate voltage of the opposite low-side NMOS."""
    return float(max(np.max(w["ac1"]), np.max(w["ac2"])))


def settled_window(w, period, start):
    """The settled window of the regulation rows: it starts after `start` (both codes settled) and once the 1-us
    mean of v(VLOAD) has moved less than 5 mV over the previous us; it must last 1 us and 6 cycles."""
    t, v, us = w.t, w["vload"], 1e-6
    step = period
    probe = max(start, t[0] + 2 * us)
    while probe <= t[-1]:
        if abs(mean(t, v, probe - us, probe) - mean(t, v, probe - 2 * us, probe - us)) < 5e-3:
            break
        probe += step
    length = t[-1] - probe
    if probe > t[-1] or length < max(us, 6 * period) - 1e-12:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:.2f} us before a settled window of 1 us and 6 cycles "
                           f"(codes settled at {start * 1e6:.2f} us)")
    return probe, t[-1]


def measure_regulation(w, fc):
    period = 1.0 / fc
    trim = Trim(w, period)
    t0, t1 = settled_window(w, period, trim.settled_at)
    inside = (w.t >= t0) & (w.t <= t1)
    v = w["vload"][inside]
    return {
        "vout_min": float(np.min(v)),
        "vout_max": float(np.max(v)),
        "iq_ua": 1e6 * mean(w.t, w["ictl"], t0, t1),
        "window_us": 1e6 * (t1 - t0),
        "settle_cycles": trim.cycles,
        "vac_max": vac_max(w),
    }


def switch_times(w, ch):
    """(on, off) times of one high-side switch: v(w) - v(g) rising and falling through ON_VSG."""
    vsg = w[f"w{ch}"] - w[f"g{ch}"]
    return crossings(w.t, vsg, ON_VSG, True), crossings(w.t, vsg, ON_VSG, False)


def measure_eff(w, fc):
    period, t = 1.0 / fc, w.t
    trim = Trim(w, period)
    n = int(math.floor((t[-1] - trim.settled_at) / period))
    if n < MIN_EFF_CYCLES:
        raise MeasureError(f"only {n} whole cycles after the codes settled at {trim.settled_at * 1e6:.2f} us; "
                           f"efficiency needs {MIN_EFF_CYCLES}")
    t0, t1 = t[-1] - n * period, t[-1]
    pout = mean(t, w["vload"] * w["iload"], t0, t1)
    pin = mean(t, (w["ac1"] - w["ac2"]) * w["icoil"], t0, t1)
    if pin <= 0:
        raise MeasureError("no power enters the AC terminals in the window")
    ia, ib = w["isw_a"], w["isw_b"]
    settled = {ch: [c for c in cycle_charges(t, mine, other) if c[0] >= trim.settled_at]
               for ch, mine, other in (("a", ia, ib), ("b", ib, ia))}
    figures = {
        "eff_pct": 100.0 * pout / pin,
        "rev_pct": max(reverse_pct(settled["a"]), reverse_pct(settled["b"])),
        "settle_cycles": trim.cycles,
        "code_margin": trim.margin,
        "code_a": trim.final["a"],
        "code_b": trim.final["b"],
        "pout_mw": 1e3 * pout,
        "vac_max": vac_max(w),
        "pgate_mw": 1e3 * mean(t, w["igate"], t0, t1),
    }
    # Turn-on lag (R3): AC_x crossing VOUT upwards -> switch on; trip-to-off (R4): dl falling -> switch off;
    # dl pulses per cycle (R6), counted in every cycle after the reset release, at code 15 too.
    lags, trips, pulses = [], [], []
    half_vddl = 0.5 * float(np.median(w["vddl"]))
    for ch, other, ac in (("a", "b", "ac1"), ("b", "a", "ac2")):
        on, off = switch_times(w, ch)
        cross = crossings(t, w[ac] - w["vout"], 0.0, True)
        for tc in cross[cross > t0]:
            near = on[(on > tc - 0.25 * period) & (on < tc + 0.25 * period)]
            if len(near):
                lags.append(near[0] - tc)
        trip = crossings(t, w[f"dl{ch}"], half_vddl, False)
        for tt in trip[trip > t0]:
            after = off[(off > tt - 2e-9) & (off < tt + 0.25 * period)]
            if len(after):
                trips.append(after[0] - tt)
        rises = crossings(t, w[f"dl{ch}"], half_vddl, True)
        for c0, c1, _, _ in cycle_charges(t, w[f"isw_{ch}"], w[f"isw_{other}"]):
            if c0 >= trim.release:
                pulses.append(int(np.sum((rises >= c0) & (rises < c1))))
    if lags:
        figures["turnon_lag_ns"] = 1e9 * float(np.mean(lags))
        figures["turnon_lag_max_ns"] = 1e9 * float(np.max(lags))
    if trips:
        figures["trip_off_ns"] = 1e9 * float(np.mean(trips))
    if pulses:
        figures["dl_pulses_min"] = min(pulses)
        figures["dl_pulses_max"] = max(pulses)
    return figures


def measure_load_step(w, fc, t_step):
    """Droop and recovery after the 3.3 kohm -> 165 ohm step at t_step (specification: load_step.*)."""
    t, v = w.t, w["vload"]
    if t[0] > t_step - 200e-9 or t[-1] < t_step + 2.5e-6 - 1e-12:
        raise MeasureError(f"the run ({t[0] * 1e6:.2f}-{t[-1] * 1e6:.2f} us) does not hold 200 ns before and 2.5 us "
                           f"after the step at {t_step * 1e6:.2f} us")
    before = mean(t, v, t_step - 200e-9, t_step)
    after = (t >= t_step) & (t <= t_step + 2e-6)
    droop = 1e3 * (before - float(np.min(v[after])))
    window = (t >= t_step) & (t <= t_step + 2.5e-6)
    outside = np.flatnonzero(window & ((v < 3.201) | (v > 3.399)))
    if not len(outside):
        recover = 0.0
    elif t[outside[-1]] >= t_step + 2.5e-6 - 1e-12 or outside[-1] + 1 >= len(t):
        recover = 2.5
    else:
        recover = 1e6 * (t[outside[-1] + 1] - t_step)
    return {"droop_mv": droop, "recover_us": recover, "vac_max": vac_max(w)}


def measure_startup(w, fc, t_start=0.0):
    """Hand-over from a preset output (specification: startup.active_us, startup.chatter). The run proper starts at
    t_start (the deck holds the output and silences the coil before it, while it measures the threshold)."""
    period, t = 1.0 / fc, w.t
    act = w["act"]
    vhalf = 0.5 * w["vout"]
    rise = crossings(t, act - vhalf, 0.0, True)
    rise = rise[rise >= t_start]
    if not len(rise):
        raise MeasureError("act never rises: no hand-over in this run")
    first = rise[0]
    if t[-1] < first + 5e-6 - 1e-12:
        raise MeasureError(f"the run ends {1e6 * (t[-1] - first):.2f} us after act rose; chatter needs 5 us")
    changes = np.concatenate((crossings(t, act - vhalf, 0.0, True), crossings(t, act - vhalf, 0.0, False)))
    chatter = int(np.sum((changes > first) & (changes <= first + 5e-6)))
    # first carrier cycle in which both switches are turned on by their comparators (dl pulse and gate on)
    half_vddl = 0.5 * float(np.median(w["vddl"]))
    ons = {}
    for ch in "ab":
        on, _ = switch_times(w, ch)
        on = on[on >= t_start]
        dl = crossings(t, w[f"dl{ch}"], half_vddl, True)
        ons[ch] = np.array([x for x in on if np.any((dl > x - 3e-9) & (dl <= x + 1e-12))])
    active = None
    for ta in ons["a"]:
        partner = ons["b"][np.abs(ons["b"] - ta) < period]
        if len(partner):
            active = max(ta, partner[0])
            break
    if active is None:
        raise MeasureError("no carrier cycle in which both switches were turned on by their comparators")
    figures = {"active_us": 1e6 * (active - t_start), "chatter": chatter, "act_rise_us": 1e6 * (first - t_start),
               "vac_max": vac_max(w)}
    # The climb's figures compare it with the regulated state, so they are printed only when the output has reached
    # the regulation window by the run's end (else the run ends mid-climb and the row stays unmeasured).
    end = mean(t, w["vload"], t[-1] - 1e-6, t[-1])
    figures["vload_end"] = end
    if 3.201 <= end <= 3.399:
        figures.update(handover_climb(w, period, first))
    return figures


def handover_climb(w, period, act_rise):
    """The climb after the hand-over (review finding R22; the project's rows at 5.0 V): ipk_ratio, the largest
    per-cycle peak switch current after act rose over the regulated peak (the median per-cycle peak of the run's
    last microsecond); vload_peak, the highest v(VLOAD) after act rose; rev_pct_climb, 100 * the largest Qr/Qf of the
    cycles after act rose in which the switch carried forward charge (printed, no limit)."""
    t = w.t
    if t[-1] - act_rise < 1e-6 + 2 * period:
        raise MeasureError("the run ends less than 1 us after act rose: no regulated peak to compare the climb with")
    ia, ib = w["isw_a"], w["isw_b"]
    peaks, ends = [], []
    start = act_rise
    while start + period <= t[-1] + 1e-15:
        inside = (t >= start) & (t <= start + period)
        if np.any(inside):
            peaks.append(float(max(np.max(ia[inside]), np.max(ib[inside]))))
            ends.append(start + period)
        start += period
    peaks, ends = np.array(peaks), np.array(ends)
    regulated = float(np.median(peaks[ends >= t[-1] - 1e-6]))
    if regulated <= 0:
        raise MeasureError("no forward switch current in the run's last microsecond: no regulated peak")
    cycles = [c for c in cycle_charges(t, ia, ib) + cycle_charges(t, ib, ia) if c[0] >= act_rise]
    qf_typ = float(np.median([c[2] for c in cycles])) if cycles else 0.0
    forward = [(c[3] / c[2]) for c in cycles if c[2] > 0.1 * qf_typ > 0]
    after = t >= act_rise
    return {"ipk_ratio": float(np.max(peaks)) / regulated, "ipk_regulated_ma": 1e3 * regulated,
            "vload_peak": float(np.max(w["vload"][after])),
            **({"rev_pct_climb": 100.0 * max(forward)} if forward else {})}


COLD_TARGET = 3.2     # V: the cold start's end, v(VLOAD) reaching it
NEVER = 1000.0        # us: the time printed when the output has not reached the target by the run's longest end
ACT_HIGH, ACT_LOW = 1.0, 0.5   # V: act is high above ~Vtn of the g5v0d10v5 gates that it drives, at any corner


def act_changes(t, act, vout):
    """Times at which the detector's act changes state, read with hysteresis: high above 60 % of VOUT and above
    ACT_HIGH, low below 40 % of VOUT or below ACT_LOW. While VOUT is below ~1 V the detector's output floats near it
    and drives nothing, so that is no mode."""
    high_at = (act > 0.6 * vout) & (act > ACT_HIGH)
    low_at = (act < 0.4 * vout) | (act < ACT_LOW)
    state, changes = False, []
    for k in range(len(t)):
        if not state and high_at[k] or state and low_at[k]:
            state = not state
            changes.append(t[k])
    return np.array(changes)


def measure_coldstart(w, fc, t_max):
    """Start from zero stored energy (the project's rows beside the model's cold start): t32_us, the time at which
    v(VLOAD) first reaches 3.2 V (NEVER if not by t_max); chatter, the detector's mode changes after act first rose,
    up to the run's end (the deck stops at 3.2 V)."""
    t, vload = w.t, w["vload"]
    reached = crossings(t, vload, COLD_TARGET, True)
    if len(reached):
        t32 = 1e6 * reached[0]
    elif t[-1] >= t_max - 1e-9:
        t32 = NEVER
    else:
        raise MeasureError(f"the run ends at {1e6 * t[-1]:.2f} us, before {COLD_TARGET} V and before its "
                           f"{1e6 * t_max:g} us: it stopped early")
    changes = act_changes(t, w["act"], w["vout"])
    figures = {"t32_us": t32}
    if len(changes):
        figures.update({"act_rise_us": 1e6 * changes[0], "chatter": len(changes) - 1})
    figures.update({"vload_end": float(vload[-1]), "vac_max": vac_max(w)})
    return figures


def measure_passive(w, fc):
    t = w.t
    if t[-1] - t[0] < 1e-6:
        raise MeasureError("the run is shorter than the 1 us window of the passive output")
    return {"vout_passive": mean(t, w["vout"], t[-1] - 1e-6, t[-1]), "vac_max": vac_max(w)}


# ------------------------------------------------------------------------------------------ start check

START_BENCHES = ("regulation", "eff", "load_step", "startup")


def parse_starts(text):
    """The presets that a whole-circuit deck writes beside its raw file, one per line:
    'start VECTOR VALUE TOL T_NS' -- VECTOR must lie within VALUE +- TOL at T_NS (review findings R18, R24)."""
    starts = []
    for line in text.splitlines():
        if not line.startswith("start "):
            continue
        parts = line.split()
        try:
            starts.append((parts[1], float(parts[2]), float(parts[3]), float(parts[4])))
        except (IndexError, ValueError):
            raise MeasureError(f"unparsed start line {line!r}: expected 'start VECTOR VALUE TOL T_NS'") from None
    return starts


def check_start(w, starts):
    """Refuses a run that did not begin from its presets: a failed operating point that fell back to a transient
    one, a bias that came up at zero current, a latch left half-way or in the wrong state, vcl or a gate elsewhere."""
    if not starts:
        raise MeasureError("the deck wrote no presets ('start ...' lines beside the raw file): its start can't be checked")
    for vector, value, tol, t_ns in starts:
        at = 1e-9 * t_ns
        if at < w.t[0] or at > w.t[-1]:
            raise MeasureError(f"start check of {vector} at {t_ns:g} ns lies outside the run "
                               f"({w.t[0] * 1e9:g}-{w.t[-1] * 1e9:g} ns)")
        seen = float(np.interp(at, w.t, w[vector]))
        if abs(seen - value) > tol:
            raise MeasureError(f"start check: {vector} = {seen:.4g} at {t_ns:g} ns, preset {value:.4g} +- {tol:.3g}; "
                               "the run did not start from its presets (operating point, bias or latch state)")


def measure(bench, path, fc=None, t_step=None, starts=None, t_start=0.0, t_max=None):
    w = Waves(path)
    if bench in START_BENCHES:
        check_start(w, starts or [])
    if bench == "load_step":
        if fc is None or t_step is None:
            raise MeasureError("load_step needs --fc and --t-step")
        return measure_load_step(w, fc, t_step)
    if fc is None:
        raise MeasureError(f"{bench} needs the carrier frequency (--fc)")
    if bench == "startup":
        return measure_startup(w, fc, t_start)
    if bench == "coldstart":
        if t_max is None:
            raise MeasureError("coldstart needs the run's longest end (t_max, beside the raw file)")
        return measure_coldstart(w, fc, t_max)
    return {"regulation": measure_regulation, "eff": measure_eff, "passive": measure_passive}[bench](w, fc)


def bench_of(path):
    """The bench of a raw file named BENCH.raw (a run folder) or CORNER_TEMP_BENCH[_CONDITIONS].raw (make sim)."""
    stem = pathlib.Path(path).name.removesuffix(".raw")
    for name in sorted(BENCHES, key=len, reverse=True):
        if stem == name or re.fullmatch(rf"[a-z]+_-?[\d.]+_{name}(_.*)?", stem):
            return name
    raise MeasureError(f"{path}: can't tell the bench from the file name; name one of {', '.join(BENCHES)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("args", nargs="+", help="[BENCH] RAW")
    parser.add_argument("--fc", type=float, help="carrier frequency in Hz (default: from fc.txt beside the raw file)")
    parser.add_argument("--t-step", type=float, help="load_step: time of the step in s")
    options = parser.parse_args(argv)
    try:
        if len(options.args) == 1:
            path, bench = options.args[0], bench_of(options.args[0])
        elif len(options.args) == 2 and options.args[0] in BENCHES:
            bench, path = options.args
        else:
            raise MeasureError(f"usage: measure.py [BENCH] RAW, with BENCH one of {', '.join(BENCHES)}")
        fc, t_step, starts, t_start, t_max = options.fc, options.t_step, [], 0.0, None
        side = pathlib.Path(path).with_suffix(".txt")
        if side.is_file():  # the decks write the conditions of the run and their presets beside the raw file
            text = side.read_text()
            given = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text))
            fc = fc or (float(given["fc"]) if "fc" in given else None)
            t_step = t_step or (float(given["t_step"]) if "t_step" in given else None)
            t_start = float(given.get("t_start", 0.0))
            t_max = float(given["t_max"]) if "t_max" in given else None
            starts = parse_starts(text)
        figures = measure(bench, path, fc, t_step, starts, t_start, t_max)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

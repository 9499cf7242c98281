#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overload.py  gain recovery and restore offset of the overload record
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from records import RecordError, mean, phasor, read

OUTP, OUTN, SRCP, SRCN, RESTORE = (
    "v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(xdut.xloop.xpr.rst)")

FREQUENCY    = 100.0
PERIOD       = 1 / FREQUENCY
WINDOW       = 5 * PERIOD
RESOLUTION   = PERIOD / 200
BAND         = 0.01
FINAL        = 1.0
CONFIRM      = 2.0
RECOVERED    = 0.5
STEP_LEVEL   = 0.1
LOGIC_LEVEL  = 0.5
GATE_SETTLE  = 0.02


class Record:
    def __init__(self, data):
        self.time = data["time"]
        self.out = data[OUTP] - data[OUTN]
        self.common = (data[OUTP] + data[OUTN]) / 2
        self.input = data[SRCP] - data[SRCN]
        self.restore = data[RESTORE]

    def gain(self, start):
        stop = start + WINDOW
        out = phasor(self.time, self.out, start, stop, RESOLUTION, FREQUENCY)
        into = phasor(self.time, self.input, start, stop, RESOLUTION, FREQUENCY)
        if abs(into) < 1e-9:
            raise RecordError(f"no {FREQUENCY:g} Hz input in the window at {start:.3f} s")
        return abs(out) / abs(into)

    def dc(self, start, signal=None):
        values = self.out if signal is None else signal
        return mean(self.time, values, start, start + WINDOW, RESOLUTION)


# ============================================================================
# Events
# ============================================================================

def find_step(record):
    """Time at which the differential input first rises STEP_LEVEL above its start."""
    above = np.nonzero(record.input - record.input[0] > STEP_LEVEL)[0]
    if len(above) == 0:
        raise RecordError("the input holds no step")
    return float(record.time[above[0]])


def find_releases(record):
    """Falling edges of the restore line through half its high level."""
    high = np.max(record.restore)
    if high < LOGIC_LEVEL:
        raise RecordError(f"the restore line never rises (at most {high:.3g} V)")
    level = high / 2
    falls = np.nonzero((record.restore[:-1] > level) & (record.restore[1:] <= level))[0]
    if len(falls) == 0:
        raise RecordError("the restore line is never released")
    return [float(record.time[index + 1]) for index in falls]


# ============================================================================
# Gain recovery
# ============================================================================

def window_starts(start, stop):
    count = int(math.floor((stop - start) / WINDOW + 1e-9))
    return [start + WINDOW * index for index in range(count)]


def settling(starts, gains, step, end, before):
    """Return (seconds from the step, final gain), or (None, reason).

    The final gain is the median of the windows of the last FINAL seconds. The
    gain must stay within BAND of it from some window on, for at least CONFIRM
    seconds before the end of the record, and reach RECOVERED of the gain
    before the step.
    """
    after = [(start, gain) for start, gain in zip(starts, gains) if start >= step - 1e-12]
    last = [gain for start, gain in after if start >= end - FINAL - 1e-12]
    if not last:
        return None, "no window in the last second"
    final = float(np.median(last))
    if not final > RECOVERED * before:
        return None, f"final gain {final:.4g} is below {RECOVERED:g} of {before:.4g} before the step"

    settled_from = None
    for start, gain in reversed(after):
        if abs(gain / final - 1) > BAND:
            break
        settled_from = start
    if settled_from is None:
        return None, "the last window is outside the band"
    if end - settled_from < CONFIRM:
        return None, f"within {BAND:.0%} only for the last {end - settled_from:.2f} s"
    return settled_from - step, final


# ============================================================================
# Offset after the release
# ============================================================================

def decay_time(record, start, stop):
    """Time constant of the output DC from start to stop, or None if it does not decay."""
    starts = window_starts(start, stop)
    if len(starts) < 3:
        return None
    values = np.array([record.dc(begin) for begin in starts])
    if np.any(values == 0) or np.any(np.sign(values) != np.sign(values[0])):
        return None
    centres = np.array(starts) + WINDOW / 2
    slope = np.polyfit(centres, np.log(np.abs(values)), 1)[0]
    if slope >= 0:
        return None
    return -1 / slope


def release_figures(record, release, step, end):
    start = release + GATE_SETTLE
    if release - PERIOD <= step <= start + WINDOW:
        raise RecordError(f"the step at {step:.4g} s falls on the release at {release:.4g} s")
    sampled = float(np.interp(release, record.time, record.input)) - record.dc(start, record.input)
    offset = record.dc(start)
    figures = {
        "release_s":      release,
        "vin_release_uv": sampled * 1e6,
        "vos_release_mv": offset * 1e3,
    }
    if sampled != 0:
        figures["release_ratio"] = offset / sampled

    stop = step if step > release else end
    tau = decay_time(record, start, stop)
    notes = []
    if tau is None:
        notes.append("tau_s: the offset after the release does not decay")
    else:
        figures["tau_s"] = tau
        if stop == end:
            elapsed = (end - WINDOW / 2) - (start + WINDOW / 2)
            figures["vos_end_expected_mv"] = offset * math.exp(-elapsed / tau) * 1e3
        else:
            notes.append("vos_end_expected_mv: the step follows the release, so none is given")
    return figures, notes


# ============================================================================
# Whole record
# ============================================================================

def analyse(data):
    """Return (figures, notes, windows) of one overload record."""
    record = Record(data)
    step = find_step(record)
    releases = find_releases(record)
    end = float(record.time[-1])
    first = releases[0]
    if step < first + GATE_SETTLE + WINDOW:
        raise RecordError("the step comes before the channel has settled")
    if end - step < CONFIRM + FINAL:
        raise RecordError(f"the record ends {end - step:.3g} s after the step")

    starts = window_starts(WINDOW * math.ceil(record.time[0] / WINDOW - 1e-9), end)
    gains = [record.gain(start) for start in starts]
    before = [gain for start, gain in zip(starts, gains)
              if start >= first + GATE_SETTLE and start + WINDOW <= step + 1e-12]
    if not before:
        raise RecordError("no whole window between the release and the step")
    gain_before = float(np.median(before))

    figures = {"step_s": step, "gain_before": gain_before}
    notes = []
    settled, final = settling(starts, gains, step, end, gain_before)
    if settled is None:
        notes.append(f"settle_s: not settled, {final}")
    else:
        figures["settle_s"] = settled
        figures["gain_final"] = final

    more, more_notes = release_figures(record, releases[-1], step, end)
    figures.update(more)
    notes.extend(more_notes)

    last = end - WINDOW
    figures["vos_end_mv"] = record.dc(last) * 1e3
    figures["vcm_end_v"] = record.dc(last, record.common)
    figures["releases"] = len(releases)

    windows = [(start, gain, record.dc(start) * 1e3, record.dc(start, record.common))
               for start, gain in zip(starts, gains)]
    return figures, notes, windows


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "overload.txt")
    try:
        figures, notes, windows = analyse(read(path, [OUTP, OUTN, SRCP, SRCN, RESTORE]))
    except RecordError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(os.path.dirname(path) or ".", "overload_windows.csv"), "w") as table:
        table.write("start_s,gain,dc_mv,cm_v\n")
        for row in windows:
            table.write("{:.4f},{:.6g},{:.6g},{:.6g}\n".format(*row))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

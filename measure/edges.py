"""Clock edges found in the bench's own clock waveforms."""

from measure.wave import MeasureError


def crossings(time, wave, level, falling):
    """Instants where the wave crosses level, falling or rising, linearly interpolated."""
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError("clock waveform and time differ in length or are too short")
    found = []
    for k in range(1, len(time)):
        before, after = wave[k - 1] - level, wave[k] - level
        if (falling and before > 0 >= after) or (not falling and before < 0 <= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def samples(time, track, hold, level, after=0.0):
    """(sampling instant, end of hold) pairs: each fall of the track phase with the next fall of the
    hold phase, for sampling instants later than `after`. A hold that does not end in the record is dropped."""
    track_falls = crossings(time, track, level, falling=True)
    hold_falls = crossings(time, hold, level, falling=True)
    pairs = []
    for taken in track_falls:
        if taken <= after:
            continue
        ends = [end for end in hold_falls if end > taken]
        if ends:
            pairs.append((taken, ends[0]))
    if not pairs:
        raise MeasureError("no complete track-and-hold cycle after the warm-up")
    return pairs


def hold_starts(time, hold, level):
    return crossings(time, hold, level, falling=False)

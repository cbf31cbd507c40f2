"""Ideal loop equations of Dowsa: the reference that the real-number model must reproduce."""
import math

import numpy

from dowsa import decim, loop

OUTPUT_RATE = loop.FCLK / decim.DECIMATION
BAND = 2e6


def coherent_tone(near, samples):
    """A tone frequency on an odd FFT bin next to the wanted one, so the record holds whole cycles."""
    bin_ = int(round(near * samples / OUTPUT_RATE)) | 1
    return bin_ * OUTPUT_RATE / samples


def pwm_edges(amplitude, tone, stop, vdd=1.8, td=1e-9, vh=0.1, r_fb=30.8e3, c_int=2.6e-12, phase=0.0):
    """Switching times of the self-oscillating loop for a sine modulation amplitude*sin(2 pi tone t + phase),
    or a constant amplitude where tone is 0.

    The integrator moves at VDD/(R_fb C) (M(t) - s) and the comparator flips s at +-Vh after td.
    Returns the times where s becomes +1 and where it becomes -1, starting from s = +1 at v = 0.
    """
    rate, omega = vdd / (r_fb * c_int), 2 * math.pi * tone

    def modulation(t):
        return amplitude * math.sin(omega * t + phase) if tone else amplitude

    def integral(t):
        return -amplitude / omega * math.cos(omega * t + phase) if tone else amplitude * t

    t, v, s, ups, downs = 0.0, 0.0, 1, [0.0], []
    while t < stop:
        threshold = -vh if s > 0 else vh
        base, start = integral(t), t
        guess = t + abs(threshold - v) / (rate * (1 - amplitude * 0.999))
        for _ in range(30):
            value = v + rate * (integral(guess) - base - s * (guess - start)) - threshold
            slope = rate * (modulation(guess) - s)
            step = value / slope
            guess -= step
            if abs(step) < 1e-16:
                break
        cross = guess
        t = cross + td
        v = threshold + rate * (integral(t) - integral(cross) - s * td)
        s = -s
        (ups if s > 0 else downs).append(t)
    return numpy.array(ups), numpy.array(downs)


def ring_phase(times, ups, downs, f_low, f_high, high_when_up):
    """Ring phase in cycles at the given times: f_low all along, plus the swing while its level is high."""
    switches = numpy.sort(numpy.concatenate([ups, downs]))
    level = numpy.isin(switches, ups) == high_when_up
    durations = numpy.diff(switches, append=switches[-1])
    high = numpy.concatenate([[0.0], numpy.cumsum(durations * level)[:-1]])
    index = numpy.clip(numpy.searchsorted(switches, times, side="right") - 1, 0, len(switches) - 1)
    high_at = high[index] + (times - switches[index]) * level[index]
    return f_low * times + (f_high - f_low) * high_at


def trimmed_c_int(vdd, td, vh=0.1, r_fb=30.8e3, ratio=3.5):
    """C_int that TRIM_LC would set so the zero-input limit cycle sits at fclk / 3.5 (continuous, not stepped)."""
    return (ratio / loop.FCLK - 4 * td) * vdd / (4 * vh * r_fb)


def convert(amplitude, tone, samples, vdd=1.8, td=1e-9, f_low=0.3 * loop.FCLK, f_high=0.8 * loop.FCLK, settle=200, c_int=None):
    """Output words of the ideal converter for a tone of the given M amplitude, C_int trimmed unless given."""
    clocks = (samples + settle) * decim.DECIMATION + decim.SPAN + 1
    c_int = trimmed_c_int(vdd, td) if c_int is None else c_int
    ups, downs = pwm_edges(amplitude, tone, clocks / loop.FCLK + 20e-9, vdd, td, c_int=c_int)
    rising = numpy.arange(clocks) / loop.FCLK + 1e-9
    falling = rising + 0.5 / loop.FCLK
    states_p = numpy.floor(decim.STATES * (ring_phase(rising, ups, downs, f_low, f_high, True) + 0.123)).astype(int) % 30
    states_n = numpy.floor(decim.STATES * (ring_phase(falling, ups, downs, f_low, f_high, False) + 0.456)).astype(int) % 30
    return decim.output_codes(states_p, states_n)[-samples:]


def spectrum_figures(codes, tone, band=BAND):
    """SNDR and SFDR in dB of a coherent record, with the tone's own bin as signal and DC left out."""
    codes = numpy.asarray(codes, float)
    samples = len(codes)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    frequencies = numpy.arange(len(power)) * OUTPUT_RATE / samples
    signal_bin = int(round(tone * samples / OUTPUT_RATE))
    if abs(frequencies[signal_bin] - tone) > 1e-6 * OUTPUT_RATE:
        raise ValueError("the tone is not coherent with the record")
    in_band = (frequencies > 0) & (frequencies <= band)
    in_band[signal_bin] = False
    signal, rest = power[signal_bin], power[in_band]
    return 10 * math.log10(signal / rest.sum()), 10 * math.log10(signal / rest.max())


def spectrum_dbfs(codes, full_scale):
    """One-sided amplitude spectrum of a coherent record in dB of the full-scale code, with its frequencies."""
    codes = numpy.asarray(codes, dtype=float)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(codes - codes.mean())) / len(codes)
    frequencies = numpy.arange(len(amplitude)) * OUTPUT_RATE / len(codes)
    return frequencies[1:], 20 * numpy.log10(numpy.maximum(amplitude[1:], 1e-12) / full_scale)

"""Synthetic bench waveforms with known answers, written as ngspice wrdata files."""

import numpy as np

SUPPLY = 3.0


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def gate(time, falls, width):
    """Gate of the high side, low (on) for width after each fall time."""
    low = np.zeros_like(time, dtype=bool)
    for fall in falls:
        low |= (time >= fall) & (time < fall + width)
    return np.where(low, 0.0, SUPPLY)


def quiet_gates(time, pass_gate):
    """Gates of the devices on sw: the pass gate follows gp, the replica and damping gates stay low."""
    zero = np.zeros_like(time)
    return {"v(xdut.xpeak.pg)": pass_gate, "v(xdut.xzero.rg)": zero, "v(xdut.xdriver.dg)": zero}


def dense(stop, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def converter(path, stop=20e-6, period=1e-6, ripple=0.010, efficiency=0.85, quiescent=50e-6, returned=45e-6,
              diode=5e-9, drift=0.0):
    """Steady DCM waveform: known frequency, ripple, average, efficiency, quiescent current, diode time and drift (V/s)."""
    time = dense(stop)
    falls = np.arange(0.25e-6, stop, period)
    phase = (time % period) / period
    out = 1.2 + ripple * (phase - 0.5) + drift * (time - stop / 2)
    supply = np.full_like(time, SUPPLY)
    inductor = np.where(phase < 0.3, 0.12 * phase / 0.3, np.maximum(0.0, 0.12 * (1 - (phase - 0.3) / 0.2)))
    power_out = out * inductor
    drawn = power_out / efficiency / SUPPLY - quiescent
    sw = np.where(phase < 0.3, 1.2, 0.0)
    sw = np.where((phase >= 0.5) & (phase < 0.5 + diode / period), -0.7, sw)
    low_side = np.where((phase >= 0.3) & (phase < 0.5), SUPPLY, 0.0)
    return write(path, {
        "time": time, "v(out)": out, "v(xdut.gp)": gate(time, falls, 0.2 * period), "v(xdut.gn)": low_side,
        "v(sw)": sw, "v(pvin)": supply, "v(pgnd)": np.zeros_like(time), "v(bat)": supply,
        "i(vpvin)": drawn, "i(vavin)": np.full_like(time, quiescent), "i(vagnd)": np.full_like(time, returned),
        "i(lout)": inductor, **quiet_gates(time, gate(time, falls, 0.2 * period)),
    })


def uneven(path, stop=20e-6, first=1.0e-6, second=1.5e-6, width=0.3e-6):
    """Gate falls with periods alternating first and second, but rises at a steady pitch of their mean."""
    time = dense(stop)
    falls, at = [], 0.2e-6
    while at < stop:
        falls.append(at)
        at += first if len(falls) % 2 else second
    pitch = (first + second) / 2
    rises = np.arange(0.2e-6 + width, stop, pitch)
    level = np.full_like(time, SUPPLY)
    for fall in falls:
        following = rises[rises > fall]
        end = following[0] if len(following) else stop
        level[(time >= fall) & (time < end)] = 0.0
    flat = np.full_like(time, SUPPLY)
    zero = np.zeros_like(time)
    return write(path, {
        "time": time, "v(out)": np.full_like(time, 1.2), "v(xdut.gp)": level, "v(xdut.gn)": zero, "v(sw)": zero,
        "v(pvin)": flat, "v(pgnd)": zero, "v(bat)": flat, "i(vpvin)": np.full_like(time, 0.02),
        "i(vavin)": np.full_like(time, 1e-4), "i(vagnd)": np.full_like(time, 1e-4), "i(lout)": np.full_like(time, 0.04),
        **quiet_gates(time, level),
    })


def step(path, dips, step_at=10e-6, stop=60e-6, period=0.5e-6, ripple=0.002):
    """Output at 1.2 V with switching ripple and exponential dips (start, depth, time constant) after step_at."""
    time = dense(stop, 2e-9)
    out = 1.2 + ripple * ((time % period) / period - 0.5)
    for start, depth, constant in dips:
        after = time >= start
        out[after] -= depth * np.exp(-(time[after] - start) / constant)
    falls = np.arange(0.1e-6, stop, period)
    return write(path, {"time": time, "v(out)": out, "v(xdut.gp)": gate(time, falls, 0.1e-6),
                        "v(pvin)": np.full_like(time, SUPPLY)})


def loop(path, tones, gain_at, start=20e-6, stop=120e-6, amplitude=2e-3):
    """Sensed and driven nodes of a series injection, with T = gain_at(f) at each tone."""
    time = dense(stop, 5e-9)
    sense = np.full_like(time, 0.6)
    out = np.full_like(time, 1.2)
    for number, tone in enumerate(tones):
        angle = 2 * np.pi * tone * time + 0.7 * number
        driven = -gain_at(tone) * amplitude
        sense += amplitude * np.cos(angle)
        out += np.abs(driven) * np.cos(angle + np.angle(driven))
    return write(path, {"time": time, "v(out)": out, "v(sense)": sense})


def subharmonic(path, peaks, stop=20e-6, period=0.5e-6):
    """CCM inductor current whose peaks repeat the given list, one a cycle, with steady gate falls."""
    time = dense(stop, 0.5e-9)
    falls = np.arange(0.1e-6, stop, period)
    inductor = np.full_like(time, 0.05)
    for number, fall in enumerate(falls):
        inside = (time >= fall) & (time < fall + period)
        phase = (time[inside] - fall) / period
        peak = peaks[number % len(peaks)]
        inductor[inside] = np.where(phase < 0.5, 0.05 + (peak - 0.05) * phase / 0.5, peak - (peak - 0.05) * (phase - 0.5) / 0.5)
    flat = np.full_like(time, 2.2)
    zero = np.zeros_like(time)
    return write(path, {
        "time": time, "v(out)": np.full_like(time, 1.2), "v(xdut.gp)": gate(time, falls, 0.25 * period),
        "v(xdut.gn)": zero, "v(sw)": zero, "v(pvin)": flat, "v(pgnd)": zero, "v(bat)": flat,
        "i(vpvin)": np.full_like(time, 0.06), "i(vavin)": np.full_like(time, 1e-4), "i(vagnd)": np.full_like(time, 1e-4),
        "i(lout)": inductor, **quiet_gates(time, gate(time, falls, 0.25 * period)),
    })


def startup(path, rise, stop=150e-6, enable_at=2e-6, overshoot=0.0):
    """Output rising linearly from 0 V to 1.2 V over rise after enable_at, with an optional decaying overshoot."""
    time = dense(stop, 10e-9)
    ramp = np.clip((time - enable_at) / rise, 0, 1) * 1.2
    settled = time - enable_at - rise
    ramp[settled > 0] += overshoot * np.exp(-settled[settled > 0] / 10e-6)
    inductor = np.where((time > enable_at) & (settled < 0), 0.18, 0.03)
    return write(path, {"time": time, "v(out)": ramp, "i(lout)": inductor})

# Pulse response from S21

import numpy as np


def frequency_grid(count, step):
    """Frequencies at which a transfer must be given for a signal of count samples."""
    return np.fft.rfftfreq(count, step)


def trapezoid(time, start, width, edge, amplitude=1.0):
    """Pulse with linear edges, whose width is measured between the 50 % points."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def through(signal, transfer):
    """Signal after a linear transfer given on frequency_grid(len(signal), step).

    The result is periodic in the record length, so the record must be long enough
    for the response to settle before it ends.
    """
    signal = np.asarray(signal, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if signal.ndim != 1 or signal.size < 4:
        raise ValueError("signal must be a 1-D record of at least 4 samples")
    if transfer.shape != (signal.size // 2 + 1,):
        raise ValueError(f"transfer has shape {transfer.shape}, expected ({signal.size // 2 + 1},)")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(transfer))):
        raise ValueError("signal and transfer must be finite")
    return np.fft.irfft(np.fft.rfft(signal) * transfer, n=signal.size)

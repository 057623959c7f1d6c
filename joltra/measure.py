from pathlib import Path

import numpy as np

MIN_POINTS = 1000
GRID_STEP = 2e-12


class MeasureError(ValueError):
    pass


# READING

def wrdata_table(path, error=MeasureError):
    """Header and rows of an ngspice wrdata file, refused when unreadable, empty, garbled or not finite."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read {path}: {reason}")
    if len(lines) < 2:
        raise error(f"{path} holds no data rows")

    header = lines[0].split()
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as reason:
        raise error(f"{path} is garbled: {str(reason).split(';')[0]}")
    if rows.shape[1] != len(header):
        raise error(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    if not np.isfinite(rows).all():
        row = np.nonzero(~np.isfinite(rows).all(axis=1))[0][0]
        raise error(f"{path} holds a NaN or infinity in data row {row + 1}")
    return header, rows


def read_wrdata(path, names, scale="time"):
    header, rows = wrdata_table(path)
    missing = [name for name in [scale] + names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    axis = rows[:, header.index(scale)]
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{scale} in {path} does not increase at every row")

    return axis, [rows[:, header.index(name)] for name in names]


# HELPERS

def first_crossing(values, bound):
    """First index at which values reach bound, or None."""
    crossed = np.nonzero(np.asarray(values) >= bound)[0]
    return int(crossed[0]) if crossed.size else None


def at_crossing(x, values, k, bound):
    """x where values reach bound, interpolated between rows k - 1 and k."""
    fraction = (bound - values[k - 1]) / (values[k] - values[k - 1])
    return x[k - 1] + fraction * (x[k] - x[k - 1])


def check_span(time, start, length, what):
    end = start + length

    # Allow 1 fs for the rounding of the printed time
    if time[0] > start + 1e-15 or time[-1] < end - 1e-15:
        raise MeasureError(
            f"data span {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
            f"the {what} from {start * 1e9:.3f} to {end * 1e9:.3f} ns")


def check_points(time, start, length, what):
    count = np.count_nonzero((time >= start) & (time < start + length))
    if count < MIN_POINTS:
        raise MeasureError(f"only {count} points in the {what}, at least {MIN_POINTS} needed")


def resample(time, values, start, length, step=GRID_STEP):
    count = int(round(length / step))
    grid = start + np.arange(count) * (length / count)
    return grid, np.interp(grid, time, values)


def bin_phasor(samples, index):
    # Reduce k*n modulo N first so that the phase stays exact on long records.
    count = len(samples)
    phase = (index * np.arange(count)) % count
    return 2 * np.dot(samples, np.exp(-2j * np.pi * phase / count)) / count


def bin_amplitude(samples, index):
    return abs(bin_phasor(samples, index))


def wrap_deg(angle):
    return (np.degrees(angle) + 180) % 360 - 180


def dbm(amplitude, load):
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)


# TWO-TONE

CENTER_HZ = 1.95e9
SETTLE_STEP = 10e-9
SETTLE_DB = 0.2
SETTLE_DEG = 2.0


def running_charge(time, current):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def current_settle_time(time, current, window, reference, band=0.01):
    charge = running_charge(time, current)
    ends = time[time >= time[0] + window]
    if not ends.size:
        raise MeasureError("data shorter than one settling window")
    means = (charge[-ends.size:] - np.interp(ends - window, time, charge)) / window
    outside = np.abs(means - reference) > band * abs(reference)
    return ends[outside][-1] if outside.any() else ends[0]


def tone_bins(spacing, record, center=CENTER_HZ):
    """Bins of the lower IM3, both tones and the upper IM3 on the record's own grid of 1/record."""
    if not (np.isfinite(spacing) and np.isfinite(record)) or spacing <= 0 or record <= 0:
        raise MeasureError(f"a tone spacing of {spacing:g} Hz and a record of {record:g} s are not both positive")
    frequencies = center + spacing * np.array([-1.5, -0.5, 0.5, 1.5])
    exact = frequencies * record
    bins = np.round(exact)
    if np.any(np.abs(exact - bins) > 1e-6) or bins[0] <= 0:
        off = ", ".join(f"{frequency / 1e6:g}" for frequency, k in zip(frequencies, exact) if abs(k - round(k)) > 1e-6)
        raise MeasureError(f"at a {spacing / 1e6:g} MHz spacing the tones and IM3 products ({off or 'all'} MHz) "
                           f"are not on the {1e-6 / record:g} MHz grid of a {record * 1e9:g} ns record")
    return [int(k) for k in bins]


def phasor_figures(phasors):
    """Each sideband's IM3 in dBc and its phase against the tones' own third-order product."""
    lower3, lower, upper, upper3 = np.abs(phasors)
    with np.errstate(divide="ignore", invalid="ignore"):
        im3l = 20 * np.log10(lower3 / lower)
        im3u = 20 * np.log10(upper3 / upper)

    # Free of the time origin, so that windows at any start compare
    tone_low, tone_high = np.angle(phasors[1]), np.angle(phasors[2])
    im3l_phase = wrap_deg(np.angle(phasors[0]) - 2 * tone_low + tone_high)
    im3u_phase = wrap_deg(np.angle(phasors[3]) - 2 * tone_high + tone_low)
    return {"lower": lower, "upper": upper, "im3l_dbc": im3l, "im3u_dbc": im3u,
            "im3l_phase_deg": im3l_phase, "im3u_phase_deg": im3u_phase}


def phasors_match(window, reference, band_db=SETTLE_DB, band_deg=SETTLE_DEG):
    for side in ("im3l", "im3u"):
        magnitude = abs(window[f"{side}_dbc"] - reference[f"{side}_dbc"])
        phase = abs((window[f"{side}_phase_deg"] - reference[f"{side}_phase_deg"] + 180) % 360 - 180)
        if not (magnitude <= band_db and phase <= band_deg):
            return False
    return True


def settle_time(time, vout, record_start, record, bins, step=GRID_STEP, grid=SETTLE_STEP,
                band_db=SETTLE_DB, band_deg=SETTLE_DEG):
    """Earliest start of a record-long window from which every later one holds the record's IM3 phasors."""
    points = int(round(record / step))
    stride = int(round(grid / step))
    if stride < 1 or abs(stride * step - grid) > 1e-3 * step:
        raise MeasureError(f"the settle grid of {grid * 1e9:g} ns is no whole number of {step * 1e12:g} ps steps")

    # One resampled span and one basis serve every window
    count = int(np.floor((record_start - time[0]) / grid + 1e-6))
    first = record_start - count * grid
    samples = np.interp(first + np.arange(count * stride + points) * step, time, vout)
    basis = np.exp(-2j * np.pi * (np.outer(np.arange(points), bins) % points) / points)

    def window(before):
        begin = (count - before) * stride
        return phasor_figures(2 * samples[begin:begin + points] @ basis / points)

    reference = window(0)
    for before in range(1, count + 1):
        if not phasors_match(window(before), reference, band_db, band_deg):
            # The record always matches itself, so a miss just before it would
            # otherwise read as settled at the record's start. Report the end of
            # the data instead, which no settle limit inside the run can pass.
            return time[-1] if before == 1 else record_start - (before - 1) * grid
    return first


def twotone(time, vout, iqa, record_start=1000e-9, record=400e-9, spacing=5e6, load=50.0,
            window=200e-9, step=GRID_STEP, center=CENTER_HZ, settle_step=SETTLE_STEP):
    bins = tone_bins(spacing, record, center)

    # Qa's current ripples at the spacing, so its mean window holds whole periods
    window = np.ceil(window * spacing - 1e-6) / spacing
    if bins[-1] >= record / step / 2:
        raise MeasureError(f"the upper IM3 bin {bins[-1]} lies above the resampling grid's Nyquist bin")

    check_span(time, record_start - window, record + window, "record and settling window")
    check_points(time, record_start, record, "record")

    # tone and IM3 bins
    _, samples = resample(time, vout, record_start, record, step)
    record_figures = phasor_figures([bin_phasor(samples, k) for k in bins])
    lower, upper = record_figures.pop("lower"), record_figures.pop("upper")
    if min(lower, upper) == 0:
        raise MeasureError("a tone bin is empty")
    im3l, im3u = record_figures["im3l_dbc"], record_figures["im3u_dbc"]

    # mean of iqa
    edges = np.interp([record_start, record_start + record], time, running_charge(time, iqa))
    iqa_mean = (edges[1] - edges[0]) / record
    if iqa_mean <= 0:
        raise MeasureError(f"mean of iqa over the record is {iqa_mean * 1e3:g} mA, not positive")

    figures = {
        "pout_dbm": dbm(np.sqrt((lower**2 + upper**2) / 2), load),
        "pout_lo_dbm": dbm(lower, load),
        "pout_hi_dbm": dbm(upper, load),
        **record_figures,
        "imr3_dbc": -max(im3l, im3u),
        "im3_asym_db": abs(im3l - im3u),
        "iqa_ma": iqa_mean * 1e3,
        "settle_ns": settle_time(time, vout, record_start, record, bins, step, settle_step) * 1e9,
        "settle_iqa_ns": current_settle_time(time, iqa, window, iqa_mean) * 1e9,
    }
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"{', '.join(bad)} not finite, an IM3 bin is empty")
    return figures


# STEPPED COMPRESSION

def fundamental(time, values, frequency):
    omega = 2 * np.pi * frequency * (time - time[0])
    basis = [np.ones_like(omega)]
    for harmonic in (1, 2, 3):
        basis += [np.cos(harmonic * omega), np.sin(harmonic * omega)]
    coefficients = np.linalg.lstsq(np.column_stack(basis), values, rcond=None)[0]
    return np.hypot(coefficients[1], coefficients[2])


def p1db(time, vout, vce, first_dbm, count, step_db=1.0, dwell=200e-9, read=50e-9,
         frequency=1.95e9, load=50.0, start=0.0, step=GRID_STEP, reference_dbm=None):
    if count < 2 or step_db <= 0 or not 0 < read <= dwell:
        raise MeasureError("the sweep needs at least two rising steps and a read window inside each dwell")
    if reference_dbm is not None and reference_dbm >= first_dbm:
        raise MeasureError(f"the reference step at {reference_dbm:g} dBm does not lie below "
                           f"the first step at {first_dbm:g} dBm")

    # An optional small-signal reference step comes first, then count rising steps
    pin = first_dbm + step_db * np.arange(count)
    if reference_dbm is not None:
        pin = np.concatenate(([reference_dbm], pin))
    steps = pin.size
    check_span(time, start, steps * dwell, "sweep")

    pout = np.empty(steps)
    for k in range(steps):
        begin = start + (k + 1) * dwell - read
        check_points(time, begin, read, f"read window of step {k}")
        grid, samples = resample(time, vout, begin, read, step)
        pout[k] = dbm(fundamental(grid, samples, frequency), load)

    # VCE peaks at each step's edge as well as in its read window
    sweep = (time >= start) & (time <= start + steps * dwell)
    vce_max = vce[sweep].max()
    if not np.isfinite(pout).all():
        raise MeasureError("no output at the fundamental in some step")

    gain = pout - pin
    compression = gain[0] - gain
    k = first_crossing(compression, 1)
    if k is None:
        raise MeasureError(f"the sweep never compresses by 1 dB (at most {compression.max():.3f} dB "
                           f"up to {pin[-1]:g} dBm in)")

    # Interpolate between two rising steps only, never across the reference's gap
    if reference_dbm is not None and k == 1:
        raise MeasureError(f"the first rising step at {first_dbm:g} dBm is already 1 dB "
                           "compressed, so the crossing lies in the gap after the reference step")
    ip1db = at_crossing(pin, compression, k, 1)

    # The sweep spans 10 dB below compression to 3 dB past it, to half a step
    if pin[0] > ip1db - 10 + step_db / 2:
        raise MeasureError(f"the sweep starts {ip1db - pin[0]:.2f} dB below compression, "
                           "less than 10 dB")
    if pin[-1] < ip1db + 3 - step_db / 2:
        raise MeasureError(f"the sweep ends {pin[-1] - ip1db:.2f} dB past compression, "
                           "less than 3 dB")

    return {
        "gain_ss_db": gain[0],
        "op1db_dbm": at_crossing(pout, compression, k, 1),
        "ip1db_dbm": ip1db,
        "vce_max_v": vce_max,
        "pout_max_dbm": pout.max(),
    }


# MODE CHANGES

def toggle(time, iqa, first_edge, window=200e-9):
    if window <= 0 or first_edge - window < time[0] - 1e-15:
        raise MeasureError(f"no settled window of {window * 1e9:g} ns before the first edge "
                           f"at {first_edge * 1e9:g} ns")
    if time[-1] < first_edge + window - 1e-15:
        raise MeasureError(f"data end at {time[-1] * 1e9:.3f} ns, less than one window "
                           f"after the first edge at {first_edge * 1e9:g} ns")
    check_points(time, first_edge - window, window, "settled window")

    # Sliding mean over one window, which holds whole periods of the 5 MHz tone spacing
    charge = running_charge(time, iqa)
    ends = np.concatenate(([first_edge], time[time > first_edge]))
    means = (np.interp(ends, time, charge) - np.interp(ends - window, time, charge)) / window
    settled = means[0]
    if settled <= 0:
        raise MeasureError(f"settled mean of iqa is {settled * 1e3:g} mA, not positive")

    excursion = means - settled
    worst = np.argmax(np.abs(excursion))
    return {
        "iqa_settled_ma": settled * 1e3,
        "iqa_excursion_pct": abs(excursion[worst]) / settled * 100,
        "iqa_excursion_ns": ends[worst] * 1e9,
    }

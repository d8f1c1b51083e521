"""Band choice and local oscillator gain from segment frequencies."""
import measure

# Local gain at a control voltage is the slope between two points half_step either side.
# Points at 0.25 to 0.75 vdd in steps of 0.1 vdd give the slope at 0.3 to 0.7 vdd.
CENTRES = (0.3, 0.4, 0.5, 0.6, 0.7)
HALF_STEP = 0.05


def sweep(vdd, centres=CENTRES, half_step=HALF_STEP):
    """Control voltages of a sweep that gives the slope at every centre (shares of vdd in, volts out)."""
    if not centres:
        raise ValueError("no centres")
    shares = sorted({round(share + sign * half_step, 6) for share in centres for sign in (-1, 1)})
    return [share * vdd for share in shares]


def local_gains(controls, frequencies, vdd, centres=CENTRES, half_step=HALF_STEP):
    """Slope in Hz/V at each centre, from the frequencies measured at the sweep's controls."""
    if len(controls) != len(frequencies):
        raise measure.MeasureError(f"{len(frequencies)} frequencies for {len(controls)} control voltages")
    gains = []
    for share in centres:
        below = _find(controls, (share - half_step) * vdd)
        above = _find(controls, (share + half_step) * vdd)
        gains.append((frequencies[above] - frequencies[below]) / (controls[above] - controls[below]))
    return gains


def _find(controls, volts):
    for index, control in enumerate(controls):
        if abs(control - volts) < 1e-6:
            return index
    raise measure.MeasureError(f"no point at {volts:.4f} V in the sweep")


# A flat or reversed point has no finite ratio, so the ratio is held to CAP: the smallest gain
# counts as at least 1/CAP of the largest and the row still reads a failing figure.
CAP = 1000.0


def gain_ratio(gains):
    """Largest local gain over the smallest, at most CAP; the largest must be positive."""
    if len(gains) < 2:
        raise measure.MeasureError("a ratio needs two gains or more")
    if max(gains) <= 0:
        raise measure.MeasureError(f"no positive local gain, largest {max(gains) / 1e6:.1f} MHz/V")
    return max(gains) / max(min(gains), max(gains) / CAP)


def nearest_band(bands, frequencies, target, last):
    """Band whose frequency lies nearest target, from a probe of a few bands.

    The bank adds equal capacitance steps, so 1/f^2 is close to linear in the band; it is
    interpolated between the two probed bands around target, or extended from the nearest
    two, and the result is held to 0..last.
    """
    if len(bands) != len(frequencies) or len(bands) < 2:
        raise measure.MeasureError("a band probe needs two bands or more, one frequency each")
    pairs = sorted(zip(bands, frequencies))
    if any(frequency <= 0 for _, frequency in pairs):
        raise measure.MeasureError("a probed band has no frequency")
    if any(later[1] >= earlier[1] for earlier, later in zip(pairs, pairs[1:])):
        raise measure.MeasureError("probed frequencies do not fall with the band")
    want = 1.0 / target ** 2
    pick = len(pairs) - 2
    for index in range(len(pairs) - 1):
        if 1.0 / pairs[index + 1][1] ** 2 >= want:
            pick = index
            break
    (low_band, low_freq), (high_band, high_freq) = pairs[pick], pairs[pick + 1]
    low_inverse, high_inverse = 1.0 / low_freq ** 2, 1.0 / high_freq ** 2
    band = low_band + (want - low_inverse) / (high_inverse - low_inverse) * (high_band - low_band)
    return min(last, max(0, int(round(band))))


def band_sweeps(bands, vdd, centres=CENTRES, half_step=HALF_STEP):
    """Bands and control voltages of one run that sweeps each band in turn."""
    controls = sweep(vdd, centres, half_step)
    sequence_bands, sequence_controls = [], []
    for band in bands:
        sequence_bands += [band] * len(controls)
        sequence_controls += controls
    return sequence_bands, sequence_controls


def split_gains(frequencies, bands, vdd, centres=CENTRES, half_step=HALF_STEP):
    """Local gains of each band of a band_sweeps run, one list per band."""
    controls = sweep(vdd, centres, half_step)
    if len(frequencies) != len(bands) * len(controls):
        raise measure.MeasureError(f"{len(frequencies)} frequencies for {len(bands)} swept bands")
    return [local_gains(controls, frequencies[index * len(controls):(index + 1) * len(controls)], vdd,
                        centres, half_step)
            for index in range(len(bands))]

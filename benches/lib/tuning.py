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


# The ring speeds up for about 20 ns after its start and after a band step, so each band's sweep
# begins with `lead` segments at its first control voltage that are run and never measured.
def band_sweeps(bands, vdd, centres=CENTRES, half_step=HALF_STEP, lead=0):
    """Bands and control voltages of one run that sweeps each band in turn."""
    controls = sweep(vdd, centres, half_step)
    sequence_bands, sequence_controls = [], []
    for band in bands:
        sequence_bands += [band] * (lead + len(controls))
        sequence_controls += [controls[0]] * lead + controls
    return sequence_bands, sequence_controls


def split_gains(frequencies, bands, vdd, centres=CENTRES, half_step=HALF_STEP, lead=0):
    """Local gains of each band of a band_sweeps run, one list per band, lead segments dropped."""
    controls = sweep(vdd, centres, half_step)
    length = lead + len(controls)
    if len(frequencies) != len(bands) * length:
        raise measure.MeasureError(f"{len(frequencies)} frequencies for {len(bands)} swept bands")
    return [local_gains(controls, frequencies[index * length + lead:(index + 1) * length], vdd,
                        centres, half_step)
            for index in range(len(bands))]


BAND_TABLE = "tune_bands.txt"


def write_band_table(path, commit, corner, low_volts, high_volts, at_low, at_high):
    """Each band's frequency at the window's low and high end, with the run's commit and corner."""
    if len(at_low) != len(at_high) or not at_low:
        raise measure.MeasureError("a band table needs one low and one high frequency for each band")
    lines = [f"# commit {commit}", f"# corner {corner}", f"# window {low_volts:.4f} {high_volts:.4f} V",
             "# band low_ghz high_ghz"]
    lines += [f"{band} {low / 1e9:.6f} {high / 1e9:.6f}" for band, (low, high) in enumerate(zip(at_low, at_high))]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_band_table(path, bands=64):
    """The commit, corner, window and per-band low and high frequencies (Hz) of a band table."""
    header, found = measure.read_headed(path, ("commit", "corner", "window"), 3)
    rows = []
    for number, fields in found:
        try:
            band, low, high = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from error
        if band != len(rows):
            raise measure.MeasureError(f"{path}:{number}: band {band}, expected {len(rows)}")
        if not (0 < low < 100 and 0 < high < 100):
            raise measure.MeasureError(f"{path}:{number}: frequency out of range")
        rows.append((low * 1e9, high * 1e9))
    if len(rows) != bands:
        raise measure.MeasureError(f"{path}: {len(rows)} bands, expected {bands}")
    try:
        window = (float(header["window"][0]), float(header["window"][1]))
    except (ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: garbled window line") from error
    return {"commit": " ".join(header["commit"]), "corner": header["corner"][0], "window": window,
            "low": [low for low, _ in rows], "high": [high for _, high in rows]}

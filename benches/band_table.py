"""Band frequencies at fine 128 of the transistor analog top, measured only where a bench needs them."""

import math

BANDS = 32
SNAPSHOT_FINE = 128
# period step between bands of the slow estimate, used where one band alone is known
BAND_STEP = 0.095


class BandTableError(Exception):
    """A band outside the bank, or a table that can't answer."""


class BandTable:
    """Measured bands of one corner, kept as they come in.

    Each call to measure runs the bands it lacks as one table (loop.table_frequencies) under its own
    tag, table_bands0, table_bands1 and on. The bank's bands fall in frequency as the band code rises,
    so the band nearest a target is found by bisection on about five bands. Where the measured bands
    don't fall, the rest are measured and the nearest is taken from the whole table.
    """

    def __init__(self, env, tag="table_bands", frequencies=None):
        self.env = env
        self.tag = tag
        self.rounds = 0
        self.measured = {}
        if frequencies is None:
            # loop.py imports this module, so it is imported here, once a table is made
            import loop
            frequencies = loop.table_frequencies
        self._frequencies = frequencies

    def measure(self, bands):
        """Frequency in Hz of each band, measuring the ones not yet measured."""
        bands = [int(band) for band in bands]
        outside = [band for band in bands if not 0 <= band < BANDS]
        if outside:
            raise BandTableError(f"band {outside[0]} lies outside the bank's {BANDS} bands")
        missing = sorted(set(bands) - set(self.measured))
        if missing:
            values = self._frequencies(self.env, [(band, SNAPSHOT_FINE) for band in missing],
                                       f"{self.tag}{self.rounds}")
            if len(values) != len(missing):
                raise BandTableError(f"{len(values)} frequencies for {len(missing)} bands")
            self.rounds += 1
            self.measured.update(zip(missing, (float(value) for value in values)))
        return [self.measured[band] for band in bands]

    def falling(self):
        """True when every measured band is slower than the measured bands below it."""
        values = [self.measured[band] for band in sorted(self.measured)]
        return all(later < earlier for earlier, later in zip(values, values[1:]))

    def nearest(self, targets):
        """The band nearest each target frequency, in log frequency, as the preset codes pick it.

        The searches for all targets run side by side, one band each a round."""
        targets = [float(target) for target in targets]
        if any(target <= 0 for target in targets):
            raise BandTableError("a target frequency must be positive")

        # first band below each target, by bisection over [0, BANDS]
        bounds = [(0, BANDS) for _ in targets]
        while any(low < high for low, high in bounds):
            self.measure(sorted({(low + high) // 2 for low, high in bounds if low < high}))
            for index, (low, high) in enumerate(bounds):
                if low < high:
                    middle = (low + high) // 2
                    slower = self.measured[middle] < targets[index]
                    bounds[index] = (low, middle) if slower else (middle + 1, high)

        if not self.falling():
            self.measure(range(BANDS))
            return [closest(self.measured, range(BANDS), target) for target in targets]
        return [closest(self.measured, [band for band in (low - 1, low) if 0 <= band < BANDS], target)
                for (low, _), target in zip(bounds, targets)]

    def missing(self, visited):
        """The visited bands not measured yet, in order."""
        return sorted(set(int(band) for band in visited) - set(self.measured))

    def full(self):
        """A frequency for every band: the measured ones, and between them a period interpolated in
        band code. A behavioural run reads an unmeasured row only while a band change sweeps its soft
        code across it, which takes a bridge edge."""
        if not self.measured:
            raise BandTableError("no band has been measured")
        known = sorted(self.measured)
        periods = {band: 1.0 / self.measured[band] for band in known}
        table = []
        for band in range(BANDS):
            if band in periods:
                table.append(self.measured[band])
                continue
            below = [other for other in known if other < band]
            above = [other for other in known if other > band]
            if below and above:
                first, second = below[-1], above[0]
                slope = (periods[second] - periods[first]) / (second - first)
                table.append(1.0 / (periods[first] + slope * (band - first)))
            else:
                # beyond the measured bands: the slow estimate's step from the nearest one, which
                # stays positive where the measured bands don't fall
                nearest = below[-1] if below else above[0]
                table.append(self.measured[nearest] * (1 + BAND_STEP * nearest) / (1 + BAND_STEP * band))
        return table

    def print_rows(self, corner):
        for band in sorted(self.measured):
            print(f"band_{band}_mhz = {self.measured[band] / 1e6:.6g}  (schematic, band table at fine 128, {corner})")
        print(f"bands_measured = {len(self.measured)}  (of {BANDS}, in {self.rounds} tables)")


def neighbours(bands):
    """Band 0, which the bank holds in reset, and each band with the ones beside it."""
    return sorted({0} | {near for band in bands for near in (band - 1, band, band + 1) if 0 <= near < BANDS})


def closest(measured, bands, target):
    """The band among bands whose measured frequency lies nearest the target in log frequency."""
    bands = list(bands)
    if not bands:
        raise BandTableError("no band to choose from")
    return min(bands, key=lambda band: abs(math.log(measured[band] / target)))

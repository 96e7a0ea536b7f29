import csv
import dataclasses
from pathlib import Path

import numpy as np

BANDS = 10
FINE_MAX = 63
REFERENCE_CELSIUS = 27.0


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class LineTable:
    """Line delay against band and fine code from the codes the blocks bench measured.

    Between measured codes the delay is linear in the code, so a measured code is reproduced exactly
    and an unmeasured one takes the mean step of its gap. The bench measures a few codes at both ends
    and in the middle of a band, so the long gaps between them carry no parity step and no bow of
    the range. Every band needs codes 0 and 63.

    Away from the table's temperature a band's delays move by its own relative coefficient, from
    codes 0 and 63 swept a second time. A band without one has no delay there.
    """

    codes: dict                      # band: sorted measured codes
    delays_ps: dict                  # band: delays at those codes, ps
    coefficients: dict = None        # band: relative delay change per degree
    table_celsius: float = REFERENCE_CELSIUS    # where the bench measured the table
    celsius: float = None                       # of the delays asked for, the table's by default

    # CONSTRUCTION
    @classmethod
    def from_rows(cls, rows, partial=False, **options):
        """Table from (band, code, delay_ns) rows. partial accepts a table of some bands and codes only,
        as the loop bench sweeps, and a delay asked of a missing band, or of a code outside the swept
        span of a band, is then None."""
        bands = {}
        for band, code, delay_ns in rows:
            if not (0 <= band < BANDS and 0 <= code <= FINE_MAX):
                raise TableError(f"band {band} code {code} is outside the code plan")
            if not np.isfinite(delay_ns) or delay_ns <= 0:
                raise TableError(f"band {band} code {code} has delay {delay_ns} ns")
            if code in bands.setdefault(band, {}):
                raise TableError(f"band {band} code {code} appears twice")
            bands[band][code] = 1e3 * delay_ns
        missing = [band for band in range(BANDS) if band not in bands]
        if missing and (not partial or not bands):
            raise TableError(f"no rows for band {', '.join(map(str, missing))}")
        codes, delays = {}, {}
        for band, points in bands.items():
            order = sorted(points)
            if not partial and (order[0] != 0 or order[-1] != FINE_MAX):
                raise TableError(f"band {band} does not reach codes 0 and {FINE_MAX}")
            codes[band] = np.array(order)
            delays[band] = np.array([points[code] for code in order])
        return cls(codes, delays, **options)

    @classmethod
    def read(cls, path, partial=False, **options):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no line table at {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"band", "code", "delay_ns"} <= set(reader.fieldnames):
                raise TableError(f"{path} needs the columns band, code and delay_ns")
            try:
                rows = [(int(row["band"]), int(row["code"]), float(row["delay_ns"])) for row in reader]
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: {error}") from None
        return cls.from_rows(rows, partial=partial, **options)

    def rows(self):
        return [(band, int(code), float(delay) / 1e3)
                for band in sorted(self.codes) for code, delay in zip(self.codes[band], self.delays_ps[band])]

    # DELAY
    def delay_ps(self, band, code, celsius=None):
        """Delay from tap0 to tap360 at a band and fine code, at the given temperature."""
        if not (0 <= band < BANDS and 0 <= code <= FINE_MAX):
            raise ValueError(f"band {band} code {code} is outside the code plan")
        if band not in self.codes or not self.codes[band][0] <= code <= self.codes[band][-1]:
            return None
        if celsius is None:
            celsius = self.table_celsius if self.celsius is None else self.celsius
        delay = float(np.interp(code, self.codes[band], self.delays_ps[band]))
        if celsius == self.table_celsius:
            return delay
        return delay * (1 + self.coefficient(band) * (celsius - self.table_celsius))

    def coefficient(self, band):
        """Relative delay change per degree of a band."""
        if self.coefficients is None or band not in self.coefficients:
            raise TableError(f"band {band} has no temperature coefficient, so its delay is known at "
                             f"{self.table_celsius:g} C only")
        return self.coefficients[band]

    def step_ps(self, band, code):
        """Delay step from code to code + 1."""
        return self.delay_ps(band, code + 1) - self.delay_ps(band, code)

    def lock_code(self, band, target_ps, celsius=None):
        """Fractional fine code whose delay equals target_ps in a band, or None when the band misses it."""
        if band not in self.codes:
            return None
        delays = [self.delay_ps(band, code, celsius) for code in range(FINE_MAX + 1)]
        if not delays[0] <= target_ps <= delays[-1]:
            return None
        return float(np.interp(target_ps, delays, range(FINE_MAX + 1)))

    def lock_point(self, target_ps, celsius=None):
        """Band and whole code nearest the target, in the band where the code sits furthest from its ends."""
        best = None
        for band in range(BANDS):
            code = self.lock_code(band, target_ps, celsius)
            if code is not None and (best is None or min(code, FINE_MAX - code) > best[0]):
                best = (min(code, FINE_MAX - code), band, int(round(code)))
        if best is None:
            raise ValueError(f"no band reaches {target_ps:.1f} ps")
        return best[1], best[2]

    def restart_codes(self, celsius=None):
        """The logic's restart table: 9 codes of band b+1 at the delay of band b code 63, then 9 codes
        of band b at the delay of band b+1 code 0, each the nearest whole code."""
        if len(self.codes) < BANDS:
            raise TableError("the restart table needs every band")

        def nearest(band, target):
            delays = [self.delay_ps(band, code, celsius) for code in range(FINE_MAX + 1)]
            return int(np.argmin(np.abs(np.array(delays) - target)))
        up = [nearest(band + 1, self.delay_ps(band, FINE_MAX, celsius)) for band in range(BANDS - 1)]
        down = [nearest(band, self.delay_ps(band + 1, 0, celsius)) for band in range(BANDS - 1)]
        return up + down

    # VARIANTS
    def at(self, celsius):
        return dataclasses.replace(self, celsius=celsius)

    def scaled(self, factor):
        """Every delay times factor, as for a corner spread."""
        return dataclasses.replace(self, delays_ps={band: delays * factor for band, delays in self.delays_ps.items()})

    def with_coefficients(self, coefficients):
        return dataclasses.replace(self, coefficients={int(band): float(value) for band, value in coefficients.items()})


def temperature_coefficients(table, drifted, codes=(0, FINE_MAX)):
    """Relative delay change per degree of every band, from the same line swept at a second temperature.

    Each band's coefficient is the mean over codes of (drifted / table - 1) / (drifted - table
    temperature), so the delay moves linearly from the table's own temperature.
    """
    kelvin = drifted.table_celsius - table.table_celsius
    if kelvin == 0:
        raise TableError(f"both tables were measured at {table.table_celsius:g} C")
    coefficients = {}
    for band in range(BANDS):
        ratios = []
        for code in codes:
            base = table.delay_ps(band, code)
            if band not in drifted.codes or code not in drifted.codes[band]:
                raise TableError(f"the table at {drifted.table_celsius:g} C has no band {band} code {code}")
            if base is None or code not in table.codes[band]:
                raise TableError(f"the table at {table.table_celsius:g} C has no band {band} code {code}")
            ratios.append(drifted.delay_ps(band, code) / base - 1)
        coefficients[band] = float(np.mean(ratios)) / kelvin
    return coefficients

#!/usr/bin/env python3
"""Drift after calibration: the band search run on the band table at one end of the
temperature range, and the lock control voltage of every rate at the other end, both ways."""
import concurrent.futures
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the package is imported before the benches, which put benches/ first on the path
from model import linear, search  # noqa: E402
from model.params import RATES, Corner, MissingBand, MissingLevel  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import vco  # noqa: E402

ENDS = (-40.0, 125.0)
# the search holds vctrl at vref with the pump off, so a band that it visits is measured there
# alone; a stored band is measured across the window, and to both rails only where its lock
# falls outside, so that such a lock is found and not clipped to the window's edge
SEARCH_LEVELS = (Corner.vref,)
LOCK_LEVELS = vco.WINDOW
WORKERS = 2


class DriftError(ValueError):
    pass


def empty_corner(name, vdd):
    """A corner with no bands. The search runs with preset held and the pump off, so of the
    other parameters only fref and vref bear on it, and the plan's are taken."""
    plan = Corner.plan()
    return Corner(name=name, vdd=vdd, bands={}, icp_up_a=plan.icp_up_a, icp_down_a=plan.icp_down_a,
                  leakage_a=0.0, reset_s=plan.reset_s, dead_zone_s=0.0, r_ohm=plan.r_ohm,
                  c_f=plan.c_f, c2_f=plan.c2_f, divider_delay_s=0.0,
                  divider_fmax_hz=plan.divider_fmax_hz,
                  sources={"bands": "vco deck at this temperature, only the bands asked for",
                           "rest": "the plan's values, which the search does not read"})


def calibrate(corner, rates=RATES):
    """Stored band, count and failure of each rate's search on this corner's table."""
    return {rate: search.search(corner, n) for rate, n in rates.items()}


def lock_points(corner, stored, rates=RATES, measure=None):
    """Lock control voltage of each rate on its stored band in this corner's table. A lock
    beyond the band's measured levels asks measure(band) for the whole table, where given."""
    found = {}
    for rate, n in rates.items():
        band = stored[rate][0]
        try:
            found[rate] = linear.lock_vctrl(corner, band, n)
        except MissingLevel:
            if measure is None:
                raise
            measure(band)
            found[rate] = linear.lock_vctrl(corner, band, n)
    return found


def calibrate_all(corner, measure, rates=RATES):
    """calibrate(), with every rate's search advanced in each round so that the bands that
    they ask for are measured side by side."""
    done = {}
    for _ in range(64):
        missing = set()
        for rate, n in rates.items():
            if rate in done:
                continue
            try:
                done[rate] = search.search(corner, n)
            except MissingBand as miss:
                missing.add(miss.band)
        if not missing:
            return {rate: done[rate] for rate in rates}
        measure(sorted(missing))
    raise DriftError("the searches never finish")


def figures(cold, hot, rates=RATES):
    """Figures of both directions. cold and hot hold, for the search run at that end, the
    stored bands and the lock control voltages at the other end."""
    found, every = {}, []
    for label, (stored, vctrl) in (("cold_to_hot", cold), ("hot_to_cold", hot)):
        if set(stored) != set(rates) or set(vctrl) != set(rates):
            raise DriftError(f"{label}: a rate is missing")
        for rate in rates:
            band, count, failed = stored[rate]
            found[f"{label}_band_rate{rate}"] = band
            found[f"{label}_count_rate{rate}"] = count
            found[f"{label}_vctrl_rate{rate}_v"] = vctrl[rate]
            found[f"{label}_cal_fail_rate{rate}"] = int(bool(failed))
            every.append(vctrl[rate])
    found["vctrl_low_v"] = min(every)
    found["vctrl_high_v"] = max(every)
    return found


class Table:
    """Band tables of one temperature, measured as they are asked for."""

    def __init__(self, context, degrees):
        self.degrees = degrees
        folder = context["folder"] / f"temp_{degrees:g}"
        self.context = dict(vco.at_temperature(context, degrees), folder=folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.vddh = vco.parameter(self.context, "vddh")
        self.corner = empty_corner(f"{context['corner']} at {degrees:g} C",
                                   vco.parameter(self.context, "vdd"))
        self.start = vco.starting_point(self.context)
        self.levels = {}
        self.steps = (vco.LONGEST_STEP, *vco.RETRY_STEPS)

    def band(self, band, levels, steps):
        frequencies = vco.expected(band, None, levels)
        if vco.swept(self.start):
            _, steps = vco.run_swept(self.context, band, levels, frequencies, self.start, steps)
        else:
            vco.run_band(self.context, band, levels, frequencies, self.start)
        points = []
        for index, level in enumerate(levels):
            point = vco.measure_point(self.context["folder"] / f"band{band}_{index}.txt", self.vddh)
            points.append((level, point["frequency"]))
        return band, points, levels, steps

    def measure(self, bands, levels):
        """Measures each band at the levels that it lacks, bands side by side. Swept runs
        start at the shortest step that an earlier round's swept runs ended at. It is taken
        between rounds only, so a band's runs do not depend on which band beside it stalls
        first."""
        wanted = {band: [level for level in levels if level not in self.levels.get(band, ())]
                  for band in bands}
        wanted = {band: missing for band, missing in wanted.items() if missing}
        steps = self.steps
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            for band, points, measured, ended in pool.map(lambda item: self.band(*item, steps),
                                                          wanted.items()):
                self.corner.bands[band] = sorted(self.corner.bands.get(band, []) + points)
                self.levels[band] = set(self.levels.get(band, ())) | set(measured)
                self.steps = min(self.steps, ended)


def direction(search_table, lock_table):
    stored = calibrate_all(search_table.corner,
                           lambda bands: search_table.measure(bands, SEARCH_LEVELS))
    lock_table.measure(sorted({band for band, _, _ in stored.values()}), LOCK_LEVELS)
    rails = vco.controls(lock_table.context)
    return stored, lock_points(lock_table.corner, stored,
                               measure=lambda band: lock_table.measure([band], rails))


def main():
    context = spice.context()
    cold, hot = (Table(context, degrees) for degrees in ENDS)
    found = figures(direction(cold, hot), direction(hot, cold))
    found["bands_measured"] = len(cold.corner.bands) + len(hot.corner.bands)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)

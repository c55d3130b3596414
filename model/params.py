"""Block parameters of the loop at one corner, as measured by the block benches."""
import bisect
import dataclasses
import json
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

RATES = {0: 20, 1: 24, 2: 28, 3: 32}
BAND_COUNT = 32
TRIMS = range(8)
KAPPA_PLAN = 0.4

# A band measured at one level answers only this close to it. The preset holds vctrl at
# vref within a few microvolts while a search counts, and 0.1 mV moves a count by under 0.01.
LEVEL_TOLERANCE = 1e-4


class MissingBand(KeyError):
    def __init__(self, band, corner):
        super().__init__(f"band {band} is not in the {corner} table")
        self.band = band


class MissingLevel(MissingBand):
    """A band of the table is measured at one level only and is asked about another."""

    def __init__(self, band, corner, level=None):
        wanted = "its whole table" if level is None else f"{level:.6g} V"
        KeyError.__init__(self, f"band {band} of the {corner} table is measured at one level "
                                f"only, and {wanted} is needed")
        self.band = band
        self.level = level


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    bands: dict
    icp_up_a: list
    icp_down_a: list
    leakage_a: float
    reset_s: float
    dead_zone_s: float
    r_ohm: float
    c_f: float
    c2_f: float
    divider_delay_s: float
    divider_fmax_hz: float
    fref: float = 50e6
    vref: float = 0.6
    preset_ohm: float = 650.0
    preset_vctrl_ohm: float = 3000.0
    div4_delay_s: float = 0.0
    sources: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.bands = {int(band): sorted((float(v), float(f)) for v, f in points)
                      for band, points in self.bands.items()}
        for band, points in self.bands.items():
            if not points:
                raise ValueError(f"band {band} has no points")
            voltages = [v for v, _ in points]
            if len(set(voltages)) != len(voltages):
                raise ValueError(f"band {band} repeats a control voltage")
            if any(f <= 0 for _, f in points):
                raise ValueError(f"band {band} has a frequency that is not positive")
        if len(self.icp_up_a) != len(TRIMS) or len(self.icp_down_a) != len(TRIMS):
            raise ValueError("pump currents need one value for each of the 8 trims")
        for name in ("r_ohm", "c_f", "c2_f", "fref", "reset_s", "divider_fmax_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if min(self.icp_up_a) <= 0 or min(self.icp_down_a) <= 0:
            raise ValueError("pump currents must be positive")

    def icp_up(self, trim):
        return self.icp_up_a[_trim(trim)]

    def icp_down(self, trim):
        return self.icp_down_a[_trim(trim)]

    def icp(self, trim):
        return 0.5 * (self.icp_up(trim) + self.icp_down(trim))

    def points(self, band):
        if band not in self.bands:
            raise MissingBand(band, self.name)
        return self.bands[band]

    def table(self, band, vctrl=None):
        """The band's points. Without vctrl the whole curve from 0 to vdd is needed. With
        vctrl only the piece that holds it is, so a band measured over part of that range
        is refused from its open end on, and one measured at one level is refused beyond
        LEVEL_TOLERANCE of it."""
        points = self.points(band)
        low, high = points[0][0], points[-1][0]
        if len(points) == 1:
            if vctrl is None or abs(vctrl - low) > LEVEL_TOLERANCE:
                raise MissingLevel(band, self.name, vctrl)
            return points
        open_low = low > LEVEL_TOLERANCE
        open_high = high < self.vdd - LEVEL_TOLERANCE
        if vctrl is None:
            if open_low or open_high:
                raise MissingLevel(band, self.name)
        elif (open_low and vctrl <= low) or (open_high and vctrl >= high):
            raise MissingLevel(band, self.name, vctrl)
        return points

    def frequency(self, band, vctrl):
        points = self.table(band, vctrl)
        voltages = [v for v, _ in points]
        if vctrl <= voltages[0]:
            return points[0][1]
        if vctrl >= voltages[-1]:
            return points[-1][1]
        k = bisect.bisect_right(voltages, vctrl)
        (v0, f0), (v1, f1) = points[k - 1], points[k]
        return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)

    def kvco(self, band, vctrl):
        """Slope of the table at vctrl in Hz/V; at a table point, the mean of both sides."""
        points = self.table(band, vctrl)
        if len(points) == 1:
            raise MissingLevel(band, self.name)
        slopes = [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(points, points[1:])]
        voltages = [v for v, _ in points]
        if vctrl < voltages[0] or vctrl > voltages[-1]:
            return 0.0
        k = bisect.bisect_right(voltages, vctrl)
        if voltages[k - 1] == vctrl:
            sides = [slopes[j] for j in (k - 2, k - 1) if 0 <= j < len(slopes)]
            return sum(sides) / len(sides)
        return slopes[k - 1]

    def kappa(self, band, vctrl=None):
        vctrl = self.vref if vctrl is None else vctrl
        return self.kvco(band, vctrl) / self.frequency(band, vctrl)

    def to_json(self, path, generated_by=None):
        data = {}
        if generated_by:
            data["generated_by"] = generated_by
        data.update(dataclasses.asdict(self))
        data["bands"] = {str(band): [list(p) for p in points] for band, points in sorted(self.bands.items())}
        text = json.dumps(data, indent=1)
        # one line for each list of numbers
        text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
        pathlib.Path(path).write_text(text + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(pathlib.Path(path).read_text())
        data.pop("generated_by", None)
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown corner fields: {', '.join(sorted(unknown))}")
        return cls(**data)

    @classmethod
    def plan(cls, name="plan", kappa=KAPPA_PLAN, scale=1.0):
        """The plan's typical loop: 32 bands from 0.78 to 2.2 GHz, linear in vctrl."""
        bands = {}
        for band in range(BAND_COUNT):
            centre = scale * 0.78e9 * (2.2 / 0.78) ** (band / (BAND_COUNT - 1))
            bands[band] = [(v, centre * max(0.05, 1 + kappa * (v - 0.6))) for v in (0.0, 0.35, 0.6, 0.85, 1.2)]
        current = [8e-6 * (4 + trim) for trim in TRIMS]
        return cls(name=name, vdd=1.2, bands=bands, icp_up_a=list(current), icp_down_a=list(current),
                   leakage_a=0.0, reset_s=200e-12, dead_zone_s=0.0, r_ohm=9.0e3, c_f=44e-12,
                   c2_f=1.5e-12, divider_delay_s=0.0, divider_fmax_hz=4.0e9,
                   sources={"all": "the plan's typical values"})


def _trim(trim):
    if trim not in TRIMS:
        raise ValueError(f"trim {trim} is outside 0 to 7")
    return int(trim)


def case(name="typical"):
    path = CASES / f"corner_{name}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; python3 benches/model.py --write-case writes it")
    return Corner.from_json(path)

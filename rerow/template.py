"""Row templates: the geometry every cell of a library shares."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rerow.rules import rule


class TemplateError(ValueError):
    pass


NUMBER = (int, float)

OPTIONAL = {"wells.hvtp_bottom"}

# key, type, least, greatest
SCHEMA = {
    "name": (str, None, None),
    "row.height": (NUMBER, 1.0, 10.0),
    "row.site": (str, None, None),
    "row.site_width": (NUMBER, 0.1, 2.0),
    "row.flip": (bool, None, None),
    "rails.met1_width": (NUMBER, rule("m1.1"), 1.0),
    "rails.li1_width": (NUMBER, rule("li.1"), 1.0),
    "rails.mcon_pitch": (NUMBER, rule("ct.1") + rule("ct.2"), 2.0),
    "tracks.pitch": (NUMBER, 0.1, 1.0),
    "tracks.offset": (NUMBER, 0.0, 1.0),
    "tracks.count": (int, 1, 40),
    "access.x_offset": (NUMBER, 0.0, 2.0),
    "access.x_pitch": (NUMBER, 0.1, 2.0),
    "access.y_offset": (NUMBER, 0.0, 2.0),
    "access.y_pitch": (NUMBER, 0.1, 2.0),
    "access.min_points": (int, 1, 8),
    "wells.nwell_bottom": (NUMBER, 0.0, 10.0),
    "wells.nwell_overhang": (NUMBER, 0.0, 1.0),
    "wells.nsdm_top": (NUMBER, 0.0, 10.0),
    "wells.psdm_bottom": (NUMBER, 0.0, 10.0),
    "wells.implant_overhang": (NUMBER, 0.0, 1.0),
    "wells.hvtp_bottom": (NUMBER, 0.0, 10.0),
    "bands.nfet": (list, None, None),
    "bands.pfet": (list, None, None),
    "width_rule.step": (NUMBER, 0.005, 0.1),
    "width_rule.nfet_min": (NUMBER, rule("nfet.w_min"), 10.0),
    "width_rule.pfet_min": (NUMBER, rule("pfet.w_min"), 10.0),
    "tap.cell": (str, None, None),
    "tap.implant_enclosure": (NUMBER, rule("psd.5a"), 1.0),
    # the latch-up reach is 15 um from any diffusion; 28 um between contacts keeps 1 um in hand
    "tap.max_spacing": (NUMBER, 1.0, 28.0),
}


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    site: str
    site_width: float
    flip: bool
    rail_met1_width: float
    rail_li1_width: float
    mcon_pitch: float
    track_pitch: float
    track_offset: float
    track_count: int
    access_x: tuple
    access_y: tuple
    min_access_points: int
    nwell_bottom: float
    nwell_overhang: float
    nsdm_top: float
    psdm_bottom: float
    implant_overhang: float
    hvtp_bottom: object
    nfet_band: tuple
    pfet_band: tuple
    width_step: float
    nfet_min: float
    pfet_min: float
    tap_cell: str
    tap_implant_enclosure: float
    tap_max_spacing: float

    def tracks(self):
        return [self.track_offset + i * self.track_pitch for i in range(self.track_count)]

    def access_columns(self, width):
        x0, pitch = self.access_x
        count = int(math.floor((width - x0) / pitch + 1e-9)) + 1
        return [x0 + i * pitch for i in range(count) if x0 + i * pitch < width]

    def access_rows(self):
        y0, pitch = self.access_y
        return [y0 + i * pitch for i in range(self.track_count)]

    def band(self, kind):
        return self.nfet_band if kind == "nfet" else self.pfet_band


def _lookup(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise TemplateError(f"missing key '{key}'")
        node = node[part]
    return node


def _present(data, key):
    try:
        _lookup(data, key)
    except TemplateError:
        return False
    return True


def _checked(data, key):
    kind, least, greatest = SCHEMA[key]
    value = _lookup(data, key)
    names = " or ".join(k.__name__ for k in (kind if isinstance(kind, tuple) else (kind,)))
    if isinstance(value, bool) and kind is not bool:
        raise TemplateError(f"key '{key}' must be {names}, not a boolean")
    if not isinstance(value, kind):
        raise TemplateError(f"key '{key}' has type {type(value).__name__}, expected {names}")
    if isinstance(value, float) and math.isnan(value):
        raise TemplateError(f"key '{key}' is not a number")
    if least is not None and value < least - 1e-9:
        raise TemplateError(f"key '{key}' = {value} is below its limit {least}")
    if greatest is not None and value > greatest + 1e-9:
        raise TemplateError(f"key '{key}' = {value} is above its limit {greatest}")
    if kind is list:
        if len(value) != 2 or not all(isinstance(v, NUMBER) and not isinstance(v, bool)
                                      and not (isinstance(v, float) and math.isnan(v)) for v in value):
            raise TemplateError(f"key '{key}' must be a pair of numbers")
        if value[1] <= value[0]:
            raise TemplateError(f"key '{key}' must rise: {value}")
        return tuple(float(v) for v in value)
    return value


def _consistent(t):
    """Hold the values to each other and to the kit's rules; name the key at fault."""
    def need(condition, key, text):
        if not condition:
            raise TemplateError(f"key '{key}': {text}")

    eps = 1e-9
    need(abs(t.track_count * t.track_pitch - t.height) < eps, "tracks.count",
         f"{t.track_count} tracks of {t.track_pitch} do not make the height {t.height}")
    need(abs(2 * t.track_offset - t.track_pitch) < eps, "tracks.offset",
         "tracks must sit half a pitch from the edges so flipped rows keep the grid")
    need(0 < t.nfet_band[0] and t.nfet_band[1] < t.pfet_band[0], "bands.nfet",
         "the nfet band must lie inside the cell, below the pfet band")
    need(t.pfet_band[1] < t.height, "bands.pfet", "the pfet band must lie inside the cell")
    need(t.nwell_bottom - t.nfet_band[1] >= rule("difftap.9") - eps, "wells.nwell_bottom",
         "nfet band too close to the n-well (difftap.9)")
    need(t.pfet_band[0] - t.nwell_bottom >= rule("difftap.8") - eps, "wells.nwell_bottom",
         "n-well does not enclose the pfet band (difftap.8)")
    need(t.height + t.nwell_overhang - t.nwell_bottom >= rule("nwell.1") - eps, "wells.nwell_bottom",
         "n-well narrower than nwell.1")
    need(t.nsdm_top - t.nfet_band[1] >= rule("nsd.5a") - eps, "wells.nsdm_top",
         "nsdm does not enclose the nfet band (nsd.5a)")
    need(t.pfet_band[0] - t.psdm_bottom >= rule("psd.5a") - eps, "wells.psdm_bottom",
         "psdm does not enclose the pfet band (psd.5a)")
    need(t.psdm_bottom >= t.nsdm_top - eps, "wells.psdm_bottom", "psdm overlaps nsdm")
    if t.hvtp_bottom is not None:
        need(t.hvtp_bottom - t.pfet_band[1] >= rule("hvtp.4") - eps, "wells.hvtp_bottom",
             "hvtp strip too close to the pfet band (hvtp.4)")
        need(2 * (t.height - t.hvtp_bottom) >= rule("hvtp.1") - eps and
             t.height + t.implant_overhang - t.hvtp_bottom >= rule("hvtp.1") - eps,
             "wells.hvtp_bottom", "hvtp strip narrower than hvtp.1")
    need(t.implant_overhang >= rule("nsd.1") / 2 - eps, "wells.implant_overhang",
         "implants under a rail must add up to nsd.1 with the flipped row's")
    need(abs(t.access_y[0] - t.track_offset) < eps and abs(t.access_y[1] - t.track_pitch) < eps,
         "access.y_offset", "the pin access rows must be the tracks")
    need(t.nfet_band[1] - t.nfet_band[0] >= t.nfet_min - eps, "bands.nfet", "band narrower than nfet_min")
    need(t.pfet_band[1] - t.pfet_band[0] >= t.pfet_min - eps, "bands.pfet", "band narrower than pfet_min")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML: {error}") from None
    extra = set()
    for section, body in data.items():
        if isinstance(body, dict):
            extra |= {f"{section}.{key}" for key in body if f"{section}.{key}" not in SCHEMA}
        elif section not in SCHEMA:
            extra.add(section)
    if extra:
        raise TemplateError(f"unknown key '{sorted(extra)[0]}'")
    v = {key: _checked(data, key) for key in SCHEMA if key not in OPTIONAL or _present(data, key)}
    template = Template(
        name=v["name"], height=float(v["row.height"]), site=v["row.site"],
        site_width=float(v["row.site_width"]), flip=v["row.flip"],
        rail_met1_width=float(v["rails.met1_width"]), rail_li1_width=float(v["rails.li1_width"]),
        mcon_pitch=float(v["rails.mcon_pitch"]),
        track_pitch=float(v["tracks.pitch"]), track_offset=float(v["tracks.offset"]),
        track_count=v["tracks.count"],
        access_x=(float(v["access.x_offset"]), float(v["access.x_pitch"])),
        access_y=(float(v["access.y_offset"]), float(v["access.y_pitch"])),
        min_access_points=v["access.min_points"],
        nwell_bottom=float(v["wells.nwell_bottom"]), nwell_overhang=float(v["wells.nwell_overhang"]),
        nsdm_top=float(v["wells.nsdm_top"]), psdm_bottom=float(v["wells.psdm_bottom"]),
        implant_overhang=float(v["wells.implant_overhang"]),
        hvtp_bottom=float(v["wells.hvtp_bottom"]) if "wells.hvtp_bottom" in v else None,
        nfet_band=v["bands.nfet"], pfet_band=v["bands.pfet"],
        width_step=float(v["width_rule.step"]), nfet_min=float(v["width_rule.nfet_min"]),
        pfet_min=float(v["width_rule.pfet_min"]),
        tap_cell=v["tap.cell"], tap_implant_enclosure=float(v["tap.implant_enclosure"]),
        tap_max_spacing=float(v["tap.max_spacing"]),
    )
    _consistent(template)
    return template


ROOT = Path(__file__).resolve().parent.parent


def named(name):
    return load(ROOT / "templates" / f"{name}.toml")

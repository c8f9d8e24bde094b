"""Slice template"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_FILE = ROOT / "rules" / "library.toml"
GRID = 0.005


class TemplateError(Exception):
    pass


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value, pitch, offset=0.0):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) < 1e-6


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    height: float
    height_step: float
    metal1_track: float
    rail_width: float
    vddl_width: float
    vddl_y: float
    pin_pitch: float
    pin_offset: float
    pin_width: float
    pin_min_length: float
    nwell_lower: float
    nwell_overhang: float
    ptap_top: float
    ntap_bottom: float
    contact_pitch: float
    ring_enclosure_rule: str
    pmos_inset_rule: str
    island_supply: str
    island_spacing: float
    island_max_top: float
    island_min_bottom: float
    island_well: tuple
    island_ring: tuple
    island_implant: tuple
    island_band_end: float
    island_ptap_end: float
    island_ptap_start: float
    island_slice_end: float
    ring_width: float
    ring_contact_pitch: float
    domain_nwell_spacing: float
    gate_spacing: float

    def pin_tracks(self, width):
        count = round(width / self.pin_pitch)
        return [snap(self.pin_offset + k * self.pin_pitch) for k in range(count)]


def _number(table, section, key):
    value = _signed(table, section, key)
    if value < 0:
        raise TemplateError(f"rules/library.toml: [{section}] {key} is negative: {value:g}")
    return value


def _value(table, section, key):
    try:
        return table[section][key]
    except (KeyError, TypeError):
        raise TemplateError(f"rules/library.toml: [{section}] has no {key}") from None


def _signed(table, section, key):
    value = _value(table, section, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"rules/library.toml: [{section}] {key} is not a number: {value!r}")
    return float(value)


def _box(table, section, key):
    value = _value(table, section, key)
    if (not isinstance(value, list) or len(value) != 4
            or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in value)
            or value[2] <= value[0] or value[3] <= value[1]):
        raise TemplateError(f"rules/library.toml: [{section}] {key} is not a box [x0, y0, x1, y1]: {value!r}")
    return tuple(float(v) for v in value)


def _text(table, section, key):
    value = _value(table, section, key)
    if not isinstance(value, str) or not value:
        raise TemplateError(f"rules/library.toml: [{section}] {key} is not a name: {value!r}")
    return value


def load(path=None):
    path = Path(path) if path else LIBRARY_FILE
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path} is not valid TOML: {error}") from error

    height = _number(table, "site", "height")
    template = Template(
        site_name=_text(table, "site", "name"),
        site_width=_number(table, "site", "width"),
        height=height,
        height_step=_number(table, "site", "height_step"),
        metal1_track=_number(table, "site", "metal1_track"),
        rail_width=_number(table, "rails", "width"),
        vddl_width=_number(table, "vddl", "width"),
        vddl_y=snap(height * _number(table, "vddl", "y_fraction")),
        pin_pitch=_number(table, "pins", "pitch"),
        pin_offset=_number(table, "pins", "offset"),
        pin_width=_number(table, "pins", "width"),
        pin_min_length=_number(table, "pins", "min_length"),
        nwell_lower=_number(table, "wells", "nwell_lower"),
        nwell_overhang=_number(table, "wells", "nwell_overhang"),
        ptap_top=_number(table, "rings", "ptap_top"),
        ntap_bottom=_number(table, "rings", "ntap_bottom"),
        contact_pitch=_number(table, "rings", "contact_pitch"),
        ring_enclosure_rule=_text(table, "implant", "ring_enclosure_rule"),
        pmos_inset_rule=_text(table, "implant", "pmos_inset_rule"),
        island_supply=_text(table, "island", "supply"),
        island_spacing=_number(table, "island", "spacing"),
        island_max_top=_number(table, "island", "max_top"),
        island_min_bottom=_number(table, "island", "min_bottom"),
        island_well=_box(table, "island", "well"),
        island_ring=_box(table, "island", "ring"),
        island_implant=_box(table, "island", "implant"),
        island_band_end=_signed(table, "island", "band_end"),
        island_ptap_end=_signed(table, "island", "ptap_end"),
        island_ptap_start=_number(table, "island", "ptap_start"),
        island_slice_end=_number(table, "island", "slice_end"),
        ring_width=_number(table, "limits", "ring_width"),
        ring_contact_pitch=_number(table, "limits", "ring_contact_pitch"),
        domain_nwell_spacing=_number(table, "limits", "domain_nwell_spacing"),
        gate_spacing=_number(table, "limits", "gate_spacing"),
    )
    _check(template)
    return template


def _check(t):
    """Refuse a template whose numbers contradict each other."""
    problems = []
    if not on_grid(t.height, t.metal1_track):
        problems.append(f"height {t.height} is not a whole number of Metal1 tracks ({t.metal1_track})")
    if not on_grid(t.height_step, 2 * t.metal1_track):
        problems.append(f"height step {t.height_step} is not two Metal1 tracks")
    if not on_grid(t.vddl_y, t.metal1_track):
        problems.append(f"VDDL at {t.vddl_y} is off the {t.metal1_track} track grid")
    if t.contact_pitch > t.ring_contact_pitch:
        problems.append(f"drawn contact pitch {t.contact_pitch} exceeds the stated limit {t.ring_contact_pitch}")
    if not t.ring_width < t.ptap_top < t.nwell_lower < t.ntap_bottom < t.height - t.ring_width:
        problems.append("rings and NWell edge are out of order: ptap ring, NWell edge, ntap ring")
    well = t.island_well
    if well[1] < t.island_min_bottom - 1e-9 or well[3] > t.island_max_top + 1e-9:
        problems.append(f"island well {well} leaves the band from {t.island_min_bottom} to {t.island_max_top}")
    if not (well[0] < t.island_ring[0] and t.island_ring[2] < well[2] and well[1] < t.island_ring[1]
            and t.island_ring[3] < well[3]):
        problems.append("island ring is not inside its well")
    if -t.island_band_end < t.island_spacing - 1e-9 or t.island_slice_end - well[2] < t.island_spacing + t.nwell_overhang - 1e-9:
        problems.append(f"island well comes within {t.island_spacing} of the band here or of the next slice")
    if not t.island_band_end < t.island_ptap_end < well[0] < well[2] < t.island_ptap_start < t.island_slice_end:
        problems.append("island band end, ptap rings and slice end are out of order")
    if t.island_max_top > t.height - t.nwell_overhang - t.island_spacing + 1e-9:
        problems.append(f"island top {t.island_max_top} comes within {t.island_spacing} of the flipped band above")
    if not on_grid(t.pin_offset, GRID) or not on_grid(t.pin_pitch, t.site_width):
        problems.append("pin tracks are not on the site grid")
    if problems:
        raise TemplateError("rules/library.toml: " + "; ".join(problems))

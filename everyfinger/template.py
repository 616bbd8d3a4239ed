"""Rule table"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

DEFAULT = Path(__file__).resolve().parent.parent / "template" / "evf16.toml"

NUMBER = "number"
INTEGER = "integer"
STRING = "string"
BOOL = "bool"
PAIR = "pair"
INT_LIST = "integer list"
NUMBER_LIST = "number list"

RULE_NAMES = (
    "difftap.1", "difftap.3", "difftap.8", "difftap.9",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8",
    "licon.8a", "licon.9", "licon.11", "licon.14", "licon.15",
    "npc.1", "npc.2", "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "nsd.5a", "nwell.1",
)

LAYER_NAMES = (
    "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin",
    "diff", "tap", "poly", "licon", "npc", "li1", "li1_label", "li1_pin",
    "mcon", "met1", "met1_label", "met1_pin", "nsdm", "psdm", "standardc",
    "boundary",
)

SCHEMA = {
    "name": STRING,
    "grid": NUMBER,
    "row": {"height": NUMBER, "tracks": INTEGER, "track_pitch": NUMBER,
            "site": STRING, "site_width": NUMBER},
    "tracks": {"horizontal_offset": NUMBER, "vertical_offset": NUMBER,
               "vertical_pitch": NUMBER, "first_signal": INTEGER,
               "last_signal": INTEGER},
    "columns": {"pitch": NUMBER},
    "rails": {"width": NUMBER, "mcon_pitch": NUMBER},
    "nmos": {"device": STRING, "diff_bottom": NUMBER, "diff_top": NUMBER,
             "min_w": NUMBER, "l": NUMBER},
    "pmos": {"device": STRING, "diff_bottom": NUMBER, "diff_top": NUMBER,
             "min_w": NUMBER, "l": NUMBER},
    "middle": {"poly_contact_rows": INT_LIST, "implant_boundary": NUMBER,
               "nwell_bottom": NUMBER, "nwell_overhang": NUMBER},
    "diffusion": {"side_clearance": NUMBER},
    "pins": {"min_size": NUMBER},
    "yield": {"margin": NUMBER, "doubled_contacts": BOOL},
    "sizing": {"trim_share": NUMBER},
    "rules": {name: NUMBER for name in RULE_NAMES},
    "layers": {name: PAIR for name in LAYER_NAMES},
    "derived": {"track_count": INTEGER, "top_signal_y": NUMBER,
                "nmos_max_w": NUMBER, "pmos_max_w": NUMBER,
                "poly_contact_y": NUMBER_LIST, "outer_contact_x": NUMBER,
                "contact_half_width": NUMBER, "break_pitches": INTEGER,
                "break_gap": NUMBER},
}


class TemplateError(ValueError):
    pass


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_value(key, kind, value):
    if kind == NUMBER:
        good = _is_number(value) and math.isfinite(value)
    elif kind == INTEGER:
        good = isinstance(value, int) and not isinstance(value, bool)
    elif kind == STRING:
        good = isinstance(value, str) and value != ""
    elif kind == BOOL:
        good = isinstance(value, bool)
    elif kind == PAIR:
        good = (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, int) and not isinstance(v, bool) and v >= 0
                        for v in value))
    elif kind == INT_LIST:
        good = (isinstance(value, list) and value
                and all(isinstance(v, int) and not isinstance(v, bool) for v in value))
    elif kind == NUMBER_LIST:
        good = isinstance(value, list) and value and all(_is_number(v) for v in value)
    else:
        raise AssertionError(kind)
    if not good:
        raise TemplateError(f"template key '{key}' must be a {kind}, not {value!r}")


def _check_table(prefix, schema, table):
    for key in table:
        if key not in schema:
            raise TemplateError(f"template key '{prefix}{key}' is not known")
    for key, kind in schema.items():
        if key not in table:
            raise TemplateError(f"template key '{prefix}{key}' is missing")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise TemplateError(f"template key '{prefix}{key}' must be a table")
            _check_table(f"{prefix}{key}.", kind, value)
        else:
            _check_value(prefix + key, kind, value)


def _namespace(table):
    out = SimpleNamespace()
    for key, value in table.items():
        if isinstance(value, dict):
            value = _namespace(value)
        setattr(out, key.replace(".", "_"), value)
    return out


def _close(a, b):
    return abs(a - b) < 1e-6


@dataclass(frozen=True)
class Template:
    raw: dict
    path: Path

    def __getattr__(self, name):
        # Copying or unpickling asks for attributes before raw is set
        if name.startswith("__") or name == "raw":
            raise AttributeError(name)
        if name in self.raw:
            value = self.raw[name]
            return _namespace(value) if isinstance(value, dict) else value
        raise AttributeError(name)

    def rule(self, name):
        return self.raw["rules"][name]

    def layer(self, name):
        return tuple(self.raw["layers"][name])

    def track_y(self, k):
        t = self.raw["tracks"]
        return round(t["horizontal_offset"] + self.raw["row"]["track_pitch"] * k, 6)

    def track_x(self, m):
        t = self.raw["tracks"]
        return round(t["vertical_offset"] + t["vertical_pitch"] * m, 6)

    def column_x(self, slot):
        """x of a half-site column slot, counted from the cell's left side"""
        return round(self.raw["columns"]["pitch"] * slot, 6)

    def snap(self, value):
        grid = self.raw["grid"]
        return round(round(value / grid) * grid, 6)

    def max_w(self, kind):
        return self.raw["derived"][f"{kind}_max_w"]

    def min_w(self, kind):
        return self.raw[kind]["min_w"]

    # Shapes that follow from the table alone, shared by routing and drawing
    def finger_span(self, kind, w):
        """Bottom and top y of a finger of width w, grown from its strip's inner edge"""
        if kind == "nmos":
            top = self.raw["nmos"]["diff_top"]
            return self.snap(top - w), top
        bottom = self.raw["pmos"]["diff_bottom"]
        return bottom, self.snap(bottom + w)

    def pad_li1(self, row, slots):
        """li1 over the poly licons of one group, with li.5 on the left and right only"""
        half_x = self.rule("licon.1") / 2 + self.rule("li.5")
        half_y = self.rule("li.1") / 2
        y = self.track_y(row)
        return (self.column_x(slots[0]) - half_x, y - half_y,
                self.column_x(slots[-1]) + half_x, y + half_y)

    def licon_rows(self, y0, y1):
        """Centres of the licons that fit, centred, in a diffusion span from y0 to y1"""
        size = self.rule("licon.1")
        space = self.rule("licon.2")
        enclosure = self.rule("licon.5c")
        room = y1 - y0 - 2 * enclosure
        count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
        span = count * size + (count - 1) * space
        start = self.snap((y0 + y1) / 2 - span / 2 + size / 2)
        return [self.snap(start + i * (size + space)) for i in range(count)]


def _check_derived(raw):
    row, tracks, derived = raw["row"], raw["tracks"], raw["derived"]
    rules = raw["rules"]
    pitch = raw["columns"]["pitch"]
    contact_half = rules["licon.1"] / 2 + rules["licon.5a"]
    break_span = rules["difftap.3"] + raw["yield"]["margin"] + 2 * contact_half
    break_pitches = math.ceil(break_span / pitch - 1e-9)
    expect = {
        "track_count": round(row["height"] / row["track_pitch"]),
        "top_signal_y": tracks["horizontal_offset"] + row["track_pitch"] * tracks["last_signal"],
        "nmos_max_w": raw["nmos"]["diff_top"] - raw["nmos"]["diff_bottom"],
        "pmos_max_w": raw["pmos"]["diff_top"] - raw["pmos"]["diff_bottom"],
        "outer_contact_x": row["site_width"],
        "contact_half_width": contact_half,
        "break_pitches": break_pitches,
        "break_gap": break_pitches * pitch - 2 * contact_half,
    }
    for key, value in expect.items():
        if not _close(derived[key], value):
            raise TemplateError(
                f"template key 'derived.{key}' is {derived[key]} but the table gives {round(value, 6)}")
    rows = raw["middle"]["poly_contact_rows"]
    ys = [tracks["horizontal_offset"] + row["track_pitch"] * k for k in rows]
    if len(ys) != len(derived["poly_contact_y"]) or not all(
            _close(a, b) for a, b in zip(ys, derived["poly_contact_y"])):
        raise TemplateError(
            f"template key 'derived.poly_contact_y' is {derived['poly_contact_y']} "
            f"but the table gives {[round(y, 6) for y in ys]}")
    if row["tracks"] != derived["track_count"]:
        raise TemplateError(
            f"template key 'row.tracks' is {row['tracks']} but the height gives {derived['track_count']}")
    if not _close(row["site_width"], tracks["vertical_pitch"]):
        raise TemplateError("template key 'row.site_width' must equal 'tracks.vertical_pitch'")
    if not _close(2 * pitch, row["site_width"]):
        raise TemplateError("template key 'columns.pitch' must be half of 'row.site_width'")
    if derived["outer_contact_x"] - contact_half < raw["diffusion"]["side_clearance"] - 1e-9:
        raise TemplateError("the outer contact columns leave less than "
                            "'diffusion.side_clearance' of diffusion to the cell side")
    share = raw["sizing"]["trim_share"]
    if not 0 <= share < 1:
        raise TemplateError(f"template key 'sizing.trim_share' is {share}, not a share from 0 up to 1")
    grid = raw["grid"]
    for section in ("nmos", "pmos"):
        for key in ("diff_bottom", "diff_top", "min_w", "l"):
            value = raw[section][key]
            if not _close(round(value / grid) * grid, value):
                raise TemplateError(f"template key '{section}.{key}' is off the {grid} um grid")


def load(path=None):
    path = Path(path) if path else DEFAULT
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"cannot read the template {path}: {error.strerror}") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template {path} is not valid TOML: {error}") from None
    _check_table("", SCHEMA, raw)
    _check_derived(raw)
    return Template(raw=raw, path=path)

"""Rule table tests"""

import pytest

from everyfinger import template

RULES = template.load()


def write_copy(tmp_path, old, new):
    text = template.DEFAULT.read_text()
    assert old in text
    path = tmp_path / "evf16.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_default_table_loads():
    rules = template.load()
    assert rules.nmos.device == "sky130_fd_pr__nfet_01v8"
    assert rules.max_w("nmos") == 1.29
    assert rules.max_w("pmos") == 2.24
    assert rules.min_w("nmos") == 0.36
    assert rules.snap(0.8667) == 0.865


def test_missing_key_fails(tmp_path):
    path = write_copy(tmp_path, "min_w = 0.42\n", "")
    with pytest.raises(template.TemplateError, match=r"'pmos\.min_w' is missing"):
        template.load(path)


def test_extra_key_fails(tmp_path):
    path = write_copy(tmp_path, "min_w = 0.42\n", "min_w = 0.42\nmax_w = 2.24\n")
    with pytest.raises(template.TemplateError, match=r"'pmos\.max_w' is not known"):
        template.load(path)


def test_string_for_number_fails(tmp_path):
    path = write_copy(tmp_path, "grid = 0.005", 'grid = "0.005"')
    with pytest.raises(template.TemplateError, match=r"'grid' must be a number"):
        template.load(path)


def test_derived_value_off_by_one_grid_step_fails(tmp_path):
    path = write_copy(tmp_path, "nmos_max_w = 1.29", "nmos_max_w = 1.295")
    with pytest.raises(template.TemplateError, match=r"'derived\.nmos_max_w' is 1\.295 but the table gives 1\.29"):
        template.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("side_clearance = 0.15", "side_clearance = 0.34", "less than 'diffusion.side_clearance'"),
    ("break_pitches = 3", "break_pitches = 2", r"'derived\.break_pitches' is 2 but the table gives 3"),
    ("break_gap = 0.44", "break_gap = 0.445", r"'derived\.break_gap' is 0\.445 but the table gives 0\.44"),
    ("outer_contact_x = 0.46", "outer_contact_x = 0.465", r"'derived\.outer_contact_x' is 0\.465"),
], ids=["side clearance past the outer contact", "break too short",
        "break gap off", "outer contact off the site edge"])
def test_column_grid_keys_fail(tmp_path, old, new, message):
    path = write_copy(tmp_path, old, new)
    with pytest.raises(template.TemplateError, match=message):
        template.load(path)


def test_pitch_off_half_a_site_fails(tmp_path):
    """0.235 um keeps the break at 3 pitches, so only the half-site check refuses it"""
    path = write_copy(tmp_path, "pitch = 0.23", "pitch = 0.235")
    path.write_text(path.read_text().replace("break_gap = 0.44", "break_gap = 0.455", 1))
    with pytest.raises(template.TemplateError, match="'columns.pitch' must be half of 'row.site_width'"):
        template.load(path)


def test_side_clearance_at_the_outer_contact_loads(tmp_path):
    """The outer contact's diffusion ends 0.335 um from the side, which a clearance of 0.335 allows"""
    path = write_copy(tmp_path, "side_clearance = 0.15", "side_clearance = 0.335")
    assert template.load(path).diffusion.side_clearance == 0.335


def test_break_takes_the_fewest_pitches_that_keep_the_margin(tmp_path):
    """difftap.3 plus the margin and two contact half widths is 0.55 um: 3 pitches, and 2 at 0.46 um"""
    path = write_copy(tmp_path, '"difftap.3" = 0.27', '"difftap.3" = 0.16')
    with pytest.raises(template.TemplateError, match=r"'derived\.break_pitches' is 3 but the table gives 2"):
        template.load(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read the template"):
        template.load(tmp_path / "none.toml")



def test_finger_spans_grow_from_the_inner_edges():
    assert RULES.finger_span("nmos", 0.865) == (0.725, RULES.nmos.diff_top)
    assert RULES.finger_span("pmos", 1.335) == (RULES.pmos.diff_bottom, 4.235)


def test_two_licons_fit_at_limit():
    size, space, enclosure = RULES.rule("licon.1"), RULES.rule("licon.2"), RULES.rule("licon.5c")
    tight = 2 * size + space + 2 * enclosure
    top = RULES.nmos.diff_top
    rows = RULES.licon_rows(top - tight, top)
    assert len(rows) == 2
    assert rows[0] - size / 2 == pytest.approx(top - tight + enclosure)
    assert rows[1] + size / 2 == pytest.approx(top - enclosure)
    assert len(RULES.licon_rows(top - tight + RULES.grid, top)) == 1


@pytest.mark.parametrize("ys", ["[1.87]", "[1.87, 2.55, 3.23]"])
def test_poly_contact_y_of_wrong_length_fails(tmp_path, ys):
    path = write_copy(tmp_path, "poly_contact_y = [1.87, 2.55]", f"poly_contact_y = {ys}")
    with pytest.raises(template.TemplateError, match=r"'derived\.poly_contact_y' is .* but the table gives \[1\.87, 2\.55\]"):
        template.load(path)


@pytest.mark.parametrize("pair", ["[64, -20]", "[-64, 20]"])
def test_negative_gds_number_fails(tmp_path, pair):
    path = write_copy(tmp_path, "nwell = [64, 20]", f"nwell = {pair}")
    with pytest.raises(template.TemplateError, match=r"'layers\.nwell' must be a pair"):
        template.load(path)


def test_table_survives_pickling():
    import copy
    import pickle

    again = pickle.loads(pickle.dumps(RULES))
    assert again.raw == RULES.raw and again.max_w("nmos") == RULES.max_w("nmos")
    assert copy.deepcopy(RULES).row.site == RULES.row.site

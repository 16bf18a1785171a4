"""The kit on disk (terse.kit) and the cell descriptions (terse.cells).

Reads $PDK_ROOT/sky130A; a missing PDK_ROOT or kit fails these tests.
"""

from pathlib import Path

import pytest

from terse import cells, kit
from terse.cells import CellError
from terse.kit import Corner, KitError
from terse.liberty import view

DFF = "sky130_fd_sc_hd__dfxtp_1"
NOCELL = "sky130_fd_sc_hd__nocell_1"
DESCRIPTION = Path(cells.__file__).parent / f"{DFF}.toml"


# ---- unknown names

def test_unknown_cell_subckt():
    with pytest.raises(KitError, match=f"unknown cell '{NOCELL}'"):
        kit.subckt(NOCELL)


def test_unknown_cell_description():
    with pytest.raises(CellError, match=f"unknown cell '{NOCELL}'.*{DFF}"):
        cells.load(NOCELL)


def test_unknown_cell_liberty():
    with pytest.raises(KitError, match=f"unknown cell '{NOCELL}'"):
        kit.cell_group(NOCELL, "tt_025C_1v80")


def test_unknown_cell_lef():
    with pytest.raises(KitError, match=f"unknown cell '{NOCELL}'"):
        kit.area(NOCELL)


def test_cell_name_is_not_a_prefix_match():
    # dfxtp_1 must not be found as the start of another cell's name.
    with pytest.raises(KitError, match="unknown cell 'sky130_fd_sc_hd__dfxtp'"):
        kit.subckt("sky130_fd_sc_hd__dfxtp")
    with pytest.raises(KitError, match="unknown cell 'sky130_fd_sc_hd__dfxtp'"):
        kit.cell_group("sky130_fd_sc_hd__dfxtp", "tt_025C_1v80")


@pytest.mark.parametrize("name", ["xx_025C_1v80", "tt_25C_1v8", "tt_025C_1v80_ccsnoise",
                                  "TT_025C_1v80", ""])
def test_unknown_corner_name(name):
    with pytest.raises(KitError, match="unknown corner name"):
        Corner.parse(name)
    with pytest.raises(KitError, match="unknown corner name"):
        kit.liberty_path(name)


def test_well_formed_corner_the_kit_does_not_ship():
    with pytest.raises(KitError, match=r"missing kit file .*sky130_fd_sc_hd__tt_025C_1v70\.lib"):
        kit.liberty_path("tt_025C_1v70")


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.kit_dir("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.liberty_path("tt_025C_1v80", "nokit")


# ---- missing kit

def test_missing_kit_folder_names_the_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"missing kit folder {tmp_path / 'sky130A'}"):
        kit.kit_dir()


@pytest.mark.parametrize("reader, rel", [
    (kit.spice_path, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
    (kit.lef_path, "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
    (kit.model_path, "libs.tech/combined/sky130.lib.spice"),
    (lambda: kit.liberty_path("tt_025C_1v80"),
     "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    (lambda: kit.area(DFF), "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
])
def test_missing_kit_file_names_the_path(monkeypatch, tmp_path, reader, rel):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as e:
        reader()
    assert str(e.value) == f"missing kit file {tmp_path / 'sky130A' / rel}"


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_dir()


# ---- corners

@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("ss_n40C_1v76", "ss", 1.76, -40.0),
    ("ff_n40C_1v95", "ff", 1.95, -40.0),
    ("tt_100C_1v80", "tt", 1.80, 100.0),
])
def test_corner_round_trip(name, process, vdd, temp):
    c = Corner.parse(name)
    assert (c.process, c.vdd, c.temp) == (process, vdd, temp)
    assert c.name == name
    assert Corner(process, vdd, temp).name == name


def test_every_shipped_corner_is_listed_and_round_trips():
    lib = kit.kit_dir() / "libs.ref" / kit.LIBRARY / "lib"
    on_disk = sorted(p.name[len(kit.LIBRARY) + 2:-4] for p in lib.glob(f"{kit.LIBRARY}__*.lib"))
    on_disk = [n for n in on_disk if not n.endswith("_ccsnoise")]
    assert {"tt_025C_1v80", "ss_n40C_1v76", "ff_n40C_1v95"} <= set(on_disk)
    assert kit.shipped_corners() == on_disk
    for n in on_disk:
        assert Corner.parse(n).name == n


@pytest.mark.parametrize("corner, shipped", [
    (Corner("tt", 1.80, 25.0), "tt_025C_1v80"),
    (Corner("tt", 1.80, 100.0), "tt_100C_1v80"),
    # temperature midpoint 62.5 C, both sides
    (Corner("tt", 1.80, 62.0), "tt_025C_1v80"),
    (Corner("tt", 1.80, 63.0), "tt_100C_1v80"),
    # supply first: 1.50 V is nearer 1.44 than 1.60; 1.55 V nearer 1.60 than 1.44
    (Corner("ss", 1.50, -40.0), "ss_n40C_1v44"),
    (Corner("ss", 1.55, 100.0), "ss_100C_1v60"),
    (Corner("ss", 1.55, -40.0), "ss_n40C_1v60"),
    # same supply, nearer temperature: -40 C is 65 from 25 C, 100 C is 75
    (Corner("ff", 1.95, 25.0), "ff_n40C_1v95"),
    (Corner("ff", 1.95, 70.0), "ff_100C_1v95"),
])
def test_header_corner_picks_nearest_shipped(corner, shipped):
    assert kit.header_corner(corner) == shipped


def test_header_corner_unknown_process():
    with pytest.raises(KitError, match="no Liberty of process 'xx'"):
        kit.header_corner(Corner("xx", 1.80, 25.0))



# ---- the range of corners we characterise

README = Path(__file__).resolve().parents[1] / "README.md"


@pytest.mark.parametrize("name", [
    "tt_025C_1v28", "tt_025C_1v95", "tt_n40C_1v80", "tt_125C_1v80",
    "ss_n40C_1v28", "ff_125C_1v95", "tt_025C_1v80",
])
def test_corner_inside_the_range_is_accepted(name):
    kit.check_range(Corner.parse(name))


@pytest.mark.parametrize("name, says", [
    ("tt_025C_1v27", "supply 1.27 V"),
    ("tt_025C_1v96", "supply 1.96 V"),
    ("tt_n41C_1v80", "temperature -41 C"),
    ("tt_126C_1v80", "temperature 126 C"),
    ("tt_126C_9v99", "supply 9.99 V and temperature 126 C"),
])
def test_corner_outside_the_range_is_refused(name, says):
    with pytest.raises(KitError) as e:
        kit.check_range(Corner.parse(name))
    text = str(e.value)
    assert f"corner {name} is out of range ({says})" in text
    assert "supply 1.28 to 1.95 V, temperature -40 to 125 C" in text
    assert "\n" not in text


def _readme_range(path: Path = README) -> dict[str, tuple[str, str]]:
    """quantity -> (lowest, highest) from the table of the README's Corners section."""
    text = path.read_text()
    start = text.index("\n## Corners\n")
    end = text.index("\n## ", start + 1)
    rows = {}
    for line in text[start:end].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] in ("supply", "temperature"):
            rows[cells[0]] = (cells[1], cells[2])
    return rows


def test_readme_states_the_range_of_the_code():
    rows = _readme_range()
    assert rows == {
        "supply": (f"{kit.VDD_MIN:.2f} V", f"{kit.VDD_MAX:.2f} V"),
        "temperature": (f"{kit.TEMP_MIN:g} C", f"{kit.TEMP_MAX:g} C"),
    }
    assert kit.range_text() == (f"supply {rows['supply'][0][:-2]} to {rows['supply'][1]}, "
                                f"temperature {rows['temperature'][0][:-2]} to "
                                f"{rows['temperature'][1]}")


def test_readme_range_reader_misses_a_garbled_row_or_section(tmp_path):
    text = README.read_text()
    path = tmp_path / "README.md"
    path.write_text(text.replace("| supply | 1.28 V | 1.95 V |", "| supply | 1.28 V |"))
    assert "supply" not in _readme_range(path)
    path.write_text(text.replace("## Corners", "## Supplies"))
    with pytest.raises(ValueError):
        _readme_range(path)


def test_lowest_supply_is_the_kits_lowest_corner():
    shipped = [Corner.parse(n) for n in kit.shipped_corners()]
    assert min(c.vdd for c in shipped) == kit.VDD_MIN
    for c in shipped:
        kit.check_range(c)


# ---- template variables and their units

@pytest.mark.parametrize("template, variables, units", [
    ("del_1_7_7", ["input_net_transition", "total_output_net_capacitance"], ["ns", "pF"]),
    ("vio_3_3_1", ["related_pin_transition", "constrained_pin_transition"], ["ns", "ns"]),
])
def test_template_variables_and_units(template, variables, units):
    h = kit.header(Corner.parse("tt_025C_1v80"))
    assert h.variables(template) == variables
    assert [h.unit(v) for v in variables] == units


def test_unknown_template_and_variable_fail():
    h = kit.header(Corner.parse("tt_025C_1v80"))
    with pytest.raises(KitError, match="no lu_table_template notemplate"):
        h.variables("notemplate")
    with pytest.raises(KitError, match="no unit known for template variable input_voltage"):
        h.unit("input_voltage")


# ---- LEF

def test_area_is_lef_size_product():
    assert kit.lef_size(DFF) == (7.36, 2.72)
    assert kit.area(DFF) == 7.36 * 2.72


# ---- the cell description and its grid

def test_dfxtp_1_description_loads():
    c = cells.load(DFF)
    assert (c.clock, c.data, c.output, c.family) == ("CLK", "D", "Q", "flop")
    assert {con.timing_type for con in c.constraints} == {"setup_rising", "hold_rising"}
    for con in c.constraints:
        assert set(con.criteria) == {"rise_constraint", "fall_constraint"}
    assert set(kit.subckt_ports(DFF)) >= {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}


def _contains(grid: list[float], points) -> bool:
    return all(any(abs(g - float(x)) <= 1e-9 * max(1.0, abs(g)) for g in grid) for x in points)


@pytest.mark.parametrize("name", [DFF, "sky130_fd_sc_hd__dfrtp_4"])
def test_grid_holds_kit_tt_index_points(name):
    c = cells.load(name)
    g = kit.cell_group(name, "tt_025C_1v80")
    checked = 0
    for arc in c.arcs:
        i1, i2 = c.grid_index(arc["template"])
        ts = view.timings(view.pin(g, arc["pin"]), arc["related_pin"], arc["timing_type"])
        assert ts, f"the kit has no {arc['timing_type']} arc of {name}"
        for t in ts:
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if t.group.group(table) is None:
                    continue
                tab = view.table(t, table)
                assert _contains(i1, tab.index_1), (table, i1, tab.index_1)
                assert _contains(i2, tab.index_2), (table, i2, tab.index_2)
                checked += 1
    for con in c.constraints:
        i1, i2 = c.grid_index(con.template)
        ts = view.timings(view.pin(g, con.pin), con.related_pin, con.timing_type)
        assert ts, f"the kit has no {con.timing_type} on {con.pin} of {name}"
        for t in ts:
            for table in con.criteria:
                tab = view.table(t, table)
                assert _contains(i1, tab.index_1), (con.timing_type, table, i1, tab.index_1)
                assert _contains(i2, tab.index_2), (con.timing_type, table, i2, tab.index_2)
                checked += 1
    assert checked >= 8


def test_grid_of_unknown_template_fails():
    with pytest.raises(CellError, match="no grid for template nosuch_3_3"):
        cells.load(DFF).grid_index("nosuch_3_3")


def _description(tmp_path, monkeypatch, constraint_lines: str) -> None:
    text = DESCRIPTION.read_text()
    head = text.split("[[constraint]]")[0]
    path = tmp_path / f"{DFF}.toml"
    path.write_text(head + "[[constraint]]\n" + constraint_lines)
    monkeypatch.setattr(cells, "description_path", lambda cell: path)


def test_constraint_without_criterion_fails(tmp_path, monkeypatch):
    _description(tmp_path, monkeypatch, 'pin = "D"\nrelated_pin = "CLK"\n'
                 'timing_type = "setup_rising"\ntemplate = "vio_3_3_1"\n')
    with pytest.raises(CellError, match="constraint D setup_rising names no criterion"):
        cells.load(DFF)


def test_constraint_with_unknown_criterion_fails(tmp_path, monkeypatch):
    _description(tmp_path, monkeypatch, 'pin = "D"\nrelated_pin = "CLK"\n'
                 'timing_type = "hold_rising"\ntemplate = "vio_3_3_1"\n'
                 'rise_constraint = "pushout"\nfall_constraint = "pushin"\n')
    with pytest.raises(CellError, match="hold_rising fall_constraint: unknown criterion 'pushin'"):
        cells.load(DFF)


def test_garbled_description_fails(tmp_path, monkeypatch):
    path = tmp_path / f"{DFF}.toml"
    path.write_text('cell = "sky130_fd_sc_hd__dfxtp_1"\nfamily = \n')
    monkeypatch.setattr(cells, "description_path", lambda cell: path)
    with pytest.raises(CellError, match=str(path)):
        cells.load(DFF)


def test_description_missing_key_fails(tmp_path, monkeypatch):
    path = tmp_path / f"{DFF}.toml"
    text = DESCRIPTION.read_text().replace('clock = "CLK"\n', "", 1)
    assert text != DESCRIPTION.read_text()
    path.write_text(text)
    monkeypatch.setattr(cells, "description_path", lambda cell: path)
    with pytest.raises(CellError, match="missing key 'clock'"):
        cells.load(DFF)

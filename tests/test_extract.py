"""Magic's extracted netlists: the kit's port order, and a failed extraction that names its cell."""

import random

import pytest

from vane_load import ROOT, netlists
from vane_load.kit import open_kit
from vane_load.netlists import NetlistError, check_extracted, extracted
from vane_load.stage import corner_of
from vane_load.stage_nets import read_subcircuit

CELLS = ["inv_8", "a2111oi_1", "nand2_1", "buf_1", "mux2i_2", "fa_1", "xnor3_1", "ebufn_4"]
# devices and capacitors of Magic's C-only extraction, as the planning note's first look counted them
COUNTS = {"inv_8": (16, 15), "a2111oi_1": (10, 71), "mux2i_2": (18, 78), "xnor3_1": (22, 97)}


@pytest.fixture(scope="module")
def kit():
    return open_kit(corner_of("extracted")[0])


@pytest.fixture(scope="module")
def extraction(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    names = [kit.cell(cell) for cell in CELLS]
    return extracted(kit, names, folder / "netlists", folder / "run")


def test_every_netlist_has_the_kits_port_order(kit, extraction):
    spice = kit.spice.read_text()
    for name, path in extraction.items():
        text = path.read_text()
        assert netlists.ports(text, name) == netlists.ports(spice, name), name
        assert text.splitlines()[0].endswith(f"key {netlists.extraction_key(kit, netlists.magic_version())}")


def test_devices_and_capacitors_as_counted_in_the_first_look(kit, extraction):
    for cell, (devices, capacitors) in COUNTS.items():
        name = kit.cell(cell)
        text = extraction[name].read_text()
        _, transistors = read_subcircuit(text, name)
        assert len(transistors) == devices, cell
        assert sum(line[:1] == "C" for line in text.splitlines()) == capacitors, cell


def test_shuffled_ports_fail(kit, extraction, tmp_path):
    name = kit.cell("a2111oi_1")
    text = extraction[name].read_text()
    ports = netlists.ports(text, name)
    shuffled = ports[:]
    random.Random(7).shuffle(shuffled)
    assert shuffled != ports
    path = tmp_path / f"{name}.sp"
    path.write_text(text.replace(f".subckt {name} {' '.join(ports)}", f".subckt {name} {' '.join(shuffled)}"))
    with pytest.raises(NetlistError, match=f"{name}: .* has the port order {' '.join(shuffled)}"):
        check_extracted(kit, name, path)


def test_netlist_without_the_subcircuit_fails(kit, extraction, tmp_path):
    name = kit.cell("inv_8")
    path = tmp_path / f"{name}.sp"
    path.write_text(extraction[name].read_text().replace(f".subckt {name} ", ".subckt other "))
    with pytest.raises(NetlistError, match=f"{name}: .* holds no subcircuit"):
        check_extracted(kit, name, path)


def test_current_netlist_is_not_extracted_again(kit, extraction):
    name = kit.cell("inv_8")
    path = extraction[name]
    before = path.stat().st_mtime_ns
    again = extracted(kit, [name], path.parent, path.parent.parent / "run")
    assert again[name].stat().st_mtime_ns == before


def test_cell_missing_from_the_gds_fails_with_its_name(kit, tmp_path):
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__nokit_1: not in .*sky130_fd_sc_hd.gds"):
        extracted(kit, ["sky130_fd_sc_hd__nokit_1"], tmp_path / "netlists", tmp_path / "run")


def test_magic_error_fails_with_the_cell_named(kit, tmp_path):
    # a Tcl error stops Magic's script, and Magic still exits with 0
    script = tmp_path / "extract_cell.tcl"
    text = (ROOT / "tcl" / "extract_cell.tcl").read_text()
    assert text.count("    extract all\n") == 1
    script.write_text(text.replace("    extract all\n", "    extract all $undefined_variable\n"))
    name = kit.cell("inv_8")
    with pytest.raises(NetlistError, match=f"{name}: Magic wrote no current netlist"):
        extracted(kit, [name], tmp_path / "netlists", tmp_path / "run", script)


def test_garbled_gds_fails_with_the_cell_named(kit, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a gds library")
    name = kit.cell("inv_8")

    class GarbledKit(type(kit)):
        @property
        def gds(self):
            return gds

    garbled = GarbledKit(kit.name, kit.pdk_root, kit.pdk, kit.library)
    with pytest.raises(NetlistError, match=f"{name}: not in .*garbled.gds"):
        extracted(garbled, [name], tmp_path / "netlists", tmp_path / "run")


def test_stages_and_moving_gates_equal_the_plain_netlists(kit, extraction):
    # Magic names the internal nets as the kit's netlists do, and its capacitors carry no channel
    from vane_load.liberty import read_liberty
    from vane_load.logic import arc_edges
    from vane_load.stage_nets import component, moving_gate

    names = [kit.cell(cell) for cell in CELLS]
    _, cells = read_liberty(kit.liberty(), names)
    spice = kit.spice.read_text()
    checked = 0
    for name in names:
        _, plain = read_subcircuit(netlists.subcircuit(spice, name, kit.spice), name)
        _, magic = read_subcircuit(extraction[name].read_text(), name)
        assert len(plain) == len(magic), name
        for arc in cells[name].driven_arcs:
            plain_stage = {(d.drain, d.gate, d.source) for d in component(plain, arc.pin)}
            magic_stage = {(d.drain, d.gate, d.source) for d in component(magic, arc.pin)}
            assert {frozenset((d, s)) for d, _, s in plain_stage} == {frozenset((d, s)) for d, _, s in magic_stage}
            for edge, setup in arc_edges(cells[name], arc).items():
                start = 0 if setup.in_edge == "rise" else 1
                for state in setup.states:
                    found = [moving_gate(devices, arc.pin, state, arc.related_pin, start, edge, f"{name} {arc.key}")
                             for devices in (plain, magic)]
                    assert (found[0].moving, found[0].internal) == (found[1].moving, found[1].internal), arc.key
                    checked += 1
    assert checked > 100

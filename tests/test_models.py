"""The reduced model section against a small made-up tree and against the kit's own section."""

import subprocess

import pytest

from vane_load import models, netlists
from vane_load.kit import open_kit
from vane_load.models import ModelError

SECTION = """* made-up model library
.lib ff
.param corner_factor=2
.endl ff
.lib tt
.param corner_factor=1
.include "fets.spice"
.include "params.spice"
.endl tt
"""

FETS = """* devices
.subckt nfet_a d g s b
.param shift=1
m0 d g s b nmodel_a
.model nmodel_a nmos level=54
+ vth0={corner_factor*0.4}
.ends nfet_a
.subckt nfet_unused d g s b
m0 d g s b nmodel_unused
.model nmodel_unused nmos level=54
.ends nfet_unused
.subckt pfet_b d g s b
xinner d g s b helper
.ends pfet_b
.subckt helper d g s b
r0 d s 1k
.ends helper
.model diode_c d is=1e-15
+ n=1.0
.model diode_unused d is=1e-14
"""

PARAMS = """.param late_a=3
+ late_b=4
"""

CELLS = """.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB nfet_a w=650000u l=150000u
X1 Y A VPWR VPB pfet_b w=1e+06u l=150000u
D0 VNB Y diode_c area=1
X2 a_1# nfet_unused VGND VNB nfet_a w=1u l=1u
.ends
"""


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "lib.spice").write_text(SECTION)
    (tmp_path / "fets.spice").write_text(FETS)
    (tmp_path / "params.spice").write_text(PARAMS)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def test_devices_come_from_subcircuit_calls_and_model_names(tree):
    devices = models.cell_devices(tree / "lib.spice", "tt", tree / "cells.spice")
    # X2's net named nfet_unused is a net, not a call: a call names its subcircuit last before `w=`
    assert devices == ["diode_c", "nfet_a", "pfet_b"]


def test_reduced_keeps_directives_in_order_and_reached_blocks(tree):
    text = models.reduced_text(tree / "lib.spice", "tt", ["nfet_a", "pfet_b", "diode_c"])
    body = [line for line in text.splitlines() if not line.startswith("*")]
    assert body[0] == ".lib tt" and body[-1] == ".endl tt"
    assert ".param corner_factor=1" in body and ".param corner_factor=2" not in body
    assert body.index(".param corner_factor=1") < body.index(".subckt nfet_a d g s b") < body.index(".param late_a=3")
    assert body[body.index(".param late_a=3") + 1] == "+ late_b=4"
    for kept in (".subckt pfet_b d g s b", ".subckt helper d g s b", ".model diode_c d is=1e-15", "+ n=1.0",
                 "+ vth0={corner_factor*0.4}"):
        assert kept in body
    assert not any("unused" in line for line in body)


def test_a_device_missing_from_the_section_fails(tree):
    with pytest.raises(ModelError, match="nokit_fet"):
        models.reduced_text(tree / "lib.spice", "tt", ["nfet_a", "nokit_fet"])


def test_a_missing_section_and_a_missing_include_fail_with_the_file(tree):
    with pytest.raises(ModelError, match=r"lib\.spice: section ss not found"):
        models.read_items(tree / "lib.spice", "ss")
    (tree / "fets.spice").unlink()
    with pytest.raises(ModelError, match=r"fets\.spice not found"):
        models.read_items(tree / "lib.spice", "tt")


def test_a_subcircuit_without_ends_fails(tree):
    (tree / "fets.spice").write_text(".subckt nfet_a d g s b\nm0 d g s b nmodel_a\n")
    with pytest.raises(ModelError, match="nfet_a has no .ends"):
        models.read_items(tree / "lib.spice", "tt")


def test_write_leaves_an_unchanged_file_alone(tree):
    out = tree / "build" / "reduced.spice"
    models.write_reduced(tree / "lib.spice", "tt", ["nfet_a"], out)
    before = out.stat().st_mtime_ns
    models.write_reduced(tree / "lib.spice", "tt", ["nfet_a"], out)
    assert out.stat().st_mtime_ns == before


DECK = """* inv_8 into 20 fF: the full model section against the reduced one
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.options method=gear
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 pwl(0 0 20p 0 120p 1.8)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_8
cload y 0 20f
.control
set num_threads=1
tran 0.5p 400p 0 0.5p
meas tran tout when v(y)=0.9 fall=1
meas tran tlo when v(y)=0.36 fall=1
meas tran ihigh max i(vvpwr)
echo RESULT $&tout $&tlo $&ihigh
.endc
.end
"""


@pytest.mark.ngspice
def test_reduced_section_simulates_exactly_as_the_kit(tmp_path):
    kit = open_kit("sky130hd")
    netlist = netlists.plain(kit, "sky130_fd_sc_hd__inv_8", tmp_path)
    printed = []
    for models_path in (kit.models, models.reduced_for(kit, "tt", tmp_path)):
        deck = DECK.replace("@MODELS@", str(models_path)).replace("@NETLIST@", str(netlist))
        (tmp_path / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                                env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
        assert result.returncode == 0, result.stdout[-2000:]
        printed.append(next(line for line in result.stdout.splitlines() if line.startswith("RESULT")))
    assert len(printed[0].split()) == 4
    assert printed[0] == printed[1]

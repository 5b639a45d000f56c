import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import dc_bench
from scripts.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_output_devices_of_each_integrator(tmp_path):
    text = CASES.joinpath("integrators.spice").read_text()
    good = tmp_path / "good.spice"
    good.write_text(text.replace("XM5", "XMNON"))
    dc_bench.output_devices(good)
    with pytest.raises(MeasureError, match="int2 has no device xmnon"):
        dc_bench.output_devices(CASES / "integrators.spice")


def test_netlist_without_an_integrator_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASES.joinpath("integrators.spice").read_text().replace(".subckt int2", ".subckt other"))
    with pytest.raises(MeasureError, match="no subcircuit int2"):
        dc_bench.output_devices(netlist)


def test_input_of_int2_adds_every_source():
    waves = {f"i(v.xtop.xcore.{name})": np.array([value, 0.0]) for name, value in
             (("vo1p", 1.0), ("vo1n", -1.0), ("vd1ap", 4.0), ("vd1an", -4.0), ("vd2p", 0.5), ("vd2n", 0.0))}
    assert dc_bench.input_difference(waves, "int2") == pytest.approx([10.5, 0.0])


def test_saved_vectors_cover_the_measurements():
    for name in ("v(inp)", "v(xtop.off)", "v(xtop.xcore.pb)", "v(xtop.xcore.pc)", "v(xtop.xcore.i2n)", "i(v.xtop.xcore.vb2n)", "i(v.xtop.xcore.vd1an)", "v(xtop.t2h)",
                 "@m.xtop.xcore.xint2.xmnon.msky130_fd_pr__nfet_01v8[gm]"):
        assert name in dc_bench.SAVED


def test_logic_is_found_from_a_capitalised_clone(tmp_path, monkeypatch):
    clone = tmp_path / "Clone"
    shutil.copytree(Path(dc_bench.ROOT) / "cells" / "spice", clone / "cells" / "spice")
    monkeypatch.setattr(dc_bench, "ROOT", str(clone))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    run = clone / "build" / "signoff" / "ctdsm" / "spec" / "dc" / "tt"
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.8, csrc=1e-12, directory=str(run))
    card = next(line for line in dc_bench.deck(corner, 1e-6) if "sim_args" in line)
    path = card.split('sim_args=["', 1)[1].split('"', 1)[0]
    assert path == path.lower()
    assert (run / path).resolve() == (clone / "build" / "rtl" / "ctdsm_cal.vvp").resolve()

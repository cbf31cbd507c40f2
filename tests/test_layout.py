import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dowsa_vco_pair_layout", ROOT / "layout" / "dowsa_vco_pair.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

MIM_TT = 2.0 * 2.095 ** 2 + 0.19 * 4 * 2.095  # w = l = 2.12 um


def pair_netlist(folder, loads, extra=""):
    """An extracted pair with one wire capacitor to vssa on each tap, in fF, and a MIM on tapp0."""
    ports = " ".join(loads)
    lines = ["* made up", f".subckt dowsa_vco_pair {ports} vssa"]
    lines += [f"Cw{k} {net} vssa {value}e-15" for k, (net, value) in enumerate(loads.items())]
    lines += ["X1 tapp0 vssa sky130_fd_pr__cap_mim_m3_1 l=2.12 w=2.12", extra, ".ends"]
    path = folder / "pair.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def even_taps(value=8.0):
    return {f"tap{ring}{k}": value for ring in "pn" for k in range(15)}


def test_net_loads_sums_wire_and_mim(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text("* made up\n.subckt top a b vssa\nX0 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "C0 a vssa 2.5f\nC1 a b\n+ 1e-15\nC2 b vssa 0.25e-15\n"
                    "X1 a vssa sky130_fd_pr__cap_mim_m3_1 l=2.12 w=2.12 m=2\n.ends\n")
    loads = layout.net_loads(path)
    assert loads["a"] == pytest.approx(3.5 + 2 * MIM_TT, abs=1e-9)
    assert loads["b"] == pytest.approx(1.25, abs=1e-9)


def test_mim_follows_the_corner(tmp_path):
    path = pair_netlist(tmp_path, {"tapp0": 0.0})
    tt, ss, ff = (layout.net_loads(path, corner)["tapp0"] for corner in ("tt", "ss", "ff"))
    assert tt == pytest.approx(10.370, abs=0.002)
    assert ss == pytest.approx(12.240, abs=0.002)
    assert ff == pytest.approx(8.403, abs=0.002)


def test_tap_loads_in_tap_order(tmp_path):
    loads = even_taps()
    loads["tapn13"] = 9.5
    taps = layout.tap_loads(pair_netlist(tmp_path, loads))
    assert taps["p"][0] == pytest.approx(8.0 + MIM_TT, abs=1e-9)
    assert taps["p"][1:] == pytest.approx([8.0] * 14)
    assert taps["n"][13] == pytest.approx(9.5)
    assert taps["n"][12] == pytest.approx(8.0) and taps["n"][14] == pytest.approx(8.0)


def test_missing_tap_fails(tmp_path):
    loads = even_taps()
    del loads["tapn7"]
    with pytest.raises(ValueError, match="tapn7"):
        layout.tap_loads(pair_netlist(tmp_path, loads))


@pytest.mark.parametrize("text", ["Cw0 tapp0 vssa 1e-15\n", ".subckt top a\nC0 a vssa one\n.ends\n",
                                  ".subckt top a\nC0 a vssa\n.ends\n",
                                  ".subckt top a\nX1 a vssa sky130_fd_pr__cap_mim_m3_1 l=2\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        layout.net_loads(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.tap_loads(tmp_path / "none.spice")


@pytest.mark.parametrize("heavy", ["tapp7", "tapn7"])
@pytest.mark.parametrize("step, passes", [(0.15, True), (0.3, False)])
def test_spread_limit_in_either_ring(tmp_path, capsys, heavy, step, passes):
    loads = even_taps(18.7)
    loads["tapp0"] = 18.7 - MIM_TT
    loads[heavy] += step
    path = pair_netlist(tmp_path, loads)
    if passes:
        layout.print_tap_loads(path, tmp_path / "none.gds")
    else:
        with pytest.raises(SystemExit, match="0.30 fF"):
            layout.print_tap_loads(path, tmp_path / "none.gds")
    assert "spread tt" in capsys.readouterr().out


def test_stale_netlist_fails(tmp_path):
    path = pair_netlist(tmp_path, even_taps())
    gds = tmp_path / "pair.gds"
    gds.write_text("")
    os.utime(path, (1000, 1000))
    with pytest.raises(SystemExit, match="older"):
        layout.print_tap_loads(path, gds)

# ============================================================================
# test_ibis.py    IBIS tables, file writer and pyibis-ami read-back
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import parse_ibis_file

from godar import ibis
from godar.ibis import GRID, IbisError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ibis"
COMMITTED = ROOT / "ibis" / "godar_rx.ibs"

CORNERS = {
    "typ": ("tt_27C_1v80", 1.80, 27.0, 100.0, 200e-15),
    "min": ("ss_100C_1v71", 1.71, 100.0, 120.0, 210e-15),
    "max": ("ff_0C_1v89", 1.89, 0.0, 86.0, 190e-15),
}


def junction(volts, saturation=1e-14, slope=0.035):
    return saturation * (np.exp(np.asarray(volts) / slope) - 1)


def write_corner(folder, label):
    """Synthetic corner: exponential junctions and a linear termination of
    rdiff / 2 to 0.65 vdd."""
    corner, vdd, temp, rdiff, c_comp = CORNERS[label]
    vtt = 0.65 * vdd
    path = Path(folder) / f"{label}.txt"
    ibis.write_table(path, {"corner": corner, "vdd_v": vdd, "temp_c": temp, "rdiff_ohm": rdiff,
                            "c_comp_p_f": c_comp, "c_comp_n_f": c_comp * 1.01, "vtt_v": vtt},
                     GRID, -junction(-GRID), junction(-GRID), (GRID - vtt) / (rdiff / 2))
    return path


# ----------------------------------------------------------------------------
# Corner tables
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    header, columns = ibis.read_table(write_corner(tmp_path, "typ"))
    assert header["corner"] == "tt_27C_1v80"
    assert header["rdiff_ohm"] == pytest.approx(100.0)
    assert header["vdd_v"] == pytest.approx(1.80)
    assert np.allclose(columns["voltage"], GRID)
    at_bias = np.interp(1.17, columns["voltage"], columns["termination"])
    assert at_bias == pytest.approx(0.0, abs=1e-6)
    assert columns["termination"][-1] == pytest.approx((3.80 - 1.17) / 50.0, rel=1e-5)
    assert columns["gnd_clamp"][0] < 0 < columns["power_clamp"][0]


@pytest.mark.parametrize("name, words", [
    ("garbled_row.txt", "not a number"),
    ("missing_key.txt", "rdiff_ohm"),
    ("absent.txt", "cannot read"),
])
def test_table_bad_input_fails(name, words):
    with pytest.raises(IbisError, match=words):
        ibis.read_table(CASES / name)


def test_table_decreasing_voltage_fails(tmp_path):
    path = write_corner(tmp_path, "typ")
    lines = path.read_text().splitlines()
    rows = [line for line in lines if line.startswith("  ")]
    swapped = [line for line in lines if not line.startswith("  ")] + [rows[1], rows[0]] + rows[2:]
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(IbisError, match="do not increase"):
        ibis.read_table(path)


def test_writer_needs_every_figure(tmp_path):
    with pytest.raises(IbisError, match="rdiff_ohm"):
        ibis.write_table(tmp_path / "x.txt", {"corner": "tt", "vdd_v": 1.8}, GRID, GRID, GRID, GRID)


# ----------------------------------------------------------------------------
# Clamp separation
# ----------------------------------------------------------------------------

def sweep_of(vdd):
    volts = np.round(np.arange(ibis.SWEEP_START, ibis.SWEEP_STOP + 1e-9, ibis.SWEEP_STEP), 2)
    return {"sweep": volts, "gnd_clamp": -junction(-volts), "power_clamp": junction(volts - vdd),
            "termination": (volts - 0.65 * vdd) / 50.0,
            "ref_gnd": -junction(-volts), "ref_power": junction(volts - vdd)}


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_power_clamp_is_vdd_relative(vdd):
    tables = ibis.clamp_tables(sweep_of(vdd), vdd)
    # 0.7 V above vdd is -0.7 V on the POWER clamp's axis, current into the pin
    assert ibis.table_value(tables, "power_clamp", -0.7) == pytest.approx(junction(0.7), rel=1e-9)
    assert ibis.table_value(tables, "power_clamp", 0.7) == pytest.approx(junction(-0.7), abs=1e-20)
    assert ibis.table_value(tables, "gnd_clamp", -0.7) == pytest.approx(-junction(0.7), rel=1e-9)
    assert ibis.table_value(tables, "termination", 0.2) == pytest.approx((0.2 - 0.65 * vdd) / 50, rel=1e-9)


@pytest.mark.parametrize("temp", [0.0, 100.0])
def test_ideality_known_answer(temp):
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    slope = 1.3 * thermal
    tables = ibis.clamp_tables(sweep_of(1.8) | {"gnd_clamp": -junction(-sweep_of(1.8)["sweep"], slope=slope)}, 1.8)
    assert ibis.ideality(GRID, tables["gnd_clamp"], temp) == pytest.approx(1.3, rel=1e-3)
    assert ibis.ideality(GRID, -junction(-GRID, slope=2 * slope), temp) == pytest.approx(2.6, rel=1e-2)
    with pytest.raises(IbisError, match="does not grow"):
        ibis.ideality(GRID, np.full(GRID.shape, -1e-6), temp)


def test_kit_ideality_by_model():
    references = ibis.diode_lines(CASES / "netlist.spice", "inp")
    assert ibis.kit_ideality(references, "vss") == pytest.approx(1.2928)
    assert ibis.kit_ideality(references, "vdd") == pytest.approx(1.3632)
    renamed = [(words[:3] + ["sky130_fd_pr__diode_pw2nd_11v0"] + words[4:], rail) for words, rail in references]
    with pytest.raises(IbisError, match="no emission coefficient"):
        ibis.kit_ideality(renamed, "vss")


def test_off_step_point_fails():
    volts = np.round(np.arange(ibis.SWEEP_START, ibis.SWEEP_STOP + 1e-9, ibis.SWEEP_STEP), 2)
    with pytest.raises(IbisError, match="off the sweep"):
        ibis.at_points(volts, volts, [0.005])
    with pytest.raises(IbisError, match="outside"):
        ibis.at_points(volts, volts, [4.5])


def test_deviation_picks_the_worst_in_both_orders():
    reference = np.array([1e-3, 2e-3, 4e-3, 1e-12])
    early = reference * np.array([1.05, 1.0, 1.01, 3.0])
    late = reference * np.array([1.01, 1.0, 1.05, 3.0])
    assert ibis.deviation_pct(early, reference) == pytest.approx(5.0)
    assert ibis.deviation_pct(late, reference) == pytest.approx(5.0)
    assert ibis.deviation_pct(-reference * 2, -reference) == pytest.approx(100.0)
    with pytest.raises(IbisError, match="floor"):
        ibis.deviation_pct(reference * 0, reference * 0)


def test_leg_resistance_known_answer():
    assert ibis.leg_resistance(GRID, (GRID - 1.17) / 50.0, 1.17) == pytest.approx(50.0)
    assert ibis.leg_resistance(GRID, (GRID - 1.17) / 25.0, 1.17) == pytest.approx(25.0)
    with pytest.raises(IbisError, match="does not rise"):
        ibis.leg_resistance(GRID, (1.17 - GRID) / 50.0, 1.17)


def test_rails_split_per_pad(tmp_path):
    path = tmp_path / "rails.spice"
    ibis.split_rails(CASES / "netlist.spice", path)
    lines = {line.split()[0]: line.split() for line in path.read_text().splitlines() if line[:1] in ("X", "C")}
    assert lines["X2"][1:3] == ["inp", "vdd_inp"]
    assert lines["X3"][1:3] == ["vss_inp", "inp"]
    assert lines["X5"][1:3] == ["inn", "vdd_inn"]
    assert lines["X6"][1:3] == ["vss_inn", "inn"]
    assert lines["X1"][1:3] == ["tap", "inp_core"]
    assert lines["C0"][1:3] == ["inn_core", "inp_core"]
    assert "vdd_inp vss_inp vdd_inn vss_inn inp_core inn_core" in path.read_text()


def test_junction_lines_and_bad_netlists(tmp_path):
    found = ibis.diode_lines(CASES / "netlist.spice", "inn")
    assert sorted(rail for _, rail in found) == ["vdd", "vss"]
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "netlist.spice").read_text().replace("X5 inn vdd", "X5 inn tap"))
    with pytest.raises(IbisError, match="not a rail"):
        ibis.diode_lines(bad, "inn")
    none = tmp_path / "none.spice"
    none.write_text("\n".join(line for line in (CASES / "netlist.spice").read_text().splitlines()
                              if "diode" not in line))
    with pytest.raises(IbisError, match="no pad junction"):
        ibis.split_rails(none, tmp_path / "out.spice")


def test_sweep_file(tmp_path):
    path = tmp_path / "clamp.txt"
    path.write_text(" v-sweep gnd_clamp termination\n -1.0 -2e-3 -4e-2\n 0.0 0.0 -2e-2\n 1.0 1e-12 0.0\n")
    columns = ibis.read_sweep(path, ("termination", "gnd_clamp"))
    assert list(columns["sweep"]) == [-1.0, 0.0, 1.0]
    assert list(columns["termination"]) == [-4e-2, -2e-2, 0.0]
    assert list(columns["gnd_clamp"]) == [-2e-3, 0.0, 1e-12]
    with pytest.raises(IbisError, match="no column power_clamp"):
        ibis.read_sweep(path, ("power_clamp",))
    path.write_text(" v-sweep gnd_clamp\n -1.0 -2e-3\n 0.0 nan\n 1.0 1e-12\n")
    with pytest.raises(IbisError, match="not finite"):
        ibis.read_sweep(path, ("gnd_clamp",))
    path.write_text(" v-sweep gnd_clamp\n -1.0 -2e-3\n 0.0\n 1.0 1e-12\n")
    with pytest.raises(IbisError):
        ibis.read_sweep(path, ("gnd_clamp",))
    with pytest.raises(IbisError, match="cannot read"):
        ibis.read_sweep(tmp_path / "absent.txt", ("gnd_clamp",))


def test_echoed_values():
    log = "ibis_value rdiff_ohm 101.5\nother 3\nibis_value vtt_v 1.17\n"
    assert ibis.echoed(log, ("rdiff_ohm", "vtt_v")) == {"rdiff_ohm": 101.5, "vtt_v": 1.17}
    with pytest.raises(IbisError, match="c_comp_p_f"):
        ibis.echoed(log, ("rdiff_ohm", "c_comp_p_f"))
    with pytest.raises(IbisError, match="not a number"):
        ibis.echoed("ibis_value rdiff_ohm nan-ish\n", ("rdiff_ohm",))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ibis.main([]) == 1


# ----------------------------------------------------------------------------
# IBIS file
# ----------------------------------------------------------------------------

def synthetic_file(tmp_path):
    paths = {label: write_corner(tmp_path, label) for label in CORNERS}
    out = tmp_path / "godar_rx.ibs"
    ibis.assemble(paths["typ"], paths["min"], paths["max"], out)
    return out


def test_written_file_reads_back(tmp_path):
    model = IBISModel(str(synthetic_file(tmp_path)))
    rx = model.get_model("godar_rx")
    assert rx.mtype == "Input"
    # C_comp is the mean of both pads, smallest and largest as min and max
    assert rx.ccomp == pytest.approx([200.5e-15, 190.95e-15, 211.05e-15], rel=1e-4)
    assert rx.trait_get("vrange")["vrange"] == pytest.approx([1.80, 1.71, 1.89])
    assert rx.trait_get("trange")["trange"] == pytest.approx([27, 100, 0])
    # the termination submodel makes the input 50 ohm at vdd / 2
    assert rx.zin == pytest.approx(50.0, rel=1e-3)
    curve = rx.iv_data.curves["power_clamp"]
    assert curve.i_min[np.argmin(np.abs(curve.v + 0.7))] == pytest.approx(junction(0.7), rel=1e-4)


def test_mismatched_grids_fail(tmp_path):
    paths = {label: write_corner(tmp_path, label) for label in CORNERS}
    text = paths["max"].read_text().replace("  -1.900000e+00", "  -1.950000e+00", 1)
    paths["max"].write_text(text)
    with pytest.raises(IbisError, match="voltage axis"):
        ibis.assemble(paths["typ"], paths["min"], paths["max"], tmp_path / "x.ibs")


def test_committed_file_reads_back():
    model = IBISModel(str(COMMITTED))
    assert COMMITTED.read_text().startswith("| Generated by godar/ibis.py")
    assert set(model.pins) == {"padp(inp)", "padn(inn)"}
    rx = model.get_model("godar_rx")
    assert rx.mtype == "Input"
    typ, low, high = rx.ccomp
    assert low < typ < high
    assert 150e-15 < low and high < 250e-15
    assert rx.trait_get("vrange")["vrange"] == pytest.approx([1.80, 1.71, 1.89])
    assert rx.trait_get("trange")["trange"] == pytest.approx([27, 100, 0])
    assert 40 < rx.zin < 65
    assert (rx.dll_file, rx.ami_file) == ("godar_rx_ami.so", "godar_rx.ami")
    warnings = model.model_dict["warnings"]
    assert len(warnings) == 1 and "Vinl and Vinh" in warnings[0]
    # slow corner clamps conduct more at -0.8 V than the fast one
    gnd = rx.iv_data.curves["gnd_clamp"]
    row = np.argmin(np.abs(gnd.v + 0.8))
    assert gnd.i_min[row] < gnd.i_typ[row] < gnd.i_max[row] < 0


def test_truncated_file_fails(tmp_path):
    text = COMMITTED.read_text()
    message, parsed = parse_ibis_file(text[: text.index("[POWER Clamp]")])
    assert message != "Success!" and parsed == {}
    (tmp_path / "cut.ibs").write_text(text.replace("Model_type        Input", "Model_type        Inbound"))
    with pytest.raises(ValueError):
        IBISModel(str(tmp_path / "cut.ibs"))

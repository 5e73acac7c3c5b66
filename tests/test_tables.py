import io
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ladder_sizer import kit, tables
from ladder_sizer.tables import Axes, Sweep, TableError

KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
SMALL = Axes(finger_um=(1.0, 10.0), l_um=(1.0, 7.0), vgs=Sweep(0.0, 0.6, 0.2),
             vds=(Sweep(0.02, 0.04, 0.02), Sweep(0.3, 0.6, 0.3)), vsb=(0.0, 0.3))
UT = tables.thermal_voltage(27.0)


def model_density(finger, length, vgs, vds, vsb):
    """A device whose ln(I_D / W / (1 - exp(-V_DS / U_T))) is straight in every coordinate of the lookup."""
    return (1e-7 * np.exp((vgs - 0.4) / (1.3 * UT)) * (1 - np.exp(-vds / UT)) * np.exp(-2.0 * vsb)
            * finger ** 0.1 * length ** -0.6)


def model_quantities(axes):
    grid = np.meshgrid(*axes.values().values(), indexing="ij")
    density = model_density(*grid)
    return {"id_w": density, "gm_id": 1 / (1.3 * UT) + 0 * density, "gds_id": 2.0 + grid[3],
            "cgg_w": 1e-15 + 0 * density, "vdsat": 0.1 + 0.5 * grid[2]}


def saved(folder, axes=SMALL, device=NMOS, process="tt", temp=27.0, quantities=None):
    path = folder / tables.file_name(device, process, temp)
    tables.save(path, device, process, temp, KIT, axes, quantities or model_quantities(axes))
    return path


@pytest.fixture
def model_table(tmp_path):
    saved(tmp_path)
    return tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


# axes

def test_sweep_values_land_on_the_step():
    assert Sweep(0.01, 0.15, 0.01).values.tolist() == pytest.approx([0.01 * n for n in range(1, 16)])
    assert tables.AXES.shape == (7, 9, 81, 26, 7)
    assert tables.AXES.values()["vds"][[0, 14, 15, -1]].tolist() == [0.01, 0.15, 0.2, 1.2]
    assert tables.AXES.values()["vgs"][[0, 20, -1]].tolist() == [-0.4, 0.0, 1.2]


# lookup

@pytest.mark.parametrize("finger, length, vgs, vds, vsb", [
    (1.0, 1.0, 0.0, 0.02, 0.0), (10.0, 7.0, 0.6, 0.6, 0.3), (3.3, 2.5, 0.37, 0.027, 0.11),
    (7.76, 6.9, 0.213, 0.45, 0.29)])
def test_lookup_is_exact_for_a_log_linear_device(model_table, finger, length, vgs, vds, vsb):
    expected = model_density(finger, length, vgs, vds, vsb)
    assert model_table.density(finger, length, vgs, vds, vsb) == pytest.approx(expected, rel=1e-6)


def test_lookup_takes_arrays(model_table):
    vgs = np.array([0.1, 0.25, 0.5])
    values = model_table.density(10.0, 7.0, vgs, 0.3, 0.0)
    assert values == pytest.approx(model_density(10.0, 7.0, vgs, 0.3, 0.0), rel=1e-6)


def test_quantities_by_name(model_table):
    assert model_table.gm_id(2.0, 3.0, 0.3, 0.3) == pytest.approx(1 / (1.3 * UT), rel=1e-6)
    assert model_table.lookup("gds_id", 2.0, 3.0, 0.3, 0.05) == pytest.approx(2.05, rel=1e-6)
    assert model_table.lookup("vdsat", 2.0, 3.0, 0.3, 0.05) == pytest.approx(0.25, rel=1e-6)


def test_unknown_quantity_fails(model_table):
    with pytest.raises(TableError, match="no quantity 'gm'"):
        model_table.lookup("gm", 2.0, 3.0, 0.3, 0.3)


@pytest.mark.parametrize("vds", [0.03, 0.5, "gate"])
def test_vgs_for_inverts_the_density(model_table, vds):
    vgs = 0.317
    density = model_density(5.0, 2.0, vgs, vgs if vds == "gate" else vds, 0.2)
    assert model_table.vgs_for(density, 5.0, 2.0, vds, 0.2) == pytest.approx(vgs, abs=1e-6)


def test_width_for_carries_the_current(model_table):
    width = model_table.width_for(2e-6, 10.0, 7.0, 0.45, 0.3, 0.1)
    assert width * model_density(10.0, 7.0, 0.45, 0.3, 0.1) == pytest.approx(2e-6, rel=1e-6)


def test_vds_factor_is_below_one_under_saturation(model_table):
    factor = model_table.vds_factor(10.0, 7.0, 0.3, 0.03, 0.6)
    assert factor == pytest.approx((1 - math.exp(-0.03 / UT)) / (1 - math.exp(-0.6 / UT)), rel=1e-6)
    assert factor < 1
    assert model_table.vds_factor(10.0, 7.0, 0.3, 0.6, 0.03) == pytest.approx(1 / factor, rel=1e-6)


@pytest.mark.parametrize("axis, value", [
    ("finger_um", 0.999), ("finger_um", 10.001), ("l_um", 0.999), ("l_um", 7.001), ("vgs", -0.001),
    ("vgs", 0.601), ("vds", 0.0199), ("vds", 0.601), ("vsb", -0.001), ("vsb", 0.301)])
def test_point_outside_the_axes_fails(model_table, axis, value):
    bias = {"finger_um": 5.0, "l_um": 2.0, "vgs": 0.3, "vds": 0.3, "vsb": 0.1, axis: value}
    with pytest.raises(TableError, match=rf"{axis} = {value:g} \S+ is outside the table's axis"):
        model_table.lookup("id_w", **bias)


def test_point_on_the_ends_of_the_axes_passes(model_table):
    assert model_table.density(1.0, 1.0, 0.0, 0.02, 0.0) > 0
    assert model_table.density(10.0, 7.0, 0.6, 0.6, 0.3) > 0


def test_bias_that_is_not_a_number_fails(model_table):
    with pytest.raises(TableError, match="vgs is not a number"):
        model_table.density(5.0, 2.0, float("nan"), 0.3)


@pytest.mark.parametrize("density, message", [
    (1.0, "lies outside the table"), (1e-30, "lies outside the table"), (0.0, "has no V_GS"),
    (-1e-9, "has no V_GS")])
def test_density_the_table_cannot_give_fails(model_table, density, message):
    with pytest.raises(TableError, match=message):
        model_table.vgs_for(density, 5.0, 2.0, 0.3)


def test_vds_word_other_than_gate_fails(model_table):
    with pytest.raises(TableError, match='vds is a voltage or "gate"'):
        model_table.vgs_for(1e-9, 5.0, 2.0, "drain")


# files

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt_27C.npz is missing; run `make tables`"):
        tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


def test_table_for_nokit_fails(tmp_path):
    saved(tmp_path)
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        tables.load(tmp_path, NMOS, "tt", 27.0, "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        tables.Tables(tmp_path, "nokit")


@pytest.mark.parametrize("device, process, temp, message", [
    ("sg13_hv_nmos", "tt", 27.0, "no tables for device 'sg13_hv_nmos'"),
    (NMOS, "typ", 27.0, "no tables for corner mos_typ"),
    (NMOS, "tt", 25.0, "no tables at 25 C")])
def test_table_that_is_not_built_fails(tmp_path, device, process, temp, message):
    with pytest.raises(TableError, match=message):
        tables.load(tmp_path, device, process, temp, KIT)


def test_garbled_table_fails(tmp_path):
    (tmp_path / tables.file_name(NMOS, "tt", 27.0)).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="cannot be read"):
        tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


def test_truncated_table_fails(tmp_path):
    path = saved(tmp_path)
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    with pytest.raises(TableError, match="cannot be read"):
        tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


def rewrite(path, **changes):
    with np.load(path) as contents:
        data = {key: contents[key] for key in contents.files}
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    with open(path, "wb") as stream:
        np.savez(stream, **data)


@pytest.mark.parametrize("changes, message", [
    ({"gm_id": None}, "lacks gm_id"),
    ({"format": np.array(2)}, "has format 2"),
    ({"kit_version": np.array("ihp-sg13g2 MOS models sha256:0000")}, "was built from .*sha256:0000"),
    ({"process": np.array("ss")}, "holds sg13_lv_nmos at mos_ss and 27 C .* not sg13_lv_nmos at mos_tt"),
    ({"kit": np.array("nokit")}, "for kit nokit, not"),
    ({"vgs": np.array([0.0, 0.2, 0.2, 0.6])}, "vgs axis is not a rising list"),
    ({"vsb": np.array([0.0, 0.3, 0.6])}, r"id_w has shape \(2, 2, 4, 4, 2\), its axes give \(2, 2, 4, 4, 3\)"),
])
def test_table_that_does_not_match_fails(tmp_path, changes, message):
    path = saved(tmp_path)
    rewrite(path, **changes)
    with pytest.raises(TableError, match=message):
        tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


@pytest.mark.parametrize("quantity, value, message", [
    ("gds_id", np.nan, "gds_id holds a NaN"), ("id_w", 0.0, "current that is not positive"),
    ("id_w", -1e-9, "current that is not positive")])
def test_table_with_a_bad_value_fails(tmp_path, quantity, value, message):
    quantities = model_quantities(SMALL)
    quantities[quantity][1, 1, 2, 1, 0] = value
    saved(tmp_path, quantities=quantities)
    with pytest.raises(TableError, match=message):
        tables.load(tmp_path, NMOS, "tt", 27.0, KIT)


@pytest.mark.parametrize("prepare, reason", [
    (lambda folder: None, "missing"),
    (lambda folder: (folder / tables.file_name(NMOS, "tt", 27.0)).write_text("garbled"), "cannot be read"),
    (lambda folder: saved(folder, axes=Axes((1.0, 10.0), (1.0, 7.0), Sweep(0.0, 0.6, 0.3), SMALL.vds, (0.0, 0.3))),
     "its vgs axis differs"),
])
def test_stale_table_is_named(tmp_path, prepare, reason):
    prepare(tmp_path)
    path = tmp_path / tables.file_name(NMOS, "tt", 27.0)
    assert reason in tables.stale_reason(path, NMOS, "tt", 27.0, KIT, SMALL)


def test_table_up_to_date_is_kept(tmp_path):
    path = saved(tmp_path)
    assert tables.stale_reason(path, NMOS, "tt", 27.0, KIT, SMALL) is None


# sweep results

def encoded(i, j, gate, drain, bulk):
    """A current that names its instance and bias point."""
    return 1e-9 * (1 + i + 2 * j + 10 * gate + 100 * drain + 1000 * bulk)


def run_vectors(axes, device=NMOS, sign=1.0):
    """The rawfile vectors of one table run, in ngspice's order, V_GS fastest."""
    values = axes.values()
    results = {}
    for outer, vsb in enumerate(axes.vsb):
        first = 0
        for inner, block in enumerate(axes.vds):
            vds = block.values
            gate_index, drain_index = np.meshgrid(np.arange(values["vgs"].size), np.arange(vds.size))
            gate_index, drain_index = gate_index.ravel(), drain_index.ravel()
            vectors = {"v(g)": sign * values["vgs"][gate_index], "v(d)": sign * vds[drain_index],
                       "v(b)": -sign * np.full(gate_index.size, vsb)}
            for i in range(len(axes.finger_um)):
                for j in range(len(axes.l_um)):
                    prefix = f"@n.x{tables.instance_name(i, j)}.n{device}"
                    current = encoded(i, j, gate_index, first + drain_index, outer)
                    vectors[f"{prefix}[ids]"] = current
                    vectors[f"{prefix}[gm]"] = 20 * current
                    vectors[f"{prefix}[gds]"] = -3 * current
                    vectors[f"{prefix}[cgg]"] = 1e-15 + 0 * current
                    vectors[f"{prefix}[cgsol]"] = 2e-16 + 0 * current
                    vectors[f"{prefix}[cgdol]"] = 3e-16 + 0 * current
                    vectors[f"{prefix}[vdss]"] = -0.1 + 0 * current
            results[f"vsb{outer}_vds{inner}.raw"] = vectors
            first += vds.size
    return results


def test_run_fills_every_point_in_order():
    quantities = tables.arrays_from_run("t", NMOS, SMALL, run_vectors(SMALL))
    finger = np.array(SMALL.finger_um)
    for index in [(0, 0, 0, 0, 0), (1, 0, 2, 3, 1), (0, 1, 3, 1, 0), (1, 1, 1, 2, 1)]:
        i, j, gate, drain, bulk = index
        assert quantities["id_w"][index] * finger[i] == pytest.approx(encoded(i, j, gate, drain, bulk))
    assert np.allclose(quantities["gm_id"], 20)
    assert np.allclose(quantities["gds_id"], 3)
    # femtofarads, so the tolerance must be relative alone
    assert np.allclose(quantities["cgg_w"] * finger[:, None, None, None, None], 1.5e-15, rtol=1e-9, atol=0)
    assert np.allclose(quantities["vdsat"], 0.1)


def test_pmos_run_reads_magnitudes():
    quantities = tables.arrays_from_run("t", "sg13_lv_pmos", SMALL, run_vectors(SMALL, "sg13_lv_pmos", -1.0))
    assert quantities["id_w"][1, 1, 2, 3, 1] * 10.0 == pytest.approx(encoded(1, 1, 2, 3, 1))


@pytest.mark.parametrize("spoil, message", [
    (lambda vectors: vectors.update({"v(d)": vectors["v(d)"][::-1]}), "does not sweep v\\(d\\)"),
    (lambda vectors: vectors.update({"v(g)": vectors["v(g)"] + 1e-6}), "does not sweep v\\(g\\)"),
    (lambda vectors: vectors.pop("@n.xm1_0.nsg13_lv_nmos[gds]"), "lacks @n.xm1_0.nsg13_lv_nmos\\[gds\\]"),
    (lambda vectors: vectors.pop("v(b)"), "lacks v\\(b\\)"),
    (lambda vectors: vectors.update({key: value[:-1] for key, value in vectors.items()}), "holds 7 points, the axes need 8"),
    (lambda vectors: vectors["@n.xm0_1.nsg13_lv_nmos[ids]"].__setitem__(5, -1e-12),
     "wrong sign, at finger_um 1, l_um 7, vgs 0.2, vds 0.04, vsb 0.3"),
])
def test_spoilt_run_fails(spoil, message):
    results = run_vectors(SMALL)
    spoil(results["vsb1_vds0.raw"])
    with pytest.raises(TableError, match=message):
        tables.arrays_from_run("t", NMOS, SMALL, results)


# builds in ngspice

@pytest.mark.ngspice
def test_small_build_matches_ngspice_and_is_kept(tmp_path):
    from ladder_sizer import tablecheck

    stream = io.StringIO()
    built = tables.build(tmp_path, KIT, 2, axes=SMALL, devices=tables.DEVICES, processes=("tt",),
                         temperatures=(27.0,), stream=stream)
    assert sorted(path.name for path in built) == ["sg13_lv_nmos_tt_27C.npz", "sg13_lv_pmos_tt_27C.npz"]
    assert "tables: 2/2 " in stream.getvalue()
    assert not list((tmp_path / "runs").rglob("*.raw"))

    # on the grid the table holds ngspice's own figures
    points = [tablecheck.Point(device, "tt", 27.0, 10.0, 7.0, 0.4, 0.3, 0.3) for device in tables.DEVICES]
    results, _, _ = tablecheck.check(tmp_path, KIT, tmp_path / "check", 2, points=points)
    for result in results:
        assert abs(result.current_error) < 1e-6 and abs(result.vgs_error) < 1e-6, result

    stream = io.StringIO()
    assert tables.build(tmp_path, KIT, 2, axes=SMALL, devices=tables.DEVICES, processes=("tt",),
                        temperatures=(27.0,), stream=stream) == []
    assert "all 2 up to date" in stream.getvalue()

    (tmp_path / "sg13_lv_pmos_tt_27C.npz").write_text("garbled")
    stream = io.StringIO()
    built = tables.build(tmp_path, KIT, 2, axes=SMALL, devices=tables.DEVICES, processes=("tt",),
                         temperatures=(27.0,), stream=stream)
    assert [path.name for path in built] == ["sg13_lv_pmos_tt_27C.npz"]
    assert "rebuilding sg13_lv_pmos_tt_27C.npz" in stream.getvalue()


def test_build_for_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        tables.build(tmp_path, "nokit", 1, axes=SMALL)
    assert not list(tmp_path.iterdir())


@pytest.mark.ngspice
def test_built_tables_cover_every_corner(device_tables):
    for device in tables.DEVICES:
        for process in tables.PROCESSES:
            for temp in tables.TEMPERATURES:
                table = device_tables.get(device, process, temp)
                assert table.quantities["id_w"].shape == tables.AXES.shape


# scalar lookup on the built tables

def random_points(table, count, seed):
    """Points spread over the table's axes, then each axis at each of its ends."""
    rng = np.random.default_rng(seed)
    ends = [(float(table.axes[axis][0]), float(table.axes[axis][-1])) for axis in tables.AXIS_NAMES]
    points = [[float(rng.uniform(low, high)) for low, high in ends] for _ in range(count)]
    for index, (low, high) in enumerate(ends):
        for value in (low, high):
            point = list(points[index])
            point[index] = value
            points.append(point)
    points += [[low for low, _ in ends], [high for _, high in ends]]
    return points


@pytest.mark.ngspice
@pytest.mark.parametrize("device, process, temp", [(NMOS, "ss", 85.0), ("sg13_lv_pmos", "ff", 0.0)])
@pytest.mark.parametrize("quantity", tables.QUANTITIES)
def test_scalar_lookup_matches_the_interpolator(device_tables, device, process, temp, quantity):
    # a table of its own, so that its grid cache starts empty
    table = tables.load(device_tables.folder, device, process, temp, KIT)
    points = random_points(table, 200, seed=1)
    scalar = [table.lookup(quantity, *point) for point in points]
    # only the scalar path fills the grid cache
    assert quantity in table.grids
    array = table.lookup(quantity, *np.array(points).T)
    assert scalar == pytest.approx(array.tolist(), rel=1e-12, abs=0)


@pytest.mark.ngspice
def test_scalar_lookup_takes_integers(device_tables):
    table = device_tables.get(NMOS, "tt", 27.0)
    assert table.density(10, 7, 0.4, 1, 0) == table.density(10.0, 7.0, 0.4, 1.0, 0.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("axis, value", [
    ("finger_um", 0.1499), ("finger_um", 10.001), ("l_um", 0.1299), ("l_um", 11), ("vgs", -0.401), ("vgs", 2),
    ("vds", 0.0099), ("vds", 1.201), ("vsb", -0.001), ("vsb", 0.601)])
def test_scalar_point_outside_the_axes_fails(device_tables, axis, value):
    table = device_tables.get(NMOS, "tt", 27.0)
    bias = {"finger_um": 5.0, "l_um": 2.0, "vgs": 0.3, "vds": 0.3, "vsb": 0.1, axis: value}
    with pytest.raises(TableError, match=rf"mos_tt and 27 C: {axis} = {value:g} \S+ is outside the table's axis"):
        table.lookup("id_w", **bias)


@pytest.mark.ngspice
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_scalar_point_that_is_not_a_number_fails(device_tables, value):
    table = device_tables.get(NMOS, "tt", 27.0)
    with pytest.raises(TableError, match="vds is not a number"):
        table.density(5.0, 2.0, 0.3, value)


@pytest.mark.ngspice
def test_scalar_lookup_of_an_unknown_quantity_fails(device_tables):
    table = device_tables.get(NMOS, "tt", 27.0)
    with pytest.raises(TableError, match="no quantity 'ids'; they hold id_w, gm_id"):
        table.lookup("ids", 5.0, 2.0, 0.3, 0.3)


def loaded_tables(tmp_path, versions):
    """Tables that hold one loaded table for each version given."""
    folder = tables.Tables.__new__(tables.Tables)
    folder.folder, folder.kit_name = tmp_path, "ihp-sg13g2"
    folder.loaded = {("sg13_lv_nmos", "tt", float(index)): SimpleNamespace(kit_version=version)
                     for index, version in enumerate(versions)}
    return folder


def test_the_version_is_that_of_the_loaded_tables(tmp_path):
    assert loaded_tables(tmp_path, ["a models", "a models"]).version == "a models"


@pytest.mark.parametrize("versions", [[], ["a models", "b models"], ["b models", "a models"]])
def test_no_or_mixed_versions_fail(tmp_path, versions):
    with pytest.raises(TableError, match=f"{len(set(versions))} model versions are loaded, not one"):
        loaded_tables(tmp_path, versions).version

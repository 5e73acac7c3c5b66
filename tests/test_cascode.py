import pytest

from ladder_sizer import cascode, cellbench, sizingfile, tables
from ladder_sizer.cascode import CascodeError

from conftest import SIZING, TABLES

# The bisection steps by 0.01 um. Half a percent of MA6's width moves MA4's drain by about
# 0.17 mV, which is under 0.02 LSB of the code-32 weight.
TRIM_BAND = 0.005
# the table model of the bench's lines and stack against its operating point
NODE_BAND_V = 1e-3


@pytest.fixture(scope="module")
def table_trim():
    return cascode.trim(sizingfile.load(SIZING), TABLES)


@pytest.mark.ngspice
def test_committed_trim_comes_from_the_tables(table_trim):
    assert sizingfile.load(SIZING)["cell5"]["upper_finger_um"] == table_trim.finger_um


@pytest.mark.ngspice
def test_bisection_in_ngspice_checks_the_table_trim(table_trim, tmp_path):
    sizing = sizingfile.load(SIZING)
    value, offset, runs = cellbench.bisect(SIZING, tmp_path / "bisect", guess_um=table_trim.finger_um)
    assert abs(value / table_trim.finger_um - 1) <= TRIM_BAND, (value, table_trim.finger_um)
    assert abs(offset) < 0.1e-3
    assert runs <= cellbench.TRIM_MAX_RUNS

    # the bisection's result is the nearer end of its step
    neighbours = [cellbench.op_run(sizing, f"at_{finger:.2f}", tmp_path / f"at_{finger:.2f}", finger, "test")
                  for finger in (value - 0.01, value + 0.01)]
    results = cellbench.execute_all(neighbours, sizing["design"]["kit"], 2)
    for result in results.values():
        table = result["op.dat"]
        assert abs(table["v(xdut.da1)"][0] - table["v(s4)"][0]) > abs(offset)


@pytest.mark.ngspice
def test_stack_model_against_the_bench(table_trim, tmp_path):
    sizing = sizingfile.load(SIZING)
    run = cellbench.op_run(sizing, "op", tmp_path / "op", table_trim.finger_um, "test")
    table = cellbench.execute_all([run], sizing["design"]["kit"], 1)["op"]["op.dat"]
    predicted = {f"v(vb{name})": value for name, value in table_trim.lines.items()}
    predicted.update({f"v({name})": value for name, value in table_trim.nodes.items()})
    predicted["v(xdut.da1d)"] = table_trim.ma8_source
    # the trim puts MA4's drain on n3
    predicted["v(xdut.da1c)"] = table_trim.nodes["n3"]
    assert set(predicted) == set(cellbench.STACK_NODES)
    for node, value in predicted.items():
        assert abs(value - table[node][0]) <= NODE_BAND_V, (node, value, table[node][0])


# failures

def test_trim_without_tables_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing; run `make tables`"):
        cascode.trim(sizingfile.load(SIZING), tmp_path)


@pytest.mark.ngspice
def test_trim_past_the_finger_axis_fails(sizing_copy):
    sizing = sizingfile.load(sizing_copy("cell5", "upper_fingers", "4"))
    with pytest.raises(CascodeError, match="no MA6 finger width from 0.15 to 10 um carries half the input"):
        cascode.trim(sizing, TABLES)


@pytest.mark.ngspice
def test_stack_that_does_not_settle_fails(monkeypatch):
    class Unsettled:
        success, message, x = False, "iteration is not making good progress", [0.2] * 5
        fun = [1e-3] * 5

    monkeypatch.setattr(cascode, "root", lambda *args, **kwargs: Unsettled())
    with pytest.raises(CascodeError, match="did not settle .*largest KCL error 0.001"):
        cascode.trim(sizingfile.load(SIZING), TABLES)


@pytest.mark.ngspice
def test_stack_with_a_small_error_left_fails(monkeypatch):
    real = cascode.root

    def loose(function, guess, **kwargs):
        solution = real(function, guess, **kwargs)
        solution.fun = [2 * cascode.KCL_TOLERANCE] + list(solution.fun[1:])
        return solution

    monkeypatch.setattr(cascode, "root", loose)
    with pytest.raises(CascodeError, match="did not settle"):
        cascode.trim(sizingfile.load(SIZING), TABLES)


@pytest.mark.ngspice
@pytest.mark.parametrize("gate, drain, source, message", [
    (0.3, 0.1, 0.2, r"V_GS 0.1000 V and V_DS -0.1000 V"), (0.1, 0.5, 0.2, r"V_GS -0.1000 V")])
def test_device_outside_the_tables_fails(device_tables, gate, drain, source, message):
    model = cascode.Model(device_tables.get("sg13_lv_nmos", "tt", 27.0))
    device = {"finger_um": 10.0, "fingers": 16, "l_um": 7.0}
    with pytest.raises(CascodeError, match=message):
        model.current(device, gate, drain, source)


@pytest.mark.ngspice
def test_source_that_no_voltage_gives_fails(device_tables):
    model = cascode.Model(device_tables.get("sg13_lv_nmos", "tt", 27.0))
    device = {"finger_um": 10.0, "fingers": 16, "l_um": 7.0}
    with pytest.raises(CascodeError, match="no source voltage between"):
        model.source_for(device, 0.4, 0.75, 1.0)

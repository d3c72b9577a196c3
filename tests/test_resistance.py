# ----------------------------------------------------------------------------
# test_resistance.py  known answers of the lumped net resistance
# ----------------------------------------------------------------------------

import pytest

from measure import resistance
from measure.wrdata import MeasureError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def write(path, lines):
    path.write_text("\n".join([".subckt cell p g q drv vdd vss", *lines, ".ends"]) + "\n")
    return str(path)


def switch(name, drain, gate, source, body, width=5):
    return f"{name} {drain} {gate} {source} {body} {NFET} w={width} l=0.15"


# ---- one net --------------------------------------------------------------------

@pytest.fixture(params=["dense", "sparse"])
def solver(request, monkeypatch):
    """Every known answer of one net through both solvers."""
    if request.param == "sparse":
        pytest.importorskip("scipy")
        monkeypatch.setattr(resistance, "DENSE_NODES", 0)
    return request.param


def test_series_and_parallel(solver):
    resistors = [("a", "b", 2.0), ("b", "c", 3.0), ("b", "c", 6.0)]
    assert resistance.effective(resistors, {"a"}, {"c": 1.0}) == pytest.approx(4.0)


@pytest.mark.parametrize("weights, expected", [((1, 1), 1.5), ((3, 1), 1.375), ((1, 3), 2.375)])
def test_weighted_mean_of_the_sinks(solver, weights, expected):
    resistors = [("p", "p.t1", 2.0), ("p", "p.t2", 4.0)]
    sinks = {"p.t1": weights[0], "p.t2": weights[1]}
    assert resistance.effective(resistors, {"p"}, sinks) == pytest.approx(expected)


def test_isolated_sink_fails(solver):
    with pytest.raises(MeasureError):
        resistance.effective([("a", "b", 1.0), ("c", "d", 1.0)], {"a"}, {"d": 1.0})


@pytest.mark.parametrize("arms, expected", [(2, 10 + 50), (1, 10 + 200)])
def test_gate_arms_become_the_distributed_line(solver, arms, expected):
    resistors = [("g.t0", "g.n1", 10.0)] + [("g.n1", "g.t5", 300.0)] * arms
    scaled = resistance.gate_arms(resistors, {"g.t5"})
    assert resistance.effective(scaled, {"g.t0"}, {"g.t5": 1.0}) == pytest.approx(expected)


def test_gate_with_three_arms_is_refused():
    with pytest.raises(MeasureError, match="arms"):
        resistance.gate_arms([("g.n1", "g.t5", 1.0)] * 3, {"g.t5"})


def test_ladder_mesh_both_solvers_agree(monkeypatch):
    """A 40 x 40 mesh of 1 ohm from one corner to the opposite one, read by both."""
    pytest.importorskip("scipy")
    size = 40
    resistors = []
    for i in range(size):
        for j in range(size):
            if i + 1 < size:
                resistors.append((f"n{i}_{j}", f"n{i + 1}_{j}", 1.0))
            if j + 1 < size:
                resistors.append((f"n{i}_{j}", f"n{i}_{j + 1}", 1.0))
    sinks = {f"n{size - 1}_{size - 1}": 1.0, f"n{size - 1}_0": 2.0}
    dense = resistance.effective(resistors, {"n0_0"}, sinks)
    monkeypatch.setattr(resistance, "DENSE_NODES", 0)
    assert resistance.effective(resistors, {"n0_0"}, sinks) == pytest.approx(dense, rel=1e-9)


# ---- the cell ---------------------------------------------------------------------

def network(tmp_path):
    """Two fingers of one switch on p and q, gate g driven by an inverter's drains."""
    return write(tmp_path / "network.spice", [
        switch("X0", "p.t1", "g.t3", "q.t1", "vss"),
        switch("X1", "q.t2", "g.t4", "p.t2", "vss"),
        f"X2 g.t0 drv vdd vdd {PFET} w=4 l=0.15",
        f"X3 g.t0 drv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "R0 p p.t1 1", "R1 p p.t2 3",
        "R2 q q.t1 2", "R3 q q.t2 2",
        "R4 g.t0 g.n1 6", "R5 g.n1 g.t3 90", "R6 g.n1 g.t3 90",
        "R7 g.n1 g.t4 90", "R8 g.n1 g.t4 90",
        "R9 drv drv.n1 1", "R10 drv.n1 drv.t1 1",
    ])


def merged(tmp_path):
    return write(tmp_path / "merged.spice", [
        f"X0 p g q vss {NFET} w=5 l=0.15 M=2 mult=2",
        f"X1 g drv vdd vdd {PFET} w=4 l=0.15",
        f"X2 g drv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
        "C0 g vss 1f",
        "X3 p q sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
    ])


def test_lumped_values_of_a_cell(tmp_path):
    values = resistance.lumped(network(tmp_path), ["p", "q", "g"])
    by_net = {net: ohm for (_, _, net), (ohm, _, _) in values.items()}
    assert by_net["p"] == pytest.approx(0.25 * 1 + 0.25 * 3)
    assert by_net["q"] == pytest.approx(1.0)
    # driven from the drains: 6 ohm, then two fingers of 90 || 90 scaled by a third
    assert by_net["g"] == pytest.approx(6 + 15 / 2)


def test_insert_keeps_the_gate_name_at_the_far_end(tmp_path):
    values = resistance.lumped(network(tmp_path), ["p", "q", "g"])
    target = tmp_path / "out.spice"
    resistance.insert(merged(tmp_path), values, str(target))
    text = target.read_text()
    assert f"X0 p_x0 g q_x0 vss {NFET}" in text
    assert "X1 g_drive drv vdd vdd" in text and "X2 g_drive drv vss vss" in text
    assert "Rg g_drive g 13.5" in text
    assert "Rp_x0 p p_x0 1" in text and "Rq_x0 q q_x0 1" in text
    assert text.index("Rg g_drive") < text.index(".ends")
    assert "C0 g vss 1f" in text


def test_capacitor_channel_gets_one_resistor(tmp_path):
    """A MOS capacitor: drain and source on vss, two fingers at 2 and 4 ohm from the
    label, equal widths: half the current through each, 1.5 ohm, written once."""
    network = write(tmp_path / "network.spice", [
        switch("X0", "vss.t1", "vdd.t1", "vss.t1", "vss"),
        switch("X1", "vss.t2", "vdd.t2", "vss.t2", "vss"),
        "R0 vss vss.t1 2", "R1 vss vss.t2 4", "R2 vdd vdd.t1 1", "R3 vdd vdd.t2 1",
    ])
    merged = write(tmp_path / "merged.spice", [f"X0 vss vdd vss vss {NFET} w=5 l=0.15 M=2 mult=2"])
    values = resistance.lumped(network, ["vss"])
    target = tmp_path / "out.spice"
    resistance.insert(merged, values, str(target))
    text = target.read_text()
    assert f"X0 vss_x0 vdd vss_x0 vss {NFET}" in text
    assert text.count("Rvss_x0 vss vss_x0 1.5") == 1


def test_net_without_network_fails(tmp_path):
    path = write(tmp_path / "network.spice", [switch("X0", "p.t1", "g", "q", "vss"),
                                              "R0 p p.t1 1"])
    with pytest.raises(MeasureError, match="no resistor network"):
        resistance.lumped(path, ["q"])


def test_net_without_device_fails(tmp_path):
    with pytest.raises(MeasureError, match="no device terminal"):
        resistance.lumped(network(tmp_path), ["nowhere"])


def test_resistor_between_two_nets_fails(tmp_path):
    path = write(tmp_path / "network.spice", [switch("X0", "p.t1", "g", "q", "vss"),
                                              "R0 p q.t1 1"])
    with pytest.raises(MeasureError, match="joins"):
        resistance.lumped(path, ["p"])


@pytest.mark.parametrize("line", ["R0 p p.t1", "R0 p p.t1 -2", f"X9 a b c d {NFET}"])
def test_garbled_network_fails(tmp_path, line):
    path = write(tmp_path / "network.spice", [switch("X0", "p.t1", "g", "q", "vss"), line])
    with pytest.raises(MeasureError):
        resistance.lumped(path, ["p"])


def test_command_line_fails_on_a_missing_file(tmp_path):
    assert resistance.main(["--network", str(tmp_path / "none.spice"),
                            "--merged", str(tmp_path / "none.spice"), "p"]) == 1

import numpy
import pytest

from lonmdac.stress import StressError, instances, read_raw, report, subcircuit

CELL = """
.subckt pair vdd vss in out
XM1 out in vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3 out boost vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 boost out cap_cmim w=5u l=5u m=1
.ends
"""

DECK = """title
.subckt other a b
x9 a b pair
.ends
xdut vdd 0 in out pair
.control
x8 vdd 0 in out pair
.endc
"""


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: %d" % len(names), "No. Points: %d" % points, "Variables:"]
    header += ["\t%d\t%s\tvoltage" % (index, name) for index, name in enumerate(names)]
    table = numpy.array([vectors[name] for name in names]).T
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(("%d\t" % index + "\n\t".join(repr(float(value)) for value in row) + "\n").encode())


def waves(boost_peak=1.5, out_low=0.0):
    time = numpy.linspace(0, 1e-9, 5)
    return {
        "time": time,
        "v(vdd)": numpy.full(5, 1.2),
        "v(in)": numpy.array([0, 1.2, 1.2, 0, 0]),
        "v(out)": numpy.array([1.2, out_low, 0, 1.2, 1.2]),
        "v(xdut.boost)": numpy.array([0, boost_peak, 0.5, 0, 0]),
    }


def test_cell_devices_with_continuations():
    ports, devices = subcircuit(CELL, "pair")
    assert ports == ["vdd", "vss", "in", "out"]
    assert [device[0] for device in devices] == ["xm1", "xm2", "xm3", "xc1"]
    assert devices[0][2] == ["out", "in", "vss", "vss"]


def test_unknown_device_fails():
    with pytest.raises(StressError):
        subcircuit(CELL.replace("XC1 boost out cap_cmim", "XR1 boost out rppd"), "pair")


def test_only_top_level_instances():
    assert instances(DECK, "pair") == [("xdut", ["vdd", "0", "in", "out"])]


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, waves(), binary)
    vectors = read_raw(path)
    assert vectors["xdut.boost"][1] == pytest.approx(1.5)
    assert vectors["time"][-1] == pytest.approx(1e-9)


def test_boosted_net_to_substrate_is_reported_apart(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, waves(boost_peak=2.0))
    lines = report(DECK, CELL, path, "pair", {"boost"}, 1.2)
    assert "substrate_v = 2.0000" in lines
    # the capacitor and the gate-source pair of xm3 still see the boosted net
    assert "stress_ratio = 1.6667" in lines


def test_inner_overshoot_counts_against_the_pins(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, waves(boost_peak=1.1, out_low=-0.05))
    lines = report(DECK, CELL, path, "pair", {"boost"}, 1.2)
    assert "pin_span_v = 1.2500" in lines
    assert "stress_ratio = 1.0000" in lines
    assert "inner_v = 1.2000" in lines


def test_missing_net_fails(tmp_path):
    path = tmp_path / "run.raw"
    vectors = waves()
    del vectors["v(xdut.boost)"]
    write_raw(path, vectors)
    with pytest.raises(StressError):
        report(DECK, CELL, path, "pair", set(), 1.2)

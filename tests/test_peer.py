import os
from pathlib import Path

import pytest

from zirc import draw, kits, peer, tools
from zirc.kits import sg13g2

# written by klayout-pex 0.6.12 (--2.5D --mode RC) on zirc.draw.draw_wire's SG13G2 typ Metal3, 0.2 um by 200 um
FIXTURE = Path(__file__).parent / "fixtures" / "kpex_metal3_w0p2_l200.csv"
KPEX = Path(__file__).parents[1] / ".kpex" / "bin" / "kpex"
HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [\u03a9]"

# Metal3 RPSQ 0.088 ohm/sq; klayout-pex takes R between the centres of the 0.2 um square pins, 200 - 0.2 um apart
R_PINS = 0.088 * (200 - 0.2) / 0.2

# a run without pin shapes merges the ports and gives no resistor
MERGED = HEADER + "\nC1;A,B;VSUBS;13.033;\n"


def csv(*lines):
    return "\n".join((HEADER,) + lines) + "\n"


GOOD = ("C1;A;VSUBS;6.517;", "C2;B;VSUBS;6.517;", "R1;A;A,B;;0.001", "R2;A;B;;87.912")


def test_fixture_by_hand():
    found = peer.parse_csv(FIXTURE.read_text())
    assert R_PINS == pytest.approx(87.912, rel=0, abs=1e-9)
    assert found.r_ohm == pytest.approx(R_PINS, rel=1e-9, abs=0)
    assert found.c_farad == pytest.approx((6.517 + 6.517) * 1e-15, rel=1e-12, abs=0)
    assert (found.resistors, found.capacitors) == (2, 2)


def test_inline_text_is_the_fixture():
    assert FIXTURE.read_text() == csv(*GOOD)


def test_merged_ports_raise():
    with pytest.raises(peer.PeerError, match="no resistance; are the pins drawn"):
        peer.parse_csv(MERGED)


def test_ports_not_connected_raise():
    text = csv("C1;A;VSUBS;6.517;", "C2;B;VSUBS;6.517;", "R1;A;X;;40.0", "R2;Y;B;;40.0")
    with pytest.raises(peer.PeerError, match="no resistive path from A to B"):
        peer.parse_csv(text)


def test_port_without_resistor_raises():
    text = csv("C1;A;VSUBS;6.517;", "C2;B;VSUBS;6.517;", "R1;A;X;;40.0")
    with pytest.raises(peer.PeerError, match="no resistance at port B"):
        peer.parse_csv(text)


@pytest.mark.parametrize("header", ["", "Device;Net1;Net2;Capacitance [fF]",
                                    "Device;Net1;Net2;Capacitance [pF];Resistance [\u03a9]",
                                    "Device;Net1;Net2;Capacitance [fF];Resistance [Ohm]",
                                    "Device,Net1,Net2,Capacitance [fF],Resistance [\u03a9]"])
def test_garbled_header_raises(header):
    text = csv(*GOOD).replace(HEADER, header)
    with pytest.raises(peer.PeerError, match="does not start with"):
        peer.parse_csv(text)


def test_empty_csv_raises():
    with pytest.raises(peer.PeerError, match="does not start with"):
        peer.parse_csv("")


@pytest.mark.parametrize("line, count", [("C1;A;VSUBS;6.517", 4), ("C1;A;VSUBS;6.517;;", 6)])
def test_csv_with_four_or_six_fields_raises(line, count):
    with pytest.raises(peer.PeerError, match=f"line 2 has {count} fields, expected 5"):
        peer.parse_csv(csv(line, *GOOD[1:]))


@pytest.mark.parametrize("value, message", [("-6.517", "is not a finite value of zero or more"),
                                            ("abc", "is not a number"), ("nan", "is not a finite value"),
                                            ("inf", "is not a finite value")])
def test_bad_capacitance_raises(value, message):
    with pytest.raises(peer.PeerError, match=f"line 2: capacitance '{value}' {message}"):
        peer.parse_csv(csv(f"C1;A;VSUBS;{value};", *GOOD[1:]))


def test_bad_resistance_raises():
    with pytest.raises(peer.PeerError, match="line 5: resistance '-87.912' is not a finite value"):
        peer.parse_csv(csv(*GOOD[:3], "R2;A;B;;-87.912"))
    with pytest.raises(peer.PeerError, match="line 5: resistance '87,912' is not a number"):
        peer.parse_csv(csv(*GOOD[:3], "R2;A;B;;87,912"))


@pytest.mark.parametrize("line", ["C1;A;B;6.517;", "C1;VSUBS;A;6.517;", "C1;VSUBS;VSUBS;6.517;"])
def test_capacitor_not_to_vsubs_raises(line):
    with pytest.raises(peer.PeerError, match="line 2: a lone wire has capacitance to VSUBS only"):
        peer.parse_csv(csv(line, *GOOD[1:]))


@pytest.mark.parametrize("line", ["R2;A;VSUBS;;87.912", "R2;VSUBS;B;;87.912", "R2;A;A;;87.912"])
def test_resistor_to_vsubs_or_itself_raises(line):
    with pytest.raises(peer.PeerError, match="line 5: resistor R2 joins"):
        peer.parse_csv(csv(*GOOD[:3], line))


def test_zero_ohm_resistor_raises():
    # zero passes the number check and fails in the network
    with pytest.raises(peer.PeerError, match="a resistor of 0.0 ohm between A and A,B"):
        peer.parse_csv(csv(*GOOD[:2], "R1;A;A,B;;0", GOOD[3]))


def test_device_twice_raises():
    with pytest.raises(peer.PeerError, match="line 3: device C1 twice"):
        peer.parse_csv(csv("C1;A;VSUBS;6.517;", "C1;B;VSUBS;6.517;", *GOOD[2:]))


@pytest.mark.parametrize("line", ["C3;A;VSUBS;6.517;1.0", "R3;A;B;1.0;87.912", "R3;A;B;;", "X1;A;B;;87.912",
                                  "C3;A;VSUBS;;87.912", "R3;A;B;6.517;"])
def test_line_not_read_raises(line):
    with pytest.raises(peer.PeerError, match="line 6 is not read"):
        peer.parse_csv(csv(*GOOD, line))


@pytest.mark.parametrize("lines", [("R1;A;B;;87.912",), ("C1;A;VSUBS;0;", "C2;B;VSUBS;0;", "R1;A;B;;87.912")])
def test_no_capacitance_raises(lines):
    with pytest.raises(peer.PeerError, match="reports no capacitance"):
        peer.parse_csv(csv(*lines))


def test_blank_lines_are_skipped():
    found = peer.parse_csv("\n" + csv(*GOOD).replace("\n", "\n\n"))
    assert found.r_ohm == pytest.approx(R_PINS, rel=1e-9, abs=0)


def test_port_resistance_by_hand():
    # A-M 10 and M-B 20 in series, 30 across: 30 || 30 = 15 ohm; a dangling branch and an island change nothing
    network = [("A", "M", 10.0), ("M", "B", 20.0), ("B", "A", 30.0)]
    assert peer.port_resistance(network) == pytest.approx(15.0, rel=1e-12, abs=0)
    extra = network + [("M", "D", 5.0), ("B", "E", 7.0), ("X", "Y", 3.0)]
    assert peer.port_resistance(extra) == pytest.approx(15.0, rel=1e-12, abs=0)
    # either order of the two ports
    assert peer.port_resistance(network, ports=("B", "A")) == pytest.approx(15.0, rel=1e-12, abs=0)


def test_port_resistance_rejects_bad_networks():
    with pytest.raises(peer.PeerError, match="no resistance;"):
        peer.port_resistance([])
    with pytest.raises(peer.PeerError, match="no resistance at port A"):
        peer.port_resistance([("X", "B", 1.0)])
    with pytest.raises(peer.PeerError, match="a resistor of -1.0 ohm"):
        peer.port_resistance([("A", "B", -1.0)])


def result(r_ohm, c_farad):
    return peer.PeerResult(r_ohm, c_farad, 2, 2)


# Metal3 0.2 um with port-centre pins: R(L) = 0.088 (L - 0.2) / 0.2, and C(L) = 65 aF/um L + 0.3 fF made up
SHORT = result(0.088 * (100 - 0.2) / 0.2, 65e-18 * 100 + 0.3e-15)
LONG = result(0.088 * (200 - 0.2) / 0.2, 65e-18 * 200 + 0.3e-15)


def test_per_unit_removes_the_end_offset():
    assert SHORT.r_ohm == pytest.approx(43.912, rel=1e-12)
    assert LONG.r_ohm == pytest.approx(87.912, rel=1e-12)
    r, c = peer.per_unit((100.0, 200.0), (SHORT, LONG))
    assert r == pytest.approx(0.088 / 0.2, rel=1e-12, abs=0)
    assert c == pytest.approx(65e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("lengths", [(200.0, 100.0), (100.0, 100.0), (0.0, 200.0), (-100.0, 200.0),
                                     (100.0, 200.0, 400.0), (100.0,)])
def test_per_unit_needs_two_rising_lengths(lengths):
    with pytest.raises(peer.PeerError, match="two rising lengths"):
        peer.per_unit(lengths, (SHORT, LONG))


def test_per_unit_with_results_in_the_wrong_order_raises():
    with pytest.raises(peer.PeerError, match="which are not positive"):
        peer.per_unit((100.0, 200.0), (LONG, SHORT))


def test_per_unit_needs_two_results():
    with pytest.raises(peer.PeerError, match="two rising lengths"):
        peer.per_unit((100.0, 200.0), (SHORT,))


@pytest.mark.parametrize("r_ohm, c_farad", [(43.912, 13.3e-15), (87.912, 6.8e-15)])
def test_per_unit_without_rise_raises(r_ohm, c_farad):
    # R or C equal to the short wire's
    with pytest.raises(peer.PeerError, match="which are not positive"):
        peer.per_unit((100.0, 200.0), (result(43.912, 6.8e-15), result(r_ohm, c_farad)))


def test_command_from_the_variable(tmp_path, monkeypatch):
    tool = tmp_path / "kpex"
    tool.write_text("#!/bin/sh\n")
    tool.chmod(0o755)
    monkeypatch.setenv(peer.VARIABLE, str(tool))
    assert peer.command() == str(tool)


def test_command_from_path(tmp_path, monkeypatch):
    tool = tmp_path / "kpex"
    tool.write_text("#!/bin/sh\n")
    tool.chmod(0o755)
    monkeypatch.delenv(peer.VARIABLE, raising=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert peer.command() == str(tool)


@pytest.mark.parametrize("where", ["absent", "folder", "plain file"])
def test_command_that_is_no_executable_file_raises(tmp_path, monkeypatch, where):
    named = {"absent": tmp_path / "absent", "folder": tmp_path, "plain file": tmp_path / "kpex"}[where]
    (tmp_path / "kpex").write_text("#!/bin/sh\n")
    monkeypatch.setenv(peer.VARIABLE, str(named))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(tools.SetupError, match=f"^ZIRC_KPEX names {named}, which is not an executable file$"):
        peer.command()


def test_command_not_found_raises(tmp_path, monkeypatch):
    # a kpex without its execute bit is no command on PATH
    (tmp_path / "kpex").write_text("#!/bin/sh\n")
    monkeypatch.delenv(peer.VARIABLE, raising=False)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.SetupError, match="klayout-pex is not found"):
        peer.command()


def test_live_run_matches_the_fixture(tmp_path, monkeypatch):
    # the one real klayout-pex run (about 11 s): the Makefile's environment, or the one it makes
    if not os.environ.get(peer.VARIABLE):
        monkeypatch.setenv(peer.VARIABLE, str(KPEX))
    chosen = kits.resolve("ihp-sg13g2")
    metal3 = chosen.layer_table("typ")["Metal3"]
    gds = draw.draw_wire(tmp_path / "wire.gds", metal3, 0.2, 200.0)
    found = peer.run(gds, tmp_path, chosen.root, sg13g2.PEER_PDK)
    assert found == peer.parse_csv(FIXTURE.read_text())
    assert found.r_ohm == pytest.approx(R_PINS, rel=1e-9, abs=0)

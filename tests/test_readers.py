import re
import shutil
from pathlib import Path

import pytest

from zirc import claims, kits, propagation, readers, stack, tools, writers
from zirc.readers import (SpefError, StaError, StaResult, log_messages, net_total_ff, parse_spef, read_queries,
                          spef_to_subckt, sta_read, wire_annotated)

CASES = Path(__file__).parent / "cases" / "readers"
WARNING = "Warning 1647: conn.spef line 19, pin u_load:Z not found."
ERROR = "Error: 1670 bad.spef line 27, syntax error"

# query lines of a clean read, with round numbers for the limits
QUERIES = """zirc wire_capacitance_min_ff 100.000000000
zirc wire_capacitance_max_ff 100.000000000
zirc driver_count 1
zirc load_count 1
zirc annotated u_drv/X 1
zirc annotated u_load/A 1
"""

SPEF = """*SPEF "IEEE 1481-1998"
*C_UNIT 1 FF
*R_UNIT 1 OHM
*D_NET wire 3.0
*CONN
*I u_drv:X O
*I u_load:A I
*CAP
1 u_drv:X 1.0
2 wire:1 1.0
3 u_load:A 1.0
*RES
1 u_drv:X wire:1 10.0
2 wire:1 u_load:A 20.0
*END
"""


@pytest.fixture(scope="module")
def liberty():
    return kits.resolve("sky130A").liberty("tt")


@pytest.fixture(scope="module")
def netlist():
    return kits.resolve("sky130A").wire_netlist


def case(name):
    return CASES / name


def written(tmp_path, text, name="read.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


# sta runs

def test_clean_spef_reads_annotated(liberty, netlist, tmp_path):
    spef = case("clean3.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert result.messages == []
    assert result.annotated == {spef: True}
    assert result.message_count == 0
    assert result.logs[spef].parent == tmp_path


def test_clean_spef_in_picofarad_and_kiloohm_reads_annotated(liberty, netlist, tmp_path):
    # the caps of clean3.spef in pF and its resistors in kOhm: 0.0591 pF is the 59.1 fF of the total
    text = case("clean3.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    text = text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    text = text.replace("wire 59.1", "wire 0.0591").replace(" 9.85\n", " 0.00985\n").replace(" 19.7\n", " 0.0197\n")
    text = text.replace(" 89.6\n", " 0.0896\n")
    spef = written(tmp_path, text, "clean_pf.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert result.messages == []
    assert result.annotated == {spef: True}


def test_res_line_missing_node_fails(liberty, netlist, tmp_path):
    with pytest.raises(StaError, match="syntax error"):
        sta_read([case("res_missing_node.spef")], liberty, tmp_path, netlist)


def test_wrong_conn_pin_is_a_message(liberty, netlist, tmp_path):
    spef = case("conn_wrong_pin.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert len(result.messages) == 1
    assert "pin u_load:Z not found" in result.messages[0]
    assert result.annotated == {spef: True}
    assert result.message_count == 1


def test_open_ladder_is_unannotated(liberty, netlist, tmp_path):
    # OpenSTA prints no message for a ladder that stops short of the load pin
    spef = case("open_ladder.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert result.messages == []
    assert result.annotated == {spef: False}
    assert result.message_count == 1
    assert read_queries(result.logs[spef]).annotated == {"u_drv/X": True, "u_load/A": False}


def test_total_mismatch_is_unannotated(liberty, netlist, tmp_path):
    spef = case("total_mismatch.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert result.messages == []
    assert result.annotated == {spef: False}
    assert read_queries(result.logs[spef]).annotated == {"u_drv/X": True, "u_load/A": True}


def test_spef_of_another_net_leaves_the_driver_unannotated(liberty, netlist, tmp_path):
    # the header of clean3.spef and a net from u_load/Y to port out only; wire carries nothing
    header = case("clean3.spef").read_text().split("*D_NET")[0]
    other = ("*D_NET out 2.0\n*CONN\n*I u_load:Y O *D sky130_fd_sc_hd__nand3_2\n*P out O\n"
             "*CAP\n1 u_load:Y 1.0\n2 out 1.0\n*RES\n1 u_load:Y out 10.0\n*END\n")
    spef = written(tmp_path, header + other, "other_net.spef")
    result = sta_read([spef], liberty, tmp_path, netlist)
    assert result.messages == []
    assert result.annotated == {spef: False}
    queries = read_queries(result.logs[spef])
    assert queries.annotated == {"u_drv/X": False, "u_load/A": False}
    assert queries.wire_capacitance_ff == [0.0, 0.0]


def test_each_spef_judged_alone(liberty, netlist, tmp_path):
    clean, open_ladder = case("clean3.spef"), case("open_ladder.spef")
    for order in ([clean, open_ladder], [open_ladder, clean]):
        result = sta_read(order, liberty, tmp_path / order[0].stem, netlist)
        assert result.annotated == {clean: True, open_ladder: False}
        assert result.message_count == 1


def test_doubled_query_line_from_sta_fails(liberty, netlist, tmp_path, monkeypatch):
    (tmp_path / "scripts").mkdir()
    script = written(tmp_path / "scripts", f"source {{{readers.SCRIPT}}}\nputs \"zirc driver_count 1\"\n", "doubled.tcl")
    monkeypatch.setattr(readers, "SCRIPT", script)
    with pytest.raises(StaError, match="driver_count given twice in log .*read_spef_000_clean3.spef.log"):
        sta_read([case("clean3.spef")], liberty, tmp_path / "work", netlist)


def test_missing_spef_raises(liberty, netlist, tmp_path):
    with pytest.raises(StaError, match="SPEF file missing"):
        sta_read([tmp_path / "absent.spef"], liberty, tmp_path, netlist)


def test_no_spef_raises(liberty, netlist, tmp_path):
    with pytest.raises(StaError, match="no SPEF"):
        sta_read([], liberty, tmp_path, netlist)


def test_missing_liberty_raises(netlist, tmp_path):
    with pytest.raises(StaError, match="Liberty file missing"):
        sta_read([case("clean3.spef")], tmp_path / "absent.lib", tmp_path, netlist)


def test_missing_sta_raises(liberty, netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.SetupError, match="sta is not on PATH"):
        sta_read([case("clean3.spef")], liberty, tmp_path, netlist)


def test_unknown_kit_raises():
    with pytest.raises(stack.KitError):
        kits.resolve("nokit")


# log messages

def test_log_messages_in_both_orders():
    clean = case("clean.log").read_text()
    assert log_messages(clean) == []
    assert log_messages(f"{WARNING}\n{clean}{ERROR}\n") == [WARNING, ERROR]
    assert log_messages(f"{ERROR}\n{clean}{WARNING}\n") == [ERROR, WARNING]
    assert log_messages("Warnings: none\nwarning 1\nErrorless\n") == []


def test_warning_counts_in_result():
    result = StaResult(messages=log_messages(f"{WARNING}\n"), annotated={Path("a"): True})
    assert result.message_count == 1


def test_log_with_a_warning_line_is_read_and_counted(tmp_path):
    log = written(tmp_path, f"{WARNING}\n{QUERIES}")
    queries = read_queries(log)
    result = StaResult(messages=log_messages(log.read_text()), annotated={log: wire_annotated(queries, 100.0)})
    assert result.messages == [WARNING]
    assert result.message_count == 1


def test_unannotated_counts_once_beside_a_warning():
    result = StaResult(messages=[WARNING], annotated={Path("a"): False, Path("b"): True})
    assert result.message_count == 2


# query lines

def test_case_logs_judged():
    # both logs were written by read_spef.tcl; 59.1 fF is the *D_NET total of clean3.spef and open_ladder.spef
    clean = read_queries(case("clean.log"))
    assert clean.annotated == {"u_drv/X": True, "u_load/A": True}
    assert wire_annotated(clean, 59.1)
    open_ladder = read_queries(case("open_ladder.log"))
    assert open_ladder.annotated == {"u_drv/X": True, "u_load/A": False}
    assert not wire_annotated(open_ladder, 59.1)


def test_queries_read_by_hand(tmp_path):
    text = QUERIES.replace("min_ff 100.000000000", "min_ff 99.500000000").replace("u_load/A 1", "u_load/A 0")
    queries = read_queries(written(tmp_path, text))
    assert queries.wire_capacitance_ff == [99.5, 100.0]
    assert queries.annotated == {"u_drv/X": True, "u_load/A": False}


@pytest.mark.parametrize("total, inside", [
    # 100 fF against totals 0.099 % and 0.101 % off either way; the limit is 0.1 % of the total
    (100 / 1.00099, True), (100 / 1.00101, False), (100 / 0.99901, True), (100 / 0.99899, False),
    (200.0, False), (0.1, False), (0.0, False), (None, False),
])
def test_wire_cap_limit(tmp_path, total, inside):
    assert wire_annotated(read_queries(written(tmp_path, QUERIES)), total) == inside


def test_wire_cap_limit_holds_for_min_and_max(tmp_path):
    # max at 0.101 % above 100 fF, min at the total
    text = QUERIES.replace("max_ff 100.000000000", "max_ff 100.101000000")
    assert not wire_annotated(read_queries(written(tmp_path, text)), 100.0)
    text = QUERIES.replace("min_ff 100.000000000", "min_ff 99.899000000")
    assert not wire_annotated(read_queries(written(tmp_path, text)), 100.0)
    text = QUERIES.replace("max_ff 100.000000000", "max_ff 100.099000000")
    assert wire_annotated(read_queries(written(tmp_path, text)), 100.0)


@pytest.mark.parametrize("pin", ["u_drv/X", "u_load/A"])
def test_unannotated_pin_is_not_annotated(tmp_path, pin):
    text = QUERIES.replace(f"{pin} 1", f"{pin} 0")
    assert not wire_annotated(read_queries(written(tmp_path, text)), 100.0)


@pytest.mark.parametrize("row", range(6))
def test_missing_query_line_fails(tmp_path, row):
    lines = QUERIES.splitlines()
    gone = lines.pop(row)
    log = written(tmp_path, "\n".join(lines) + "\n")
    key = " ".join(gone.split()[1:-1])
    with pytest.raises(StaError, match=f"{re.escape(str(log))} lacks the query line 'zirc {key}'"):
        read_queries(log)


@pytest.mark.parametrize("row", range(6))
def test_doubled_query_line_fails(tmp_path, row):
    lines = QUERIES.splitlines()
    log = written(tmp_path, "\n".join(lines + [lines[row]]) + "\n")
    with pytest.raises(StaError, match=f"given twice in log {re.escape(str(log))}, line {row + 1} and line 7"):
        read_queries(log)


@pytest.mark.parametrize("old, new", [
    ("min_ff 100.000000000", "min_ff 1.0e2"),
    ("max_ff 100.000000000", "max_ff 100"),
    ("max_ff 100.000000000", "max_ff nan"),
    ("driver_count 1", "driver_count one"),
    ("load_count 1", "load_count 1.0"),
    ("u_drv/X 1", "u_drv/X yes"),
    ("u_load/A 1", "u_load/A 2"),
])
def test_unparsed_query_value_fails(tmp_path, old, new):
    log = written(tmp_path, QUERIES.replace(old, new))
    with pytest.raises(StaError, match=f"unparsed value .* on line \\d of log {re.escape(str(log))}"):
        read_queries(log)


@pytest.mark.parametrize("old, new, message", [
    ("driver_count 1", "driver_count 2", "query driver_count is 2"),
    ("load_count 1", "load_count 0", "query load_count is 0"),
    ("load_count 1", "load_count 1\nzirc annotated u_load/B 1", "unexpected query annotated u_load/B"),
    ("load_count 1", "load_count 1\nzirc total_ff 59.100000000", "unexpected query line 5"),
    ("u_drv/X 1", "u_drv/X", "unexpected query line 5"),
    ("u_drv/X 1", "u_drv/X 1 1", "unexpected query line 5"),
])
def test_unexpected_query_fails(tmp_path, old, new, message):
    log = written(tmp_path, QUERIES.replace(old, new))
    with pytest.raises(StaError, match=f"{re.escape(message)}.*{re.escape(str(log))}"):
        read_queries(log)


def test_log_without_queries_fails(tmp_path):
    log = written(tmp_path, "Warning 1: something\n")
    with pytest.raises(StaError, match="lacks the query line"):
        read_queries(log)


# spef parser

def test_parse_spef_of_case():
    # every number as written in clean3.spef
    spef = parse_spef(case("clean3.spef").read_text())
    assert (spef.capacitance_unit, spef.resistance_unit) == (1e-15, 1.0)
    assert spef.header["*DESIGN"] == '"zirc_wire"'
    assert len(spef.nets) == 1
    net = spef.nets[0]
    assert (net.name, net.total, net.line) == ("wire", 59.1, 16)
    assert net.pins == {"u_drv:X": "O", "u_load:A": "I"}
    assert net.caps == [("u_drv:X", 9.85), ("wire:1", 19.7), ("wire:2", 19.7), ("u_load:A", 9.85)]
    assert net.resistors == [("u_drv:X", "wire:1", 89.6), ("wire:1", "wire:2", 89.6), ("wire:2", "u_load:A", 89.6)]


@pytest.mark.parametrize("old, new, farads, ohms", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 FF", 1e-15, 1.0),
    ("*C_UNIT 1 FF", "*C_UNIT 2 PF", 2e-12, 1.0),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", 1e-15, 1e3),
])
def test_parse_spef_units(old, new, farads, ohms):
    spef = parse_spef(SPEF.replace(old, new))
    assert spef.capacitance_unit == pytest.approx(farads, rel=1e-15, abs=0)
    assert spef.resistance_unit == pytest.approx(ohms, rel=1e-15, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("2 wire:1 1.0", "2 wire:1", "line 10: a ground capacitance has three fields"),
    ("2 wire:1 1.0", "2 wire:1 wire:2 1.0", "line 10: a ground capacitance has three fields"),
    ("2 wire:1 1.0", "2 wire:1 nan", "line 10: capacitance 'nan' is not a finite number"),
    ("2 wire:1 1.0", "b wire:1 1.0", "line 10: index 'b' is not a whole number"),
    ("1 u_drv:X wire:1 10.0", "1 u_drv:X 10.0", "line 13: a resistor has four fields"),
    ("1 u_drv:X wire:1 10.0", "1 u_drv:X wire:1 ten", "line 13: resistance 'ten' is not a number"),
    ("*D_NET wire 3.0", "*D_NET wire 3x.0", "line 4: total '3x.0' is not a number"),
    ("*D_NET wire 3.0", "*D_NET wire", "line 4: a *D_NET line has a net name and a total"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", "line 3: unit *R_UNIT 1 MOHM is not read"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 OHM", "line 2: unit *C_UNIT 1 OHM is not read"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 FF\n*C_UNIT 1 PF", "line 3: *C_UNIT given twice"),
    ("*C_UNIT 1 FF\n", "", "lacks *C_UNIT or *R_UNIT"),
    ("*I u_load:A I", "*I u_load:A", "line 7: a connection has a pin and a direction"),
    ("*I u_load:A I", "*I u_load:A I *Q 1", "line 7: connection attribute *Q 1 is not read"),
    ("*I u_load:A I", "*I u_load:A I *L x", "line 7: *L value 'x' is not a number"),
    ("*I u_load:A I", "*I u_load:A I *D", "line 7: connection attribute *D is not read"),
    ("*I u_load:A I", "*I u_drv:X I", "line 7: pin u_drv:X is connected twice"),
    ("*CONN", "*CONN\n*NAME_MAP", "line 6 is not read: *NAME_MAP"),
    ("*END", "stray words\n*END", "line 15: a resistor has four fields"),
    ("*END", "*END\nstray words", "line 16 is not read: stray words"),
    ("*END", "*L_UNIT 1 HENRY\n*END", "line 15: header line after the first *D_NET"),
    ("*END\n", "", "net wire of line 4 has no *END"),
    ("*D_NET wire 3.0", "*D_NET wire 3.0\n*D_NET other 1.0", "line 5: *D_NET inside net wire of line 4"),
    ("*D_NET wire 3.0\n*CONN", "*CONN", "line 4 is not read: *CONN"),
])
def test_garbled_spef_line_fails_naming_it(old, new, message):
    with pytest.raises(SpefError, match=re.escape(message)):
        parse_spef(SPEF.replace(old, new))


def test_res_missing_node_case_fails_naming_its_line():
    with pytest.raises(SpefError, match="line 27: a resistor has four fields"):
        parse_spef(case("res_missing_node.spef").read_text())


def test_net_total_read_from_spef(tmp_path):
    assert net_total_ff(case("clean3.spef")) == pytest.approx(59.1, rel=1e-12, abs=0)
    # 0.0591 pF by hand is 59.1 fF
    picofarad = written(tmp_path, SPEF.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("wire 3.0", "wire 0.0591"),
                        "pf.spef")
    assert net_total_ff(picofarad) == pytest.approx(59.1, rel=1e-12, abs=0)
    garbled = written(tmp_path, case("clean3.spef").read_text().replace("*D_NET wire 59.1", "*D_NET wire 5x.1"),
                      "garbled.spef")
    with pytest.raises(StaError, match=f"{re.escape(str(garbled))}: SPEF line 16: total '5x.1' is not a number"):
        net_total_ff(garbled)


def test_net_total_of_a_spef_without_one_wire_net(tmp_path):
    other = written(tmp_path, SPEF.replace("*D_NET wire", "*D_NET other"), "other.spef")
    assert net_total_ff(other) is None
    net = SPEF.split("*D_NET")[1]
    twice = written(tmp_path, SPEF + "*D_NET" + net, "twice.spef")
    assert net_total_ff(twice) is None


# spef as a subcircuit

def test_spef_to_subckt_maps_pins_and_units():
    text = spef_to_subckt(SPEF, "net")
    assert "C0 near 0 1e-15" in text
    assert "R1 xwire_1 far 20" in text
    assert spef_to_subckt(SPEF.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"), "net").count("1e-12") == 3


def test_spef_to_subckt_whole_text():
    # 1.0 times 1 fF on each pin and node, 10 and 20 ohm between them
    assert spef_to_subckt(SPEF, "net") == (".subckt net near far\n"
                                           "C0 near 0 1e-15\nC1 xwire_1 0 1e-15\nC2 far 0 1e-15\n"
                                           "R0 near xwire_1 10\nR1 xwire_1 far 20\n.ends\n")
    # 10 and 20 times 2 kOhm
    text = spef_to_subckt(SPEF.replace("*R_UNIT 1 OHM", "*R_UNIT 2 KOHM"), "net")
    assert "R0 near xwire_1 20000\nR1 xwire_1 far 40000\n" in text


def test_spef_to_subckt_of_case():
    # 9.85 and 19.7 fF, 89.6 ohm, as written in clean3.spef
    text = spef_to_subckt(case("clean3.spef").read_text(), "spef")
    assert text.splitlines() == [".subckt spef near far", "C0 near 0 9.85e-15", "C1 xwire_1 0 1.97e-14",
                                 "C2 xwire_2 0 1.97e-14", "C3 far 0 9.85e-15", "R0 near xwire_1 89.6",
                                 "R1 xwire_1 xwire_2 89.6", "R2 xwire_2 far 89.6", ".ends"]


@pytest.mark.parametrize("change", [
    ("2 wire:1 1.0", "2 wire:1"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
    ("1 u_drv:X wire:1 10.0", "1 u_drv:X wire:1 ten"),
    ("*D_NET wire 3.0", "*D_NET wire 3.0\n*D_NET other 1.0"),
    ("2 wire:1 u_load:A 20.0", "2 wire:1 u_load:B 20.0"),
    ("*END", "stray words\n*END"),
])
def test_garbled_spef_fails(change):
    with pytest.raises(SpefError):
        spef_to_subckt(SPEF.replace(*change), "net")


@pytest.mark.parametrize("old, new, message", [
    ("*END", "*END\n*D_NET other 1.0\n*CAP\n1 x:1 1.0\n*RES\n1 x:1 x:2 1.0\n*END", "one *D_NET"),
    ("*RES\n1 u_drv:X wire:1 10.0\n2 wire:1 u_load:A 20.0\n", "", "one *D_NET"),
    ("3 u_load:A 1.0", "3 u_load:A 1.0\n4 wire:2 1.0", "do not join"),
    ("2 wire:1 u_load:A 20.0", "2 wire:1 wire_1 1.0\n3 wire_1 u_load:A 20.0", "collide"),
])
def test_spef_that_is_no_ladder_fails(old, new, message):
    with pytest.raises(SpefError, match=re.escape(message)):
        spef_to_subckt(SPEF.replace(old, new), "net")


def test_paths_with_a_space_are_read(liberty, netlist, tmp_path, monkeypatch):
    # a clone whose path has a space: the script, the netlist, the SPEF and the work folder
    spaced = tmp_path / "clone with space"
    spaced.mkdir()
    for source in (readers.SCRIPT, netlist, case("clean3.spef")):
        shutil.copy(source, spaced / source.name)
    monkeypatch.setattr(readers, "SCRIPT", spaced / readers.SCRIPT.name)
    result = sta_read([spaced / "clean3.spef"], liberty, tmp_path / "work folder", spaced / netlist.name)
    assert result.messages == [] and result.annotated == {spaced / "clean3.spef": True}


def test_sg13g2_spef_is_read_behind_its_own_cells(tmp_path):
    # a SPEF written for SG13G2 names sg13g2_buf_4 and sg13g2_inv_2, which the kit's typ Liberty holds
    model = {"kit": "ihp-sg13g2", "corner": "typ", "layer": "Metal1", "width_um": 0.16, "cell_length_um": 200.0,
             "run": "test", "c_end_f": 0.0, "cell": {"r1": 0.6875, "l1": 0.6e-12, "c1": 79.7e-18},
             "claims": {form: claim.record() for form, claim in claims.DEFAULT.items()},
             "validity": propagation.validity(16.0e9, 90.4, 7.2e-15)}
    chosen = kits.resolve("ihp-sg13g2")
    spef = writers.write_spef(tmp_path / "w.spef", model, 400.0, "today", chosen.wire_cells)
    assert "*I u_drv:X O *D sg13g2_buf_4" in spef.read_text() and "*I u_load:A I *D sg13g2_inv_2" in spef.read_text()
    liberty = chosen.liberty("typ")
    result = sta_read([spef], liberty, tmp_path / "work", chosen.wire_netlist)
    assert result.messages == [] and result.annotated == {spef: True} and result.message_count == 0

    # the sky130A netlist names cells that the SG13G2 Liberty lacks
    with pytest.raises(readers.StaError):
        sta_read([spef], liberty, tmp_path / "wrong", kits.resolve("sky130A").wire_netlist)


def test_missing_netlist_and_cells_of_a_wrong_kit_fail(liberty, tmp_path):
    with pytest.raises(readers.StaError, match="netlist missing: .*absent.v"):
        sta_read([case("clean3.spef")], liberty, tmp_path, tmp_path / "absent.v")
    with pytest.raises(stack.KitError, match="nokit"):
        kits.resolve("nokit").wire_cells

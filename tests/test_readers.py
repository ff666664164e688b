from pathlib import Path

import pytest

from zirc import stack, tools
from zirc.readers import StaError, StaResult, log_messages, net_total_ff, sta_read, wire_annotated

CASES = Path(__file__).parent / "cases" / "readers"
WARNING = "Warning 1647: conn.spef line 19, pin u_load:Z not found."
ERROR = "Error: 1670 bad.spef line 27, syntax error"


@pytest.fixture(scope="module")
def liberty():
    return stack.kit("sky130A").liberty("tt")


def case(name):
    return CASES / name


def test_clean_spef_reads_annotated(liberty, tmp_path):
    spef = case("clean3.spef")
    result = sta_read([spef], liberty, tmp_path)
    assert result.messages == []
    assert result.annotated == {spef: True}
    assert result.message_count == 0
    assert result.logs[spef].parent == tmp_path


def test_res_line_missing_node_fails(liberty, tmp_path):
    with pytest.raises(StaError, match="syntax error"):
        sta_read([case("res_missing_node.spef")], liberty, tmp_path)


def test_wrong_conn_pin_is_a_message(liberty, tmp_path):
    spef = case("conn_wrong_pin.spef")
    result = sta_read([spef], liberty, tmp_path)
    assert len(result.messages) == 1
    assert "pin u_load:Z not found" in result.messages[0]
    assert result.message_count == 1


def test_open_ladder_is_unannotated(liberty, tmp_path):
    # OpenSTA prints no message for a ladder that stops short of the load pin
    spef = case("open_ladder.spef")
    result = sta_read([spef], liberty, tmp_path)
    assert result.messages == []
    assert result.annotated == {spef: False}
    assert result.message_count == 1


def test_total_mismatch_is_unannotated(liberty, tmp_path):
    spef = case("total_mismatch.spef")
    result = sta_read([spef], liberty, tmp_path)
    assert result.messages == []
    assert result.annotated == {spef: False}


def test_each_spef_judged_alone(liberty, tmp_path):
    clean, open_ladder = case("clean3.spef"), case("open_ladder.spef")
    for order in ([clean, open_ladder], [open_ladder, clean]):
        result = sta_read(order, liberty, tmp_path / order[0].stem)
        assert result.annotated == {clean: True, open_ladder: False}
        assert result.message_count == 1


def test_missing_spef_raises(liberty, tmp_path):
    with pytest.raises(StaError, match="SPEF file missing"):
        sta_read([tmp_path / "absent.spef"], liberty, tmp_path)


def test_no_spef_raises(liberty, tmp_path):
    with pytest.raises(StaError, match="no SPEF"):
        sta_read([], liberty, tmp_path)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(StaError, match="Liberty file missing"):
        sta_read([case("clean3.spef")], tmp_path / "absent.lib", tmp_path)


def test_missing_sta_raises(liberty, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.SetupError, match="sta is not on PATH"):
        sta_read([case("clean3.spef")], liberty, tmp_path)


def test_unknown_kit_raises():
    with pytest.raises(stack.KitError):
        stack.kit("nokit")


def test_log_messages_in_both_orders():
    clean = case("clean.log").read_text()
    assert log_messages(clean) == []
    assert log_messages(f"{WARNING}\n{clean}{ERROR}\n") == [WARNING, ERROR]
    assert log_messages(f"{ERROR}\n{clean}{WARNING}\n") == [ERROR, WARNING]
    assert log_messages("Warnings: none\nwarning 1\nErrorless\n") == []


def test_warning_counts_in_result():
    result = StaResult(messages=log_messages(f"{WARNING}\n"), annotated={Path("a"): True})
    assert result.message_count == 1


def test_clean_log_annotated():
    assert wire_annotated(case("clean.log").read_text(), 59.1)
    assert not wire_annotated(case("open_ladder.log").read_text(), 59.1)


def test_wire_cap_limit():
    # the log reports 59.100002 fF; the limit is 0.1 % of the SPEF total
    text = case("clean.log").read_text()
    assert wire_annotated(text, 59.100002 / 1.00099)
    assert not wire_annotated(text, 59.100002 / 1.00101)
    assert wire_annotated(text, 59.100002 / 0.99901)
    assert not wire_annotated(text, 59.100002 / 0.99899)
    assert not wire_annotated(text, 59.1 * 2)
    assert not wire_annotated(text, 59.1 / 1000)
    assert not wire_annotated(text, None)


def test_log_without_report_raises():
    with pytest.raises(StaError, match="'Found' lines"):
        wire_annotated("Warning 1: something\n", 59.1)
    text = case("clean.log").read_text()
    with pytest.raises(StaError, match="report_net"):
        wire_annotated(text.split("Net wire")[0], 59.1)


def test_unparsed_report_raises():
    text = case("clean.log").read_text()
    with pytest.raises(StaError, match="lists 2 drivers"):
        wire_annotated(text.replace("Found 2 unannotated", "Found 3 unannotated"), 59.1)
    with pytest.raises(StaError, match="unparsed report_net"):
        wire_annotated(text.replace("0.059100002", "0.0591e0"), 59.1)


def test_net_total_read_from_spef(tmp_path):
    assert net_total_ff(case("clean3.spef")) == 59.1
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(case("clean3.spef").read_text().replace("*D_NET wire 59.1", "*D_NET wire 5x.1"))
    with pytest.raises(StaError, match="unparsed"):
        net_total_ff(garbled)

import math
from pathlib import Path

import pytest

from zirc import decks, tools
from zirc.decks import DeckError

CASES = Path(__file__).parent / "cases" / "decks"
OMEGA = 2 * math.pi * decks.HIGHEST_FREQUENCY_HZ
R_PER_UM = 0.5
C_PER_UM = 0.2e-15


def rc_length(asked):
    # an rc line has |gamma| = sqrt(omega R' C'), and the rule asks for 10 |gamma| l sections
    return asked / (10 * math.sqrt(OMEGA * R_PER_UM * C_PER_UM))


def ladder_chain(text):
    # series elements from near to far as (resistance, node after it), and ground capacitance by node
    series, caps = {}, {}
    for line in text.splitlines()[1:-1]:
        name, left, right, value = line.split()
        if name[0] in "RL":
            series[left] = (float(value) if name[0] == "R" else 0.0, right)
        elif right == "0":
            caps[left] = caps.get(left, 0.0) + float(value)
    chain, node = [], "near"
    while node != "far":
        resistance, node = series.pop(node)
        chain.append((resistance, node))
    assert not series
    return chain, caps


def totals(text, prefix):
    return sum(float(line.split()[3]) for line in text.splitlines()[1:-1]
               if line.startswith(prefix) and line[len(prefix)].isdigit())


def test_section_count_floor_for_short_wire():
    assert decks.section_count(R_PER_UM, C_PER_UM, 0.5e-12, 10.0) == decks.FLOOR_SECTIONS == 100


@pytest.mark.parametrize("asked, sections", [(99.5, 100), (100.0, 100), (100.5, 101)])
def test_section_count_just_past_the_floor(asked, sections):
    assert decks.section_count(R_PER_UM, C_PER_UM, 0.0, rc_length(asked)) == sections


def test_section_count_hand_point():
    assert decks.section_count(R_PER_UM, C_PER_UM, 0.0, rc_length(1000.5)) == 1001


def test_section_count_cap():
    assert decks.section_count(R_PER_UM, C_PER_UM, 0.0, rc_length(3999.5)) == decks.CAP_SECTIONS == 4000
    with pytest.raises(DeckError, match="4001 sections, more than the cap"):
        decks.section_count(R_PER_UM, C_PER_UM, 0.0, rc_length(4000.5))


@pytest.mark.parametrize("values", [
    (0.0, C_PER_UM, 0.0, 100.0),
    (R_PER_UM, -C_PER_UM, 0.0, 100.0),
    (R_PER_UM, C_PER_UM, -1e-12, 100.0),
    (R_PER_UM, C_PER_UM, 0.0, 0.0),
])
def test_section_count_rejects_bad_values(values):
    with pytest.raises(DeckError):
        decks.section_count(*values)


def test_render_fills_every_placeholder():
    text = decks.render("dc_resistance.sp", wire="wire.sp", subckt="wire")
    assert ".include wire.sp" in text
    assert "X1 near far wire" in text
    assert "{" not in text


def test_render_missing_value_fails():
    with pytest.raises(DeckError, match="takes"):
        decks.render("dc_resistance.sp", wire="wire.sp")


def test_render_extra_value_fails():
    with pytest.raises(DeckError, match="takes"):
        decks.render("dc_resistance.sp", wire="wire.sp", subckt="wire", rise="1p")


def test_render_unknown_template_fails():
    with pytest.raises(DeckError, match="no deck template"):
        decks.render("nodeck.sp")


@pytest.mark.parametrize("sections, values", [
    (4, dict(r=-100.0, l=0.0, c=1e-13)),
    (4, dict(r=100.0, l=0.0, c=math.nan)),
    (4, dict(r=100.0, l=-1e-10, c=1e-13)),
    (4, dict(r=100.0, l=0.0, c=1e-13, c_end=-1e-15)),
    (0, dict(r=100.0, l=0.0, c=1e-13)),
    (4, dict(r=100.0, l=0.0, c=1e-13, r2=400.0)),
    (4, dict(r=100.0, l=0.0, c=1e-13, l2=1e-10)),
    (4, dict(r=100.0, l=0.0, c=1e-13, c2=1e-13)),
    (4, dict(r=100.0, l=0.0, c=1e-13, r2=math.nan, l2=1e-10)),
    (4, dict(r=100.0, l=0.0, c=1e-13, c2=1e-13, g2=math.inf)),
])
def test_pi_ladder_rejects_bad_values(sections, values):
    with pytest.raises(DeckError, match="bad values"):
        decks.pi_ladder("bad", sections, **values)


def test_pi_ladder_elmore_is_half_rc_plus_end():
    r, l, c, c_end = 400.0, 0.4e-9, 200e-15, 20e-15
    text = decks.pi_ladder("wire", 8, r, l, c, c_end=c_end)
    chain, caps = ladder_chain(text)

    # sum of each resistor times the capacitance downstream of it
    elmore = 0.0
    for index, (resistance, _) in enumerate(chain):
        elmore += resistance * sum(caps.get(node, 0.0) for _, node in chain[index:])

    # 400 ohm x 200 fF / 2 = 40 ps, 400 ohm x 10 fF = 4 ps
    assert elmore == pytest.approx(44e-12, rel=1e-12, abs=0)
    assert sum(resistance for resistance, _ in chain) == pytest.approx(r, rel=1e-12, abs=0)
    assert sum(caps.values()) == pytest.approx(c + c_end, rel=1e-12, abs=0)
    assert totals(text, "L") == pytest.approx(l, rel=1e-12, abs=0)


def test_pi_ladder_type_one_totals():
    text = decks.pi_ladder("wire", 5, 300.0, 0.3e-9, 150e-15, c_end=10e-15,
                           r2=1200.0, l2=2e-9, c2=400e-15, g2=3e-3)
    assert totals(text, "R") == pytest.approx(300.0, rel=1e-12, abs=0)
    assert totals(text, "Rb") == pytest.approx(1200.0, rel=1e-12, abs=0)
    assert totals(text, "Lb") == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert totals(text, "C") == pytest.approx(150e-15, rel=1e-12, abs=0)
    assert totals(text, "Cq") == pytest.approx(400e-15, rel=1e-12, abs=0)
    assert totals(text, "Ce") == pytest.approx(10e-15, rel=1e-12, abs=0)
    conductance = sum(1 / float(line.split()[3]) for line in text.splitlines() if line.startswith("Rq"))
    assert conductance == pytest.approx(3e-3, rel=1e-12, abs=0)


def test_run_reads_a_clean_deck(tmp_path):
    text, _ = decks.run("* clean divider\nV1 top 0 DC 1\nR1 top mid 3k\nR2 mid 0 1k\n"
                        ".tran 1p 10p\n.meas tran mid FIND v(mid) AT=5p\n.end\n", tmp_path, "clean")
    assert decks.measures(text, ["mid"])["mid"] == pytest.approx(0.25, rel=1e-9, abs=0)


def test_run_fails_on_ngspice_error(tmp_path):
    with pytest.raises(DeckError):
        decks.run("* broken deck\nV1 top 0 DC 1\nQ7 top mid\n.op\n.end\n", tmp_path, "broken")


def test_run_fails_on_failed_measure(tmp_path):
    # the trigger level of 2 V is above the 1 V ramp
    with pytest.raises(DeckError, match="out of interval"):
        decks.run((CASES / "failed_measure.sp").read_text(), tmp_path, "failed_measure")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.SetupError, match="ngspice is not on PATH"):
        decks.run("* clean\nR1 a 0 1\n.op\n.end\n", tmp_path, "clean")


def test_measures_reads_a_passed_measure():
    log = (CASES / "failed_measure.log").read_text()
    assert decks.measures(log, ["ok"]) == {"ok": pytest.approx(9.975246e-11, rel=1e-12, abs=0)}


def test_measures_missing_name_fails():
    log = (CASES / "failed_measure.log").read_text()
    with pytest.raises(DeckError, match="missing from the ngspice log: delay"):
        decks.measures(log, ["ok", "delay"])


def test_measures_garbled_value_fails():
    with pytest.raises(DeckError, match="unreadable measure"):
        decks.measures("delay               =  1.2.5e-10 targ=  2e-10 trig=  1e-11\n", ["delay"])


def test_read_raw_operating_point():
    plots = decks.read_raw(CASES / "divider_op.raw")
    point = plots["Operating Point"]
    assert point["v(top)"][0] == pytest.approx(1.0, rel=1e-12, abs=0)
    assert point["v(mid)"][0] == pytest.approx(0.25, rel=1e-12, abs=0)
    assert point["i(v1)"][0] == pytest.approx(-0.25e-3, rel=1e-12, abs=0)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(DeckError, match="no raw file"):
        decks.read_raw(tmp_path / "absent.raw")


def test_read_raw_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(DeckError, match="no raw file"):
        decks.read_raw(tmp_path / "empty.raw")


def raw_cut(tmp_path, keep):
    data = (CASES / "divider_op.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:keep(data)])
    return path


def test_read_raw_cut_at_a_value_fails(tmp_path):
    path = raw_cut(tmp_path, lambda data: len(data) - 8)
    with pytest.raises(DeckError, match="cut short"):
        decks.read_raw(path)


def test_read_raw_cut_inside_a_value_fails(tmp_path):
    path = raw_cut(tmp_path, lambda data: len(data) - 3)
    with pytest.raises(DeckError, match="cut short"):
        decks.read_raw(path)


def test_read_raw_cut_in_the_header_fails(tmp_path):
    path = raw_cut(tmp_path, lambda data: data.index(b"Variables:"))
    with pytest.raises(DeckError):
        decks.read_raw(path)


def test_ramps_and_band_follow_the_grids():
    from zirc import field, measure
    assert decks.FASTEST_RAMP_S == min(point.ramp_s for point in measure.POINTS)
    assert decks.PROOF_RAMP_S == min(point.ramp_s for point in measure.GRID)
    assert math.isclose(field.NETWORK_TOP_HZ, decks.HIGHEST_FREQUENCY_HZ, rel_tol=1e-12)
    assert math.isclose(measure.BAND[-1], 35e9, rel_tol=1e-12) and measure.BAND[-2] < measure.BAND[-1]
    assert list(measure.BAND[:-1]) == list(measure.SWEEP)


def test_section_count_ramp_rule_by_hand():
    # at 35 GHz the gamma count exceeds both ramp counts, so the ramp rule is shown at a low frequency:
    # a tenth of the default 8 ps ramp per section gives l sqrt(R'C' 10 / 8 ps) sections
    r_per_um, c_per_um, length = 1000.0, 1e-15, 1000.0
    by_ramp = length * math.sqrt(r_per_um * c_per_um * 10 / 8e-12)
    assert decks.section_count(r_per_um, c_per_um, 0.0, length, frequency_hz=1e6) == math.ceil(by_ramp) == 1119
    # and a tenth of an LC section delay: 10 l sqrt(L'C') / 8 ps
    l_per_um, length = 1e-12, 40000.0
    by_lc = 10 * length * math.sqrt(l_per_um * c_per_um) / 8e-12
    assert decks.section_count(1e-6, c_per_um, l_per_um, length, frequency_hz=1e6) == math.ceil(by_lc) == 1582

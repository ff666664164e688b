import pytest

from zirc import decks, measure


def tran_cards(deck):
    # point name above each tran
    cards, name = {}, None
    for line in deck.read_text().splitlines():
        if line.startswith("* "):
            name = line[2:]
        elif line.startswith("tran "):
            step, stop, _, most = (float(value) for value in line.split()[1:])
            cards[name] = (step, stop, most)
    return cards


def test_step_check_steps_at_a_tenth_of_the_grid(tmp_path):
    (tmp_path / "wire.sp").write_text(".subckt lump near far\nR1 near far 500\nC1 far 0 50f\n.ends\n")
    held = measure.grid("wire.sp", "lump", tmp_path, 500.0, 50e-15, 0.0, measure.POINTS)
    measure.step_check("wire.sp", "lump", tmp_path, 500.0, 50e-15, 0.0, held)

    grid, check = tran_cards(tmp_path / "grid.sp"), tran_cards(tmp_path / "step_check.sp")
    assert len(grid) == len(measure.POINTS)
    assert list(check) == list(measure.STEP_CHECK_POINTS)
    # each card value has six significant digits
    for name, (step, stop, most) in check.items():
        grid_step, grid_stop, grid_most = grid[name]
        assert stop == pytest.approx(grid_stop, rel=1e-5, abs=0)
        assert step == pytest.approx(grid_step / 10, rel=2e-5, abs=0)
        assert most == pytest.approx(grid_most / 10, rel=2e-5, abs=0)


def test_step_check_finds_the_grid_step_error_of_a_ringing_ladder(tmp_path):
    # six L C sections of 122 ohm and 24.5 ps of flight in all, whose far end overshoots to 1.53 V under the
    # 50 ohm source and 10 ps ramp
    sections, r, l, c = 6, 1.0, 3e-9, 200e-15
    (tmp_path / "ladder.sp").write_text(decks.pi_ladder("ladder", sections, r, l, c))
    points = [measure.point(name) for name in measure.STEP_CHECK_POINTS]
    held = measure.grid("ladder.sp", "ladder", tmp_path, r, c, l, points)
    rows = {(row[0], row[1]): row[2:] for row in measure.step_check("ladder.sp", "ladder", tmp_path, r, c, l, held)}

    # 0.0131 ps measured, where the log gives this slew to 1e-6 ps
    kind, error = rows["rs50_tr10_cl1", "slew"]
    assert kind == "ps" and error > 0.005

    # grid at the check's own step
    finer = measure.grid("ladder.sp", "ladder", tmp_path, r, c, l, points, "grid_finer",
                         measure.STEP_CHECK_DIVISIONS)
    rows = measure.step_check("ladder.sp", "ladder", tmp_path, r, c, l, finer)
    assert [row[3] for row in rows] == [0.0] * 2 * len(points)

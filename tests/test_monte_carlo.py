# ------------------------------------------------------------------
# test_monte_carlo.py   reading the 300-sample runs back
# ------------------------------------------------------------------

import pytest

from aloft_cells.analysis import monte_carlo as mc


def logs(folder, corner, values, figure="vos_mv"):
    for sample, value in enumerate(values, 1):
        path = folder / f"{corner}_sample_{sample}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"Doing analysis\n{figure} = {value}\nNote: done\n")
    return folder


def test_samples_are_read_in_seed_order(tmp_path):
    folder = logs(tmp_path, "slow_hot", [0.5, -1.25, 2.0])
    assert mc.read_samples(folder, "slow_hot", "vos_mv", 3) == [0.5, -1.25, 2.0]


def test_a_missing_sample_fails(tmp_path):
    folder = logs(tmp_path, "tt", [0.5, -1.25])
    with pytest.raises(mc.SampleError):
        mc.read_samples(folder, "tt", "vos_mv", 3)


@pytest.mark.parametrize("text", ["vos_mv = 1.0\nvos_mv = 2.0\n", "no figure here\n", "vos_mv = 1.o\n"])
def test_a_garbled_log_fails(tmp_path, text):
    path = tmp_path / "tt_sample_1"
    path.mkdir()
    (path / "run.log").write_text(text)
    with pytest.raises(mc.SampleError):
        mc.read_samples(tmp_path, "tt", "vos_mv", 1)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0]])
def test_spread_in_either_order(values):
    centre, width, least, largest = mc.spread(values)
    assert (centre, least, largest) == (2.0, 1.0, 3.0) and width == pytest.approx(1.0)


def test_too_few_samples_fail():
    with pytest.raises(mc.SampleError):
        mc.spread([1.0])


def test_every_row_names_a_known_config():
    assert {row.config for row in mc.ROWS} == {"driver", "primitives"}
    assert {row.corner for row in mc.ROWS if row.bench == "offset"} == {"tt", "slow_hot"}


def test_table_puts_the_schematic_beside_the_layout():
    rows = {row.name: row for row in mc.ROWS}
    text = mc.table([(rows["offset"], (0.1, 0.5, -1.2, 1.4), (0.2, 0.6, -0.9, 1.4), (0.0, 0.49, -1.4, 1.5)),
                     (rows["mirror_ratio"], (4.97, 0.06, 4.8, 5.1), (4.96, 0.07, 4.8, 5.0), None)])
    assert "0.1, 0.5, -1.2 to 1.4" in text and "0, 0.49, -1.4 to 1.5" in text
    assert text.count("     - —") == 1


def test_only_driver_rows_have_a_schematic_run():
    assert {row.config for row in mc.ROWS if row.schematic} == {"driver"}

"""Tests of the reader of the plot script, on a small sign-off run folder."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "plots_run"
CONFIGURATION = CASES / "plots_configuration.toml"
READ = {"tt": 2.67, "ss_cold": 4.18, "ff_hot": 2.07, "sf_cold": 3.73, "fs_hot": 3.3}
WRITE = {"tt": 1.31, "ss_cold": 1.99, "ff_hot": 1.03, "sf_cold": 1.73, "fs_hot": 1.7}
MODEL = {"tt": 2.55, "ss_cold": 4.02, "ff_hot": 1.96, "sf_cold": 3.61, "fs_hot": 3.12}
CHAIN = {"tt": 3.1, "ss_cold": 5.2, "ff_hot": 2.4, "sf_cold": 4.7, "fs_hot": 4.05}


@pytest.fixture
def rows():
    return plots.rows(CONFIGURATION)


@pytest.fixture
def run(tmp_path):
    """A copy of the run folder that a test may change."""
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_rows_through_the_included_limits(rows):
    assert rows["read_req_to_ack"]["figure"] == "pattern.read_ack_ns"
    assert plots.limit(rows, "pattern.read_ack_ns") == (5.0, "max")
    assert plots.limit(rows, "pattern.write_ack_ns") == (4.0, "max")
    assert plots.limit(rows, "pattern.read_energy_pj") == (5.0, "max")
    assert plots.limit(rows, "read_path.split_mv") == (120.0, "min")


def test_each_figure_at_its_corner(rows):
    figures = plots.gather(RUN, rows)
    for corner in plots.CORNERS:
        assert figures["timing"][corner] == pytest.approx(
            {"read": READ[corner], "write": WRITE[corner], "model": MODEL[corner], "chain": CHAIN[corner]})
    assert figures["energy"] == pytest.approx({"core": 5.5, "array": 0.004, "sense": 2.71, "io": 1.88})
    assert figures["energy_total"] == pytest.approx(10.094)
    assert figures["split"] == {"tt": [1700.0, 1760.0, 1820.0], "ss_cold": [1550.0, 1600.0, 1650.0]}
    assert figures["offset"] == [-12.5, 3.25, 9.0]
    assert (figures["read_limit"], figures["write_limit"]) == (5.0, 4.0)
    assert (figures["energy_limit"], figures["split_limit"]) == (5.0, 120.0)


def test_worst_of_a_row_in_both_orders(rows, run):
    # ss_cold has two lines of read_req_to_ack, and the row takes the larger.
    table = run / "spec" / "values.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    figures = plots.gather(run, rows)
    assert figures["timing"]["ss_cold"]["read"] == pytest.approx(4.18)
    assert {corner: figures["timing"][corner]["write"] for corner in plots.CORNERS} == pytest.approx(WRITE)


def test_samples_in_sample_order(rows, run):
    # Sample 10 comes after sample 9, not after sample 1.
    folder = run / "spec" / "sense_offset"
    for number in range(4, 11):
        shutil.copytree(folder / "tt_sample_3", folder / f"tt_sample_{number}")
    replace(folder / "tt_sample_10" / "run.log", "offset_mv = 9.0", "offset_mv = 4.0")
    offset = plots.gather(run, rows)["offset"]
    assert offset[:3] == [-12.5, 3.25, 9.0] and offset[-1] == 4.0 and len(offset) == 10


def test_samples_of_their_own_corner_only(rows, run):
    folder = run / "spec" / "read_path"
    shutil.copytree(folder / "tt_sample_1", folder / "tt_vdd_1.62_sample_1")
    assert plots.gather(run, rows)["split"]["tt"] == [1700.0, 1760.0, 1820.0]


def test_deck_figures_with_the_post_script_in_place():
    found = plots.printed(CASES / "plots_logs" / "deck")
    assert [text for text, _ in found["errors"]] == ["0"]
    assert [text for text, _ in found["first_read_ns"]] == ["4.0400000000e+00"]
    assert [text for text, _ in found["sae_rise"]] == ["1.2500000000e-09"]


def test_command_figures_from_its_own_log_alone():
    found = plots.printed(CASES / "plots_logs" / "command")
    assert [text for text, _ in found["read_ack_ns"]] == ["2.550000"]
    assert "stage_sense_ns" not in found


def test_missing_model_figures_named(rows, run):
    (run / "spec" / "model" / "ff_hot" / "command.log").unlink()
    with pytest.raises(plots.PlotError) as error:
        plots.gather(run, rows)
    assert "model.read_ack_ns at ff_hot" in str(error.value)
    assert "model.chain_read_ack_ns at ff_hot" in str(error.value)
    assert "at tt" not in str(error.value)


def test_missing_row_line_named(rows, run):
    replace(run / "spec" / "values.csv", "write_req_to_ack,fs_hot,1.7,ns,layout\n", "")
    with pytest.raises(plots.PlotError, match="pattern.write_ack_ns at fs_hot: no line of row write_req_to_ack"):
        plots.gather(run, rows)


def test_missing_energy_part_named(rows, run):
    replace(run / "spec" / "pattern" / "tt" / "command.log", "energy_sense_pj = 2.710000\n", "")
    with pytest.raises(plots.PlotError, match="pattern.energy_sense_pj at tt: 0 lines"):
        plots.gather(run, rows)


def test_missing_samples_named(rows, run):
    shutil.rmtree(run / "spec" / "sense_offset")
    with pytest.raises(plots.PlotError, match="sense_offset.offset_mv at tt: 0 samples"):
        plots.gather(run, rows)


def test_sample_without_its_figure_named(rows, run):
    replace(run / "spec" / "read_path" / "ss_cold_sample_2" / "run.log", "split_mv =", "echo")
    with pytest.raises(plots.PlotError, match="read_path.split_mv at ss_cold: 0 lines"):
        plots.gather(run, rows)


def test_figure_printed_twice_fails(rows, run):
    log = run / "spec" / "model" / "sf_cold" / "command.log"
    log.write_text(log.read_text() + "read_ack_ns = 3.700000\n")
    with pytest.raises(plots.PlotError, match="model.read_ack_ns at sf_cold: 2 lines"):
        plots.gather(run, rows)


def test_garbled_log_line_fails(rows, run):
    replace(run / "spec" / "model" / "ff_hot" / "command.log", "read_ack_ns = 1.960000", "read_ack_ns = 1.96O000")
    with pytest.raises(plots.PlotError, match="command.log:2: unreadable value '1.96O000'"):
        plots.gather(run, rows)


def test_failed_measure_fails(rows, run):
    replace(run / "spec" / "read_path" / "tt_sample_2" / "run.log", "split_mv = 1.7600000000e+03", "split_mv = failed")
    with pytest.raises(plots.PlotError, match="unreadable value 'failed'"):
        plots.gather(run, rows)


def test_garbled_values_line_fails(rows, run):
    replace(run / "spec" / "values.csv", "read_req_to_ack,ff_hot,2.07,", "read_req_to_ack,ff_hot,2.0.7,")
    with pytest.raises(plots.PlotError, match="values.csv:5: unreadable value '2.0.7'"):
        plots.gather(run, rows)


def test_energy_parts_of_another_run_fail(rows, run):
    replace(run / "spec" / "pattern" / "tt" / "command.log", "energy_core_pj = 5.500000", "energy_core_pj = 4.500000")
    with pytest.raises(plots.PlotError, match="add up to 9.094 pJ"):
        plots.gather(run, rows)


def test_main_fails_and_draws_nothing(run, tmp_path, capsys):
    shutil.rmtree(run / "spec" / "model")
    out = tmp_path / "pictures"
    assert plots.main([str(run), str(out), "--configuration", str(CONFIGURATION)]) == 1
    assert "model.chain_read_ack_ns at fs_hot" in capsys.readouterr().err
    assert not out.exists()


def test_main_without_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), str(tmp_path), "--configuration", str(CONFIGURATION)]) == 1
    assert "no such run folder" in capsys.readouterr().err

import pytest

from leoslope.timing import SWEEP_NANOAMPS
from tools import figures


def write_inl(path, rows=figures.INL_ROWS, header="current_na,deviation_pct"):
    lines = [header] + [f"{current},{0.001 * current * (100 - current):.6g}" for current in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_run_folder_follows_signoff_sim():
    folder = figures.run_folder("build/figures", "gain_sweep", "slow")
    assert folder == "build/figures/gain_sweep_slow/spec/gain_sweep/slow"


def test_log_figures_are_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_3na_signed_pct = 0.125221\n\ngain_error_3na_pct = 0.125221\nresidue_na = -2.5e-1\n")
    assert figures.read_log(str(path)) == {"gain_3na_signed_pct": 0.125221, "gain_error_3na_pct": 0.125221,
                                           "residue_na": -0.25}


def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_log(str(tmp_path / "post.log"))


@pytest.mark.parametrize("line", ["gain_3na_signed_pct = 0.12x", "gain_3na_signed_pct = nan",
                                  "timing: no rise through 1.65", "gain_3na_signed_pct ="])
def test_garbled_log_line_fails(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text(f"gain_10na_signed_pct = 0.12\n{line}\n")
    with pytest.raises(figures.FigureError):
        figures.read_log(str(path))


def test_sweep_errors_keep_the_sign_and_the_current_order(tmp_path):
    path = tmp_path / "post.log"
    lines = [f"gain_{nanoamps}na_signed_pct = {(-1) ** index * index}" for index, nanoamps in enumerate(SWEEP_NANOAMPS)]
    path.write_text("\n".join(reversed(lines)) + "\n")
    assert figures.sweep_errors(str(path)) == [(-1) ** index * index for index in range(len(SWEEP_NANOAMPS))]


def test_sweep_without_one_current_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("".join(f"gain_{nanoamps}na_signed_pct = 0.1\n" for nanoamps in SWEEP_NANOAMPS[1:]))
    with pytest.raises(figures.FigureError):
        figures.sweep_errors(str(path))


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "loop_1na.txt"
    path.write_text(" frequency gain phase\n 1e-2 63.4 -0.05\n 1e-1 63.3 -0.5\n 1e0 62.0 -5.0\n")
    scale, columns = figures.read_columns(str(path), ("phase", "gain"))
    assert scale == [1e-2, 1e-1, 1.0]
    assert columns["gain"] == [63.4, 63.3, 62.0]
    assert columns["phase"] == [-0.05, -0.5, -5.0]


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time bias\n 0 0\n 1e-5 0.1\n 2e-5 0.2\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(path), ("v(cmp)",))


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(tmp_path / "startup.txt"), ("bias",))


def test_garbled_columns_line_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time bias\n 0 0\n 1e-5 0.1x\n 2e-5 0.2\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(path), ("bias",))


def test_scale_that_runs_backwards_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time bias\n 0 0\n 2e-5 0.1\n 1e-5 0.2\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(path), ("bias",))


def test_inl_is_read(tmp_path):
    path = tmp_path / "inl.csv"
    write_inl(path)
    currents, deviations = figures.read_inl(str(path))
    assert currents[0] == 0 and currents[-1] == 100
    assert deviations[50] == pytest.approx(2.5)


def test_missing_inl_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_inl(str(tmp_path / "inl.csv"))


def test_inl_with_another_header_fails(tmp_path):
    path = tmp_path / "inl.csv"
    write_inl(path, header="deviation_pct,current_na")
    with pytest.raises(figures.FigureError):
        figures.read_inl(str(path))


def test_truncated_inl_fails(tmp_path):
    path = tmp_path / "inl.csv"
    write_inl(path, rows=60)
    with pytest.raises(figures.FigureError):
        figures.read_inl(str(path))


@pytest.mark.parametrize("line", ["50,0.0x", "50", "50,0.1,0.2", "50,inf", "49,0.1"])
def test_garbled_inl_line_fails(tmp_path, line):
    path = tmp_path / "inl.csv"
    write_inl(path)
    lines = path.read_text().splitlines()
    lines[51] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError):
        figures.read_inl(str(path))


def test_plot_without_its_runs_fails(tmp_path):
    assert figures.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out"), "inl"]) == 1
    assert not (tmp_path / "out" / "inl.png").exists()


def write_resistance_run(folder, table=None, log="pm_open_deg = 63.1415\ncrossover_open_khz = 13.3419\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if table is None:
        table = (" resistance pm_1na_deg pm_750na_deg crossover_1na_khz crossover_750na_khz\n"
                 " 2e2 76.87 84.77 0.823 2.776\n 2e3 80.65 85.47 0.977 3.243\n 1e6 77.40 79.30 12.34 13.60\n")
    (folder / "loop_resistance.txt").write_text(table)
    if log is not None:
        (folder / "pin_open.log").write_text(log)


def test_resistance_margins_are_read(tmp_path):
    write_resistance_run(tmp_path)
    resistances, columns, open_margin = figures.resistance_margins(str(tmp_path))
    assert resistances == [200, 2000, 1e6]
    assert columns["pm_1na_deg"] == [76.87, 80.65, 77.40]
    assert columns["pm_750na_deg"] == [84.77, 85.47, 79.30]
    assert open_margin == 63.1415


def test_resistance_margins_without_the_open_pin_fail(tmp_path):
    write_resistance_run(tmp_path, log=None)
    with pytest.raises(figures.FigureError):
        figures.resistance_margins(str(tmp_path))
    write_resistance_run(tmp_path, log="crossover_open_khz = 13.3419\n")
    with pytest.raises(figures.FigureError):
        figures.resistance_margins(str(tmp_path))


@pytest.mark.parametrize("table", [
    " resistance pm_1na_deg crossover_1na_khz\n 2e2 76.87 0.823\n 2e3 80.65 0.977\n",
    " resistance pm_1na_deg pm_750na_deg\n 2e2 76.87 84.77\n 2e3 80.65 85.4x\n",
    " resistance pm_1na_deg pm_750na_deg\n 2e3 80.65 85.47\n 2e2 76.87 84.77\n",
    " resistance pm_1na_deg pm_750na_deg\n 0 76.87 84.77\n 2e3 80.65 85.47\n",
])
def test_garbled_resistance_table_fails(tmp_path, table):
    write_resistance_run(tmp_path, table=table)
    with pytest.raises(figures.FigureError):
        figures.resistance_margins(str(tmp_path))


def test_ohms_are_labelled_with_their_prefix():
    assert [figures.ohms_label(ohms) for ohms in (200, 1e3, 2e3, 50e3, 200e3, 1e6)] == [
        "200", "1k", "2k", "50k", "200k", "1M"]


def test_resistance_plot_is_drawn(tmp_path):
    write_resistance_run(tmp_path / "runs" / "loop_resistance_typ" / "spec" / "loop_resistance" / "typ")
    out = tmp_path / "out"
    assert figures.main(["--runs", str(tmp_path / "runs"), "--out", str(out), "loop_resistance"]) == 0
    assert (out / "loop_resistance.png").stat().st_size > 0

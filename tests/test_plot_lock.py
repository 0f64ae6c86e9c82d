import pytest

import plot_lock


def test_step_response_reads_and_plots(tmp_path):
    path = tmp_path / "step.csv"
    path.write_text("# loop bench at tt\ntime_ns,transistor_ps,model_ps\n60.0,-100.0,-100.0\n"
                    "64.0,-70.5,-68.0\n68.0,-40.1,-39.0\n")
    notes, header, data = plot_lock.read(path)
    assert header == plot_lock.STEP and data.shape == (3, 3) and data[1, 2] == -68.0
    plot_lock.main(str(path), str(tmp_path / "step.png"))
    assert (tmp_path / "step.png").stat().st_size > 1000


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("time_ns,transistor_ps\n1,2\n3,4\n5,6\n")
    with pytest.raises(ValueError):
        plot_lock.read(path)
    path.write_text("time_ns,transistor_ps,model_ps\n1,2,3\n3,4\n5,6,7\n")
    with pytest.raises(ValueError):
        plot_lock.read(path)

# Tests of the runs by hand

import os

from spikel import runs


def test_a_run_by_hand_reads_signoffs_start_up_settings(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    (tmp_path / "block.spice").write_text(".subckt block a\n.ends\n")
    monkeypatch.setattr(runs, "block_source", lambda block: tmp_path / "block.spice")
    corner = runs.corner_from_environment("ss_1v71_125C", "probe")
    print(f"corner {corner.name} in {corner.workdir}, start-up in {os.environ['SPICE_USERINIT_DIR']}")
    assert not corner.under_signoff
    lines = (tmp_path / "build" / "spice" / ".spiceinit").read_text().splitlines()
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "build" / "spice")
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines


def test_a_start_up_folder_that_is_set_already_is_kept(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "own"))
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    (tmp_path / "block.spice").write_text(".subckt block a\n.ends\n")
    monkeypatch.setattr(runs, "block_source", lambda block: tmp_path / "block.spice")
    runs.corner_from_environment("tt_1v80_25C", "probe")
    print(f"start-up folder {os.environ['SPICE_USERINIT_DIR']}")
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "own")


def test_the_start_up_file_is_rewritten_when_it_differs(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    runs.start_up_folder(tmp_path)
    print((tmp_path / ".spiceinit").read_text())
    assert (tmp_path / ".spiceinit").read_text().splitlines() == runs.START_UP

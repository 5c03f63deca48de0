"""Tests of the store of finished fit runs."""

import pytest

from spikel import runcache


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(runcache, "STORE", tmp_path / "store")
    monkeypatch.setattr(runcache, "_version", "ngspice-test 1")
    return tmp_path


def files(folder, header_text="* corner\n.temp 25\n", netlist_text=".subckt a x\nr1 x 0 1k\n.ends\n"):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    return header, netlist


def deck_for(header, netlist, body="xa x a\nxb y b\nv1 x 0 1\n.op"):
    return f"title\n.include {header}\n.include {netlist}\n{body}\n.end"


def test_same_content_under_other_paths_gives_the_same_key(store):
    h1, n1 = files(store / "bench_a")
    h2, n2 = files(store / "bench_b")
    k1 = runcache.key(deck_for(h1, n1), {str(h1): h1, str(n1): n1}, environment={})
    k2 = runcache.key(deck_for(h2, n2), {str(h2): h2, str(n2): n2}, environment={})
    assert k1 == k2


@pytest.mark.parametrize("where", ["header", "netlist", "body", "start-up", "version"])
def test_one_changed_byte_gives_another_key(store, tmp_path, monkeypatch, where):
    h1, n1 = files(store / "a")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = {"SPICE_USERINIT_DIR": str(init)}
    before = runcache.key(deck_for(h1, n1), {str(h1): h1, str(n1): n1}, environment=environment)
    body = "xa x a\nv1 x 0 1\n.op"
    if where == "header":
        h1.write_text("* corner\n.temp 26\n")
    elif where == "netlist":
        n1.write_text(".subckt a x\nr1 x 0 2k\n.ends\n")
    elif where == "body":
        body = "xa x a\nv1 x 0 2\n.op"
    elif where == "start-up":
        (init / ".spiceinit").write_text("set ngbehavior=ps\n")
    else:
        monkeypatch.setattr(runcache, "_version", "ngspice-test 2")
    after = runcache.key(deck_for(h1, n1, body), {str(h1): h1, str(n1): n1}, environment=environment)
    assert after != before


def test_key_reads_the_kit_files_that_the_header_names(store, tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* kit\n")
    h1, n1 = files(store / "a", header_text=f".include {model}\n.temp 25\n")
    includes = {str(h1): h1, str(n1): n1}
    before = runcache.key(deck_for(h1, n1), includes, environment={})
    model.write_text("* kit, another release\n")
    assert runcache.key(deck_for(h1, n1), includes, environment={}) != before
    model.unlink()
    with pytest.raises(runcache.CacheError):
        runcache.key(deck_for(h1, n1), includes, environment={})


def test_a_named_file_missing_from_the_deck_or_the_disk_fails(store):
    h1, n1 = files(store / "a")
    with pytest.raises(runcache.CacheError):
        runcache.key(f"title\n.include {h1}\n.end", {str(h1): h1, str(n1): n1}, environment={})
    n1.unlink()
    with pytest.raises(runcache.CacheError):
        runcache.key(deck_for(h1, n1), {str(h1): h1, str(n1): n1}, environment={})


def test_run_simulates_once_then_restores_the_files(store):
    h1, n1 = files(store / "a")
    deck = deck_for(h1, n1)
    includes = {str(h1): h1, str(n1): n1}
    calls = []

    def simulate(folder, value):
        def make():
            calls.append(folder)
            (folder / "run.log").write_text(f"x = {value}\n")
            (folder / "data").mkdir(exist_ok=True)
            (folder / "data" / "point0.txt").write_text(f"{value}\n")
        return make

    first = store / "run1"
    first.mkdir()
    assert runcache.run(deck, includes, first, simulate(first, 1)) is False
    second = store / "run2"
    second.mkdir()
    assert runcache.run(deck, includes, second, simulate(second, 2)) is True
    assert calls == [first]
    assert (second / "run.log").read_text() == "x = 1\n"
    assert (second / "data" / "point0.txt").read_text() == "1\n"


def test_a_failed_run_is_not_stored(store):
    h1, n1 = files(store / "a")
    deck = deck_for(h1, n1)
    includes = {str(h1): h1, str(n1): n1}
    folder = store / "run"
    folder.mkdir()

    def fails():
        (folder / "run.log").write_text("Error: no convergence\n")
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        runcache.run(deck, includes, folder, fails)
    made = []
    assert runcache.run(deck, includes, folder, lambda: made.append(1)) is False
    assert made == [1]


def test_an_entry_that_lost_a_file_fails(store):
    h1, n1 = files(store / "a")
    deck = deck_for(h1, n1)
    includes = {str(h1): h1, str(n1): n1}
    folder = store / "run"
    folder.mkdir()
    runcache.run(deck, includes, folder, lambda: (folder / "run.log").write_text("x = 1\n"))
    entry = runcache.STORE / runcache.key(deck, includes)
    (entry / "run.log").unlink()
    with pytest.raises(runcache.CacheError):
        runcache.run(deck, includes, store / "run", lambda: None)


def test_the_installed_ngspice_gives_a_version(monkeypatch):
    monkeypatch.setattr(runcache, "_version", None)
    assert "ngspice" in runcache.ngspice_version().lower()


def init_folder(tmp_path, name, root):
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def test_source_path_is_left_out_when_every_file_is_named_in_full(store, tmp_path):
    print("the same deck from the project and from a fault's copy of it")
    h1, n1 = files(store / "a")
    includes = {str(h1): h1, str(n1): n1}
    project = init_folder(tmp_path, "project", "/work/spikel")
    copy = init_folder(tmp_path, "copy", "/var/tmp/signoff-x/spikel")
    assert runcache.key(deck_for(h1, n1), includes, environment=project) == \
        runcache.key(deck_for(h1, n1), includes, environment=copy)

    # another start-up setting still counts
    (tmp_path / "copy" / ".spiceinit").write_text("set ngbehavior=ps\nsetcs sourcepath = ( $sourcepath '/x' )\n")
    assert runcache.key(deck_for(h1, n1), includes, environment=project) != \
        runcache.key(deck_for(h1, n1), includes, environment=copy)


def test_a_deck_with_a_relative_include_is_simulated_every_time(store):
    h1, n1 = files(store / "a")
    includes = {str(h1): h1, str(n1): n1}
    deck = deck_for(h1, n1, body=".include spice/extra.spice\nv1 x 0 1\n.op")
    with pytest.raises(runcache.Uncacheable):
        runcache.key(deck, includes, environment={})
    made = []
    folder = store / "run"
    folder.mkdir()
    for _ in range(2):
        assert runcache.run(deck, includes, folder, lambda: made.append(1)) is False
    assert made == [1, 1]


def test_a_project_file_included_by_path_counts_by_content(store, tmp_path):
    h1, n1 = files(store / "a")
    includes = {str(h1): h1, str(n1): n1}
    top = tmp_path / "spikel_pll.spice"
    top.write_text(".subckt spikel_pll a\nr1 a 0 1k\n.ends\n")
    deck = deck_for(h1, n1, body=f".include {top}\nv1 x 0 1\n.op")
    before = runcache.key(deck, includes, environment={})
    top.write_text(".subckt spikel_pll a\nr1 a 0 2k\n.ends\n")
    assert runcache.key(deck, includes, environment={}) != before


def test_netlists_in_another_order_and_spacing_give_one_key(store):
    print("signoff's netlist against the same blocks appended by a bench, with blank lines")
    first = "* cells of bench pump\n.subckt b y\nr1 y 0 1k\n.ends b\n.subckt a x\nc1 x 0 1p\n.ends a\n"
    second = "* pfd_cp alone, loads appended\n.subckt a x\n\nc1 x 0\n+ 1p\n.ends a\n\n.subckt b y\nr1 y 0 1k\n.ends b\n"
    h1, n1 = files(store / "pump", netlist_text=first)
    h2, n2 = files(store / "analog", netlist_text=second)
    k1 = runcache.key(deck_for(h1, n1), {str(h1): h1, str(n1): n1}, environment={})
    k2 = runcache.key(deck_for(h2, n2), {str(h2): h2, str(n2): n2}, environment={})
    assert k1 == k2
    n2.write_text(second.replace("1p", "2p"))
    assert runcache.key(deck_for(h2, n2), {str(h2): h2, str(n2): n2}, environment={}) != k1


def test_a_subcircuit_defined_twice_is_never_stored():
    with pytest.raises(runcache.Uncacheable):
        runcache.netlist_text(".subckt a x\nr1 x 0 1k\n.ends\n.subckt a x\nr1 x 0 2k\n.ends\n")


def test_comment_lines_of_an_included_file_do_not_count(store):
    print("two benches' netlists that differ in their heading comment alone")
    h1, n1 = files(store / "model", netlist_text="* The cells of bench model\n.subckt a x\nr1 x 0 1k\n.ends\n")
    h2, n2 = files(store / "logic", netlist_text="* The cells of bench logic\n.subckt a x\nr1 x 0 1k\n.ends\n")
    k1 = runcache.key(deck_for(h1, n1), {str(h1): h1, str(n1): n1}, environment={})
    k2 = runcache.key(deck_for(h2, n2), {str(h2): h2, str(n2): n2}, environment={})
    assert k1 == k2
    n2.write_text("* The cells of bench logic\n.subckt a x\nr1 x 0 1k $ one value\n.ends\n")
    assert runcache.key(deck_for(h2, n2), {str(h2): h2, str(n2): n2}, environment={}) != k1


def test_only_the_blocks_that_the_deck_reaches_count(store, tmp_path):
    print("a deck of block a, which holds block c; block b is not used")
    netlist = (".subckt a x\nxc x c\n.ends\n.subckt b y\nr1 y 0 1k\n.ends\n"
               ".subckt c z\nr1 z 0 1k\n.ends\n")
    h1, n1 = files(store / "a", netlist_text=netlist)
    includes = {str(h1): h1, str(n1): n1}
    deck = deck_for(h1, n1, body="xa n1 a\nv1 n1 0 1\n.op")
    before = runcache.key(deck, includes, environment={})
    n1.write_text(netlist.replace("r1 y 0 1k", "r1 y 0 2k"))
    assert runcache.key(deck, includes, environment={}) == before
    n1.write_text(netlist.replace("r1 z 0 1k", "r1 z 0 2k"))
    assert runcache.key(deck, includes, environment={}) != before


def test_blocks_reached_through_an_included_top_level_count(store, tmp_path):
    netlist = ".subckt a x\nr1 x 0 1k\n.ends\n.subckt b y\nr1 y 0 1k\n.ends\n"
    h1, n1 = files(store / "a", netlist_text=netlist)
    includes = {str(h1): h1, str(n1): n1}
    top = tmp_path / "top.spice"
    top.write_text(".subckt top p\nxb p b\n.ends\n")
    deck = deck_for(h1, n1, body=f".include {top}\nxtop n1 top\nv1 n1 0 1\n.op")
    before = runcache.key(deck, includes, environment={})
    n1.write_text(netlist.replace("r1 y 0 1k", "r1 y 0 2k"))
    assert runcache.key(deck, includes, environment={}) != before


def test_instances_name_the_last_word_before_parameters():
    text = "* a comment\nxa n1 n2 inv w=1\nXB n3\n+ n4 buffer\nr1 n1 0 1k\nx_c n5 sky130_fd_pr__nfet_01v8 l=0.15"
    assert {"inv", "buffer", "sky130_fd_pr__nfet_01v8"} <= runcache.instances(text)


def test_a_block_before_spaced_parameters_still_counts(store):
    print("xa n1 a w = 2: the block a must stay in the key")
    netlist = ".subckt a x w=1\nr1 x 0 1k\n.ends\n"
    h1, n1 = files(store / "a", netlist_text=netlist)
    includes = {str(h1): h1, str(n1): n1}
    deck = deck_for(h1, n1, body="xa n1 a w = 2\nv1 n1 0 1\n.op")
    before = runcache.key(deck, includes, environment={})
    n1.write_text(netlist.replace("1k", "2k"))
    assert runcache.key(deck, includes, environment={}) != before


def test_a_restored_run_keeps_its_own_deck(store):
    h1, n1 = files(store / "a")
    deck = deck_for(h1, n1)
    includes = {str(h1): h1, str(n1): n1}
    first = store / "first"
    first.mkdir()
    (first / "run.sp").write_text("deck of the first bench\n")
    runcache.run(deck, includes, first, lambda: (first / "run.log").write_text("x = 1\n"))
    second = store / "second"
    second.mkdir()
    (second / "run.sp").write_text("deck of the second bench\n")
    assert runcache.run(deck, includes, second, lambda: None) is True
    assert (second / "run.sp").read_text() == "deck of the second bench\n"
    assert (second / "run.log").read_text() == "x = 1\n"

from opal_strip import bench, kit


def test_bench_runs_the_deck_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(kit, "header", lambda corner: f"* {corner}\n")
    monkeypatch.setattr(kit, "leaf_cells", lambda extracted=False: f"* extracted {extracted}\n")
    monkeypatch.setattr(kit, "run", lambda deck, folder: runs.append((deck, folder)))
    monkeypatch.setitem(bench.post.BENCHES, "levels", lambda folder: [("margin_mv", 12.5)])
    assert bench.main(["levels", "ss_hot", str(tmp_path)]) == 0
    deck, folder = runs[0]
    assert deck.startswith("levels bench") and "* ss_hot\n" in deck and "* extracted False\n" in deck
    assert folder == tmp_path
    assert capsys.readouterr().out == "margin_mv = 12.5\n"
    assert bench.main(["levels", "ff_wcs_cold", str(tmp_path), "--extracted"]) == 0
    assert "* extracted True\n" in runs[1][0]


def test_bench_refuses_an_unknown_bench_or_corner(tmp_path):
    assert bench.main(["levels", "nowhere", str(tmp_path)]) == 2
    assert bench.main(["noisy", "tt", str(tmp_path)]) == 2
    assert bench.main([]) == 2

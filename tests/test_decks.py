import os
import subprocess
from pathlib import Path

import pytest

from guatap.decks import DeckError, braced_nodes, check, config_decks, expand, listing_copy, main

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "")


def port_deck(path, port, ports=100, param="vddd", net="vddd"):
    """a deck of resistors: a subcircuit of `ports` ports dividing between its port `port`
    and its first port, instantiated with `net` on that port; `param` is a parameter.
    Alone, ngspice 45 cuts such a net from port 100 on; with the kit's models loaded it may
    not, so these decks serve only as clean ones"""
    names = [f"p{k}" for k in range(1, ports + 1)]
    nets = ["0" if k == 1 else (net if k == port else f"n{k}") for k in range(1, ports + 1)]
    path.write_text("\n".join([
        "resistor divider on one port of a wide subcircuit",
        f".param {param}=1.2",
        f"VD vd 0 {{{param}}}",
        f"RD vd {net} 0.5",
        f".subckt wide {' '.join(names)}",
        f"R1 p{port} a 1k",
        "R2 a p1 1k",
        ".ends wide",
        f"X1 {' '.join(nets)} wide",
        ".tran 1n 10n",
        ".control",
        "run",
        ".endc",
        ".end",
    ]) + "\n")
    return path


def braces_of(deck, tmp_path):
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    return braced_nodes(expand(deck, PDK_ROOT, work))


def planted_convert(tmp_path):
    """a copy of the conversion bench with the deliberate test bug of
    tests/cases/convert_param_net.patch, beside the project's cells"""
    copy = tmp_path / "project"
    (copy / "bench").mkdir(parents=True)
    (copy / "spice").symlink_to(ROOT / "spice")
    (copy / "bench" / "convert.sp").write_text((ROOT / "bench" / "convert.sp").read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "convert_param_net.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "bench" / "convert.sp"


def test_parameter_named_supply_of_the_conversion_bench_is_found(tmp_path):
    found = braces_of(planted_convert(tmp_path), tmp_path)
    assert found, "the planted supply net should expand to a node in braces"
    assert {name for _, names in found for name in names} == {"{vddd}"}
    assert all(".xsampler." in line for line, _ in found)


def test_the_conversion_bench_and_a_small_deck_are_clean(tmp_path):
    assert braces_of(ROOT / "bench" / "convert.sp", tmp_path) == []
    assert braces_of(port_deck(tmp_path / "a.sp", 99), tmp_path) == []


def test_listing_copy_drops_runs_and_resolves_includes(tmp_path):
    text = "\n".join([
        "title",
        ".include ../spice/x.spice",
        ".param vstart=0.5",
        ".tran 1p 1n",
        "+ 0.5n",
        "R1 a 0 1k",
        "+ m=1",
        ".control",
        "run",
        ".endc",
        ".meas tran t find v(a) at=1n",
        ".end",
    ])
    copy = listing_copy(text, tmp_path / "bench", Path("/m"), Path("/c.spice"), {"vdd": 1.2})
    lines = copy.splitlines()
    assert lines[0] == "title"
    assert f".include {(tmp_path / 'spice' / 'x.spice').resolve()}" in lines
    assert ".param vdd=1.2" in lines
    assert lines.index(".param vdd=1.2") < lines.index(".param vstart=0.5")
    assert "+ m=1" in lines and "+ 0.5n" not in lines
    assert not any(line.startswith((".tran", ".meas")) or line == "run" for line in lines)
    assert lines[-5:] == [".control", "listing e", "quit", ".endc", ".end"]


def test_braced_nodes_reads_listed_lines_only():
    listing = "\n".join([
        "Warning: {x} in a message",
        "     7 : r.x1.r1 {vddd} x1.a 1000",
        "    12 : r2 a 0 1000",
    ])
    assert braced_nodes(listing) == [("r.x1.r1 {vddd} x1.a 1000", ["{vddd}"])]
    assert braced_nodes("     3 : r2 a 0 1000") == []


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "g.sp"
    deck.write_text("garbled\nR1 a 0 {nosuchparam}\n.end\n")
    with pytest.raises(DeckError):
        braces_of(deck, tmp_path)


def test_unclosed_control_fails(tmp_path):
    deck = tmp_path / "u.sp"
    deck.write_text("unclosed\nR1 a 0 1k\n.control\nrun\n.end\n")
    with pytest.raises(DeckError, match="endc"):
        braces_of(deck, tmp_path)


def test_missing_deck_kit_and_ngspice_fail(tmp_path, monkeypatch):
    with pytest.raises(DeckError, match="no deck"):
        expand(tmp_path / "none.sp", PDK_ROOT, tmp_path)
    deck = port_deck(tmp_path / "d.sp", 99)
    with pytest.raises(DeckError, match="kit"):
        expand(deck, tmp_path / "nokit", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="ngspice"):
        expand(deck, PDK_ROOT, tmp_path)


def test_main_exit_codes(tmp_path, capsys):
    bad = planted_convert(tmp_path)
    good = port_deck(tmp_path / "good.sp", 99)
    params = ["--param", "vdd=1.2", "--param", "vddd=1.2"]
    assert main([str(good)]) == 0
    assert main([str(bad), str(good)] + params) == 1
    assert main([str(good), str(bad)] + params) == 1
    out = capsys.readouterr().out
    assert "decks with a name in braces: 1 of 2" in out
    assert main([str(good), "--param", "novalue"]) == 1
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "x"\ndeck = "bench/x.sp"\n')
    assert main([str(config)]) == 1


def test_project_decks_have_no_braced_nodes(monkeypatch):
    """every deck of the sign-off configuration, at its typical corner's parameters"""
    monkeypatch.chdir(ROOT)
    decks, params = config_decks("signoff/guatap.toml")
    assert "bench/convert.sp" in decks and params["vddd"] == 1.2
    assert check([(deck, params) for deck in decks], PDK_ROOT) == 0

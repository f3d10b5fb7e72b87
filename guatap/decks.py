"""Expands bench decks with ngspice and finds nodes whose names are in braces.

ngspice 45 can put a net whose name is also a parameter's on a separate node named {NAME}
where that net reaches a subcircuit's port, so that the pin is left unconnected. It was seen
on the 100th port and later ones, and not on every such port: a small deck shows it alone
but not with the kit's models loaded. So each deck is listed as sign-off runs it. The
expanded netlist (listing e) shows such a node by its braces; a deck free of the fault
expands with no braces at all.

    python3 -m guatap.decks signoff/guatap.toml       every deck of the configuration's benches
    python3 -m guatap.decks bench/convert.sp ... --param vdd=1.2    the decks named

Each deck is copied with its analyses and control block removed, its includes made absolute
and the kit's typical models and standard cells in front, and ngspice lists it expanded.
A deck that ngspice can't read, or a listing without its circuit, is an error, never a pass.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

# analyses and output lines: the copy is only read and listed, never run
DROPPED = (".tran", ".dc", ".ac", ".op", ".noise", ".pz", ".tf", ".sens", ".four",
           ".meas", ".measure", ".save", ".print", ".plot", ".probe", ".end")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
CORNERS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
           ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
           ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
BRACED = re.compile(r"\{[^{}]*\}")
LISTED = re.compile(r"^\s*\d+\s*:\s(.*)$")


class DeckError(Exception):
    pass


def kit_paths(pdk_root):
    kit = Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    paths = [models / name for name, _ in CORNERS] + [osdi / name for name in OSDI] + [cells]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise DeckError("the kit lacks " + ", ".join(missing))
    return models, osdi, cells


def listing_copy(text, deck_dir, models, cells, params=None):
    """the deck's text, to be listed and not run: its title first, the kit's typical models
    and standard cells, the corner's parameters as sign-off sets them, its own lines without
    analyses, output or control, and a control block that lists the expanded netlist"""
    lines = text.splitlines()
    if not lines:
        raise DeckError("the deck is empty")
    out = [lines[0]]
    out += [f".lib {models / name} {section}" for name, section in CORNERS]
    out.append(f".include {cells}")
    out += [f".param {name}={value}" for name, value in (params or {}).items()]
    in_control = False
    dropping = False
    for line in lines[1:]:
        word = line.strip().split(None, 1)[0].lower() if line.strip() else ""
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        dropping = word in DROPPED
        if dropping:
            continue
        if word in (".include", ".inc", ".lib"):
            parts = line.split()
            target = parts[1].strip("'\"")
            if not os.path.isabs(target):
                parts[1] = str((deck_dir / target).resolve())
            line = " ".join(parts)
        out.append(line)
    if in_control:
        raise DeckError("the deck's control block has no .endc")
    out += [".control", "listing e", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def expand(deck, pdk_root, workdir, params=None, timeout=300):
    """the expanded listing of one deck, from ngspice in batch mode in workdir"""
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"no deck {deck}")
    models, osdi, cells = kit_paths(pdk_root)
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in OSDI))
    copy = workdir / "listing.sp"
    copy.write_text(listing_copy(deck.read_text(), deck.resolve().parent, models, cells, params))
    try:
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout, env=dict(os.environ, HOME=str(workdir)))
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice took more than {timeout} s to list {deck}") from None
    output = done.stdout + done.stderr
    lines = output.splitlines()
    tail = "\n".join(lines[-12:])
    if done.returncode != 0:
        raise DeckError(f"ngspice exited {done.returncode} on {deck}:\n{tail}")
    errors = [line for line in lines if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise DeckError(f"ngspice reported errors on {deck}: {errors[0]}")
    if "Circuit:" not in output or not any(LISTED.match(line) for line in lines):
        raise DeckError(f"ngspice gave no expanded listing of {deck}:\n{tail}")
    return output


def braced_nodes(listing):
    """each listed line that holds a name in braces, as (line, names)"""
    found = []
    for line in listing.splitlines():
        match = LISTED.match(line)
        if match:
            names = BRACED.findall(match.group(1))
            if names:
                found.append((match.group(1), names))
    return found


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DeckError(f"can't read {path}: {exc}") from None


def config_decks(config):
    """the decks of a sign-off configuration's benches, relative to the project's root, and
    the parameters of its typical corner: vdd and the corner's own"""
    data = read_toml(config)
    decks = [bench["deck"] for bench in data.get("bench", []) if "deck" in bench]
    if not decks:
        raise DeckError(f"{config} names no bench deck")
    corners = list(data.get("corner", []))
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        corners += read_toml(include).get("corner", [])
    typical = [c for c in corners if c.get("process") == "tt"]
    if not typical or "vdd" not in typical[0]:
        raise DeckError(f"{config} has no typical corner with a vdd")
    params = {"vdd": typical[0]["vdd"], **typical[0].get("params", {})}
    return decks, params


def check(decks, pdk_root):
    """prints each deck's count of braced names; the number of decks with any; decks are
    (deck, parameters) pairs"""
    bad = 0
    for deck, params in decks:
        with tempfile.TemporaryDirectory(prefix="guatap-decks-") as workdir:
            listing = expand(deck, pdk_root, workdir, params)
        found = braced_nodes(listing)
        print(f"{deck}: {len(found)} listed lines with a name in braces")
        for line, names in found[:5]:
            print(f"  {' '.join(sorted(set(names)))}: {line[:160]}")
        bad += bool(found)
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("inputs", nargs="+", help="decks, or sign-off configurations (.toml)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a parameter for the decks named on the command line")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise DeckError("PDK_ROOT is not set")
        given = {}
        for item in args.param:
            name, sep, value = item.partition("=")
            if not sep or not name or not value:
                raise DeckError(f"--param {item} is not NAME=VALUE")
            given[name] = value
        decks = []
        for item in args.inputs:
            if item.endswith(".toml"):
                found, params = config_decks(item)
                decks += [(deck, params) for deck in found]
            else:
                decks.append((item, given))
        bad = check(decks, pdk_root)
    except DeckError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"decks with a name in braces: {bad} of {len(decks)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

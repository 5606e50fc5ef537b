"""`make whole` on a tree with no build folder must build everything that the whole bench reads."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/padripple.toml"
CORE = "build/ffrc_core.spice"


def fresh_copy(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return tree


def needed(tree):
    """Return the files in build/ that the whole bench reads: every cell's netlist, and the layouts."""
    config = tomllib.loads((tree / CONFIG).read_text())
    cells = config["library"]["cells"]
    whole = [bench for bench in config["bench"] if bench["name"] == "whole"]
    assert len(whole) == 1, "no single whole bench in the configuration"
    assert set(whole[0]["cell"]) <= set(cells)
    files = [config["library"]["schematic"].format(cell=cell) for cell in cells]
    return files + [cell["layout"] for cell in config.get("cell", []) if "layout" in cell]


def make_dry(tree, *options):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tree)}
    command = ["make", "-n", *options, "whole"]
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    signoff = [index for index, line in enumerate(lines) if re.match(r"\s*signoff sim \S+ whole\b", line)]
    assert len(signoff) == 1, "make whole runs no whole bench"
    return lines[: signoff[0]]


def dry_run(tree):
    """Return (targets to be remade, command lines) of `make -n whole` ahead of its signoff command."""
    remade = re.compile(r"\s*Must remake target '([^']+)'")
    targets = {match[1] for match in map(remade.match, make_dry(tree, "--debug=b")) if match}
    return targets, make_dry(tree)


def missing(tree):
    """Return the files that the whole bench reads and `make whole` would leave unbuilt."""
    targets, commands = dry_run(tree)
    absent = []
    for path in needed(tree):
        # a phony target builds the layout, so its file shows only in the recipe that checks it
        named = re.compile(rf"(?<![\w/.]){re.escape(path)}(?![\w.])")
        if path not in targets and not any(named.search(line) for line in commands):
            absent.append(path)
    return absent


def test_needed_files():
    files = needed(ROOT)
    assert CORE in files and "build/bias.spice" in files and "build/layout/ffrc_core.mag" in files


def test_whole_builds_what_the_bench_reads(tmp_path):
    tree = fresh_copy(tmp_path)
    assert not (tree / "build").exists()
    assert missing(tree) == []


def test_netlists_alone_are_caught(tmp_path):
    # the rule as it stood, building the xschem netlists and nothing else
    tree = fresh_copy(tmp_path)
    makefile = tree / "Makefile"
    text, count = re.subn(r"(?m)^whole:.*$", "whole: netlists", makefile.read_text())
    assert count == 1
    makefile.write_text(text)
    assert missing(tree) == [CORE, "build/layout/ffrc_core.mag"]


def test_makefile_without_whole_fails(tmp_path):
    tree = fresh_copy(tmp_path)
    makefile = tree / "Makefile"
    makefile.write_text(re.sub(r"(?m)^whole:.*\n(\t.*\n)*", "", makefile.read_text()))
    with pytest.raises(AssertionError):
        missing(tree)

import shutil

import pytest

from nonfire import ROOT
from tests import imports

PACKAGE = ROOT / "nonfire"
SIGNOFF_FILES = sorted((ROOT / "signoff").glob("*.toml"))


def write_package(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


# THE PACKAGE'S OWN GRAPH
def test_the_package_has_no_import_cycle():
    edges = imports.graph(PACKAGE)
    assert len(edges) > 20 and "nonfire.spice" in edges and "nonfire.lif.benches" in edges
    assert imports.cycles(edges) == []


def test_the_runner_imports_no_bench_and_no_equation():
    edges = imports.graph(PACKAGE)
    assert edges["nonfire.spice"] <= {"nonfire", "nonfire.corners", "nonfire.render"}


def test_shared_modules_import_no_block():
    """Only the command line reaches into a block's folder from the package's top."""
    edges = imports.graph(PACKAGE)
    shared = [name for name in edges if not name.startswith("nonfire.lif") and name != "nonfire.cli"]
    assert shared and all(not any(target.startswith("nonfire.lif") for target in edges[name]) for name in shared)


def test_seed_and_search_share_one_space_module():
    edges = imports.graph(PACKAGE)
    assert "nonfire.lif.space" in edges["nonfire.lif.seed"] and "nonfire.lif.space" in edges["nonfire.lif.search"]
    assert "nonfire.lif.search" not in edges["nonfire.lif.seed"]
    assert edges["nonfire.lif.space"] == set()


# PLANTED CYCLES
PLANTED = {
    "two_modules": ({"first.py": "from planted import second\n",
                     "second.py": "def late():\n    from planted.first import name\n",
                     "third.py": "import planted.first\n"},
                    [["planted.first", "planted.second"]]),
    "subpackage": ({"low.py": "from planted.block import high\n", "block/__init__.py": "",
                    "block/high.py": "from ..low import name\n"},
                   [["planted.block.high", "planted.low"]]),
    "chain": ({"a.py": "import os\nfrom planted import b\n", "b.py": "from planted.c import x\n",
               "c.py": "import numpy\n"},
              []),
}


@pytest.mark.parametrize("case", PLANTED)
def test_planted_cycles_are_found(tmp_path, case):
    files, expected = PLANTED[case]
    package = write_package(tmp_path / "planted", {"__init__.py": "", **files})
    assert imports.cycles(imports.graph(package)) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_cycles_of_different_length_in_both_orders(tmp_path, order):
    short = {"a.py": "from . import b\n", "b.py": "from .a import x\n"}
    long = {"c.py": "import planted.d\n", "d.py": "import planted.e\n", "e.py": "from planted import c\n"}
    files = {"__init__.py": ""}
    for group in ((short, long) if order == 0 else (long, short)):
        files.update(group)
    package = write_package(tmp_path / "planted", files)
    assert imports.cycles(imports.graph(package)) == [["planted.a", "planted.b"],
                                                      ["planted.c", "planted.d", "planted.e"]]


def test_module_importing_itself_is_a_cycle():
    assert imports.cycles({"planted.a": {"planted.a"}, "planted.b": set()}) == [["planted.a"]]


def test_garbled_module_fails(tmp_path):
    package = write_package(tmp_path / "planted", {"__init__.py": "", "a.py": "from planted import (b\n"})
    with pytest.raises(imports.GraphError, match="cannot parse"):
        imports.graph(package)


def test_folder_without_package_fails(tmp_path):
    (tmp_path / "a.py").write_text("import b\n")
    with pytest.raises(imports.GraphError, match="not a package"):
        imports.graph(tmp_path)


def test_relative_import_beyond_the_package_fails(tmp_path):
    package = write_package(tmp_path / "planted", {"__init__.py": "", "a.py": "from .. import b\n"})
    with pytest.raises(imports.GraphError, match="beyond the package"):
        imports.graph(package)


# MODULES THAT SIGN-OFF RUNS (design review R27)
def signoff_modules():
    found = set()
    for path in SIGNOFF_FILES:
        found |= imports.module_commands(path)
    return sorted(found)


def test_signoff_names_module_commands():
    names = signoff_modules()
    assert "nonfire.measure" in names and len(names) >= 4


@pytest.mark.parametrize("path", SIGNOFF_FILES, ids=lambda path: path.name)
def test_every_signoff_module_imports_and_runs_as_main(path):
    assert imports.unrunnable(path) == []


def test_stale_module_name_fails(tmp_path):
    copy = tmp_path / "lif.toml"
    text = (ROOT / "signoff" / "lif.toml").read_text()
    assert "python3 -m nonfire.lif.ripple" in text
    copy.write_text(text.replace("python3 -m nonfire.lif.ripple", "python3 -m nonfire.ripple"))
    assert imports.unrunnable(copy) == ["nonfire.ripple"]


def test_module_without_main_fails(tmp_path):
    copy = tmp_path / "lif.toml"
    text = (ROOT / "signoff" / "lif.toml").read_text()
    copy.write_text(text.replace("python3 -m nonfire.lif.ripple", "python3 -m nonfire.units"))
    assert imports.unrunnable(copy) == ["nonfire.units"]


def test_garbled_signoff_file_fails(tmp_path):
    copy = tmp_path / "lif.toml"
    copy.write_text((ROOT / "signoff" / "lif.toml").read_text() + "\n[[bench\n")
    with pytest.raises(imports.GraphError, match="cannot read"):
        imports.module_commands(copy)


def test_missing_signoff_file_fails(tmp_path):
    with pytest.raises(imports.GraphError, match="cannot read"):
        imports.module_commands(tmp_path / "lif.toml")


def test_unreadable_module_command_fails(tmp_path):
    copy = tmp_path / "lif.toml"
    shutil.copy(ROOT / "signoff" / "lif.toml", copy)
    copy.write_text(copy.read_text().replace("python3 -m nonfire.lif.ripple", "python3 -m -nonfire"))
    with pytest.raises(imports.GraphError, match="cannot read the module"):
        imports.module_commands(copy)

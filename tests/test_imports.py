"""Import order of the package's stages"""

import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "ugra"
FAULTS = Path(__file__).parent / "faults"

# Stages in the order that they may import, then the jobs and the command line on top
STAGES = ("kit", "spice", "measure", "stats", "liberty", "checks", "study")
TOP = {"flow": len(STAGES), "bench": len(STAGES), "cli": len(STAGES) + 1, "__main__": len(STAGES) + 1}


class ImportOrderError(Exception):
    """A module that cannot be read or placed in a stage."""


def module_name(path: Path, package: Path) -> str:
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def rank(module: str) -> int:
    """Place of a module of the package in the import order; the package's own __init__ comes first."""
    parts = module.split(".")
    if len(parts) == 1:
        return 0
    if parts[1] in STAGES:
        return STAGES.index(parts[1])
    if len(parts) == 2 and parts[1] in TOP:
        return TOP[parts[1]]
    raise ImportOrderError(f"{module} is in no stage")


def is_module(package: Path, name: str) -> bool:
    path = package.parent.joinpath(*name.split("."))
    return path.with_suffix(".py").is_file() or (path / "__init__.py").is_file()


def imports(path: Path, module: str, package: Path) -> list[tuple[int, str]]:
    """Modules of the package that a file imports anywhere in it, with their lines."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (SyntaxError, ValueError) as error:
        raise ImportOrderError(f"{path} cannot be read: {error}") from error
    parent = module.split(".") if path.name == "__init__.py" else module.split(".")[:-1]
    top = package.name
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names if alias.name.split(".")[0] == top]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = parent[:len(parent) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if target.split(".")[0] != top:
                continue

            # Take "from ugra import flow" as an import of the module flow, not of the package
            for alias in node.names:
                name = f"{target}.{alias.name}"
                found.append((node.lineno, name if is_module(package, name) else target))

        # Count importlib.import_module("ugra.flow") and __import__("ugra.flow") with a written name too
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            function = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            name = node.args[0].value
            if function in ("import_module", "__import__") and isinstance(name, str) and name.split(".")[0] == top:
                found.append((node.lineno, name))
    return sorted(set(found))


def import_graph(package: Path) -> dict[str, list[tuple[str, int, str]]]:
    """Each module's imports of the package, as (file, line, module), by importing module."""
    if not (package / "__init__.py").is_file():
        raise ImportOrderError(f"{package} is not a package")
    graph = {}
    for path in sorted(package.rglob("*.py")):
        module = module_name(path, package)
        graph[module] = [(str(path.relative_to(package.parent)), line, target)
                         for line, target in imports(path, module, package)]
    return graph


def back_imports(package: Path) -> list[str]:
    """Every import of a module from a later stage."""
    found = []
    for module, targets in import_graph(package).items():
        rank(module)
        for where, line, target in targets:
            if rank(target) > rank(module):
                found.append(f"{where}:{line} imports {target}, which comes after {module}")
    return found


def circles(package: Path) -> list[list[str]]:
    """Modules that import each other, directly or through others."""
    graph = {module: sorted({target for _, _, target in targets if target != module})
             for module, targets in import_graph(package).items()}
    found, done, path = [], set(), []

    def visit(module):
        if module in path:
            found.append(path[path.index(module):] + [module])
            return
        if module in done:
            return
        path.append(module)
        for target in graph.get(module, []):
            visit(target)
        path.pop()
        done.add(module)

    for module in graph:
        visit(module)
    return found


def write_package(root: Path, files: dict[str, str]) -> Path:
    """A made-up package named ugra from its files' text, with an __init__ in every folder."""
    package = root / "ugra"
    for name, text in {"__init__.py": "", **files}.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        for folder in [path.parent, *path.parent.parents]:
            if folder == package.parent:
                break
            (folder / "__init__.py").touch()
        path.write_text(text)
    return package


def planted_copy(tmp_path: Path, patch: str) -> Path:
    """A copy of the package with a fault patch applied."""
    shutil.copytree(PACKAGE, tmp_path / "src" / "ugra")
    print(f"applying {patch} to a copy of the package")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULTS / patch)], check=True, timeout=60)
    return tmp_path / "src" / "ugra"


# The package itself

def test_no_module_imports_a_later_stage():
    found = back_imports(PACKAGE)
    print(f"{len(import_graph(PACKAGE))} modules read")
    assert found == []


def test_no_modules_import_each_other():
    assert circles(PACKAGE) == []


def test_planted_back_import_is_found(tmp_path):
    found = back_imports(planted_copy(tmp_path, "back_import.patch"))
    print("\n".join(found))
    assert len(found) == 1
    assert found[0].startswith("ugra/spice/runs.py:") and "imports ugra.measure.combinational" in found[0]


# The reader on made-up packages

def test_each_form_of_import_is_read(tmp_path):
    package = write_package(tmp_path, {
        "kit/kit.py": "import ugra.stats.designs\nfrom ugra import flow\n",
        "kit/cells.py": "from ..measure import combinational\nfrom .kit import Kit\n",
        "kit/late.py": "def late():\n    from ugra.spice.runs import run_job\n    return run_job\n",
        "measure/combinational.py": "", "stats/designs.py": "", "spice/runs.py": "run_job = None\n",
        "flow.py": "from ugra.kit.kit import Kit\n",
    })
    found = back_imports(package)
    print("\n".join(found))
    assert found == [
        "ugra/kit/cells.py:1 imports ugra.measure.combinational, which comes after ugra.kit.cells",
        "ugra/kit/kit.py:1 imports ugra.stats.designs, which comes after ugra.kit.kit",
        "ugra/kit/kit.py:2 imports ugra.flow, which comes after ugra.kit.kit",
        "ugra/kit/late.py:2 imports ugra.spice.runs, which comes after ugra.kit.late",
    ]


def test_import_by_a_written_name_is_read(tmp_path):
    package = write_package(tmp_path, {
        "spice/runs.py": ("import importlib\n\ndef late():\n    importlib.import_module(\"ugra.flow\")\n"
                          "    return __import__(\"ugra.measure.search\")\n"),
        "measure/search.py": "", "flow.py": "",
    })
    found = back_imports(package)
    print("\n".join(found))
    assert found == ["ugra/spice/runs.py:4 imports ugra.flow, which comes after ugra.spice.runs",
                     "ugra/spice/runs.py:5 imports ugra.measure.search, which comes after ugra.spice.runs"]


def test_next_stage_is_refused_and_the_one_before_is_not(tmp_path):
    package = write_package(tmp_path, {
        "kit/kit.py": "from ugra.spice.session import run\n",
        "spice/session.py": "from ugra.kit.kit import Kit\nrun = None\n",
        "cli.py": "from ugra import flow\n", "flow.py": "from ugra import cli\n",
    })
    found = back_imports(package)
    print("\n".join(found))
    assert found == ["ugra/flow.py:1 imports ugra.cli, which comes after ugra.flow",
                     "ugra/kit/kit.py:1 imports ugra.spice.session, which comes after ugra.kit.kit"]


def test_modules_that_import_each_other_are_found(tmp_path):
    package = write_package(tmp_path, {
        "measure/first.py": "from ugra.measure.second import b\na = 1\n",
        "measure/second.py": "def b():\n    from ugra.measure.third import c\n    return c\n",
        "measure/third.py": "from ugra.measure import first\nc = 3\n",
        "measure/alone.py": "from ugra.measure.first import a\n",
    })
    found = circles(package)
    print(found)
    assert found == [["ugra.measure.first", "ugra.measure.second", "ugra.measure.third", "ugra.measure.first"]]


def test_unreadable_module_fails(tmp_path):
    package = write_package(tmp_path, {"kit/kit.py": "from ugra.spice import (\n"})
    with pytest.raises(ImportOrderError, match="cannot be read"):
        back_imports(package)


@pytest.mark.parametrize("name", ["extra/thing.py", "tools.py"])
def test_module_in_no_stage_fails(tmp_path, name):
    package = write_package(tmp_path, {name: ""})
    with pytest.raises(ImportOrderError, match="is in no stage"):
        back_imports(package)


def test_missing_package_fails(tmp_path):
    with pytest.raises(ImportOrderError, match="is not a package"):
        back_imports(tmp_path / "ugra")

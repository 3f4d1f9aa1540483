# ----------------------------------------------------------------------
# test_layering.py  No check module imports another check module
# ----------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "coxtalk"


def imported_modules(text, name="module"):
    """Names of the coxtalk modules that a module's source imports."""
    found = set()
    for node in ast.walk(ast.parse(text, filename=name)):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1 or node.module == "coxtalk":
                found.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("coxtalk."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names
                         if alias.name.startswith("coxtalk."))
    return found


def check_modules():
    return sorted(path.stem for path in PACKAGE.glob("*_check.py"))


def test_the_checks_are_found():
    assert {"abcd_check", "ladder_check", "driver_check", "reference_check"} <= set(check_modules())


def test_no_check_module_imports_another():
    checks = set(check_modules())
    for name in checks:
        found = imported_modules((PACKAGE / f"{name}.py").read_text(), name) & checks
        assert not found - {name}, f"{name} imports {sorted(found)}"


@pytest.mark.parametrize("text", [
    "from .abcd_check import make_case\n",
    "from . import abcd_check\n",
    "from coxtalk.abcd_check import make_case\n",
    "from coxtalk import abcd_check\n",
    "import coxtalk.abcd_check\n",
])
def test_every_form_of_import_is_seen(text):
    assert "abcd_check" in imported_modules(text)


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imported_modules("from . import (\n")

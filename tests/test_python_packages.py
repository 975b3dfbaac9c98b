# ----------------------------------------------------------------------------
# test_python_packages.py  Requirements and the local package install
# ----------------------------------------------------------------------------

import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import python_packages  # noqa: E402

# klayout comes with the machine's own Python, PIL with matplotlib
PROVIDED = {"klayout", "PIL"}


def write(folder, text):
    path = folder / "requirements.txt"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- parsing
def test_pinned_lines_are_read_and_comments_skipped(tmp_path):
    path = write(tmp_path, "# header\n\nnumpy==2.4.6\npython-dateutil==2.9.0.post0  # note\n")
    assert python_packages.read_requirements(path) == [
        ("numpy", "numpy==2.4.6"),
        ("python_dateutil", "python-dateutil==2.9.0.post0"),
    ]


@pytest.mark.parametrize("text", ["numpy\n", "numpy>=2\n", "numpy==\n", "numpy == 2.4.6 extra\n", "==2.4.6\n"])
def test_unpinned_or_garbled_line_is_refused(tmp_path, text):
    with pytest.raises(ValueError):
        python_packages.read_requirements(write(tmp_path, text))


def test_empty_requirements_are_refused(tmp_path):
    with pytest.raises(ValueError):
        python_packages.read_requirements(write(tmp_path, "# nothing\n"))


def test_missing_requirements_file_fails(tmp_path):
    assert python_packages.main([str(tmp_path / "absent.txt"), "--target", str(tmp_path / "python")]) == 1


# ---------------------------------------------------------------- imports
def test_only_the_package_that_does_not_import_is_missing(tmp_path):
    (tmp_path / "present_package_for_test").mkdir()
    (tmp_path / "present_package_for_test" / "__init__.py").write_text("")
    present = ("present_package_for_test", "present-package-for-test==1.0")
    absent = ("absent_package_for_test", "absent-package-for-test==1.0")
    assert python_packages.missing([present, absent], tmp_path) == [absent]
    assert python_packages.missing([absent, present], tmp_path) == [absent]


def test_package_that_fails_on_import_is_missing(tmp_path):
    (tmp_path / "broken_package_for_test.py").write_text("raise ImportError('wrong wheel')\n")
    assert python_packages.missing([("broken_package_for_test", "broken==1.0")], tmp_path) != []


# ---------------------------------------------------------------- install
def install_returning(result):
    def install(*arguments):
        if result is None:
            raise AssertionError("pip was started")
        return result
    return install


def test_nothing_is_installed_when_every_package_imports(tmp_path, monkeypatch):
    monkeypatch.setattr(python_packages, "install", install_returning(None))
    path = write(tmp_path, "pytest==9.2.0\n")
    assert python_packages.main([str(path), "--target", str(tmp_path / "python")]) == 0


# pip missing, pip failing, and pip ending well without an importable package
@pytest.mark.parametrize("pip, install", [(False, None), (True, 1), (True, 0)])
def test_package_left_missing_fails(tmp_path, monkeypatch, pip, install):
    monkeypatch.setattr(python_packages, "has_pip", lambda: pip)
    monkeypatch.setattr(python_packages, "install", install_returning(install))
    path = write(tmp_path, "absent-package-for-test==1.0\n")
    assert python_packages.main([str(path), "--target", str(tmp_path / "python")]) == 1


# ---------------------------------------------------------------- project imports
def imported_modules(path):
    modules = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            modules.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            modules.add(node.module.split(".")[0])
    return modules


def test_every_outside_import_is_in_the_requirements():
    sources = [path for folder in ("benches", "model", "tools", "tests", "flow", "doc", "signoff")
               for path in (ROOT / folder).rglob("*.py")]
    assert len(sources) > 20
    local = {path.stem for path in sources} | {path.name for path in ROOT.iterdir() if path.is_dir()}
    outside = set().union(*(imported_modules(path) for path in sources))
    outside -= set(sys.stdlib_module_names) | local | PROVIDED
    required = {module for module, _ in python_packages.read_requirements(ROOT / "requirements.txt")}
    assert {"numpy", "pytest", "matplotlib"} <= outside
    assert outside == required

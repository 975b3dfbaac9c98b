#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# python_packages.py  Missing Python packages into a local folder
# ----------------------------------------------------------------------------
"""Install the packages of a requirements file that the running Python can't
import into one folder, with pip --target, and check that they import.

Nothing goes into the system or the user site. The folder must be on
PYTHONPATH for every Python that uses the packages, which the Makefile sees to.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PINNED = re.compile(r"^([A-Za-z][A-Za-z0-9_.-]*)==([0-9][A-Za-z0-9.+!-]*)$")


# ---------------------------------------------------------------- requirements
def read_requirements(path):
    """(module, requirement) of every line, which must be a pinned package."""
    packages = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = PINNED.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a pinned package: {raw.strip()}")
        packages.append((match.group(1).lower().replace("-", "_"), line))
    if not packages:
        raise ValueError(f"{path}: no package")
    return packages


# ---------------------------------------------------------------- imports
def search_path(folder):
    """PYTHONPATH with the folder in front, as the Makefile exports it."""
    entries = [str(Path(folder).resolve())]
    entries += [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    return os.pathsep.join(dict.fromkeys(entries))


def importable(module, folder):
    # A real import in a new interpreter, because a wheel of the wrong Python
    # or a half-finished install is found but does not load.
    environment = dict(os.environ, PYTHONPATH=search_path(folder))
    done = subprocess.run([sys.executable, "-c", f"import {module}"], env=environment,
                          stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return done.returncode == 0


def missing(packages, folder):
    return [(module, requirement) for module, requirement in packages if not importable(module, folder)]


def names(packages):
    return ", ".join(module for module, _ in packages)


# ---------------------------------------------------------------- install
def has_pip():
    done = subprocess.run([sys.executable, "-m", "pip", "--version"],
                          stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return done.returncode == 0


def install(requirements, folder, path):
    # PIP_USER is cleared because pip refuses --user beside --target.
    environment = dict(os.environ, PIP_USER="0", PIP_ROOT_USER_ACTION="ignore",
                       PIP_DISABLE_PIP_VERSION_CHECK="1")
    command = [sys.executable, "-m", "pip", "install", "--quiet", "--no-cache-dir", "--upgrade",
               "--target", str(folder), "--constraint", str(path), *requirements]
    print(" ".join(command), flush=True)
    return subprocess.run(command, env=environment).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("requirements", type=Path)
    parser.add_argument("--target", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        packages = read_requirements(arguments.requirements)
    except (OSError, ValueError) as error:
        print(f"python_packages: {error}", file=sys.stderr)
        return 1

    absent = missing(packages, arguments.target)
    if not absent:
        print(f"python_packages: {names(packages)} import with {sys.executable}")
        return 0

    if not has_pip():
        print(f"python_packages: {sys.executable} has no pip to install {names(absent)}", file=sys.stderr)
        return 1
    arguments.target.mkdir(parents=True, exist_ok=True)
    if install([requirement for _, requirement in absent], arguments.target, arguments.requirements):
        print("python_packages: pip failed", file=sys.stderr)
        return 1

    still = missing(absent, arguments.target)
    if still:
        print(f"python_packages: {names(still)} still do not import", file=sys.stderr)
        return 1
    print(f"python_packages: {names(absent)} installed in {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Copies of the repository without .git, as an unpacked release holds it"""

import importlib.util
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def unpacked(tmp_path, *parts):
    """A copy of the repository's folders and files, without .git"""
    copy = tmp_path / "release"
    for part in parts:
        if (ROOT / part).is_dir():
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (copy / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / part, copy / part)
    return copy


def outside_git(copy):
    """Environment that runs the copy's package and keeps git from finding a checkout around it"""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("GIT_")}
    return {**environment, "PYTHONPATH": str(copy), "GIT_CEILING_DIRECTORIES": str(copy.parent)}


def flow_script(name):
    """A script of flow/, loaded as a module"""
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

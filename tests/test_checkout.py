"""Commit of the checkout a report is written in"""

import re
import subprocess
import sys

import pytest

from copies import ROOT, outside_git, unpacked
from everyfinger import checkout


def test_state_of_this_checkout():
    head, dirty = checkout.state(ROOT)
    print(f"{ROOT}: {head}, {'with' if dirty else 'without'} uncommitted changes")
    assert re.fullmatch(r"[0-9a-f]{7,40}", head)
    assert isinstance(dirty, bool)


def test_state_in_a_copy_without_git(tmp_path):
    copy = unpacked(tmp_path, "everyfinger")
    done = subprocess.run([sys.executable, "-c", "from everyfinger import checkout; print(checkout.state('.'))"],
                          cwd=copy, env=outside_git(copy), capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert done.stdout.strip() == str((checkout.NO_CHECKOUT, False))


def test_state_without_git(monkeypatch):
    monkeypatch.setattr(checkout.shutil, "which", lambda name: None)
    assert checkout.state(ROOT) == (checkout.NO_GIT, False)


@pytest.mark.parametrize("status, dirty", [(" M everyfinger/orders.py\n", True), ("", False)])
def test_state_marks_uncommitted_changes(monkeypatch, status, dirty):
    printed = {"rev-parse": "abc1234\n", "status": status}
    seen = []

    def fake_run(command, **options):
        seen.append(command[3:])
        return subprocess.CompletedProcess(command, 0, printed[command[3]], "")
    monkeypatch.setattr(checkout.subprocess, "run", fake_run)
    assert checkout.state(ROOT, (".", ":(exclude)doc")) == ("abc1234", dirty)
    assert seen[1] == ["status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"]


def test_any_other_git_error_fails(monkeypatch):
    monkeypatch.setattr(checkout.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, 128, "", f"fatal: detected dubious ownership in repository at '{ROOT}'\n"))
    with pytest.raises(checkout.CheckoutError, match="git rev-parse --short HEAD failed: fatal: detected dubious"):
        checkout.state(ROOT)


def test_git_answers_in_the_c_locale(monkeypatch):
    """The not-a-repository message is matched in English, so git must not answer in another language"""
    seen = []

    def fake_run(command, **options):
        seen.append(options.get("env", {}).get("LC_ALL"))
        return subprocess.CompletedProcess(command, 128, "", "fatal: not a git repository\n")
    monkeypatch.setattr(checkout.subprocess, "run", fake_run)
    assert checkout.state(ROOT) == (checkout.NO_CHECKOUT, False)
    assert seen == ["C"]


@pytest.mark.parametrize("dirty, text", [(False, "abc1234"), (True, "abc1234-dirty")])
def test_label_marks_uncommitted_changes(monkeypatch, dirty, text):
    monkeypatch.setattr(checkout, "state", lambda root: ("abc1234", dirty))
    assert checkout.label(ROOT) == text

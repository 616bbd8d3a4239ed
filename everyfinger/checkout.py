"""Commit of the checkout a report is written in"""

import os
import shutil
import subprocess

NO_CHECKOUT = "unknown (not a git checkout)"
NO_GIT = "unknown (git not found)"


class CheckoutError(RuntimeError):
    pass


def _git(root, *arguments):
    # Run git in the C locale, so that its message for a folder outside a checkout is the English one
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True,
                                env={**os.environ, "LC_ALL": "C"})
    except OSError as error:
        raise CheckoutError(f"git {' '.join(arguments)} failed: {error.strerror}") from None
    if result.returncode:
        raise CheckoutError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def state(root, pathspecs=()):
    """(short commit, whether tracked files under pathspecs differ from it) of the checkout at root.

    An unpacked release has no .git, and its host may have no git, so those give (NO_CHECKOUT, False)
    and (NO_GIT, False). Any other git failure raises CheckoutError."""
    if shutil.which("git") is None:
        return NO_GIT, False
    try:
        head = _git(root, "rev-parse", "--short", "HEAD")
    except CheckoutError as error:
        if "not a git repository" in str(error):
            return NO_CHECKOUT, False
        raise
    limits = ["--", *pathspecs] if pathspecs else []
    return head, bool(_git(root, "status", "--porcelain", "--untracked-files=no", *limits))


def label(root):
    """The checked-out commit, with -dirty after it, or why it is unknown"""
    head, dirty = state(root)
    return head + ("-dirty" if dirty else "")

"""Planted fault patches"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "evf16.toml"
OPENING = "Deliberate test bug"


class PatchProblem(AssertionError):
    pass


def fault_patches(config):
    entries = tomllib.loads(Path(config).read_text()).get("fault", [])
    return [(entry.get("name") or Path(entry["patch"]).stem, entry["patch"])
            for entry in entries if "patch" in entry]


def patched_files(text):
    """Paths that a -p1 patch names, without the a/ or b/ prefix"""
    paths = []
    for line in text.splitlines():
        if not line.startswith(("--- ", "+++ ")):
            continue
        name = line[4:].split("\t")[0].strip()
        if name == "/dev/null" or "/" not in name:
            continue
        path = name.split("/", 1)[1]
        if path not in paths:
            paths.append(path)
    return paths


def check_patch(root, relative, scratch):
    """Raise PatchProblem unless the patch opens as a test bug and applies to a copy of root"""
    root, scratch = Path(root), Path(scratch)
    path = root / relative
    if not path.is_file():
        raise PatchProblem(f"{relative}: no such patch file")
    text = path.read_text(errors="replace")
    if not text.startswith(OPENING):
        raise PatchProblem(f"{relative}: does not begin with '{OPENING}'")
    files = patched_files(text)
    if not files:
        raise PatchProblem(f"{relative}: names no file to patch")
    if shutil.which("patch") is None:
        raise PatchProblem(f"{relative}: the patch program is not installed, so it cannot be tried")

    # Copy the files it names into a fresh tree
    scratch.mkdir(parents=True, exist_ok=True)
    for name in files:
        source = root / name
        if source.is_file():
            (scratch / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, scratch / name)

    # Try it there without writing
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(path)],
                          cwd=scratch, capture_output=True, text=True)
    if done.returncode != 0:
        said = " ".join((done.stdout + done.stderr).split())
        raise PatchProblem(f"{relative}: does not apply ({said[:300]})")
    return files


FAULTS = fault_patches(CONFIG)


def test_faults_name_the_lvs_patches():
    names = dict(FAULTS)
    print(f"faults with a patch: {', '.join(names)}")
    assert names.get("ebufn_8_fold_skipped") == "tests/faults/ebufn_8_fold_skipped.patch"
    assert names.get("ebufn_8_enable_sense") == "tests/faults/ebufn_8_enable_sense.patch"
    assert names.get("mux2i_4_a0_a1_swap") == "tests/faults/mux2i_4_a0_a1_swap.patch"


@pytest.mark.parametrize("name, relative", FAULTS, ids=[name for name, _ in FAULTS])
def test_fault_patch_applies(name, relative, tmp_path):
    files = check_patch(ROOT, relative, tmp_path / "tree")
    print(f"fault {name}: {relative} applies to {', '.join(files)}")


# Helper on a small project of its own
GOOD = f"""{OPENING}: turns the answer from 1 into 2.

--- a/pkg/answer.py
+++ b/pkg/answer.py
@@ -1,2 +1,2 @@
 \"\"\"Answer\"\"\"
-ANSWER = 1
+ANSWER = 2
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "pkg").mkdir(parents=True)
    (root / "pkg" / "answer.py").write_text('"""Answer"""\nANSWER = 1\n')
    (root / "faults").mkdir()
    return root


def plant(root, text):
    (root / "faults" / "bug.patch").write_text(text)
    return "faults/bug.patch"


def test_helper_passes_a_good_patch(project, tmp_path):
    assert check_patch(project, plant(project, GOOD), tmp_path / "tree") == ["pkg/answer.py"]
    assert (project / "pkg" / "answer.py").read_text().endswith("ANSWER = 1\n")


def test_missing_patch_is_reported(project, tmp_path):
    with pytest.raises(PatchProblem, match="faults/absent.patch: no such patch file"):
        check_patch(project, "faults/absent.patch", tmp_path / "tree")


def test_patch_without_opening_is_reported(project, tmp_path):
    relative = plant(project, GOOD.replace(OPENING, "Test bug"))
    with pytest.raises(PatchProblem, match="does not begin with 'Deliberate test bug'"):
        check_patch(project, relative, tmp_path / "tree")


def test_patch_with_stale_context_is_reported(project, tmp_path):
    relative = plant(project, GOOD.replace("-ANSWER = 1", "-ANSWER = 3"))
    with pytest.raises(PatchProblem, match="does not apply .*FAILED"):
        check_patch(project, relative, tmp_path / "tree")


def test_garbled_patch_is_reported(project, tmp_path):
    relative = plant(project, GOOD.replace("@@ -1,2 +1,2 @@", "@@ -1,2 +1,2"))
    with pytest.raises(PatchProblem, match="does not apply .*malformed patch"):
        check_patch(project, relative, tmp_path / "tree")


def test_cut_fault_patch_is_reported(project, tmp_path):
    text = (ROOT / "tests" / "faults" / "ebufn_8_fold_skipped.patch").read_text()
    (project / "everyfinger").mkdir()
    shutil.copy2(ROOT / "everyfinger" / "draw.py", project / "everyfinger" / "draw.py")

    # Cut the patch inside its second hunk
    relative = plant(project, text[:text.index("+def _skip_output_finger")] + "+def _skip\n")
    with pytest.raises(PatchProblem, match="does not apply .*unexpected end of file"):
        check_patch(project, relative, tmp_path / "tree")


def test_patch_of_absent_file_is_reported(project, tmp_path):
    relative = plant(project, GOOD.replace("pkg/answer.py", "pkg/missing.py"))
    with pytest.raises(PatchProblem, match="does not apply .*can't find file"):
        check_patch(project, relative, tmp_path / "tree")


def test_patch_naming_no_file_is_reported(project, tmp_path):
    relative = plant(project, f"{OPENING}: the diff was cut off.\n")
    with pytest.raises(PatchProblem, match="names no file to patch"):
        check_patch(project, relative, tmp_path / "tree")

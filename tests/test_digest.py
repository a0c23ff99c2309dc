# ------------------------------------------------------------------------------
# test_digest.py   Method digest of the libraries and its check
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from fortick import cli, digest

DIGEST_A = "a" * 64
RELEASE  = "sky130_fd_sc_hd__tt_105C_1v62.lib"
SHIPPED  = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOP     = "sky130_fd_sc_hd__dfxtp_4"

# One file of each kind in the method list, and one file outside it
METHOD_EXAMPLES = [
    "fortick/decks/delay.sp",
    "fortick/characterise/grid.py",
    "fortick/characterise/__init__.py",
    "fortick/cells.py",
    "fortick/liberty.py",
    "fortick/jobs.py",
    "fortick/spice.py",
    "fortick/kit.py",
]
OUTSIDE_METHOD = "fortick/report.py"


def library(comment_lines, cell=FLOP):
    head = ["/*"] + [f" * {line}" for line in comment_lines] + [" */"]
    body = ['library ("sky130_fd_sc_hd__tt_105C_1v62") {', '    time_unit : "1ns";', "",
            f'    cell ("{cell}") {{', "        area : 1.0;", "    }", "}"]
    return "\n".join(head + body) + "\n"


def copy_package(target):
    """The method files and one other file of this checkout, under target."""
    for name in digest.method_files() + [OUTSIDE_METHOD]:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(digest.PACKAGE_ROOT / name, target / name)
    return target


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project root whose libraries and sample cut carry its own method digest.

    liberty/ holds both corners and the sample cut the release corner alone.
    """
    root = copy_package(tmp_path / "project")
    monkeypatch.chdir(root)
    (root / "signoff").mkdir()
    (root / "signoff" / "sample.limits.toml").write_text(
        f'[[corner]]\nname = "tt_105C_1v62"\n\n[library]\ncells = ["{FLOP}"]\n')
    (root / "liberty").mkdir()
    current = digest.method_digest(root)
    for name in (RELEASE, SHIPPED):
        (root / "liberty" / name).write_text(library(["Generated for the test.", digest.comment_line(current)]))
    assert cli.main(["sample", "--source", "liberty", "--out", "liberty/sample"]) == 0
    assert sorted(path.name for path in (root / "liberty" / "sample").iterdir()) == [RELEASE]
    return root


def check(*folders):
    return cli.main(["digest", "--check", *(folders or ("liberty", "liberty/sample"))])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Digest
# ------------------------------------------------------------------------------

def test_listed_files_are_the_method(tree):
    names = digest.method_files(tree)
    assert set(METHOD_EXAMPLES) <= set(names)
    assert OUTSIDE_METHOD not in names
    assert "fortick/cli.py" not in names
    assert names == sorted(names)


def test_digest_ignores_the_clone_path(tmp_path):
    first = copy_package(tmp_path / "one")
    second = copy_package(tmp_path / "elsewhere" / "two")
    assert digest.method_digest(first) == digest.method_digest(second) == digest.method_digest()


@pytest.mark.parametrize("name", METHOD_EXAMPLES)
def test_each_method_file_moves_the_digest(tree, name):
    before = digest.method_digest(tree)
    with open(tree / name, "a") as handle:
        handle.write("\n")
    assert digest.method_digest(tree) != before


def test_file_outside_the_method_leaves_the_digest(tree):
    before = digest.method_digest(tree)
    with open(tree / OUTSIDE_METHOD, "a") as handle:
        handle.write("\n")
    assert digest.method_digest(tree) == before


def test_contents_swapped_between_names_move_the_digest(tree):
    before = digest.method_digest(tree)
    first, second = tree / "fortick/decks/delay.sp", tree / "fortick/decks/leakage.sp"
    first_text, second_text = first.read_bytes(), second.read_bytes()
    first.write_bytes(second_text)
    second.write_bytes(first_text)
    assert digest.method_digest(tree) != before


def test_missing_method_files(tree, capsys):
    shutil.rmtree(tree / "fortick" / "decks")
    assert check() == 2
    assert "no method file matches fortick/decks/*.sp" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Check of the written libraries
# ------------------------------------------------------------------------------

def test_clean_tree_passes(tree, capsys):
    assert check() == 0
    assert f"3 libraries carry the current method digest {digest.method_digest(tree)[:12]}" in capsys.readouterr().out


def test_changed_method_file_fails(tree, capsys):
    edit(tree / "fortick/characterise/grid.py", "REFINE_SHARE     = 0.5", "REFINE_SHARE     = 1.0")
    assert check() == 1
    out = capsys.readouterr().out
    assert out.count("run make libraries") == 3
    assert f"stale: liberty/{SHIPPED} was written by method" in out
    assert f"stale: liberty/sample/{RELEASE} was written by method" in out


@pytest.mark.parametrize("stale", [RELEASE, SHIPPED])
def test_one_stale_library_in_either_place(tree, capsys, stale):
    path = tree / "liberty" / stale
    edit(path, digest.method_digest(tree), DIGEST_A)
    assert check("liberty") == 1
    out = capsys.readouterr().out
    assert f"stale: liberty/{stale} was written by method aaaaaaaaaaaa" in out
    assert out.count("stale:") == 1


def test_digest_one_digit_off(tree, capsys):
    current = digest.method_digest(tree)
    last = "0" if current[-1] != "0" else "1"
    edit(tree / "liberty" / RELEASE, current, current[:-1] + last)
    assert check("liberty") == 1
    assert "run make libraries" in capsys.readouterr().out


def test_stale_sample_cut_fails(tree, capsys):
    edit(tree / "liberty" / "sample" / RELEASE, digest.method_digest(tree), DIGEST_A)
    assert check() == 1
    out = capsys.readouterr().out
    assert f"stale: liberty/sample/{RELEASE}" in out
    assert out.count("stale:") == 1


@pytest.mark.parametrize("comment, message", [
    (["Generated for the test."],                                   "records no method digest"),
    (["Method digest: " + "a" * 63],                                "garbled method digest"),
    (["Method digest: " + "A" * 64],                                "garbled method digest"),
    (["Method digest:"],                                            "garbled method digest"),
    ([digest.comment_line(DIGEST_A), digest.comment_line(DIGEST_A)], "records 2 method digests"),
])
def test_library_without_a_readable_digest(tree, capsys, comment, message):
    (tree / "liberty" / RELEASE).write_text(library(comment))
    assert check("liberty") == 1
    out = capsys.readouterr().out
    assert f"liberty/{RELEASE}" in out and message in out and "run make libraries" in out


def test_digest_outside_the_header_comment(tree, capsys):
    text = library(["Generated for the test."]).replace(
        "    time_unit", f"    /* Method digest: {digest.method_digest(tree)} */\n    time_unit")
    (tree / "liberty" / RELEASE).write_text(text)
    assert check("liberty") == 1
    assert "records no method digest" in capsys.readouterr().out


def test_library_without_header_comment(tree, capsys):
    text = (tree / "liberty" / RELEASE).read_text()
    (tree / "liberty" / RELEASE).write_text(text[text.index("library ("):])
    assert check("liberty") == 1
    assert "has no header comment" in capsys.readouterr().out


def test_unreadable_library(tree, capsys):
    (tree / "liberty" / RELEASE).unlink()
    (tree / "liberty" / RELEASE).mkdir()
    assert check("liberty") == 1
    assert "can't be read" in capsys.readouterr().out


def test_folder_without_libraries(tree, capsys):
    (tree / "empty").mkdir()
    assert check("liberty", "empty") == 2
    assert "no libraries in empty" in capsys.readouterr().err


def test_digest_printed_with_its_files(tree, capsys):
    assert cli.main(["digest"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == f"method digest {digest.method_digest(tree)}"
    assert out[:-1] == digest.method_files(tree)


# ------------------------------------------------------------------------------
# Commit of a run
# ------------------------------------------------------------------------------

def commit_all(root):
    for arguments in (["init", "-q"], ["add", "-A"],
                      ["-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "x"]):
        subprocess.run(["git", "-C", str(root), *arguments], check=True, stdout=subprocess.DEVNULL)
    return subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"], check=True,
                          stdout=subprocess.PIPE, text=True).stdout.strip()


def test_commit_of_a_clean_tree(tmp_path):
    root = copy_package(tmp_path / "project")
    commit = commit_all(root)
    assert digest.source_commit(root) == {"commit": commit, "method_changes": False}
    assert digest.source_text(digest.source_commit(root)) == f"at commit {commit}"


@pytest.mark.parametrize("name, changed", [("fortick/cells.py", True), ("fortick/decks/delay.sp", True),
                                           (OUTSIDE_METHOD, False)])
def test_commit_with_a_changed_file(tmp_path, name, changed):
    root = copy_package(tmp_path / "project")
    commit = commit_all(root)
    with open(root / name, "a") as handle:
        handle.write("\n")
    assert digest.source_commit(root) == {"commit": commit, "method_changes": changed}


def test_commit_with_a_new_method_file(tmp_path):
    root = copy_package(tmp_path / "project")
    commit_all(root)
    (root / "fortick" / "characterise" / "added.py").write_text("")
    assert digest.source_commit(root)["method_changes"] is True
    assert "uncommitted changes" in digest.source_text(digest.source_commit(root))


def test_commit_outside_a_work_tree(tmp_path):
    root = copy_package(tmp_path / "project")
    assert digest.source_commit(root) == {"commit": None, "method_changes": None}
    assert digest.source_text(digest.source_commit(root)) == "outside a git work tree, so at no recorded commit"


@pytest.mark.parametrize("source", [None, {}, "0123456789ab"])
def test_missing_commit_record_fails(source):
    with pytest.raises(digest.DigestError, match="no commit recorded"):
        digest.source_text(source)


def test_run_of_a_record():
    record = {"command_line": "fortick characterise --corner tt_105C_1v62",
              "source": {"commit": "0123456789ab", "method_changes": True}}
    assert digest.run_of(record, "report.json") == \
        ("fortick characterise --corner tt_105C_1v62",
         "at commit 0123456789ab with uncommitted changes to the method files")


@pytest.mark.parametrize("record", [{"source": {"commit": None, "method_changes": None}},
                                    {"command_line": "fortick characterise"}])
def test_run_of_an_incomplete_record_fails(record):
    with pytest.raises(digest.DigestError, match="report.json: no command or commit recorded"):
        digest.run_of(record, "report.json")

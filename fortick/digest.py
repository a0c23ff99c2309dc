# ------------------------------------------------------------------------------
# digest.py   Method digest of the files behind every number
# ------------------------------------------------------------------------------

import hashlib
import re
import subprocess
from pathlib import Path

# Relative to the project's root, which holds the fortick package
METHOD_FILES = (
    "fortick/decks/*.sp",
    "fortick/characterise/*.py",
    "fortick/cells.py",
    "fortick/liberty.py",
    "fortick/jobs.py",
    "fortick/spice.py",
    "fortick/kit.py",
)

PACKAGE_ROOT = Path(__file__).resolve().parent.parent
DIGEST_LINE  = re.compile(r"^ \* Method digest:\s*(.*)$")
HEX_DIGEST   = re.compile(r"^[0-9a-f]{64}$")
REMEDY       = "run make libraries"


class DigestError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Digest of the method files
# ------------------------------------------------------------------------------

def method_files(root=PACKAGE_ROOT):
    """Relative names of the method files under root, in the order they are hashed."""
    root = Path(root)
    names = set()
    for pattern in METHOD_FILES:
        found = [path for path in root.glob(pattern) if path.is_file()]
        if not found:
            raise DigestError(f"no method file matches {pattern} under {root}")
        names.update(path.relative_to(root).as_posix() for path in found)
    return sorted(names)


def method_digest(root=PACKAGE_ROOT):
    """sha256 over each method file's relative name and bytes, so the clone's path plays no part."""
    root = Path(root)
    digest = hashlib.sha256()
    for name in method_files(root):
        for part in (name.encode(), (root / name).read_bytes()):
            digest.update(len(part).to_bytes(8, "little"))
            digest.update(part)
    return digest.hexdigest()


def comment_line(value):
    return f"Method digest: {value}"


# ------------------------------------------------------------------------------
# Commit of a run
# ------------------------------------------------------------------------------

def git(root, *arguments):
    try:
        finished = subprocess.run(["git", "-C", str(root), *arguments], stdout=subprocess.PIPE,
                                  stderr=subprocess.DEVNULL, text=True, check=False)
    except OSError:
        return None
    return finished.stdout if finished.returncode == 0 else None


def source_commit(root=PACKAGE_ROOT):
    """The commit checked out under root, and whether a method file differs from it; a commit of
    None outside a git work tree."""
    root = Path(root)
    commit = git(root, "rev-parse", "--short=12", "HEAD")
    if commit is None:
        return {"commit": None, "method_changes": None}
    changed = git(root, "status", "--porcelain", "--", *method_files(root))
    if changed is None:
        raise DigestError(f"git status fails under {root}")
    return {"commit": commit.strip(), "method_changes": bool(changed.strip())}


def run_of(record, where):
    """The command line and the commit text of a characterisation run, from its report record."""
    try:
        if "command_line" not in record:
            raise DigestError("no command line")
        return record["command_line"], source_text(record.get("source"))
    except DigestError as error:
        raise DigestError(f"{where}: no command or commit recorded ({error}); run fortick characterise again") \
            from error


def source_text(source):
    """A run's commit as the header and reports give it."""
    if not isinstance(source, dict) or "commit" not in source:
        raise DigestError(f"no commit recorded for the run ({source!r})")
    if source["commit"] is None:
        return "outside a git work tree, so at no recorded commit"
    if source["method_changes"]:
        return f"at commit {source['commit']} with uncommitted changes to the method files"
    return f"at commit {source['commit']}"


# ------------------------------------------------------------------------------
# Digest recorded in a written library
# ------------------------------------------------------------------------------

def header_comment(text, where):
    lines = text.splitlines()
    if not lines or lines[0] != "/*" or " */" not in lines:
        raise DigestError(f"{where} has no header comment; {REMEDY}")
    return lines[1:lines.index(" */")]


def recorded_digest(text, where):
    found = [match[1] for match in map(DIGEST_LINE.match, header_comment(text, where)) if match]
    if not found:
        raise DigestError(f"{where} records no method digest; {REMEDY}")
    if len(found) > 1:
        raise DigestError(f"{where} records {len(found)} method digests; {REMEDY}")
    if not HEX_DIGEST.match(found[0]):
        raise DigestError(f"{where} has a garbled method digest {found[0]!r}; {REMEDY}")
    return found[0]


def stale_libraries(paths, current):
    """One message for each library whose recorded digest is not current."""
    problems = []
    for path in paths:
        try:
            recorded = recorded_digest(Path(path).read_text(), path)
        except (OSError, UnicodeDecodeError) as error:
            problems.append(f"{path} can't be read ({error}); {REMEDY}")
            continue
        except DigestError as error:
            problems.append(str(error))
            continue
        if recorded != current:
            problems.append(f"{path} was written by method {recorded[:12]}, the current method is "
                            f"{current[:12]}; {REMEDY}")
    return problems

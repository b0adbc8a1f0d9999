# ==============================================================================
# provenance.py  names of runs, and the run stamped in a plot
# ==============================================================================

import argparse
import struct
import subprocess
import sys
import zlib
from pathlib import Path

KEY = "rufrx run"
SIGNATURE = b"\x89PNG\r\n\x1a\n"


class ProvenanceError(Exception):
    pass


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def git(tree, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(tree), *arguments], capture_output=True, text=True)
    except OSError:
        return None
    # only the line end is cut, because git status starts a line with a space
    return result.stdout.rstrip("\n") if result.returncode == 0 else None


def run_name(signoff_build, commit=None):
    """The sign-off run under signoff_build, named by its commit and, when the
    tree that holds it is a clone without local changes on which 'make check'
    wrote its test log, as a CI run."""
    tree = Path(signoff_build).resolve().parent.parent
    commit = commit or git(tree, "rev-parse", "--short", "HEAD")
    if not commit:
        raise ProvenanceError(f"{signoff_build}: the tree above it is no git tree, so name the run")
    changes = git(tree, "status", "--porcelain", "--untracked-files=no")
    clone = (tree / ".git").is_dir()
    if changes == "" and clone and (tree / "build" / "test.log").is_file():
        return f"the CI run of {commit} (`.ci/run` on a clean clone)"
    if changes:
        return f"the sign-off run of {commit} on a tree with local changes"
    return f"the sign-off run of {commit}"


def tree_name(root="."):
    """This tree by its commit; changes to the documents and plots under doc/ and
    to the README do not count, because make plots itself rewrites the plots."""
    commit = git(root, "rev-parse", "--short", "HEAD")
    status = git(root, "status", "--porcelain", "--untracked-files=no")
    if not commit or status is None:
        raise ProvenanceError(f"{root} is no git tree")
    changed = [line[3:] for line in status.splitlines()]
    if any(not (path.startswith("doc/") or path == "README.md") for path in changed):
        return f"the tree of {commit} with local changes"
    return f"the tree of {commit}"


# ------------------------------------------------------------------------------
# PNG text chunks
# ------------------------------------------------------------------------------

def chunks(data, path):
    if not data.startswith(SIGNATURE):
        raise ProvenanceError(f"{path}: not a PNG")
    position = len(SIGNATURE)
    while position < len(data):
        if position + 8 > len(data):
            raise ProvenanceError(f"{path}: truncated")
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        end = position + 12 + length
        if end > len(data):
            raise ProvenanceError(f"{path}: truncated")
        yield kind, data[position + 8:position + 8 + length], position, end
        position = end


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def stamp(path, text):
    """Put text in the PNG under KEY, in place of any earlier stamp."""
    data = Path(path).read_bytes()
    kept = [data[:len(SIGNATURE)]]
    for kind, body, start, end in chunks(data, path):
        if kind == b"tEXt" and body.split(b"\0", 1)[0] == KEY.encode():
            continue
        if kind == b"IEND":
            kept.append(chunk(b"tEXt", KEY.encode() + b"\0" + text.encode("latin-1")))
        kept.append(data[start:end])
    Path(path).write_bytes(b"".join(kept))


def read_stamp(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ProvenanceError(f"cannot read {path}: {error}") from None
    for kind, body, _, _ in chunks(data, path):
        key, _, text = body.partition(b"\0")
        if kind == b"tEXt" and key == KEY.encode():
            return text.decode("latin-1")
    raise ProvenanceError(f"{path}: no run stamped, remake it with make plots or make layout-plot")


def main(argv=None):
    parser = argparse.ArgumentParser(description="stamp plots with the run that made them")
    parser.add_argument("png", nargs="+")
    parser.add_argument("--command", required=True, help="the make target that made the plots")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--signoff-build", help="the sign-off run that the plots come from")
    source.add_argument("--tree", action="store_true", help="the plots come from this tree's own runs")
    parser.add_argument("--run", help="name of the sign-off run, its commit unless given")
    arguments = parser.parse_args(argv)
    try:
        if arguments.tree:
            origin = f"on {tree_name()}"
        else:
            origin = f"from {run_name(arguments.signoff_build, arguments.run)}"
        for path in arguments.png:
            stamp(path, f"`{arguments.command}` {origin}")
    except (ProvenanceError, OSError) as error:
        print(f"provenance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

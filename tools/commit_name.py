"""Names the commit that a record was made on, for the files that the record tools generate."""

import subprocess


class CommitError(Exception):
    pass


def tree_commit(root):
    """Short hash of HEAD, with a note when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CommitError(str(error).strip() or "git failed") from None
    if not head:
        raise CommitError("git printed none")
    return head + (" with uncommitted changes" if changes else "")

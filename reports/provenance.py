"""Commit of a run, for the plots' footnotes"""

import subprocess

from benches import spicerun


def commit_note():
    """'commit abc1234', with a mark when tracked files differ from it, or 'no commit' outside git."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=spicerun.ROOT, text=True, capture_output=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return "no commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")

import subprocess

from ovphi import runrecord


def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True, text=True)
    return result.stdout.strip()


def commit_all(root, message="first"):
    if not (root / ".git").is_dir():
        git(root, "init", "-q")
        git(root, "config", "user.email", "test@localhost")
        git(root, "config", "user.name", "test")
        (root / ".gitignore").write_text("build/\n")
    git(root, "add", "-A")
    git(root, "commit", "-qm", message)
    return git(root, "rev-parse", "HEAD")


def recorded(root, make_run, command="make test"):
    """A signoff run made by make_run(folder) between runrecord's start and finish, as make signoff does."""
    start = root / "build/runrecord/start.json"
    runrecord.start(start, root)
    run = make_run(root / "build/signoff/ovphi")
    runrecord.finish(command, run, start, root)
    return run

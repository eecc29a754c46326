import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def simulated_commit(runs, new_runs):
    """Commit that the runs in runs were simulated on. A new set of runs stamps the checked-out commit
    first, so a later redraw names the commit that was simulated, not the one checked out then."""
    stamp = Path(runs) / "commit.txt"
    if new_runs:
        said = subprocess.run(["git", "log", "-1", "--format=%h %s"], cwd=ROOT, capture_output=True, text=True)
        if said.returncode != 0:
            raise RuntimeError("git log failed")
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(said.stdout.strip())
    elif not stamp.exists():
        raise RuntimeError(f"{runs} holds no runs to redraw")
    return stamp.read_text().strip()

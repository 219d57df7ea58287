"""Time of each bench of a signoff run, from the folders of its runs.

A command bench (trim, model) writes the CPU time of all its ngspice runs to cpu_time.txt. A deck
bench records nothing of its own, since ngspice prints no totals after a control section's run, so
its run counts from the first file written in its folder to the last, on the one core that signoff
gives each run. Each bench's folder under spec/ (and each fault's) holds one folder a corner or
sample."""

import re
import sys
from collections import defaultdict
from pathlib import Path

RECORDED = re.compile(r"(?m)^cpu_s = (\S+)$")


def run_time(folder):
    """Seconds of one run folder, or None where it holds no run."""
    recorded = folder / "cpu_time.txt"
    if recorded.exists():
        found = RECORDED.search(recorded.read_text())
        if not found:
            sys.exit(f"{recorded} holds no cpu_s line")
        return float(found[1])
    if not (folder / "run.sp").exists():
        return None
    stamps = [path.lstat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    return max(stamps) - min(stamps)


def main(root):
    if not root.is_dir():
        sys.exit(f"no run folder {root}")
    benches = defaultdict(lambda: [0.0, 0])
    folders = sorted({log.parent for log in root.rglob("*.log")} | {text.parent for text in root.rglob("cpu_time.txt")})
    for folder in folders:
        seconds = run_time(folder)
        if seconds is None:
            continue
        bench = "/".join(folder.relative_to(root).parts[:-1])
        benches[bench][0] += seconds
        benches[bench][1] += 1
    if not benches:
        sys.exit(f"no run under {root}")
    print(f"{'bench':56s} {'runs':>5s} {'seconds':>8s}")
    total = 0.0
    for bench, (seconds, count) in sorted(benches.items()):
        print(f"{bench:56s} {count:5d} {seconds:8.0f}")
        total += seconds
    print(f"{'all':56s} {sum(count for _, count in benches.values()):5d} {total:8.0f}")


main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/channel"))

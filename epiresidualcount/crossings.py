"""Table of the crossings run, from the logs that make crossings leaves in build/crossings."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), ([^:]+): (.+)$")


def read_log(path):
    """The rows judged in one log, or an error when the bench did not run."""
    text = path.read_text()
    rows = [match.groups() for match in map(ROW.match, text.splitlines()) if match]
    if not rows:
        last = text.strip().splitlines()[-1] if text.strip() else "empty log"
        return [], last
    return rows, None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m epiresidualcount.crossings LOG_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("*.log"))
    if not logs:
        print(f"error: no logs in {argv[1]}", file=sys.stderr)
        return 1

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Row",
             "     - Status", "     - Figure"]
    failed = 0
    for log in logs:
        bench, corner = log.stem.split(".", 1)
        rows, error = read_log(log)
        if error:
            failed += 1
            lines += [f"   * - {bench}", f"     - {corner}", "     - none", "     - did not run", f"     - {error}"]
        for name, status, figure in rows:
            failed += not status.startswith("met")
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {status}", f"     - {figure}"]
    print("\n".join(lines))
    print(f"\n{len(logs)} runs, {failed} misses or failed runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

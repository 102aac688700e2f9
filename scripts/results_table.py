"""Write README.md's results table from signoff's spec/table.md (generator of that README section).

    python3 scripts/results_table.py build/signoff/popra/spec/table.md README.md

The table goes between the lines '<!-- results:begin -->' and '<!-- results:end -->', headed by the
run that made it: the signoff command, the commit whose tree was run (and whether it had
uncommitted changes), and the table file's date. The table itself is signoff's, unchanged.
"""
import datetime
import os
import subprocess
import sys

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


def main(table_path, readme_path):
    if not os.path.isfile(table_path):
        sys.exit(f"results_table: no {table_path}: run `make signoff` first")
    table = open(table_path).read().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"results_table: {table_path} is not signoff's specification table")
    run_dir = os.path.dirname(os.path.dirname(table_path))
    config = os.path.basename(run_dir)
    when = datetime.datetime.fromtimestamp(os.path.getmtime(table_path), datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    head = (f"Made by `signoff run signoff/{config}.toml` on the tree of commit {commit}"
            f"{' with uncommitted changes' if dirty else ''}, {when:%Y-%m-%d %H:%M} UTC; "
            "written into this file by scripts/results_table.py.")
    text = open(readme_path).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {readme_path} lacks the {BEGIN} / {END} markers")
    pre, rest = text.split(BEGIN, 1)
    _, post = rest.split(END, 1)
    open(readme_path, "w").write(f"{pre}{BEGIN}\n{head}\n\n{table}\n{END}{post}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/results_table.py TABLE.md README.md")
    main(sys.argv[1], sys.argv[2])

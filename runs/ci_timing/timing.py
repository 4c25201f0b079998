import re
import sys
from pathlib import Path

# where the time of one .ci/run goes: the log with a unix time before every line, and the clone
# whose build/signoff/clqc/spec holds one folder a run of each bench
log, clone = Path(sys.argv[1]), Path(sys.argv[2])
lines = []
for text in log.read_text().splitlines():
    stamp, _, rest = text.partition(" ")
    lines.append((int(stamp), rest))
start, end = lines[0][0], lines[-1][0]


def first(pattern):
    for stamp, text in lines:
        if re.search(pattern, text):
            return stamp
    raise SystemExit(f"{log}: no line matches {pattern!r}")


# make echoes no pytest line, so pytest starts where the tables end
marks = [("python environment", first(r"-m venv")), ("cells and layout", first(r"-m hulq cells")),
         ("netlist and gm/ID tables", first(r"-m hulq (netlist|gmid)")),
         ("pytest", first(r"^gmid: \d+ ngspice runs")), ("sign-off", first(r"signoff run")),
         ("wiring and pending", first(r"-m hulq.checks.wiring"))]
print(f"whole .ci/run: {end - start} s ({(end - start) / 60:.1f} min)")
for (name, stamp), (_, following) in zip(marks, marks[1:] + [("end", end)]):
    print(f"  {name}: {following - stamp} s")
for stamp, text in lines:
    found = re.search(r"(PASS|FAIL|OPEN|ERROR|N/A)\s+(\w+)\s+.*?(\d+) s$", text)
    if found:
        print(f"  sign-off {found[2]}: {found[3]} s ({found[1]})")
    if re.search(r"\d+ passed.* in [\d.]+s", text):
        print(f"  pytest summary: {text.strip()}")

print("ngspice runs of the sign-off, each from its deck to the end of its log")
for bench in sorted((clone / "build" / "signoff" / "clqc" / "spec").iterdir()):
    if not bench.is_dir():
        continue
    spans = []
    for run in bench.iterdir():
        deck, result = run / "run.sp", run / "run.log"
        if deck.is_file() and result.is_file():
            spans.append(result.stat().st_mtime - deck.stat().st_mtime)
    if spans:
        print(f"  {bench.name}: {len(spans)} runs, {sum(spans):.0f} core-s, {sum(spans) / len(spans):.1f} s a run, "
              f"longest {max(spans):.1f} s")

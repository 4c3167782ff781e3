# Recorded runs of `.ci/run` on a fresh clone (../shared beside it, an empty HOME), newest last. The brief asks CI
# to end within 60 minutes; spec/brief_items.yaml (`ci.time`) holds the last run on 2 cores against that, since a
# machine of this kind may have only 2. Add a row for every run measured on a clean clone; never edit an old one.
#   commit: the commit run; cores: the cores it could use (taskset, or the machine's); wall_s: its wall-clock
#   time; result: pytest's closing line; how: how it was started; where: the note that recorded it
runs:
  - {commit: 3cb515f, cores: 2, wall_s: 3992, result: "184 passed, 1 failed",
     how: "taskset -c 0,1 bash .ci/run (JOBS=2)", where: "closing note of stop 33 (issue 18)"}
  - {commit: f6bd12a, cores: 8, wall_s: 2294, result: "186 passed",
     how: "bash .ci/run on 8 cores", where: "closing note of stop 33 (issue 18)"}
  - {commit: 0fcc72f, cores: 2, wall_s: 2579, result: "213 passed",
     how: "taskset -c 0,1 bash .ci/run (JOBS=2) in a fresh clone, empty HOME, CI=true; a second clean-clone run on cores 2-7 beside it",
     where: "closing note of the issue-35 stop"}
  - {commit: 0fcc72f, cores: 6, wall_s: 1594, result: "213 passed",
     how: "taskset -c 2-7 bash .ci/run (JOBS=6) in a fresh clone, empty HOME, CI=true; the 2-core run above beside it",
     where: "closing note of the issue-35 stop"}

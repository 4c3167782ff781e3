# Lab 03_clock_booster

Not built yet: issue 4 builds its student template, hidden reference, grader and planted faults.
`make grade-03` and `make faults-03` exit 2 until then (nothing to grade is not a pass).

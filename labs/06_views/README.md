# Lab 06_views

Not built yet: issue 7 builds its student template, hidden reference, grader and planted faults.
`make grade-06` and `make faults-06` exit 2 until then (nothing to grade is not a pass).

# Lab 05_layout

Not built yet: issue 6 builds its student template, hidden reference, grader and planted faults.
`make grade-05` and `make faults-05` exit 2 until then (nothing to grade is not a pass).

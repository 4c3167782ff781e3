# Lab 09_top_level

Not built yet: issue (to be filed) builds its student template, hidden reference, grader and planted faults.
`make grade-09` and `make faults-09` exit 2 until then (nothing to grade is not a pass).

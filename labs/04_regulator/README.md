# Lab 04_regulator

Not built yet: issue 5 builds its student template, hidden reference, grader and planted faults.
`make grade-04` and `make faults-04` exit 2 until then (nothing to grade is not a pass).

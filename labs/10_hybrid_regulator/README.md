# Lab 10_hybrid_regulator

Not built yet: issue 10 builds its student template, hidden reference, grader and planted faults.
`make grade-10` and `make faults-10` exit 2 until then (nothing to grade is not a pass).

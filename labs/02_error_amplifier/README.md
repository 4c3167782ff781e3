# Lab 02_error_amplifier

Not built yet: issue 3 builds its student template, hidden reference, grader and planted faults.
`make grade-02` and `make faults-02` exit 2 until then (nothing to grade is not a pass).

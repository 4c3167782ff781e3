# Lab 07_sram_macro

Not built yet: issue 8 builds its student template, hidden reference, grader and planted faults.
`make grade-07` and `make faults-07` exit 2 until then (nothing to grade is not a pass).

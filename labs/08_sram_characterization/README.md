# Lab 08_sram_characterization

Not built yet: issue 9 builds its student template, hidden reference, grader and planted faults.
`make grade-08` and `make faults-08` exit 2 until then (nothing to grade is not a pass).

# Lab 09_top_level

Not built yet: an item of the brief's manifest (`spec/brief_items.yaml`) and a row of `spec/unmet.yaml` with view
`brief` until its student template, hidden reference, grader and planted faults exist.
`make grade-09` and `make faults-09` exit 2 until then (nothing to grade is not a pass).

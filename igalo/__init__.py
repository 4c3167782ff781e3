"""Igalo: shared harness for the SG13G2 power-module lab set.

Modules:
  env      -- PDK location and project paths (PDK=ihp-sg13g2 is forced here too)
  ngspice  -- run a deck with the kit's .spiceinit beside it, with timeouts and clear errors
  corners  -- named corner sets built from cornerMOSlv/MOShv/RES/CAP
  mc       -- fixed-seed mismatch Monte Carlo, run in parallel
  spec     -- the specification table (spec/ldo.yaml) and the checker that prints it
  cacerun  -- running CACE datasheets
  student  -- generating the student copy from the reference
  grading  -- check results, grader runner and planted-fault runner
"""
__version__ = "0.1.0"

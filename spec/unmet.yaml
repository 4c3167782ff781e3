# Figures not yet met: the one list (issue 17). One row per (block, figure, corner, view) that a sign-off check
# fails or did not measure. measured / limit / margin in SI units (`not measured` where no value exists); limit
# as spec/ says; reason: one line; issue: the open issue that closes it. `make test` holds every run's verdicts
# against this list both ways (igalo/unmet.py) and prints it last; `make release` refuses while it holds a row.
rows: []

# Igalo — an on-chip power module lab set on IHP SG13G2

A graded lab set, in Python, that teaches a new hire how to design an internally compensated NMOS low-dropout
regulator (VIN 1.5 V, VOUT 1.2 V, 20 mA: rows vin, vout and iload_max of `spec/ldo.yaml`) whose pass-device gate
is lifted above VIN by a switched-capacitor level shifter (dynamic biasing) driven by clock boosters — after
Giustolisi et al., "On-chip low drop-out voltage regulator with NMOS power transistor and dynamic biasing
technique", sections 2 and 3 — and the 16×16 SRAM macro it supplies. Each lab has a student template, a hidden
reference design, an automatic grader that simulates what the student designed, and planted wrong solutions the
grader must catch.

## Set-up (a fresh machine of the `chip` kind)

```
make        # builds every reference design's datasheet (typical + extreme corners) and prints the spec table
make test   # the graders on their references, the planted faults and the project checks (short forms)
```

Both create `.venv/` with the pinned packages of `requirements.txt` (cace, numpy, sympy, matplotlib, pytest,
PyYAML, all served by PyPI as named) and set `PDK=ihp-sg13g2`, `PDK_ROOT` (default `/opt/pdk`) and
`OMP_NUM_THREADS=1` themselves. The kit, ngspice 45, xschem and KLayout are the machine's. CI (`.ci/run`) runs
`make test` and nothing else.

## Other targets

| target | what it does |
|---|---|
| `make grade-NN [SUBMISSION=dir]` | grade lab NN's reference, or a student's folder; exit 0 only on pass (2: lab not built yet) |
| `make faults-NN` | plant each wrong solution of lab NN; exit 0 only if every one fails the grader for its stated reason |
| `make student` | write the student copy of every lab to `build/student/` (solutions cut, no grader, no faults) |
| `make sram-layout` | Lab 7: bitcell, 16×16 array and whole 16×16 macro (array, column mux and periphery) GDS into `build/sram/layout`, kit DRC (full deck, no density) and LVS with the verdict read from the .lvsdb; then `python -m igalo.sram long --extracted` runs the pattern test on the extracted macro |
| `make layout` | Lab 5: every regulator block and the whole `ldo_nmos_db` generated into `build/layout`, kit DRC (full deck, no density), kit LVS (verdict from the .lvsdb), guard-ring and sense-shield layer checks (the regulator's DRC and LVS times: first lines of `blocks/ldo_nmos_db/docs/postlayout.md`) |
| `make layout-png` | the layout PNGs in `blocks/*/docs/*_layout.png` |
| `make pex` / `make postlayout` / `make postlayout-long` | Lab 5: RC extraction of the whole regulator with Magic into `build/pex`, checked by netgen; the specification table before and after layout on the quasi-static benches into `blocks/ldo_nmos_db/docs/postlayout.md`; `-long` adds the clocked runs (extraction and run times of the last generation: that report, first and last lines) |
| `make views` | Lab 6: the regulator's LEF written by Magic from its layout into `blocks/ldo_nmos_db/views/`, read back and checked against layout, symbol and schematic |
| `make model-ref [RUN=1]` | Lab 6: transistor-level figures of the regulator at the short corner set into `blocks/ldo_nmos_db/model/transistor_results.json` (clocked runs from `build/cache/reg`; `RUN=1` starts missing ones) |
| `make model` | Lab 6: fit the Verilog-A model's parameters from the transistor level (`blocks/ldo_nmos_db/model/ldo_nmos_db_params.yaml`) and compare both on the same benches (`blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md`); `make model-compare`: the comparison only |
| `make sram-long [SRAM_COLS=2]` | Lab 7 long form: all patterns with March C- over the 32 addresses, three corners, two at a time; the whole 16×16 macro, or `SRAM_COLS=2` one column pair (every address); results in `blocks/sram16x16/docs/sram16x16_long.md` |
| `make sram-char` | Lab 8: the bitcell's hold/read SNM, write-trip and retention voltage at 7 corners × 5 VDD and a 30-run mismatch MC, datasheet and plots into `blocks/sram16x16/docs` |
| `make sram-lib` | Lab 8: transistor-level characterization of the macro (ngspice, trimmed netlist for timing) and one Liberty view per corner into `blocks/sram16x16/lib`, each read by OpenSTA (run time per corner: `blocks/sram16x16/docs/sram16x16_liberty.md`) |
| `make mc` | long-form mismatch Monte Carlo (`runs_long` fixed seeds instead of CI's `runs_ci`: `spec/corners.yaml`) of the offset-sensitive figures |
| `make spec` | print the specification table: the brief's target beside the specification's limit, conditions, revision reasons |
| `make release` | the hand-over bundle (datasheets, LEF, .lib, symbol, model, student copy) into `build/release/`; refused, with the list printed, while a committed report is stale or `spec/unmet.yaml` holds a row, unless that row has written analysis and three recorded `attempts` showing it out of reach (its best figure kept beside it) |
| `python -m igalo.manifest` | the brief's items (`spec/brief_items.yaml`) that need no test run, each `built` or `NOT BUILT` with the reason; the items that read a test run's ledger are held at the end of `make test` |
| `python -m igalo.reports check` / `list` | is every committed report fresh (the digest of its inputs unchanged since it was generated)? names each stale one and the command that regenerates it |

## Sign-off: one ledger of verdicts, one list of what is not met

- Every sign-off check reports **verdicts** to one ledger per test run (`igalo/verdicts.py`): one per
  (block, figure, corner, view) with the value, the limit from `spec/` and PASS/FAIL. A figure that was not
  measured is a verdict too, and fails. Checks that report: the spec checker's figures, the graders on their
  references, DRC, LVS, the guard-ring and shield layer checks, the pattern tests, the model tolerances, the
  Liberty checks, and the reports whose figures come from runs too long for CI (datasheets, post-layout tables,
  model report): each of these carries a `## Verdicts` section that CI reads once the report is known to be fresh.
- **`spec/unmet.yaml` is the one list of figures not yet met** (and of items not built, below): measured value (or
  `not measured`), limit, margin, reason and the issue that closes it. `make test` holds the run's ledger against it
  both ways (`igalo/unmet.py`): a failing check that is not listed fails CI, so does a listed row that passes now
  (remove it), a row no check measured, and a row whose value or limit is stale. The list is printed last, every run
  (`unmet: 0 rows` when empty). Each row carries `attempts`: what was tried, the figure it reached and the commit.
  No release is cut while the list holds a row, unless that row has its written `analysis` and three recorded
  attempts showing it out of reach, its `best` figure kept beside it.
- **`spec/brief_items.yaml` is the manifest of everything the brief asks for** (each lab's template, reference,
  grader and faults, the planted faults, CI's short form, CI's time, the hand-over views), checked by
  `igalo/manifest.py`: each item is a verdict of the run's ledger (block and view `brief`), so an item not built
  is a row of `spec/unmet.yaml`, held and printed like any figure not met: Lab 9's top level, CI's short form of
  the clocked runs at three corners, CI within 60 minutes on 2 cores (view `brief`), and the 100 pF output
  capacitance drawn on chip (the layout verdict `output_cap.min`).
- **Runs cannot collide, and the machine's load decides no verdict** (`igalo/runs.py`, tested by
  `tests/test_runs.py`): every ngspice, CACE, KLayout, Magic, netgen and xschem run gets a folder of its own
  under `build/runs` (never shared, even by two identical decks) with HOME pointed into it; cached results are
  written whole (temporary file, then rename); at most `JOBS` simulators run at once across every pool and
  process of a `make test` (default: the cores this process may use, so `taskset -c 0,1 make test` runs two),
  each on one thread (ngspice 45 runs 2 OpenMP threads by default whatever `OMP_NUM_THREADS` says: a spinit with
  `set num_threads=1` is given to every run through `SPICE_SCRIPTS`; a clocked deck took 19.5 s of CPU with one
  thread against 43.8 s with two as recorded in commit f59b478);
  a transient that needs a bound has a count (`max_points`, accepted time points), and the wall-clock watchdog,
  ten times a run's time on 2 cores, only ends a hung run and reports it as an error of the run, never a FAIL.
  `.ci/run` checks every tool the tests call (installing the Debian package where one exists) before
  `make test`.
- **Reports cannot go stale** (`igalo/reports.py`): every committed generated report and view (datasheets,
  post-layout tables, characterization and Liberty reports, the .lib files, the LEF, the model report,
  `docs/milestone1.md`, `docs/lab10_hybrid_report.md`) ends with a stamp holding the digest of the files it was
  generated from and of its own body; `tests/test_reports.py` recomputes both and names every stale or hand-edited
  report with its command.

## Layout

```
spec/ldo.yaml            the specification table as data (one file; graders read every limit from it)
spec/corners.yaml        named corners (cornerMOSlv/MOShv/RES/CAP + temperature + VIN), sets, MC seeds
igalo/                   the harness the graders share: tool runs (igalo/runs.py: a folder of its own for every
                         run, at most JOBS simulators at once, count bounds, a watchdog only for hung runs),
                         ngspice runs (kit .spiceinit beside each deck, clear errors), corners, fixed-seed Monte Carlo, spec checker, CACE runs, grading,
                         student-copy generator, datasheets
labs/NN_topic/           README.md (for the student), given/ (design inputs), reference/ (hidden solution, with
                         BEGIN/END SOLUTION regions), grader/checks.py, faults/faults.yaml
blocks/<block>/          a reference block under one name: xschem/ (sch, sym and gen_<block>.py, the script that
                         wrote the schematic), cace/ (datasheet, templates/<block>_tb-<analysis>.sch),
                         docs/ (generated datasheet and plots). Blocks: ldo_pass, ea_miller, clk_booster, clk_gen,
                         sc_shifter, ldo_nmos_db (the whole regulator)
                         sram16x16 (Lab 7) differs: netlist/ (gen_sram16x16.py writes the SPICE schematic), layout/
                         (KLayout generator of bitcell and array), lib/ (Liberty views, Lab 8), docs/design.md,
                         docs/characterization.md
analysis/milestone1.py   hand analysis of every spec row → docs/milestone1.md
tests/                   pytest: spec table, harness, student copy, each lab's grader and planted faults, datasheets
tests/cases/ tests/fixtures/   inputs the project writes / files taken from elsewhere
build/                   everything generated (runs, CACE runs, student copy, planted faults): ignored
```

## Labs

| lab | topic | state |
|---|---|---|
| 01 | sizing as code (numpy/sympy): V_B, pass-device W/L, booster level, SC settling | built |
| 02 | error amplifier with Miller compensation, loop gain with a probe in the closed loop | built |
| 03 | four-phase non-overlapping clock generator and booster | built |
| 04 | SC dynamic bias and the full regulator (`ldo_nmos_db`) | built |
| 05 | regulator layout (KLayout Python, SG13_dev PCells): every block and the whole regulator DRC 0 / LVS exact, guard ring and VOUT sense-shield layer checks, 7 planted faults; Magic RC extraction (netgen-checked) and the pre/post-layout table (`blocks/ldo_nmos_db/docs/postlayout.md`); pass device and divider under C_S (MIM over devices, decided from the kit's deck), clock generator redrawn compact, G / H / VREF shielded in the top channel (couplings: its README); area row not met until the 100 pF output capacitance is drawn in the block (issue 38; the box without it: the report); clocked post-layout figures: see the report | built in part (issue 6) |
| 06 | hand-over views of the regulator: symbol (from `gen_ldo_nmos_db.py`), LEF (Magic, `make views`), Verilog-A behavioural model (OpenVAF → ngspice OSDI, parameters fitted by `make model`, held against the transistor level per figure), datasheet (`make`); each checked by `tests/test_lab06.py`; 3 planted faults | built (issue 7) |
| 07 | 16×16 SRAM macro, 32 words × 8 bits on a 2:1 column mux: schematic, pattern test over the 32 addresses (3 corners), whole-macro layout DRC 0 / LVS exact, pattern test on the extracted macro (see its README) | built (issue 8) |
| 08 | SRAM characterization: butterfly (hold/read SNM), write-trip, retention voltage with corners and fixed-seed MC; Liberty views (tt, ss/125 °C, ff/−40 °C) checked by OpenSTA | built (issue 9) |
| 09 | top level: SRAM bursts as the regulator's load, logic aggressor on VIN | not built: a `brief` row of `spec/unmet.yaml` |
| 10 | active-filter hybrid regulator: sympy Sallen-Key and Table I, Chebyshev on rppd/cap_cmim with an ngspice check, FOM table against our LDO (reported, not graded) | built |

## Where CACE is used, and where plain ngspice + pytest instead

- **CACE** drives the xschem benches of every reference block with a schematic; each datasheet's limits are
  asserted equal to `spec/ldo.yaml` by a test:
  - `blocks/ldo_pass` (the pass device sized in Lab 1): dropout at 20 mA and off current at V_G,min over 5 MOS
    corners × 3 temperatures;
  - `blocks/ea_miller` (Lab 2): the regulator's loop gain by double injection in the closed loop, Iq and VOUT,
    over 5 MOS corners × 3 temperatures × VIN 1.35/1.65 V × 0/2/20 mA (90 runs).
  CACE runs at most 4 jobs: with 8 the same 90 runs took ten times longer on an 8-core machine (recorded in commit
  88b600e).
- **Plain ngspice + pytest** (the `igalo` harness) where CACE falls short:
  - the Lab 1 grader: a Lab 1 submission is Python that returns numbers, not a schematic; the grader builds a deck
    from those numbers (the student's W, C_S, C_R, C2…) and simulates it. CACE needs a fixed xschem DUT.
  - the Lab 2 grader and the ea_miller datasheet's plots: the student's `ea_miller.sch` is netlisted by xschem and
    run in `igalo/ldo_benches.py` (loop gain, load step with settling measured from the waveform, the amplifier
    alone, mismatch MC). The load-step settling and the Monte Carlo need post-processing of waveforms and of
    many seeds in one process, which CACE's one-result-per-condition model does not carry.
  - Monte Carlo: one ngspice process per chunk of fixed seeds (`setseed`, `reset` per sample), split over the
    cores; CACE's own `random` is time-based and cannot give fixed seeds.
  - the milestone-1 hand analysis (operating points over load and corner).
  - Lab 3 (clk_gen, clk_booster): every figure — frequency, non-overlap, boosted levels, edges, and the
    safe-operating-area check of every hv device's terminal pairs at every instant — is read from one start-up
    transient per corner (`igalo/clk_benches.py`, `igalo/soa.py`); CACE would rerun the transient for each
    figure and has no way to hold a per-device SOA over a waveform.
  - Lab 4 and the `ldo_nmos_db` datasheet (`igalo/reg_benches.py`): two clocked transients per corner read
    internal nodes of the running block (G, H, V_GH, the boosted phases), fit tones over whole periods for PSRR
    and remove them for the ripple; the DC sweeps, loop gain and Monte Carlo run on a quasi-static copy of the
    netlist that the bench derives from the student's own (phase 1 held, the SC network averaged as V_B through
    T_S/C_R, the loop broken at the pass device's gate). CACE's templates take a fixed DUT and one result line per
    condition; neither the netlist transformation nor the waveform fits fit that model.
  - Lab 10 (`igalo/hybrid.py`): the hybrid regulator's Sallen-Key filter from kit rppd and cap_cmim, one AC run
    per corner compared with a sympy transfer function; the submission is Python that returns numbers, and
    the op-amp is an ideal unity-gain source in that bench only (a filter-response check, not a block).
  - Clocked transients of the regulator need a 1 ns maximum step: at 2–5 ns ngspice stopped with "timestep too small"
    at random instants (at the clock generator's bias node, also with clk_gen alone, also with ideal resistors and
    capacitors in place of the kit's; recorded in commit 292fb9c). The benches fall back to 0.25 ns (0.7 ns and gear at
    0.5 ns stopped as often: commit 22cba4d), and read figures only from a run that reached its end. What is known
    (clk_gen alone, 30 us, 5 ns step, 7 corners; recorded in commit d3de60b): it fails at ff and at tt with the bcs
    resistor/capacitor corner, at a different instant for every small change of VIN or temperature, and never with a
    0.2 ns maximum step (40 times slower); it goes away when the PMOS current sources of the non-overlap delay cells
    leave the shared bias node PB, but comes back with the boosters in place. itl4, gear (maxord 1 or 2), trtol,
    reltol, abstol, vntol, chgtol, xmu, gmin, rshunt, cshunt, a larger cap on PB and sparse/klu change the instant,
    never the outcome. A clocked waveform is cached in `build/cache/reg` under a digest of the circuit and the bench,
    so the grader, the datasheet and the tests run each circuit once.

## Specification and milestone 1

`spec/ldo.yaml` holds every row of the brief's table with the brief's figure verbatim beside the specification's
limit (a test compares them with the brief, `../shared/refs/brief.md`), plus rows a datasheet needs (line/load
regulation, VIN maximum, minimum load/bleeder, VREF and its tolerance, temperature, hv rating). Milestone 1
(`docs/milestone1.md`, generated by `analysis/milestone1.py` from ngspice operating points) kept every specification
limit as the brief wrote it; it added VIN max = 1.65 V (from the hv devices' 3.3 V rating) and the rows a datasheet
needs. The PSRR and area rows are held as written:
- **PSRR** over the whole VIN range, 1.35–1.65 V. At ss/125 °C/1.35 V the reference's PSRR at 1 MHz is below the
  20 dB limit (`blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md`, Clocked figures: 16.2 dB in the generation of
  commit 3cb515f): a figure not met, a row of `spec/unmet.yaml` until issue 39 closes it. `docs/milestone1.md`,
  section PSRR, says why that point is hard.
- **Area** of the regulator block with the loop row's 100 pF on-chip output capacitance drawn inside it from kit
  devices. Until that capacitance is drawn (issue 38) the area row is not met ("output capacitance not drawn");
  the bounding box without it, from the GDS, is in `blocks/ldo_nmos_db/docs/postlayout.md` and the datasheet's
  area row (0.0616 mm², 215.59 x 285.71 µm, in the generation of commit 3cb515f).

The table is frozen from there.

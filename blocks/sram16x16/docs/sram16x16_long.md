# sram16x16: long-form pattern test (Lab 7)

Written by `python -m igalo.sram long` (`make sram-long`; with `--extracted`, after `make sram-layout`, the whole macro as the LVS run extracted it: connectivity and drawn device sizes with their junctions, no wire R or C). The long form (figure `pattern_long`) writes and reads back all-0, all-1, the checkerboard, its inverse and March C- over the 32 addresses (576 cycles) on the whole 16 × 16 macro with its 2:1 column mux, at the short corner set; other pattern sets or widths are rows of their own (`pattern_march_c-_cols2`: March C- alone on one column pair). Limits (`spec/sram.yaml`): failing bits ≤ 0, t_read ≤ 1500 ps, t_write ≤ 1500 ps (the extracted cells have no named node: no t_write). A run rewrites its own rows and keeps the others while this report is fresh (its inputs unchanged, `igalo/reports.py`); a corner not run is `not measured`, which is a FAIL.

0 rows pass, 0 fail, 6 not measured: pattern_long tt schematic, pattern_long ss_hot_vmin schematic, pattern_long ff_cold_vmax schematic, pattern_long tt extracted, pattern_long ss_hot_vmin extracted, pattern_long ff_cold_vmax extracted.

## Verdicts

Read by CI (`igalo/verdicts.py`): every figure of this report, values and limits in SI units; a figure that was not measured is a FAIL.

| block | figure | corner | view | value | limit | sense | verdict | check | reason |
|---|---|---|---|---|---|---|---|---|---|
| sram16x16 | pattern_long | tt | schematic | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
| sram16x16 | pattern_long | ss_hot_vmin | schematic | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
| sram16x16 | pattern_long | ff_cold_vmax | schematic | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
| sram16x16 | pattern_long | tt | extracted | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long --extracted after make sram-layout: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
| sram16x16 | pattern_long | ss_hot_vmin | extracted | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long --extracted after make sram-layout: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
| sram16x16 | pattern_long | ff_cold_vmax | extracted | not measured | 0 | max | FAIL | make sram-long | not run on the present design (python -m igalo.sram long --extracted after make sram-layout: every pattern with March C- over the 32 addresses on the whole 16x16 macro) |
<!-- igalo-digest inputs=732d1f0e205c body=cf310c3a325b -->

<!-- Parser input for tests/test_lab10.py, written by the project: the layout of the "Clocked figures" table that
igalo/datasheets.py writes into blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md. The numbers are made up for the
parser test; they are not measurements of anything. -->
# ldo_nmos_db — datasheet

## Clocked figures

| corner | startup 0 / 20 mA | t_s (eq. 12) | T_clk | Iq 0 / 20 mA | ripple 0 / 20 mA | undershoot / overshoot | settle up / down | line-step dev. | PSRR 10 kHz / 1 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt/27C/1.5V) | 11.0 / 12.0 µs | 9.0 (8.0) µs | 100 ns | 111 / 122 µA | 0.10 / 0.20 mV | 33.3 / 22.2 mV | 444 / 555 ns | 1.0 mV | 50.0 / 25.0 dB |
| ss_hot_vmin (ss/125C/1.35V) | 13.0 / 14.0 µs | 9.0 (8.0) µs | 120 ns | 150 / 160 µA | 0.10 / 0.20 mV | 44.4 / 22.2 mV | 666 / 777 ns | 1.0 mV | 50.0 / 25.0 dB |

## Against the specification table

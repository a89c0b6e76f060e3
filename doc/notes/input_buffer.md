# kt_input_buffer design notes

The input buffer takes the reference from ref_in, gates it off in standby and drives cell 0 of the
line. Cell 0 is an ordinary delay cell, so the loop relies on it having the same delay as cells 1
to 8. A cell's delay depends on the edge at its input, and cells 1 to 8 are driven by the restore
pair of the cell before them (1.2/2.4 um and 3.5/7 um) into about 75 fF of gate. The buffer
therefore ends in an exact copy of that restore pair, so that cell 0 sees the same edge as every
later cell at every corner.

| stage | devices (n/p, um) | role |
|---|---|---|
| gate | NAND2, 1.2 stacked / 1.2 | ref_in and not standby, n1 held high in standby |
| polarity | 0.42 / 0.84 | keeps ref_buf low in standby |
| restore copy 1 | 1.2 / 2.4 | as the cell's first restore inverter |
| restore copy 2 | 3.5 / 7 | as the cell's output inverter, drives cell 0 |

## Input edge far too slow for cell 0

The first buffer was sized for 10 fF (a 3/1.4 um output inverter), but cell 0's input is the
switching pair of two starved stages and the pulse NAND, about 75 fF of gate (see the delay line
notes). Into that load its edges were about twice as slow as the edges that the cells give each
other, and cell 0 was slower than cell 1 by 0.13 to 0.76 %. The last two stages are now the
cell's own restore pair, and a small inverter in front keeps the polarity, so ref_buf is low in
standby as before.

The table gives both buffers in the input_buffer_line deck (band 2, vctrl = 0.85 V), from the
schematic, run on 21 December 2026. Edges are 10 to 90 %, delays are the mean of rise and fall.

| corner | buffer | ref_buf rise/fall (ps) | p0 rise/fall (ps) | cell 0 (ps) | cell 1 (ps) | cell 0 error |
|---|---|---|---|---|---|---|
| tt | first | 263 / 130 | 131 / 96 | 1310.4 | 1302.5 | +0.60 % |
| tt | restore copy | 123 / 69 | 133 / 97 | 1303.0 | 1302.7 | +0.02 % |
| ss_hot | first | 329 / 185 | | 1433.3 | 1422.6 | +0.76 % |
| ss_hot | restore copy | 158 / 94 | 172 / 123 | 1417.5 | 1422.6 | -0.36 % |
| ff_cold | first | 214 / 97 | | 1178.9 | 1177.4 | +0.13 % |
| ff_cold | restore copy | 95 / 54 | 103 / 80 | 1177.5 | 1177.2 | +0.02 % |

The falling edge on ref_buf is still 25 to 30 ps faster than between cells. Inside a cell the first
restore inverter is driven by the slow ramp of the second starved stage, and that ramp moves with
vctrl and the corner, so no fixed stage can copy it. The residual error of cell 0 is 0.36 % of a
cell (5 ps) at ss_hot and under 0.03 % at tt and ff_cold. The delay from ref_in to ref_buf is 191
ps at tt (first buffer 181 ps).

## Bench

`input_buffer_line_<corner>.sp` drives a whole band 2 line at vctrl = 0.85 V from the buffer, with
the reference from a kit clock buffer as in the loop bench, and compares the edge on ref_buf with
the edges between cells, and cell 0's delay with cells 1 and 2. It prints meas_failures, which
must be 0. It takes one to two minutes a corner and runs outside CI:
`python3 -m kuntap.window deck input_buffer_line --corner tt`. The older input_buffer deck
still loads ref_buf with 10 fF and was not run again.

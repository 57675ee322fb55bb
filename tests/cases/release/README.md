# Release run cases

`report.json` and `models/reference.tt_025C_1v80.csv` are synthetic. They follow the structure of the
files that signoff 1.6c wrote into build/signoff/library for
`signoff run signoff/library.toml` on the committed library, with fewer items and a second cell,
sky130_fd_sc_hd__dfxtp_2, added to the first. Every kit value is 100 ps, so each entry's relative
error can be read off its own value.

| cell | delays and slews (%) | median | constraints (%) | median |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 2, 4, 6, 3, 5 | 4 | 10, 12, 15 | 12 |
| sky130_fd_sc_hd__dfxtp_2 | 12, 14, 16, 13, 11 | 13 | 5, 4, 6 | 5 |

Pooled over both cells, the medians are 8.5 % and 8 %, which the figures of report.json give. The
pooled median of delays and slews is within the 10 % bound although dfxtp_2 alone is not.

`lib/CORNER/sky130_fd_sc_hd__dfxtp_1.lib` are the committed dfxtp_1 libs as they stood at commit
bcf5ce1 (`git show bcf5ce1:liberty/CORNER/sky130_fd_sc_hd__dfxtp_1.lib`), on the kit's 3 by 3
constraint grid with every arc, written by `covet sheet` at the commits their headers name. The
release tests cut and judge arcs of them; the committed libs have since lost the arcs that the
off-grid growth left out.
